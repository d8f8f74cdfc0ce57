* supply network between a bench source and a supply pin
* The regulator or pad that feeds the macro leaves a few ohms of output and wiring
* resistance in front of the pin, and the pin carries on-chip decoupling, so ramps and
* ripple reach the macro through that RC instead of from an ideal source.
.subckt supply_network source pin VSSA
Rwire source pin 2
Cbypass pin VSSA 200p
.ends supply_network
