* Bulref level shifter

.subckt bulref_level_shifter VDDA VSSA in in_n out out_n

* input pull-downs, 0.63 V overdrive at VDDD 1.6 V, ss and -40 C
XMN1 out_n in VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 out in_n VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled load
* MP2 is four times longer than MP1, so out_n wins the race at power-up
* against the mismatch of the pair. Either load carries under a third of the
* pull-down current at 3.6 V, ss and -40 C.
XMP1 out_n out VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 out out_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keeper, holds out low once out_n is high
XMK out out_n VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* default pull-up on out_n
* Lifts out_n whenever in is low, so with VDDD absent the shifter settles to
* out low. With in high it still conducts (VSG is VDDA - VDDD), and a total
* length of 80 um holds that near 0.1 uA. The kit models stop at L=20, so four
* devices are placed in series.
XMU1 out_n in default1 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU2 default1 in default2 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU3 default2 in default3 VDDA sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU4 default3 in VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bulref_level_shifter
