* settled operating point and its windows
* A failed operating point silently becomes a transient one, and a core left in its
* zero-current state, an open filter or a buffer stuck at a rail still give figures.
* The run therefore stops unless the core current, the mid tap and VREF against the
* filter output lie in their windows, which the corners fill with margin.
* Needs benches/core_current.inc and benches/nodeset.inc in the netlist.
.control
* seed Newton at the run's own temperature
* The seed's .nodeset lines follow vdd and op_temp, and only a reset evaluates them again. The
* reset also drops a temperature set with option temp, so it is put back.
set settled_temp = $temp
alterparam op_temp = $settled_temp
reset
option temp = $settled_temp

* tighten the convergence test
* At the default reltol of 1e-3 and vntol of 1 uV, Newton stops within about 2 nA of the 2 uA
* branch currents, and VREF then moves by up to 0.1 mV with the starting point. The defaults
* come back after the checks, for the transients that follow.
option reltol = 1e-6 vntol = 1e-9

* widen the transient operating point, ngspice's fallback once Newton, gmin and source stepping fail
* Its default window of 10 us from a supply step ends before the core's bounded start-up has
* charged the mirror and native gates (40 to 100 us), and returns a core that is half started.
optran 1 1 1 1u 1m 0
op
let core_ua = (v(xref.tap63) - v(xref.tap0)) / (63 * v(runit))
let vmid = v(xref.tap32)
let follow_mv = (v(vref) - v(xref.vfilt)) * 1000
echo "core_ua = $&core_ua"
echo "vmid = $&vmid"
echo "follow_mv = $&follow_mv"
if core_ua < 1.0 or core_ua > 4.0
  echo "error: core current of $&core_ua uA, outside 1.0 to 4.0 uA"
  quit 1
end
if vmid < 1.0 or vmid > 1.45
  echo "error: mid tap at $&vmid V, outside 1.0 to 1.45 V"
  quit 1
end
if abs(follow_mv) > 10
  echo "error: VREF is $&follow_mv mV from the filter output, more than 10 mV"
  quit 1
end
option reltol = 1e-3 vntol = 1e-6
.endc
