Bulref output short-circuit current
.include benches/hold_code.inc
.include circuit/bulref.spice
.param tshort=5u

* supplies, 100 uA load, then the load off and VREF shorted to ground in 10 ns
VDDA vdda 0 {vdd}
Iload vref 0 pwl(0 100u {tshort} 100u {tshort + 10n} 0)
Vshort vref shorted 0
Sshort shorted 0 short_control 0 short_switch
Vcontrol short_control 0 pwl(0 0 {tshort} 0 {tshort + 10n} 1)
.model short_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

* device under test at mid-code, sense at the output
Xref vdda 0 vref vref c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 bulref
Xcode 0 c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 hold_code code=32 level={vdd_dig}

* operating point with the 100 uA that the load rows need, VREF still following
.include benches/core_current.inc
.include benches/nodeset.inc
.include benches/settled_op.inc

.control
save v(vref) i(vshort)
tran 2n 40u
meas tran isc_peak max i(vshort) from=4u to=40u
meas tran isc avg i(vshort) from=35u to=40u
meas tran vshorted avg v(vref) from=35u to=40u
let isc_ua = isc * 1e6
let isc_peak_ua = isc_peak * 1e6
echo "isc_peak_ua = $&isc_peak_ua"
echo "isc_ua = $&isc_ua"
echo "vshorted = $&vshorted"
if isc_ua < 100
  echo "error: the shorted output sources $&isc_ua uA, under the 100 uA that the load rows need"
  quit 1
end
.endc
.end
