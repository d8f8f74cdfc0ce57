# Crossings of the specification's ranges

The sign-off corners pair slow with cold and fast with hot. The runs below take each block's
shortest bench once, outside CI, to the other corners that the ranges allow: the process against
temperature, the supply at both ends, and the passives against the transistors. They were made by
`make crossings` (`crossings/run.sh`, which runs `signoff sim crossings/bulref_crossings.toml
BENCH --corner NAME --samples 0` for each bench and corner) on 2026-12-25, on commit 818f36e (JOBS=3), with
the extracted core and the other blocks as schematics, and no mismatch. The figures were copied
from that run's printout (build/crossings.txt).

| Corner | Process | Temperature | VDDA | VDDD | R and C |
|---|---|---|---|---|---|
| ff_hot_low_supply | ff | 85 C | 3.0 V | 1.6 V | low |
| ss_cold_low_rc | ss | -40 C | 3.0 V | 1.6 V | low |
| ss_cold_high_supply | ss | -40 C | 3.6 V | 1.95 V | low |
| ff_cold_high_rc | ff | -40 C | 3.6 V | 1.95 V | high |
| ss_hot_low_supply | ss | 85 C | 3.0 V | 1.6 V | high |

## Results

Each cell gives the figures of the bench at that corner. Every row that the bench carries was met
there, except the two stretch rows named below.

| Bench | ff_hot_low_supply | ss_cold_low_rc | ss_cold_high_supply | ff_cold_high_rc | ss_hot_low_supply |
|---|---|---|---|---|---|
| core_dc: native / mirror headroom (V) | 0.116 / 0.065 | 0.134 / 0.055 | 0.138 / 0.059 | 0.118 / 0.081 | 0.133 / 0.068 |
| core_dc: core current (uA), core rejection (dB, stretch) | 2.78, 49.1 | 1.93, 47.5 | 1.93, 49.7 | 1.43, 48.2 | 2.13, 47.7 |
| core_loop: phase / gain margin | 67.2 deg / 18.7 dB | 70.5 / 20.3 | 70.3 / 20.3 | 74.0 / 20.3 | 71.4 / 19.2 |
| short: settled / peak of a 10 ns short (uA) | 688 / 5685 | 459 / 5260 | 484 / 5991 | 362 / 5995 | 533 / 5722 |
| stability: least phase / gain margin | 63.0 deg / 12.8 dB | 62.3 / 13.3 | 62.3 / 13.2 | 71.9 / 11.8 | 71.9 / 12.5 |
| psrr (dB) | 46.3 | 45.7 | 46.5 | 44.1 | 44.6 |
| load: step (mV) | 0.220 | 0.229 | 0.224 | 0.249 | 0.309 |
| untrimmed: error at mid-code (mV) | -3.86 | -2.70 | -2.73 | -2.91 | -1.91 |
| startup: error / overshoot (%) | 0.012 / 0 | 0.003 / 0 | 0.001 / 0 | 0.103 / 0 | 0.401 / 0 |
| trim: final error (mV), code | -1.234, 32 | 0.010, 32 | -0.125, 32 | -0.429, 32 | 0.872, 32 |
| tc (ppm/C) | 17.4 | 17.8 | 17.1 | 18.1 | 18.3 |
| noise (nV/rtHz, stretch), replaced terms | 545, 0 | 462, 6 | 466, 69 | 519, 75 | 490, 0 |

The buffer was reworked after this run (supply dips and supply current, `doc/failures.md`).
`signoff sim crossings/bulref_crossings.toml stability --corner NAME --samples 0` on its circuits
(commit 2ba1f4c) gave a least phase margin of 56.5, 56.4, 56.4, 66.6 and 67.2 deg and a least gain
margin of 11.2, 12.1, 12.1, 13.1 and 14.6 dB at the five corners in the order of the table. The
other benches were not run again at the crossings.

The untrimmed and tc rows judge mismatch samples, so a run without mismatch gives their figures
and no verdict. Every untrimmed figure lies far inside 64 mV, and every tc figure under 80 ppm/C.

## What missed

Only the stretch rows noise and core_rejection, which are missed at every sign-off corner too.

The first crossing run (2026-12-25, commit 14edf6b) left the NMOS cascode MK2 with 7 mV of VDS -
Vdsat at ss, -40 C, 3.0 V with low R and C, against the 0.05 V of the project's mirror_headroom
row. MK1 and MK2 are now 0.85 um long and the cascode bias resistor has 20 units (doc/failures.md),
which gives 0.055 V there, while the natives keep 0.116 V at ff, 85 C, 3.0 V.

The noise bench ran at every crossing. At ff, -40 C, 3.6 V with high R and C, where it used to stop
on 75 negative terms, it replaced those 75 terms, each a fully-on switch by its operating point.
