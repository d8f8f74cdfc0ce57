* Bulref output buffer

.subckt bulref_buffer VDDA VSSA ibias inp inn out

* m= parallels a kit device's units; mult= set to the same count gives the kit's mismatch
* formulas, which scale each draw by 1/sqrt(l*w*mult), the area of all the units.

* Bias from ibias
* The stack lifts ibias to about 1.6 to 2.1 V, so the core's PTAT output must comply with that.
XMBC ibias ibias bias VSSA sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ narrow, sets the cascode gate about 1.1 V above bias
XMB bias bias VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two 1 uA units, weak inversion keeps every mirror Vdsat near 0.05 V
XMT tail bias VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 uA tail, saturated with 0.2 V at 1.12 V input
XMX drain_inp bias VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 1 uA more in XMC2 lowers the compensation node impedance, 720 um2 because its error against XMY is an input offset
XMY return_gate bias VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ matches XMX, feeds the return diode
XMPD return_gate return_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode of the return, long for low gm/Id, 160 um2
XMD out sink_gate VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 m=24 mult=24 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 24 uA pull-down, fewer units cost phase margin at 50 pF
XML limit_source bias VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 m=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 uA limit leg
XMLC limit_gate ibias limit_source VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit size, holds XML at the diode's drain voltage

* Amplify the input
XM1 drain_inn inn tail VSSA sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide for weak inversion and headroom with body effect, long for 0.46 mV threshold sigma
XM2 drain_inp inp tail VSSA sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches XM1
XMC1 mirror ibias drain_inn VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit size at 1 uA
XMC2 stage1 ibias drain_inp VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twice XMC1 for its 2 uA
XM3 mirror mirror VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long for output resistance and matching, no larger because its pole costs phase margin
XM4 stage1 mirror VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XM3

* Return the 1 uA of XMX
* XMP mirrors a diode of its own (XMPD), because the 8 um2 limit unit that it once copied gave 2.4 mV
* at VREF and must keep its size for XMS.
XMP stage1 return_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMPD

* Follow VDDA at stage1
* XCV draws C*dV/dt from the cascode's source while VDDA moves, so XMC2 sinks that much less from
* stage1 and stage1 keeps pace with VDDA. A capacitor on stage1 itself loads the second stage and
* costs phase margin, and a copy through the return mirror lagged the edge by 0.2 us.
XCV drain_inp VDDA sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, matches the ground capacitance of stage1 within 10 %

* Limit the output current
XMLD limit_gate limit_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ limit unit at 1 uA
XMS supply limit_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=480 mult=480 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 480 units, 340 to 710 uA into a short

* Drive the output
XM6 out stage1 supply VDDA sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 $ wide and short for gm at 36 uA

* Compensate
* The Miller capacitor returns to the cascode source because a direct return to stage1 gives only about 40 dB of supply rejection at 10 kHz.
* XCD and XRZ form a direct path with a left-half-plane zero near 5 MHz, which cancels the complex
* pole pair of the indirect loop at 50 pF and damps the peak of the second stage at 5 pF.
* Keep XRZ at or below about 40 kOhm, because the pole of XRZ with the stage1 capacitance lifts the
* peak near 50 MHz at 5 pF and 100 uA.
XCC out drain_inp sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.7 pF, 1.2 MHz unity gain with XCD
XCD out damping sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, no larger because it costs supply rejection
XRZ damping stage1 VSSA sky130_fd_pr__res_high_po w=0.35 l=40 $ about 40 kOhm

* Hold the output stage off
* XMH lifts stage1 to VDDA, so XM6 stays off, while the first stage cannot hold stage1 up
* itself: the tail is starved (input below the pair's range, XMHS conducts), the limit leg that
* feeds XMP and XMS lags the bias (XMHB outweighs XMHC), or VDDA has too little headroom over
* VREF for the output stage (XMHU, from the detector below). XCH keeps hold low through a dip
* to 1.0 V, where no device conducts enough to set it, so XMH turns on harder as VDDA returns.
XMHS hold bias tail VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ two bias units, off once the tail rises 0.2 V
XMHC hold limit_gate VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one limit unit, wins once the limit leg carries half its current
XMHB hold bias VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half a bias unit, 0.5 uA from the supply in operation
XMHU hold bad VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ several uA at 2 V, empties XCH while VDDA falls
XCH hold VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, releases about 2 us after the last condition clears
XMH stage1 hold VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, adds little to stage1

* Detect the output stage's headroom
* ok falls once VDDA - VREF drops below about one PMOS VSG, where XM6 can no longer regulate.
* XMDT tracks XM6 over the corners because both are PMOS at a similar current density.
XMDT ok out VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.13 uA per square at the trip, XM6 carries 0.1 to 0.3
XMDS ok bias VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quarter bias unit, 0.25 uA from the supply in operation
XMIP bad ok VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, no static current
XMIN bad ok VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same size as XMIP, so bad switches near mid-supply

* Switch off the pull-down during the hold
* Otherwise XMD empties CLOAD while XM6 is held off, and the loop then slews VREF back up at the
* current limit on release. held rises only once XMH is off, and run follows it slowly, so XMD
* comes back after stage1 is released.
XMJP held hold VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong against XMJN, so held falls only with hold near VDDA
XMJN held hold VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow and long, a weak pull-down that lifts the switching point towards VDDA
XMKP run held VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, delays run
XMKN run held VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stronger than XMKP, so run falls at once when the hold engages
XCK run VSSA sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF, with XMKP delays run by a fraction of a microsecond
XMDG bias run sink_gate VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass to XMD's gate, about 10 kOhm when on
XMDP sink_gate held VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties XMD's gate
XMDK out bias VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.1 uA left on, so a held output with VREF above the trip is no operating point

* Return the charge of the hold
* Holding stage1 at VDDA instead of a VSG below it lifts VREF through XCD, by about 15 mV at 50 pF,
* and the cascode's source lifts it through XCC. XCQ takes the same charge back, because hold falls
* from VDDA to 0 V as stage1 rises, and gives it back when both return.
XCQ out hold sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 $ 0.55 pF, set by the peak after a dip to 1.0 V at tt and fast_hot

.ends bulref_buffer
