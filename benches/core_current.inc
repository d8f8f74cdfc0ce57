* reference unit for the core current
* The core current is read from the span of the tap string, 63 units, over one unit of
* the string's resistor carrying 1 uA, so that no device name inside the core is needed:
* core_ua = (v(xref.tap63) - v(xref.tap0)) / (63 * v(runit)).
XRunit runit 0 0 sky130_fd_pr__res_high_po w=1.41 l=4
Iunit 0 runit 1u
