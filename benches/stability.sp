Bulref buffer loop gain
.include benches/hold_code.inc
.include circuit/bulref.spice
.param iload=0 cload=50p

* supplies and load
VDDA vdda 0 {vdd}
Iload vref 0 {iload}
Cload vref 0 {cload}

* loop broken at the sense input, which is a gate
Vinject vref sense dc 0 ac 1

* device under test at mid-code
Xref vdda 0 vref sense c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 bulref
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
ac dec 40 10 1e9
let loop = -v(vref) / v(sense)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find loop_phase at=ugf_hz
meas ac dc_gain_db find loop_db at=10
let pm_deg = 180 + phase_ugf
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
