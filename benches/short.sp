Bulref output short-circuit current
.include benches/hold_code.inc
.include circuit/bulref.spice

* supplies, VREF shorted to ground
VDDA vdda 0 {vdd}
Vshort vref 0 0

* device under test at mid-code, sense at the shorted output
Xref vdda 0 vref vref c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 bulref
Xcode 0 c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 hold_code code=32 level={vdd_dig}

.control
op
* stop if the core sits in its zero-current state
let core_ua = @r.xref.xcore.xrr0.rbody[i] * 1e6
let vmid = v(xref.tap32)
echo "core_ua = $&core_ua"
echo "vmid = $&vmid"
if core_ua < 0.5
  echo "error: core has not started"
  quit 1
end
let isc_ua = vshort#branch * 1e6
echo "isc_ua = $&isc_ua"
.endc
.end
