Bulref power-up with VDDD late
.include benches/supply.inc
.include benches/trim_register.inc
.include circuit/bulref.spice
.include benches/core_current.inc
.param cload=50p trim_code=32
.param fuse_word={trim_code < 32 ? trim_code + 32 : trim_code - 32}
.param f0={floor(fuse_word/1)-2*floor(fuse_word/2)} f1={floor(fuse_word/2)-2*floor(fuse_word/4)}
.param f2={floor(fuse_word/4)-2*floor(fuse_word/8)} f3={floor(fuse_word/8)-2*floor(fuse_word/16)}
.param f4={floor(fuse_word/16)-2*floor(fuse_word/32)} f5={floor(fuse_word/32)-2*floor(fuse_word/64)}

* VDDA ramps over 10 us, VDDD only at 120 us as if made from VREF by an LDO
VDDA vdda_source 0 pwl(0 0 10u {vdd})
Xsupply_vdda vdda_source vdda 0 supply_network
VDDD vddd_source 0 pwl(0 0 120u 0 130u {vdd_dig})
Xsupply_vddd vddd_source vddd 0 supply_network
Cload vref 0 {cload}

* fuses of trim_code (blank for 32), reset released at 140 us, fuse load on the third clock edge
Vrst rst_n 0 pwl(0 0 140u 0 140.005u {vdd_dig})
Vclk clk 0 pulse(0 {vdd_dig} 140.5u 5n 5n 0.5u 1u 3)
Vtest test_mode 0 0
Vscan scan_in 0 0
Vload scan_load 0 0
Vf0 fuse0 0 pwl(0 0 120u 0 130u {f0*vdd_dig})
Vf1 fuse1 0 pwl(0 0 120u 0 130u {f1*vdd_dig})
Vf2 fuse2 0 pwl(0 0 120u 0 130u {f2*vdd_dig})
Vf3 fuse3 0 pwl(0 0 120u 0 130u {f3*vdd_dig})
Vf4 fuse4 0 pwl(0 0 120u 0 130u {f4*vdd_dig})
Vf5 fuse5 0 pwl(0 0 120u 0 130u {f5*vdd_dig})

* device under test
Xreg vddd 0 rst_n clk test_mode scan_in scan_load fuse0 fuse1 fuse2 fuse3 fuse4 fuse5
+ c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 scan_out trim_register
Xref vdda 0 vref vref c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 bulref

.control
save v(vref) v(xref.sel5) v(xref.sel0) v(xref.tap63) v(xref.tap0) v(runit)
tran 50n 300u uic
let core_current = (v(xref.tap63) - v(xref.tap0)) / (63 * v(runit))
meas tran core_ua avg core_current from=130u to=140u
meas tran v100 find v(vref) at=100u
meas tran vbefore avg v(vref) from=130u to=140u
meas tran vsettled avg v(vref) from=290u to=300u
meas tran sel5_100 find v(xref.sel5) at=100u
meas tran sel0_100 find v(xref.sel0) at=100u
echo "core_ua = $&core_ua"
if core_ua < 1.0 or core_ua > 4.0
  echo "error: core current of $&core_ua uA, outside 1.0 to 4.0 uA"
  quit 1
end
if vbefore < 1.0 or vbefore > 1.45 or vsettled < 1.0 or vsettled > 1.45
  echo "error: VREF at $&vbefore V before and $&vsettled V after the fuse load, outside 1.0 to 1.45 V"
  quit 1
end

* VREF at 100 us against mid-code settled, then the step that the fuse load makes
let error_pct = 100 * abs(v100 - vbefore) / vbefore
let step_mv = (vsettled - vbefore) * 1000
echo "vref_100us = $&v100"
echo "vref_before_load = $&vbefore"
echo "vref_settled = $&vsettled"
echo "sel5_100us = $&sel5_100"
echo "sel0_100us = $&sel0_100"
echo "error_pct = $&error_pct"
echo "step_mv = $&step_mv"
.endc
.end
