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
  | bulref_core    drawn: layout/bulref_core  |          | bulref_trim          |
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

The core is drawn and every row simulates its extraction (capacitance only); the other analog
blocks are simulated from their schematics with estimated wire loads. Each block is one
hand-written SPICE subcircuit in `circuit/`, except `bulref_mux.spice` and `bulref_core.spice`,
which are written by `circuit/gen_mux.py` and `circuit/gen_core.py` and say so in their first
lines. `circuit/bulref.spice` is the top level with the undrawn blocks' estimated wire loads in
subcircuits of their own. The trim register is synthesisable SystemVerilog; the whole-circuit
benches run it under ngspice's d_cosim, built from source with Verilator.

## Results

The table below is `spec/table.md` of the `signoff run signoff/bulref.toml` that `.ci/run` made
on a clean clone on 2026-12-25, on commit c1258e4, with a column added for the view. E marks a
figure simulated with the extracted core and the other blocks as schematics. Sign-off words such
a status "on the schematic", because the mux, level shifters, filter and buffer are not drawn;
no row is judged on the schematic core any more. Rows
marked "not measured" are parts not built yet. They, the missed stretch rows and the two
brown-out rows stand in `signoff/pending` with their reasons, so that run ended `SIGNOFF OPEN`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|
| VREF against the fixed target after the production trim at 27 C | at least -3, at most 3 | -1.231 | mV | tt temp=27 sample 5 | -1.231 | 0.951 | met on the schematic | E |
| VREF against the fixed target at mid-code, before trim | at least -64, at most 64 | -9.1066 | mV | fast_hot sample 7 | -9.1066 | 0.84171 | met on the schematic | E |
| box-method temperature coefficient from -40 to 85 C after the trim at 27 C | at most 80 | 29.392 | ppm/C | slow_cold temp=27 sample 8 | 18.375 | 29.392 | met on the schematic | E |
| supply rejection at VREF at 10 kHz | at least 40 | 43.555 | dB | slow_cold iload=100u | 43.555 | 46.117 | met on the schematic | E |
| settled VREF change for a 0 to 100 uA load step | at most 2 | 0.313 | mV | slow_cold cload=5p | 0.22 | 0.313 | met on the schematic | E |
| output current with VREF shorted to ground | at most 1000 | 704.4 | uA | fast_hot | 351.67 | 704.4 | met on the schematic | E |
| buffer loop phase margin | at least 50 | 62.997 | deg | fast_hot cload=50p iload=0 | 62.997 | 84.522 | met on the schematic | E |
| VREF error against its settled value 100 us after a 10 us supply ramp | at most 1 | 0.14013 | % | slow_cold cload=5p trim_code=63 | 0.0013304 | 0.14013 | met on the schematic | E |
| supply current with no load, from a transient | at most 60 | 54.201 | uA | tt | 54.201 | 54.201 | met on the schematic | E |
| box-method temperature coefficient at the typical corner after trim | at most 30 | 17.986 | ppm/C | tt temp=27 | 17.986 | 17.986 | met on the schematic (stretch) | E |
| output noise density at 10 kHz, estimated from .noise | at most 300 | 550.08 | nV/rtHz | fast_hot | 457.55 | 550.08 | missed on the schematic (stretch) | E |
| whole circuit, power-up, fuse load, serial trim and read-back at the typical corner | at least -3, at most 3 | -0.319 | mV | tt temp=27 | -0.319 | -0.319 | met on the schematic | E |
| whole circuit, power-up, fuse load, serial trim and read-back at every corner | at least -3, at most 3 | 1.154 | mV | fast_hot temp=27 | -0.319 | 1.154 | met on the schematic | E |
| largest difference between the fitted model and the transistors over all 64 codes at 27 C | at most 1 |  | mV |  |  |  | not measured | - |
| failed checks of the trim register bench around the model | at most 0 |  |  |  |  |  | not measured | - |
| unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured | - |
| worst setup slack at the slow Liberty corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | - |
| worst hold slack at the slow Liberty corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | - |
| worst setup slack at the fast Liberty corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | - |
| worst hold slack at the fast Liberty corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | - |
| detailed-routing DRC markers left in the routed trim register | at most 0 |  |  |  |  |  | not measured | - |
| buffer loop gain margin, at the phase margin's load points | at least 10 | 12.277 | dB | slow_cold cload=5p iload=100u | 12.277 | 16.542 | met on the schematic | E |
| least VDS - Vdsat of the native pair from -40 to 85 C | at least 0.1 | 0.15165 | V | slow_cold | 0.15165 | 0.15271 | met on the schematic | E |
| least VDS - Vdsat of the core mirrors and cascodes from -40 to 85 C | at least 0.05 | 0.055671 | V | slow_cold | 0.055671 | 0.10243 | met on the schematic | E |
| supply rejection of the core at the mid tap, 10 kHz | at least 55 | 46.299 | dB | slow_cold | 46.299 | 49.044 | missed on the schematic (stretch) | E |
| peak of VREF over a power-up with 1 and 10 us supply ramps, above its settled value | at most 1 | 0 | % | tt cload=50p ramp=1u trim_code=0 | 0 | 0 | met on the schematic | E |
| peak of VREF after VDDA returns from 1.0 V, above its settled value | at most 1 | 35.849 | % | fast_hot cload=50p trim_code=0 | 0.013073 | 35.849 | missed on the schematic | E |
| peak of VREF after VDDA returns from a dip to 2.0 or 2.5 V, above its settled value | at most 1 | 40.519 | % | slow_cold cload=50p dip=2.0 trim_code=63 | 0.044496 | 40.519 | missed on the schematic | E |
| box-method temperature coefficient after the trim at 27 C, every one of 30 mismatch samples | at most 60 | 28.944 | ppm/C | tt temp=27 sample 19 | 16.593 | 28.944 | met on the schematic | E |
| sigma of VREF against the fixed target at mid-code over 30 mismatch samples, mostly constant offset that the trim turns into TC | at most 4 | 1.95 | mV | tt, sigma of 30 samples | 1.95 | 1.95 | met on the schematic | E |
| VREF at 100 us with VDDD still down, against its mid-code value just before the fuse load | at most 1 | 0.085685 | % | slow_cold cload=5p trim_code=0 | 0.002782 | 0.085685 | met on the schematic | E |
| phase margin of the core loop through the native gates, follower and MN1 | at least 50 | 67.322 | deg | fast_hot | 67.322 | 74.327 | met on the schematic | E |
| gain margin of the core loop through the native gates, follower and MN1 | at least 10 | 18.497 | dB | fast_hot | 18.497 | 20.598 | met on the schematic | E |

The own rows `startup_overshoot_brownout` and `brownout_shallow_overshoot` are missed: after VDDA
returns from a dip, VREF overshoots by up to 36 % at fast_hot after a dip to 1.0 V and 41 % at slow_cold after a dip to 2.0 V because the buffer's second stage is
held by charge rather than by a current while its first stage recovers (`doc/failures.md`). The
stretch rows for noise and for the core's own supply rejection are missed as well. The offset
budget behind the mismatch rows is in `doc/offset_budget.md`, the runs at the crossings of the
ranges in `doc/crossings.md`, and each finding with its fix in `doc/design_review.rst`.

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
- the cascode bias resistor, 20 units of 22.12 um in one row over an n-well tied to VDDA;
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

`signoff run signoff/bulref_core.toml` in that same CI run ended `SIGNOFF PASS`. Its figures are of
the extracted layout, with capacitance only.

| Check | Result |
|---|---|
| DRC (KLayout deck and Magic's full rules) | no violation |
| LVS | 332 devices and 67 ports match |
| Size | 202.5 by 437.5 um, bulref_core.area_um2 = 88598 |
| Extracted wiring capacitance | 7050 fF |
| core_startup error at 100 us (at most 1 %) | 0.0011 to 0.0368 %, worst at slow_cold |
| Planted fault q2_emitter_on_q1 | caught by LVS (Q1 with 2 units, Q2 with 7) |

The planted fault, `tests/faults/q2_emitter_on_q1.patch`, wires one Q2 emitter to the Q1 net, and
LVS catches it.

## Commands

    make layout       the core's GDS, build/gds/bulref_core.gds
    make layout-png   doc/layout_core.png from that GDS
    make netlists     rewrite the committed generated netlists from their generators
    make trim         production trim at 27 C on the typical corner, from blank fuses
    make budget       offset budget of the matched devices (doc/offset_budget.md)
    make crossings    each block's shortest bench at the crossings of the ranges (outside CI)
    make logic        the trim register's self-checking bench around the model, under Verilator
    make reset        the trim register's reset test under Icarus
    make flow         the trim register through OpenROAD-flow-scripts on sky130hd (flow/README.md)
    make flow-png     doc/flow_trim.png from the routed register's GDS
    make plots        the datasheet's curves in doc/plots/ from signoff sim runs (outside CI)
    make test         the project's tests, then signoff run on each configuration in signoff/

Each command builds what it needs first (the Verilator library of the trim register for d_cosim,
the generated netlists in build/circuit/, which sign-off compares with the committed ones, and
the core's GDS). `make target` takes the trim target again from the typical corner's zero-TC
point and rewrites `trim/target.inc`, which is committed.

`make trim` reads VREF at mid-code, computes the code with `trim/trim_code.py`, scans it in
through the register, reads again, corrects by at most one code, and prints each reading, the
code, the fuse word to program and the final error.

## Power-up and VDDD

VREF comes up from VDDA alone. While VDDD is down, the level shifters rest at mid-code, so a VDDD
made by an LDO that VREF feeds may come up later. The register holds mid-code while rst_n is low
and loads the fuses on the third rising clk edge after rst_n rises, so a trimmed part steps by its
whole trim (about 80 mV at codes 0 and 63, row `startup_without_vddd`) once VDDD is up, rst_n is
released and three clock edges have passed. The start-up rows assume both supplies ramp in 1 to
10 us through 2 Ohm and 200 pF (`benches/supply.inc`), rst_n released at 20 us and three 1 MHz
clock edges after it.

## Tools

The project needs ngspice 45 with its vlnggen script, Verilator 5, Icarus Verilog, GNU make,
Python 3 with pytest (from the distribution's python3-pytest), a Python with KLayout's module
(`PYTHON_EXE`), Yosys with its built-in slang front end, OpenROAD with OpenSTA and
OpenROAD-flow-scripts (`FLOW_HOME`), the sky130A kit under `PDK_ROOT`, and `signoff`, the sign-off
command of the machine, which judges the rows. `make plots` alone needs matplotlib (the
distribution's python3-matplotlib), and CI does not run it. The last line of a `signoff run` is its verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything which failed stands in `signoff/pending`.

## Time

The whole CI run (`.ci/run` on a clean clone beside a copy of the shared folder, with an empty
HOME) took 23 minutes of wall time on 2026-12-25, on commit c1258e4 and an 8-core machine;
`make test` took 1360 s of it. Its 161 pytest tests passed, `signoff run signoff/bulref.toml`
ended `SIGNOFF OPEN` with the figures of the Results, and `signoff run signoff/bulref_core.toml`
ended `SIGNOFF PASS`. A second such run on commit ee794ea, after a clean-up of test and bench
helpers, took 1309 s for `make test` with the same verdicts and an identical `spec/table.md`. The time of each bench in
the first run is in `doc/bench_times.md`.
