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

.include benches/core_current.inc
.include benches/nodeset.inc
.include benches/settled_op.inc

.control
ac dec 40 10 1e9
let loop = -v(vref) / v(sense)
.endc
.include benches/loop_figures.inc
.end
