Bulref core start-up
.include benches/supply.inc
.include circuit/bulref_mux.spice
.include circuit/bulref_filter.spice
.include circuit/bulref_buffer.spice

* supply ramps over 10 us
VDDA vdda_source 0 pwl(0 0 10u {vdd})
Xsupply_vdda vdda_source vdda 0 supply_network

* core with its next stages as load, mux held at mid-code from VDDA
Xcore vdda 0 ibias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ bulref_core
Xmux 0 s0 s1 s2 s3 s4 s5 sn0 sn1 sn2 sn3 sn4 sn5
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ vtap bulref_mux
Rs0 s0 0 10k
Rs1 s1 0 10k
Rs2 s2 0 10k
Rs3 s3 0 10k
Rs4 s4 0 10k
Rs5 s5 vdda 10k
Rsn0 sn0 vdda 10k
Rsn1 sn1 vdda 10k
Rsn2 sn2 vdda 10k
Rsn3 sn3 vdda 10k
Rsn4 sn4 vdda 10k
Rsn5 sn5 0 10k
Xfilter 0 vtap vfilt bulref_filter
Xbuffer vdda 0 ibias vfilt vref vref bulref_buffer
Cload vref 0 50p

.control
save v(tap32) v(vref)
tran 50n 250u uic
meas tran v100 find v(tap32) at=100u
meas tran vsettled avg v(tap32) from=240u to=250u
* a core that never started would read near 0 V at both times and pass
if vsettled < 1.0 or vsettled > 1.45
  echo "error: tap 32 settled at $&vsettled V, outside 1.0 to 1.45 V: the core has not started"
  quit 1
end
let error_pct = 100 * abs(v100 - vsettled) / vsettled
echo "tap32_100us = $&v100"
echo "tap32_settled = $&vsettled"
echo "error_pct = $&error_pct"
.endc
.end
