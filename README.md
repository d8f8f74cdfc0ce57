# Bulref

Bulref is a trimmed bandgap reference macro for a sub-GHz radio on SKY130. From a 3.0 to 3.6 V
analog supply and over -40 to 85 C it gives a buffered reference of about 1.2 V (VREF) that
sources 0 to 100 uA into 5 to 50 pF. One production trim at 27 C, a 6-bit code held in a small
register on the 1.8 V domain and blown into fuses, sets VREF within 3 mV of a fixed target.

## Block diagram

```
            VDDA (3.0 to 3.6 V)                                  VDDD (1.6 to 1.95 V)
              |                                                     |
  +-----------+-------------------------------+          +----------+-----------+
  | bulref_core           circuit/bulref_core |          | bulref_trim          |
  |  start-up, cascode PMOS mirror            |          |  rtl/bulref_trim.sv  |
  |  native pair MN1 MN2, follower, cascode   |          |  rst_n  fuse[5:0]    |
  |  Q1 (1 unit) | R1 + Q2 (8 units)          |          |  clk  test_mode      |
  |  PTAT copy -> res_high_po string -> Q3    |          |  scan_in  scan_load  |
  +---+------------------------+--------------+          +----------+-----------+
      | tap[63:0]              | ibias (PTAT)                       | code[5:0], code_n[5:0]
      v                        |                         +----------v-----------+
  +---+------------------+     |                         | bulref_level_shifter |
  | bulref_mux           |<----------- sel[5:0], sel_n[5:0] (VDDA) | x6          |
  | 6-level NMOS tree    |     |                         +----------------------+
  +---+------------------+     |
      | vtap                   |
  +---v------------------+  +--v-------------------+
  | bulref_filter        |->| bulref_buffer        |---> VREF, VSENSE
  | res_high_po, MIM     |  | two-stage Miller     |
  +----------------------+  +----------------------+
```

Each block is one hand-written SPICE subcircuit in `circuit/`, except `bulref_mux.spice` and
`bulref_core.spice`, which are written by `circuit/gen_mux.py` and `circuit/gen_core.py` and say
so in their first lines. `circuit/bulref.spice` is the top level with each block's estimated wire
loads in a subcircuit of their own. The trim register is synthesisable SystemVerilog; the
whole-circuit benches run it under ngspice's d_cosim, built from source with Verilator.

## Results

The table below is `spec/table.md` of `signoff run signoff/bulref.toml`, run on 2026-12-25 on
commit ac32f6b (the circuits and benches of that commit). Every figure is of the schematic: the
core is drawn now (see Layout), but its extraction does not yet replace the schematic in the rows
of `signoff/bulref.toml`. Rows marked "not measured" are parts not built yet; they and the
stretch rows that are missed stand in `signoff/pending` with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF against the fixed target after the production trim at 27 C | at least -3, at most 3 | 1.044 | mV | tt temp=27 sample 2 | -1.016 | 1.044 | met on the schematic |
| VREF against the fixed target at mid-code, before trim | at least -64, at most 64 | 19.312 | mV | tt sample 1 | -7.7724 | 19.312 | met on the schematic |
| box-method temperature coefficient from -40 to 85 C after the trim at 27 C | at most 80 | 39.273 | ppm/C | tt temp=27 sample 1 | 23.129 | 39.273 | met on the schematic |
| supply rejection at VREF at 10 kHz | at least 40 | 45.021 | dB | slow_cold iload=100u | 45.021 | 47.061 | met on the schematic |
| settled VREF change for a 0 to 100 uA load step | at most 2 | 0.558 | mV | slow_cold cload=5p | 0.481 | 0.558 | met on the schematic |
| output current with VREF shorted to ground | at most 1000 | 705.28 | uA | fast_hot | 355.55 | 705.28 | met on the schematic |
| buffer loop phase margin | at least 50 | 70.632 | deg | fast_hot cload=50p iload=0 | 70.632 | 90.915 | met on the schematic |
| VREF error against its settled value 100 us after a 10 us supply ramp | at most 1 | 0.064618 | % | slow_cold cload=5p trim_code=63 | 8.8547e-05 | 0.064618 | met on the schematic |
| supply current with no load, from a transient | at most 60 | 52.461 | uA | tt | 52.461 | 52.461 | met on the schematic |
| box-method temperature coefficient at the typical corner after trim | at most 30 | 17.773 | ppm/C | tt temp=27 | 17.773 | 17.773 | met on the schematic (stretch) |
| output noise density at 10 kHz, estimated from .noise | at most 300 | 597.04 | nV/rtHz | fast_hot | 500.49 | 597.04 | missed on the schematic (stretch) |
| whole circuit, power-up, fuse load, serial trim and read-back at the typical corner | at least -3, at most 3 | -0.906 | mV | tt temp=27 | -0.906 | -0.906 | met on the schematic |
| whole circuit, power-up, fuse load, serial trim and read-back at every corner | at least -3, at most 3 | -0.906 | mV | tt temp=27 | -0.906 | 0.834 | met on the schematic |
| largest difference between the fitted model and the transistors over all 64 codes at 27 C | at most 1 |  | mV |  |  |  | not measured |
| failed checks of the trim register bench around the model | at most 0 |  |  |  |  |  | not measured |
| unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow Liberty corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow Liberty corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack at the fast Liberty corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the fast Liberty corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| detailed-routing DRC markers left in the routed trim register | at most 0 |  |  |  |  |  | not measured |
| least VDS - Vdsat of the native pair from -40 to 85 C | at least 0.1 | 0.19874 | V | slow_cold | 0.19874 | 0.23319 | met on the schematic (stretch) |
| least VDS - Vdsat of the core mirrors and cascodes from -40 to 85 C | at least 0.05 | 0.08017 | V | slow_cold | 0.08017 | 0.11311 | met on the schematic (stretch) |
| supply rejection of the core at the mid tap, 10 kHz | at least 55 | 46.351 | dB | slow_cold | 46.351 | 48.555 | missed on the schematic (stretch) |
| VREF at 100 us with VDDD still down, against its value once VDDD is up and the fuses are loaded | at most 1 | 0.039348 | % | slow_cold cload=5p | 0.00049019 | 0.039348 | met on the schematic |
| phase margin of the core loop through the native gates, follower and MN1 | at least 50 | 77.915 | deg | fast_hot | 77.915 | 81.029 | met on the schematic |
| VREF against the fixed target after the production trim at 27 C, 10 mismatch samples | at least -3, at most 3 | -1.176 | mV | slow_cold temp=27 sample 5 | -1.176 | 1.084 | met on the schematic |
| VREF against the fixed target at mid-code, before trim, 10 mismatch samples | at least -64, at most 64 | 16.91 | mV | slow_cold sample 1 | -10.385 | 16.91 | met on the schematic |
| box-method temperature coefficient after the trim at 27 C, 10 mismatch samples | at most 80 | 39.547 | ppm/C | slow_cold temp=27 sample 1 | 18.541 | 39.547 | met on the schematic |

That run ended `SIGNOFF OPEN` (everything that failed is on the pending list). The drawn core
has its own configuration, `signoff/bulref_core.toml`, whose results are under Layout.
Two stretch rows are missed on the schematic: the noise at 10 kHz (500 to 597 nV/rtHz against
300) and the core's own supply rejection (46.4 to 48.6 dB against the 55 dB design target). The
project's own rows and the reasons for each fix are in `doc/design_review.rst`; the design
failures met so far are in `doc/failures.md`.

## Layout

The core is drawn by one script, `layout/bulref_core.py`, with KLayout's Python module. `make
layout` writes `build/gds/bulref_core.gds`, and `make layout-png` renders the picture below
(`doc/layout_core.png`, written by that target with KLayout's own renderer). Device sizes and
finger counts are in the table at the top of the script, and the resistor counts come from
`circuit/gen_core.py`, so a resized device is a one-line change that LVS checks.

![bulref_core layout](doc/layout_core.png)

From the top down, the core contains:

- the tap string, the base units under tap 0 and the 22 units of R1 in one array of identical
  res_high_po stripes (4 rows of 70, in serpentine order), with R1 spread evenly through every row,
  a dummy stripe at both ends of each row and 14 more dummies that fill the last row (the centroid
  of R1 lies within 1 um of the string's in both directions);
- the cascode bias resistor, 25 units of 22.12 um in one row over an n-well tied to VDDA;
- the PNP array of the kit's cell sky130_fd_pr__pnp_05v5_W3p40L3p40, 5 by 5 with Q1 in the centre,
  the eight Q2 around it and a ring of 16 dummies, then Q3 inside its own ring of 8 dummies, and
  the 45 by 45 um bridge capacitor XCB beside Q3 and the cascode bias resistor;
- the PMOS mirror in 7 rows (MP1, MP2, MP3, then MP4 MP5 MP4, then MP3, MP2, MP1), described below;
- the PMOS cascodes and the start-up pull-up in one row;
- the native pair in 4 rows (AB, BA, BA, AB), each row two drain-sharing pairs of 12.5 by 24 um
  fingers between dummy fingers, so that MN1 and MN2 have the same centroid;
- the start-up kick MSK and its diode MSD, the NMOS cascodes, the follower, the bias devices and
  the rest of the start-up.

Each stack of the mirror (MP1, MP2 and MP3, three devices of 60 by 20 um in series) is drawn as two
units. A unit is one diffusion of six 15 by 20 um fingers folded about the stack's drain (VDDA,
MPkS2, MPkS1, MPk, drain, MPk, MPkS1, MPkS2, VDDA), so the three devices of a stack share the unit's
centroid. The units lie one to a row with a dummy finger at both ends, and each stack has one unit
in the upper half and one in the lower half, mirrored about the middle row. Every device of every
branch therefore has the array's centroid, and the inner nodes of each stack (mp1s1 to mp3s2) join
the two units through the channel. The gate tracks of the seven rows join on a metal3 spine over
their n-wells, so a single stub of pa crosses the quiet tracks. The middle row holds MP5, one 9 um finger, between the two 9 um
fingers of MP4. Each finger has a diffusion of its own, and the two of MP4 carry the row's dummy
fingers. Fingers of 4.5 um would fall in another model bin than the netlist's devices (see
`doc/failures.md`).

Every array and row has its own guard ring: p-tap rings at VSSA around the PNP arrays, the string
and the NMOS rows, and n-tap rings at VDDA in the n-wells of the PMOS rows and the cascode bias
resistor. The nets between the parts run on one metal3 track each in the channel on the left,
which each part reaches on metal2. The tracks of the nets that follow VDDA (pa, pb, pa1 to pa5
and the inner nodes of the stacks) lie outermost over an n-well at VDDA, and the quiet nets lie
nearest the parts, with VDDA, sx, vbn and VSSA between the two groups. Capacitance between the
two groups, or from a following net to the substrate, costs supply rejection (see `doc/failures.md`).

| Port | Layer | Place |
|---|---|---|
| VDDA, VSSA, ibias | metal3 | upper end of its channel track |
| tap63 to tap0 | metal4 | upper edge, in order from left to right, where the mux sits |

`signoff run signoff/bulref_core.toml`, run on 2026-12-25 on commit b3fee8c, ended `SIGNOFF
PASS`. Its figures are of the extracted layout, with capacitance only.

| Check | Result |
|---|---|
| DRC (KLayout deck and Magic's full rules) | no violation |
| LVS | 332 devices and 67 ports match |
| Size | 202.5 by 437.5 um, bulref_core.area_um2 = 88598 |
| Extracted wiring capacitance | 7041 fF, of which 4.5 pF between VDDA and VSSA |
| core_startup error at 100 us (at most 1 %) | 0.153 % at tt, 0.810 % at slow_cold, 0.017 % at fast_hot |
| Planted fault q2_emitter_on_q1 | caught by LVS (Q1 with 2 units, Q2 with 7) |

The planted fault, `tests/faults/q2_emitter_on_q1.patch`, wires one Q2 emitter to the Q1 net.
The schematic core gives 0.745 % in core_startup at slow_cold, so the layout costs about 0.07 %
there.

With the extracted core in the rows, `signoff sim signoff/bulref.toml BENCH --corner X -j 2` on
commit b3fee8c gives the figures below. psrr_db is the supply rejection at VREF at 10 kHz (at
least 40 dB), core_psrr_db the core's own at the mid tap (stretch row of 55 dB, judged in
`core_dc`), error_mv the untrimmed VREF error at mid-code with no mismatch (`untrimmed
--samples 0`), and pm_deg and gm_db the margins of the core loop (at least 50 deg and 10 dB).

| Corner | psrr_db | core_psrr_db | error_mv | pm_deg | gm_db |
|---|---|---|---|---|---|
| tt | 48.80 | 49.41 | -0.32 | 70.56 | 19.41 |
| slow_cold | 47.36 | 47.29 | -1.66 | 74.31 | 20.60 |
| fast_hot | 49.46 (100 uA load only) | 50.12 | no result | no result | no result |

At fast_hot the operating point of `psrr` without load, of `untrimmed` and of `core_loop` does
not converge, and ngspice's fallback transient settles with 0.16 uA in the core, which the benches
refuse (1 to 4 uA). The schematic core does the same with `--schematic`, so the cause lies in how
these benches find the operating point of the stacked mirror, not in the layout.

The schematic core gives 53.84, 52.17 and 54.96 dB of psrr_db and 56.30, 53.32 and 57.09 dB of
core_psrr_db (tt, slow_cold, and fast_hot with the 100 uA load), so the drawn core costs 5 to 7 dB
of supply rejection. In the extracted netlist at tt, the wiring capacitance from the nets that
follow VDDA to VSSA accounts for about 4 dB of it, and pa's 23 fF alone for about 2 dB.

## Commands

    make layout       the core's GDS, build/gds/bulref_core.gds
    make layout-png   doc/layout_core.png from that GDS
    make trim         production trim at 27 C on the typical corner, from blank fuses
    make test         the trim code's tests, then signoff run on each configuration in signoff/

    make trim     production trim at 27 C on the typical corner, from blank fuses
    make budget   offset budget of the matched devices at the typical corner (doc/offset_budget.md)
    make test     the trim code's tests, then signoff run on each configuration in signoff/

Each command builds what it needs first (the Verilator library of the trim register for d_cosim,
the generated netlists, and pytest if it is missing). `make target` takes the trim target again
from the typical corner's zero-TC point and rewrites `trim/target.inc`, which is committed.

`make trim` reads VREF at mid-code, computes the code with `trim/trim_code.py`, scans it in
through the register, reads again, corrects by at most one code, and prints each reading, the
code, the fuse word to program and the final error. In the `trim` bench of that run, at tt
without mismatch, it read 1.2268 V at mid-code and 1.2243 V at code 31 (fuse word 63), 0.906 mV
under the 1.225246 V target (schematic).

## Tools

The project needs ngspice 45 with its vlnggen script, Verilator, GNU make, Python 3 with pytest,
the sky130A kit under `PDK_ROOT`, and `signoff`, the sign-off command of the machine, which
judges the rows. The last line of a `signoff run` is its verdict: only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything which failed stands in `signoff/pending`.

## Time

The CPU time of each bench at the typical corner is in `doc/bench_times.md`. The whole CI run
(`.ci/run` on a clean clone with an empty HOME) took 242 s of wall time on 2026-12-25, on commit
8ca5082 and an 8-core machine; `make test` took 241 s of it. Its 120 pytest tests passed and both
`signoff run`s ended `SIGNOFF OPEN` with the figures of the Results.
