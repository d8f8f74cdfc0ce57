* bulref top level

.subckt bulref VDDA VSSA VREF VSENSE code0 code1 code2 code3 code4 code5 code_n0 code_n1 code_n2 code_n3 code_n4 code_n5

* bandgap core
Xcore VDDA VSSA ibias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ bulref_core
Xcore_wires VSSA ibias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ bulref_core_wires

* level shifters
* bit 5 is wired inverted, so that it rests at 1 and the code at mid-scale while VDDD is down
Xshift0 VDDA VSSA code0 code_n0 sel0 sel_n0 bulref_level_shifter
Xshift1 VDDA VSSA code1 code_n1 sel1 sel_n1 bulref_level_shifter
Xshift2 VDDA VSSA code2 code_n2 sel2 sel_n2 bulref_level_shifter
Xshift3 VDDA VSSA code3 code_n3 sel3 sel_n3 bulref_level_shifter
Xshift4 VDDA VSSA code4 code_n4 sel4 sel_n4 bulref_level_shifter
Xshift5 VDDA VSSA code_n5 code5 sel_n5 sel5 bulref_level_shifter
Xshift_wires VSSA sel0 sel1 sel2 sel3 sel4 sel5 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 bulref_shift_wires

* tap mux
Xmux VDDA VSSA sel0 sel1 sel2 sel3 sel4 sel5 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ vtap bulref_mux
Xmux_wires VSSA vtap bulref_mux_wires

* filter and buffer
Xfilter VSSA vtap vfilt bulref_filter
Xbuffer VDDA VSSA ibias vfilt VSENSE VREF bulref_buffer
Xbuffer_wires VSSA vfilt VREF VSENSE bulref_buffer_wires
.ends bulref

* estimated wire loads
* Each block's routing is lumped on its output nets and dropped with the block's own once it is drawn.

.subckt bulref_core_wires VSSA ibias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
* 150 um of metal 2 from the string to the mux, 20 fF per tap
Cibias ibias VSSA 40f
Ctap0 tap0 VSSA 20f
Ctap1 tap1 VSSA 20f
Ctap2 tap2 VSSA 20f
Ctap3 tap3 VSSA 20f
Ctap4 tap4 VSSA 20f
Ctap5 tap5 VSSA 20f
Ctap6 tap6 VSSA 20f
Ctap7 tap7 VSSA 20f
Ctap8 tap8 VSSA 20f
Ctap9 tap9 VSSA 20f
Ctap10 tap10 VSSA 20f
Ctap11 tap11 VSSA 20f
Ctap12 tap12 VSSA 20f
Ctap13 tap13 VSSA 20f
Ctap14 tap14 VSSA 20f
Ctap15 tap15 VSSA 20f
Ctap16 tap16 VSSA 20f
Ctap17 tap17 VSSA 20f
Ctap18 tap18 VSSA 20f
Ctap19 tap19 VSSA 20f
Ctap20 tap20 VSSA 20f
Ctap21 tap21 VSSA 20f
Ctap22 tap22 VSSA 20f
Ctap23 tap23 VSSA 20f
Ctap24 tap24 VSSA 20f
Ctap25 tap25 VSSA 20f
Ctap26 tap26 VSSA 20f
Ctap27 tap27 VSSA 20f
Ctap28 tap28 VSSA 20f
Ctap29 tap29 VSSA 20f
Ctap30 tap30 VSSA 20f
Ctap31 tap31 VSSA 20f
Ctap32 tap32 VSSA 20f
Ctap33 tap33 VSSA 20f
Ctap34 tap34 VSSA 20f
Ctap35 tap35 VSSA 20f
Ctap36 tap36 VSSA 20f
Ctap37 tap37 VSSA 20f
Ctap38 tap38 VSSA 20f
Ctap39 tap39 VSSA 20f
Ctap40 tap40 VSSA 20f
Ctap41 tap41 VSSA 20f
Ctap42 tap42 VSSA 20f
Ctap43 tap43 VSSA 20f
Ctap44 tap44 VSSA 20f
Ctap45 tap45 VSSA 20f
Ctap46 tap46 VSSA 20f
Ctap47 tap47 VSSA 20f
Ctap48 tap48 VSSA 20f
Ctap49 tap49 VSSA 20f
Ctap50 tap50 VSSA 20f
Ctap51 tap51 VSSA 20f
Ctap52 tap52 VSSA 20f
Ctap53 tap53 VSSA 20f
Ctap54 tap54 VSSA 20f
Ctap55 tap55 VSSA 20f
Ctap56 tap56 VSSA 20f
Ctap57 tap57 VSSA 20f
Ctap58 tap58 VSSA 20f
Ctap59 tap59 VSSA 20f
Ctap60 tap60 VSSA 20f
Ctap61 tap61 VSSA 20f
Ctap62 tap62 VSSA 20f
Ctap63 tap63 VSSA 20f
.ends bulref_core_wires

.subckt bulref_shift_wires VSSA sel0 sel1 sel2 sel3 sel4 sel5 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5
* select lines run the length of the mux, about 200 um each
Csel0 sel0 VSSA 30f
Csel1 sel1 VSSA 30f
Csel2 sel2 VSSA 30f
Csel3 sel3 VSSA 30f
Csel4 sel4 VSSA 30f
Csel5 sel5 VSSA 30f
Csel_n0 sel_n0 VSSA 30f
Csel_n1 sel_n1 VSSA 30f
Csel_n2 sel_n2 VSSA 30f
Csel_n3 sel_n3 VSSA 30f
Csel_n4 sel_n4 VSSA 30f
Csel_n5 sel_n5 VSSA 30f
.ends bulref_shift_wires

.subckt bulref_mux_wires VSSA vtap
Cvtap vtap VSSA 20f
.ends bulref_mux_wires

.subckt bulref_buffer_wires VSSA vfilt VREF VSENSE
Cvfilt vfilt VSSA 10f
Cvref VREF VSSA 50f
Cvsense VSENSE VSSA 20f
.ends bulref_buffer_wires
