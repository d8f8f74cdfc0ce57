# Crossings of the specification's ranges

The sign-off corners pair slow with cold and fast with hot. The runs below take each block's
shortest bench once, outside CI, to the other corners that the ranges allow: the process against
temperature, the supply at both ends, and the passives against the transistors. They were made by
`make crossings` (`crossings/run.sh`, which runs `signoff sim crossings/bulref_crossings.toml
BENCH --corner NAME --samples 0` for each bench and corner) on 2026-12-25, on commit 14edf6b, with
the extracted core and the other blocks as schematics, and no mismatch. The figures were copied
from that run's printout. The commits after it changed the trim and tc benches' read precision,
not the circuits.

| Corner | Process | Temperature | VDDA | VDDD | R and C |
|---|---|---|---|---|---|
| ff_hot_low_supply | ff | 85 C | 3.0 V | 1.6 V | low |
| ss_cold_low_rc | ss | -40 C | 3.0 V | 1.6 V | low |
| ss_cold_high_supply | ss | -40 C | 3.6 V | 1.95 V | low |
| ff_cold_high_rc | ff | -40 C | 3.6 V | 1.95 V | high |
| ss_hot_low_supply | ss | 85 C | 3.0 V | 1.6 V | high |

## Results

Each cell gives the figures of the bench and the verdict of its rows at that corner.

| Bench | ff_hot_low_supply | ss_cold_low_rc | ss_cold_high_supply | ff_cold_high_rc | ss_hot_low_supply |
|---|---|---|---|---|---|
| core_dc: native / mirror headroom (V) | 0.144 / 0.097, met | 0.152 / **0.007, missed** | 0.161 / 0.092, met | 0.150 / 0.114, met | 0.152 / 0.056, met |
| core_dc: core current (uA), core rejection (dB, stretch) | 2.78, 48.8 | 1.93, 46.1 | 1.93, 49.5 | 1.43, 47.9 | 2.13, 47.3 |
| core_loop: phase / gain margin | 67.3 deg / 18.5 dB, met | 71.1 / 20.5, met | 70.5 / 20.3, met | 74.0 / 20.3, met | 71.5 / 18.9, met |
| short: settled / peak of a 10 ns short (uA) | 689 / 5687, met | 460 / 5263, met | 485 / 5993, met | 362 / 5996, met | 534 / 5724, met |
| stability: least phase / gain margin | 63.0 deg / 12.8 dB, met | 62.3 / 13.3, met | 62.3 / 13.2, met | 71.9 / 11.8, met | 71.9 / 12.5, met |
| psrr (dB) | 46.1, met | 44.7, met | 46.3, met | 43.9, met | 44.4, met |
| load: step (mV) | 0.219, met | 0.275, met | 0.222, met | 0.247, met | 0.308, met |
| untrimmed: error at mid-code (mV) | -3.89 | -2.42 | -2.76 | -2.95 | -1.95 |
| startup: error / overshoot (%) | 0.012 / 0, met | 0.002 / 0, met | 0.001 / 0, met | 0.102 / 0, met | 0.394 / 0, met |
| trim: final error (mV), code | 1.229, 33, met | 0.029, 32, met | -0.181, 32, met | -0.471, 32, met | 0.863, 32, met |
| tc (ppm/C) | 20.5 | 17.4 | 17.0 | 18.1 | 18.5 |
| noise (nV/rtHz, stretch), replaced terms | 546, 0 | 461, 6 | 466, 69 | 519, 75 | 491, 0 |

The untrimmed and tc rows judge mismatch samples, so a run without mismatch gives their figures
and no verdict. Every untrimmed figure lies far inside 64 mV, and every tc figure under 80 ppm/C.

## What missed

At ss, -40 C, 3.0 V with low R and C, the NMOS cascode MK2 keeps only 7 mV of VDS - Vdsat against
the 50 mV of the project's mirror_headroom row. Low R raises the PTAT current, and with it every
VGS in the core, while the drop across the cascode bias resistor stays a fixed share of the
branch. The core still runs (1.93 uA, mid tap 1.2234 V), its loop keeps 71 deg, and every VREF
row at that corner is met. The case is listed in `signoff/pending` (crossing_mk2_headroom) and is
not a row of its own yet. A longer MK1 and MK2 would lower MN2's drain, at the cost of the
natives' 0.15 V of headroom, and is the next change to try.

The noise bench ran at every crossing. At ff, -40 C, 3.6 V with high R and C, where it used to stop
on 75 negative terms, it replaced those 75 terms, each a fully-on switch by its operating point,
and the stretch row is missed there as at every corner.
