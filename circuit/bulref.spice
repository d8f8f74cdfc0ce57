* bulref top level

.subckt bulref VDDA VSSA VREF VSENSE code0 code1 code2 code3 code4 code5 code_n0 code_n1 code_n2 code_n3 code_n4 code_n5

* bandgap core
Xcore VDDA VSSA ibias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ bulref_core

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
Xmux VSSA sel0 sel1 sel2 sel3 sel4 sel5 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5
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
