Bulref power-up with VDDD late
.include benches/supply.inc
.include benches/trim_register.inc
.include circuit/bulref.spice
.param cload=50p

* VDDA ramps over 10 us, VDDD only at 120 us as if made from VREF by an LDO
VDDA vdda_source 0 pwl(0 0 10u {vdd})
Xsupply_vdda vdda_source vdda 0 supply_network
VDDD vddd_source 0 pwl(0 0 120u 0 130u {vdd_dig})
Xsupply_vddd vddd_source vddd 0 supply_network
Cload vref 0 {cload}

* blank fuses, reset released at 140 us, fuse load on the third clock edge
Vrst rst_n 0 pwl(0 0 140u 0 140.005u {vdd_dig})
Vclk clk 0 pulse(0 {vdd_dig} 140.5u 5n 5n 0.5u 1u 3)
Vtest test_mode 0 0
Vscan scan_in 0 0
Vload scan_load 0 0
Vf0 fuse0 0 0
Vf1 fuse1 0 0
Vf2 fuse2 0 0
Vf3 fuse3 0 0
Vf4 fuse4 0 0
Vf5 fuse5 0 0

* device under test
Xreg vddd 0 rst_n clk test_mode scan_in scan_load fuse0 fuse1 fuse2 fuse3 fuse4 fuse5
+ c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 scan_out trim_register
Xref vdda 0 vref vref c0 c1 c2 c3 c4 c5 cn0 cn1 cn2 cn3 cn4 cn5 bulref

.control
save v(vref) v(c5) v(xref.sel5) v(xref.sel0)
tran 50n 250u uic
meas tran v100 find v(vref) at=100u
meas tran vsettled avg v(vref) from=240u to=250u
meas tran sel5_100 find v(xref.sel5) at=100u
meas tran sel0_100 find v(xref.sel0) at=100u
* a core that never started would read near 0 V at both times and pass
if vsettled < 1.0 or vsettled > 1.45
  echo "error: VREF settled at $&vsettled V, outside 1.0 to 1.45 V: the core has not started"
  quit 1
end
let error_pct = 100 * abs(v100 - vsettled) / vsettled
echo "vref_100us = $&v100"
echo "vref_settled = $&vsettled"
echo "sel5_100us = $&sel5_100"
echo "sel0_100us = $&sel0_100"
echo "error_pct = $&error_pct"
.endc
.end
