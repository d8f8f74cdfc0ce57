Bulref brown-out of VDDA
.include benches/supply.inc
.include benches/trim_register.inc
.include circuit/bulref.spice
.param cload=50p iload=0 trim_code=32 dip=1.0
.param fuse_word={trim_code < 32 ? trim_code + 32 : trim_code - 32}
.param f0={floor(fuse_word/1)-2*floor(fuse_word/2)} f1={floor(fuse_word/2)-2*floor(fuse_word/4)}
.param f2={floor(fuse_word/4)-2*floor(fuse_word/8)} f3={floor(fuse_word/8)-2*floor(fuse_word/16)}
.param f4={floor(fuse_word/16)-2*floor(fuse_word/32)} f5={floor(fuse_word/32)-2*floor(fuse_word/64)}

* supplies ramp over 10 us, VDDA drops to dip from 120 to 132 us
VDDA vdda_source 0 pwl(0 0 10u {vdd} 120u {vdd} 121u {dip} 131u {dip} 132u {vdd})
Xsupply_vdda vdda_source vdda 0 supply_network
VDDD vddd_source 0 pwl(0 0 10u {vdd_dig})
Xsupply_vddd vddd_source vddd 0 supply_network
Cload vref 0 {cload}
Iload vref 0 {iload}
Vexpect expected_code 0 {trim_code}

* reset released at 20 us, exactly three clock edges, the third loads the fuses
Vrst rst_n 0 pwl(0 0 20u 0 20.005u {vdd_dig})
Vclk clk 0 pulse(0 {vdd_dig} 20.5u 5n 5n 0.5u 1u 3)
Vtest test_mode 0 0
Vscan scan_in 0 0
Vload scan_load 0 0
Vf0 fuse0 0 {f0*vdd_dig}
Vf1 fuse1 0 {f1*vdd_dig}
Vf2 fuse2 0 {f2*vdd_dig}
Vf3 fuse3 0 {f3*vdd_dig}
Vf4 fuse4 0 {f4*vdd_dig}
Vf5 fuse5 0 {f5*vdd_dig}

* device under test
Xreg vddd 0 rst_n clk test_mode scan_in scan_load fuse0 fuse1 fuse2 fuse3 fuse4 fuse5
+ c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 scan_out trim_register
Xref vdda 0 vref vref c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 bulref

.control
save v(vref) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(expected_code)
tran 50n 250u uic
meas tran vsettled avg v(vref) from=110u to=120u
meas tran vlow min v(vref) from=120u to=132u
meas tran vpeak max v(vref) from=131u to=250u
meas tran v100 find v(vref) at=232u
meas tran vend avg v(vref) from=240u to=250u
meas tran c0 find v(c0) at=240u
meas tran c1 find v(c1) at=240u
meas tran c2 find v(c2) at=240u
meas tran c3 find v(c3) at=240u
meas tran c4 find v(c4) at=240u
meas tran c5 find v(c5) at=240u
meas tran expected find v(expected_code) at=240u
let code_loaded = (c0 gt 0.8) + 2 * (c1 gt 0.8) + 4 * (c2 gt 0.8) + 8 * (c3 gt 0.8) + 16 * (c4 gt 0.8) + 32 * (c5 gt 0.8)
echo "code_loaded = $&code_loaded"
if abs(code_loaded - expected) > 0.5
  echo "error: the fuse load after three clock edges gave code $&code_loaded, expected $&expected"
  quit 1
end

* core started before the drop and again after it
if vsettled < 1.0 or vsettled > 1.45
  echo "error: VREF settled at $&vsettled V before the drop, outside 1.0 to 1.45 V: the core has not started"
  quit 1
end
if vend < 1.0 or vend > 1.45
  echo "error: VREF stood at $&vend V at the end, outside 1.0 to 1.45 V: the core has not restarted"
  quit 1
end

* the end of the window is settled again, so a peak under vsettled is no overshoot
let overshoot_pct = 100 * max(vpeak - vsettled, 0) / vsettled
let error_pct = 100 * abs(v100 - vsettled) / vsettled
echo "vref_settled = $&vsettled"
echo "vref_low = $&vlow"
echo "vref_peak = $&vpeak"
echo "vref_100us = $&v100"
echo "overshoot_pct = $&overshoot_pct"
echo "error_pct = $&error_pct"
.endc
.end
