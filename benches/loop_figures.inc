* loop figures of the vector loop in the current ac plot
* Include after the deck's own control block, which runs the ac sweep and sets loop.
.control
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find loop_phase at=ugf_hz
let pm_deg = 180 + phase_ugf
let dc_gain_db = loop_db[0]

* gain margin at the phase crossover, or at any later point that lags 180 deg with more gain
let points = length(loop_db)
let lagging = loop_phase le -180
if vecmax(lagging) < 0.5
  echo "error: the loop never lags 180 deg in the sweep, so it has no gain margin"
  quit 1
end
meas ac f180_hz when loop_phase=-180 fall=1
meas ac gain180_db find loop_db at=f180_hz
let gain_lagging = vecmax(loop_db * lagging - 1000 * (1 - lagging))
let gm_db = -max(gain180_db, gain_lagging)

* highest gain above three times the unity-gain frequency
let high = real(frequency) gt 3 * ugf_hz
let peak_db = vecmax(loop_db * high - 1000 * (1 - high))

* count the 0 dB crossings
let above = loop_db gt 0
let steps = above[1, points - 1] - above[0, points - 2]
let crossings = mean(abs(steps)) * (points - 1)
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
echo "f180_hz = $&f180_hz"
echo "gm_db = $&gm_db"
echo "peak_db = $&peak_db"
echo "crossings = $&crossings"
if crossings > 1.5
  echo "error: the loop gain crosses 0 dB $&crossings times"
  quit 1
end
.endc
