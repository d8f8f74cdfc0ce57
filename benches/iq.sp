Bulref supply current
.include benches/supply.inc
.include benches/trim_register.inc
.include circuit/bulref.spice
.include benches/core_current.inc

* supplies ramp together over 10 us, no load current
VDDA vdda_source 0 pwl(0 0 10u {vdd})
Xsupply_vdda vdda_source vdda 0 supply_network
VDDD vddd_source 0 pwl(0 0 10u {vdd_dig})
Xsupply_vddd vddd_source vddd 0 supply_network
Cload vref 0 50p

* blank fuses, reset released at 20 us, fuse load on the third clock edge
Vrst rst_n 0 pwl(0 0 20u 0 20.005u {vdd_dig})
Vclk clk 0 pulse(0 {vdd_dig} 20.5u 5n 5n 0.5u 1u 3)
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
save v(vref) i(VDDA) i(VDDD) v(xref.tap63) v(xref.tap0) v(runit)
tran 50n 100u uic
meas tran idda avg i(VDDA) from=90u to=100u
meas tran iddd avg i(VDDD) from=90u to=100u
let core_current = (v(xref.tap63) - v(xref.tap0)) / (63 * v(runit))
meas tran core_ua avg core_current from=90u to=100u
meas tran vref_end avg v(vref) from=90u to=100u
let idd_ua = -idda * 1e6
let iddd_ua = -iddd * 1e6
echo "core_ua = $&core_ua"
echo "vref_end = $&vref_end"
if core_ua < 1.0 or core_ua > 4.0
  echo "error: core current of $&core_ua uA, outside 1.0 to 4.0 uA"
  quit 1
end
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"
.endc
.end
