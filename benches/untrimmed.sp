Bulref untrimmed VREF at mid-code
.include benches/hold_code.inc
.include circuit/bulref.spice
.include trim/target.inc

* supplies and load
VDDA vdda 0 {vdd}
Cload vref 0 50p
Vtarget target 0 {vtarget}

* device under test, blank fuses give mid-code
Xref vdda 0 vref vref c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 bulref
Xcode 0 c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 hold_code code=32 level={vdd_dig}

.include benches/core_current.inc
.include benches/nodeset.inc
.include benches/settled_op.inc

.control
let error_mv = (v(vref) - v(target)) * 1000
echo "error_mv = $&error_mv"
.endc
.end
