Bulref load step
.include benches/hold_code.inc
.include circuit/bulref.spice
.param cload=50p

* supplies, 0 to 100 uA step with 1 us edges
VDDA vdda 0 {vdd}
Iload vref 0 pwl(0 0 20u 0 21u 100u)
Cload vref 0 {cload}

* device under test at mid-code
Xref vdda 0 vref vref c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 bulref
Xcode 0 c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 hold_code code=32 level={vdd_dig}

.include benches/core_current.inc
.include benches/nodeset.inc
.include benches/settled_op.inc

.control
save v(vref)
tran 50n 60u
meas tran vbefore avg v(vref) from=15u to=20u
meas tran vafter avg v(vref) from=55u to=60u
meas tran vlow min v(vref) from=20u to=60u
let step_mv = abs(vafter - vbefore) * 1000
let droop_mv = (vbefore - vlow) * 1000
echo "step_mv = $&step_mv"
echo "droop_mv = $&droop_mv"
.endc
.end
