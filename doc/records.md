# Model records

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

## Agreement of the fit with the transistors

Run on 2026-12-25, on the circuits of commit 84054f1, with `signoff sim signoff/bulref.toml model --corner C --samples 0`, at 27 C
and the corner's supply. The circuit figures come from the extracted core with the other blocks as
schematics, and every error is the model minus the circuit. The row model_agreement allows 1 mV
on the 64 codes. The other columns take codes 0, 32 and 63 away from the corner's own point, and
the own row model_away allows 1 mV on the largest of them (`model.away_error_mv`). The runs
`signoff sim signoff/bulref.toml model --corner C` on the circuits of commit 62e76b9 gave the same
figures to the digits given, and model_away read 0.2235 mV at tt, 0.2321 mV at slow_cold and
0.2849 mV at fast_hot.

| corner | 64 codes, mV | -40 C, mV | 85 C, mV | 3.0 V, mV | 3.6 V, mV | 100 uA, mV | run time |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 0.085 | 0.224 | 0.056 | 0.109 | 0.092 | 0.081 | 2 min 25 s |
| slow_cold | 0.118 | 0.133 | 0.031 | 0.118 | 0.232 | 0.113 | 2 min 25 s |
| fast_hot | 0.085 | 0.285 | 0.152 | 0.099 | 0.085 | 0.088 | 2 min 10 s |

The run times are wall-clock times with two of these runs sharing the machine. Alone, the tt run
took 2 min 15 s (`time signoff sim signoff/bulref.toml model --corner tt --samples 0`). About 90 % of
those runs went into the 79 checked operating points of the whole circuit, which failed Newton at
every code and fell back to source stepping or the transient op.

The whole circuit's operating points now start Newton from the seed of `benches/nodeset.inc`
(`doc/failures.md`), and every one of the 79 converges by Newton. On the circuits of commit
bfb6a22, `signoff sim signoff/bulref.toml model --corner C --samples 0 -j 2` took 47 s at tt, 45 s
at slow_cold and 50 s at fast_hot, one corner at a time. The 64 codes agreed within 0.085, 0.118 and
0.085 mV, as in the table, and model_away read 0.224 mV at tt, 0.138 mV at slow_cold and 0.285 mV
at fast_hot.

The fitted start-up is a delay of 18.2 us (tt), 23.7 us (slow_cold) and 14.7 us (fast_hot) from
VDDA crossing 2.5 V, followed by a time constant of 5.2, 6.5 and 4.2 us.

## VREF over temperature, supply and load

From the model with each corner's fit, `make records-model`, run on 2026-12-25 on the fits above. The temperature
coefficient is the box method from -40 to 85 C, as in the `tc` bench. Supply and load figures are
at 27 C.

| corner | VREF at code 32, 27 C | TC at code 32 | lowest TC, code | TC at code 0 | TC at code 63 | code 32, 3.0 to 3.6 V | code 32, 0 to 100 uA |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 1.225762 V | 18.7 ppm/C | 32 | 231.8 ppm/C | 197.4 ppm/C | -0.19 mV/V | -0.24 mV |
| slow_cold | 1.226937 V | 18.8 ppm/C | 32 | 231.7 ppm/C | 196.7 ppm/C | -0.35 mV/V | -0.29 mV |
| fast_hot | 1.224785 V | 19.1 ppm/C | 32 | 231.1 ppm/C | 198.7 ppm/C | -0.05 mV/V | -0.20 mV |

The lowest TC falls at code 32 at every corner without mismatch, and each code away from it adds
about 6 to 7 ppm/C. These runs have no mismatch, so they say nothing of the spread of the
trimmed TC, which the `tc` bench judges on the transistors.

## Known limits

The model's supply and load terms are single slopes, and its temperature terms hold one curvature
for VEB3 and a constant error in delta VBE. The -40 and 85 C errors of up to 0.29 mV above come
from those terms. The start-up threshold of 2.5 V is set, not fitted, and the start-up is fitted
from one supply ramp at mid-code.

## Failures

None of the record runs failed. The `model` bench now meets its own aim of 60 s a run, and the
records carry the limits of the model listed above.
