# Records

The real-valued model (model/bulref_model.sv) is fitted at each corner by the `model` bench,
from runs of the extracted core and the schematic buffer, and then stands in for the transistors
in records that would take too long in CI. You make them with

```
make records
```

which runs `signoff sim signoff/bulref.toml model --corner C --samples 0 --out build/records/C`
for C in tt, slow_cold and fast_hot (`make records-fit`), and then `make records-model`, which
reads each corner's model_parameters.json from its run folder and runs the model under Icarus. The
results are written to build/records/: C_temperature.csv (VREF at every code from -40 to 85 C in
5 C steps and at 27 C), C_supply.csv (codes 0, 32 and 63 at 27 C from 3.0 to 3.6 V),
C_load.csv (the same codes at 27 C and the corner's supply, 0 to 100 uA) and summary.csv.

The load and line transients in the last section are not taken from the model. They are runs of
the transistors, made by `make transients`, and kept here because no row judges them.

## Agreement of the fit with the transistors

Run on 2026-12-26, on the circuits of commit 7620c61, by `make records` (`signoff sim
signoff/bulref.toml model --corner C --samples 0`, one corner at a time), at 27 C and the corner's
supply. The circuit figures come from the extracted core with the other blocks as schematics, and
every error is the model minus the circuit. The row model_agreement allows 1 mV on the 64 codes.
The other columns take codes 0, 32 and 63 away from the corner's own point, and the own row
model_away allows 1 mV on the largest of them (`model.away_error_mv`). The sign-off run inside
the CI run on the same commit gave the same figures to the digits given.

| corner | 64 codes, mV | -40 C, mV | 85 C, mV | 3.0 V, mV | 3.6 V, mV | 100 uA, mV |
|---|---:|---:|---:|---:|---:|---:|
| tt | 0.085 | 0.226 | 0.195 | 0.109 | 0.092 | 0.081 |
| slow_cold | 0.118 | 0.135 | 0.140 | 0.118 | 0.099 | 0.112 |
| fast_hot | 0.085 | 0.287 | 0.263 | 0.100 | 0.085 | 0.089 |

The whole circuit's operating points start Newton from the seed of `benches/nodeset.inc`
(`doc/failures.md`), and every one of the bench's 79 converges by Newton. `make records` took
143 s in all, the three model benches and the model runs below.

The fitted start-up is a delay of 23.3 us (tt), 28.9 us (slow_cold) and 19.2 us (fast_hot) from
VDDA crossing 2.5 V, followed by a time constant of 3.0, 4.2 and 2.3 us. The delay is about 5 us longer than with the
buffer before its hold was reworked, which keeps the output stage off until the first stage and
the limit leg carry their currents.

## VREF over temperature, supply and load

From the model with each corner's fit, `make records-model`, run on 2026-12-26 on the fits above.
The temperature coefficient is the box method from -40 to 85 C, as in the `tc` bench. Supply and
load figures are at 27 C.

| corner | VREF at code 32, 27 C | TC at code 32 | lowest TC, code | TC at code 0 | TC at code 63 | code 32, 3.0 to 3.6 V | code 32, 0 to 100 uA |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 1.225822 V | 18.6 ppm/C | 32 | 231.6 ppm/C | 197.5 ppm/C | -0.19 mV/V | -0.28 mV |
| slow_cold | 1.227003 V | 18.7 ppm/C | 32 | 231.5 ppm/C | 196.8 ppm/C | -0.35 mV/V | -0.33 mV |
| fast_hot | 1.224840 V | 19.1 ppm/C | 32 | 231.0 ppm/C | 198.9 ppm/C | -0.05 mV/V | -0.23 mV |

The lowest TC falls at code 32 at every corner without mismatch, and each code away from it adds
about 6 to 7 ppm/C. These runs have no mismatch, so they say nothing of the spread of the
trimmed TC, which the `tc` bench judges on the transistors.

## Known limits of the model

The model's supply and load terms are single slopes, and its temperature terms hold one curvature
for VEB3 and a constant error in delta VBE. The -40 and 85 C errors of up to 0.29 mV above come
from those terms. The start-up threshold of 2.5 V is set, not fitted, and the start-up is fitted
from one supply ramp at mid-code.

## Failures of the model records

None of the record runs failed. The `model` bench now meets its own aim of 60 s a run, and the
records carry the limits of the model listed above.

## Load and line transients

`make transients` runs the benches `load_transient` and `line_transient` once at each of tt,
slow_cold and fast_hot, with 5 and 50 pF on VREF and no mismatch, two simulations at a time, and
rewrites this section:

```
signoff sim signoff/bulref.toml load_transient line_transient --corner tt,slow_cold,fast_hot --at cload=5p,50p --samples 0 -j 2 --out build/transients
```

CI does not run these benches, because no row of signoff/bulref.toml uses them. Both hold
mid-code at the level-shifter inputs, feed VDDA through the supply network of benches/supply.inc
and start from the checked operating point of benches/settled_op.inc. `load_transient` steps the
load from 0 to 100 uA in 100 ns at 10 us and back at 50 us, at the corner's supply.
`line_transient` raises VDDA by 0.3 V in 1 us at 10 us and lowers it again at 90 us, with no
load. The step starts at the corner's supply, or at 3.3 V where that would pass 3.6 V, so VDDA
stays within 3.0 to 3.6 V.

The peak is the largest excursion of VREF, either way, from its value settled before the edge.
The settling time runs from the start of the edge to the last time step at which VREF lies more
than 1 mV from its new settled value, the mean of the last 5 us before the next edge or the end.
Transient steps are at most 10 ns. A run stops with an error if VREF lay outside 1.0 to 1.45 V
or moved by more than 0.1 mV in the 5 us before the first edge, or had not settled 5 us before
the end of a window.

After a supply step the core's taps move by a few millivolts and recover over tens of
microseconds, and the tap filter passes that to VREF as a slow tail. Where the tail stays near
the 1 mV band it sets the settling time, so the supply step's settling time differs more between
corners than its peak does.

Run on 2026-12-26, on commit ea7712a, with the extracted core (capacitance only) and the other
blocks as schematics. The run took 5 min 51 s.

### Load step

| corner | load capacitance | 0 to 100 uA: peak, mV | 0 to 100 uA: settling, us | 100 to 0 uA: peak, mV | 100 to 0 uA: settling, us |
|---|---|---:|---:|---:|---:|
| tt | 5 pF | 38.9 | 0.53 | 49.6 | 0.51 |
| tt | 50 pF | 44.6 | 0.51 | 42.2 | 0.58 |
| slow_cold | 5 pF | 41.4 | 0.70 | 53.1 | 0.67 |
| slow_cold | 50 pF | 44.9 | 0.69 | 43.8 | 0.69 |
| fast_hot | 5 pF | 35.1 | 0.39 | 44.6 | 0.38 |
| fast_hot | 50 pF | 42.5 | 0.36 | 39.8 | 0.64 |

### Supply step

| corner | VDDA | load capacitance | up: peak, mV | up: settling, us | down: peak, mV | down: settling, us |
|---|---|---|---:|---:|---:|---:|
| tt | 3.3 to 3.6 V | 5 pF | 2.5 | 7.89 | 2.2 | 7.72 |
| tt | 3.3 to 3.6 V | 50 pF | 2.6 | 7.89 | 2.2 | 7.72 |
| slow_cold | 3.0 to 3.3 V | 5 pF | 2.5 | 1.19 | 2.1 | 1.18 |
| slow_cold | 3.0 to 3.3 V | 50 pF | 2.7 | 1.28 | 2.1 | 1.27 |
| fast_hot | 3.3 to 3.6 V | 5 pF | 2.3 | 7.54 | 2.2 | 7.43 |
| fast_hot | 3.3 to 3.6 V | 50 pF | 2.4 | 7.54 | 2.2 | 7.43 |
