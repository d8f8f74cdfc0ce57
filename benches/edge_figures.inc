* peak and settling of VREF after a step and its return
* Include after the deck's own control block, which runs the transient. The deck steps at
* t_up, returns at t_down and ends at t_end, all three given to this block by .csparam.
.control
* start every measured value where it fails its check
* A failed meas keeps the value it had, so a value that was never measured must not pass.
let up_before = -1
let up_settled = -1
let down_settled = -1
let pre_low = 10
let pre_high = -10
let up_low = 10
let up_high = -10
let down_low = 10
let down_high = -10

* settled values before each edge and at the end of each window, over the last 5 us
let up_from = t_up - 5e-6
let down_from = t_down - 5e-6
let end_from = t_end - 5e-6
meas tran up_before avg v(vref) from=$&up_from to=$&t_up
meas tran pre_low min v(vref) from=$&up_from to=$&t_up
meas tran pre_high max v(vref) from=$&up_from to=$&t_up
meas tran up_settled avg v(vref) from=$&down_from to=$&t_down
meas tran down_settled avg v(vref) from=$&end_from to=$&t_end

* extremes after each edge
meas tran up_low min v(vref) from=$&t_up to=$&t_down
meas tran up_high max v(vref) from=$&t_up to=$&t_down
meas tran down_low min v(vref) from=$&t_down to=$&t_end
meas tran down_high max v(vref) from=$&t_down to=$&t_end

* check the settled state before the step and every measured value
if up_before < 1.0 or up_before > 1.45 or up_settled < 1.0 or up_settled > 1.45 or down_settled < 1.0 or down_settled > 1.45
  echo "error: VREF settled at $&up_before, $&up_settled and $&down_settled V, outside 1.0 to 1.45 V"
  quit 1
end
if pre_high < pre_low or up_high < up_low or down_high < down_low
  echo "error: a minimum or maximum of VREF was not measured"
  quit 1
end
if pre_high - pre_low > 1e-4
  echo "error: VREF moved by more than 0.1 mV in the 5 us before the step, so it had not settled"
  quit 1
end

* peak deviation from the value settled before each edge
let up_peak_mv = max(up_before - up_low, up_high - up_before) * 1000
let down_peak_mv = max(up_settled - down_low, down_high - up_settled) * 1000

* settling time to within 1 mV of the new settled value
* The last point outside the band gives the time, with the simulator's time step as its resolution.
let up_out = (abs(v(vref) - up_settled) gt 1e-3) * (time ge t_up) * (time le t_down)
let down_out = (abs(v(vref) - down_settled) gt 1e-3) * (time ge t_down) * (time le t_end)
let up_last = vecmax(time * up_out)
let down_last = vecmax(time * down_out)
if up_last > down_from or down_last > end_from
  echo "error: VREF had not settled to 1 mV 5 us before the end of a window"
  quit 1
end
let up_settle_us = max(up_last - t_up, 0) * 1e6
let down_settle_us = max(down_last - t_down, 0) * 1e6

echo "vref_before = $&up_before"
echo "up_peak_mv = $&up_peak_mv"
echo "up_settle_us = $&up_settle_us"
echo "down_peak_mv = $&down_peak_mv"
echo "down_settle_us = $&down_settle_us"
.endc
