* Bulref tap filter

.subckt bulref_filter VSSA in out

* series string, 7 units of about 47.7 kOhm
* Keep R near 334 kOhm (358 kOhm at ss and -40 C). Its thermal noise then adds
* about 63 nV/rtHz at 10 kHz, and a larger R would eat into the noise budget.
XR1 in node1 VSSA sky130_fd_pr__res_high_po w=0.35 l=47
XR2 node1 node2 VSSA sky130_fd_pr__res_high_po w=0.35 l=47
XR3 node2 node3 VSSA sky130_fd_pr__res_high_po w=0.35 l=47
XR4 node3 node4 VSSA sky130_fd_pr__res_high_po w=0.35 l=47
XR5 node4 node5 VSSA sky130_fd_pr__res_high_po w=0.35 l=47
XR6 node5 node6 VSSA sky130_fd_pr__res_high_po w=0.35 l=47
XR7 node6 out VSSA sky130_fd_pr__res_high_po w=0.35 l=47

* shunt capacitor, 14.8 pF (7,400 um2 of MIM)
* The tap's own source resistance, up to 300 kOhm of string below tap 63, adds to
* this resistor, so the whole path settles with tau near 10 us.
* Connect the bottom plate (c1, metal3) to VSSA, because it carries the larger
* parasitic to the substrate.
XC1 out VSSA sky130_fd_pr__cap_mim_m3_1 w=86 l=86

.ends bulref_filter
