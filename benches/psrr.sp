Bulref supply rejection at 10 kHz
.include benches/supply.inc
.include benches/hold_code.inc
.include circuit/bulref.spice
.param iload=0 cload=5p

* supplies and load
VDDA vdda_source 0 dc {vdd} ac 1
Xsupply_vdda vdda_source vdda 0 supply_network
Iload vref 0 {iload}
Cload vref 0 {cload}

* device under test at mid-code
Xref vdda 0 vref vref c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 bulref
Xcode 0 c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 hold_code code=32 level={vdd_dig}

.include benches/core_current.inc
.include benches/nodeset.inc
.include benches/settled_op.inc

.control
ac lin 1 10k 10k
let gain = abs(v(vref))
let psrr_db = -20 * log10(gain)
let core_gain = abs(v(xref.tap32))
let core_psrr_db = -20 * log10(core_gain)
echo "psrr_db = $&psrr_db"
echo "core_psrr_db = $&core_psrr_db"
.endc
.end
