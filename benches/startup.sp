Bulref power-up with fuse load
.include benches/supply.inc
.include benches/trim_register.inc
.include circuit/bulref.spice
.param cload=50p trim_code=32 ramp=10u
.param fuse_word={trim_code < 32 ? trim_code + 32 : trim_code - 32}
.param f0={floor(fuse_word/1)-2*floor(fuse_word/2)} f1={floor(fuse_word/2)-2*floor(fuse_word/4)}
.param f2={floor(fuse_word/4)-2*floor(fuse_word/8)} f3={floor(fuse_word/8)-2*floor(fuse_word/16)}
.param f4={floor(fuse_word/16)-2*floor(fuse_word/32)} f5={floor(fuse_word/32)-2*floor(fuse_word/64)}

* supplies ramp together
* The startup row gives no ramp, so it runs at this deck's default of 10 us.
VDDA vdda_source 0 pwl(0 0 {ramp} {vdd})
Xsupply_vdda vdda_source vdda 0 supply_network
VDDD vddd_source 0 pwl(0 0 {ramp} {vdd_dig})
Xsupply_vddd vddd_source vddd 0 supply_network
Cload vref 0 {cload}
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
save v(vref) v(xref.tap32) v(xref.vtap) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(expected_code)
tran 50n 250u uic
meas tran vpeak max v(vref) from=0 to=250u
meas tran vpeak_late max v(vref) from=60u to=250u
meas tran vhigh max v(vref) from=100u to=250u
meas tran vlow min v(vref) from=100u to=250u
meas tran vsettled avg v(vref) from=240u to=250u
meas tran tap_mid find v(xref.tap32) at=240u
meas tran tap_code find v(xref.vtap) at=240u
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
* a core that never started would read near 0 V at both times and pass
if vsettled < 1.0 or vsettled > 1.45
  echo "error: VREF settled at $&vsettled V, outside 1.0 to 1.45 V: the core has not started"
  quit 1
end

* error from 100 to 250 us
let error_pct = 100 * max(vhigh - vsettled, vsettled - vlow) / vsettled

* overshoot over the whole power-up
* The part runs at mid-code until the fuse load at 22.5 us, so the peak is taken against the
* higher of the mid-code and the loaded code's settled levels, and from 60 us on, once a step
* down from mid-code has settled, against the loaded code's level alone.
let vmid_settled = vsettled + tap_mid - tap_code
let vlevel = max(vsettled, vmid_settled)
let overshoot_pct = 100 * max(max(vpeak - vlevel, vpeak_late - vsettled), 0) / vsettled
echo "vref_peak = $&vpeak"
echo "vref_settled = $&vsettled"
echo "vref_mid_settled = $&vmid_settled"
echo "overshoot_pct = $&overshoot_pct"
echo "error_pct = $&error_pct"
.endc
.end
