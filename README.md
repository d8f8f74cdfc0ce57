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
  | bulref_core    drawn: layout/bulref_core  |          | bulref_trim  routed  |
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
benches run it under ngspice's d_cosim, built from source with Verilator, and `flow/` places and
routes it on sky130hd. `model/bulref_model.sv` is a real-valued model of VREF, fitted at each
corner from block runs of the transistors. The datasheet is `doc/datasheet.md`.

## Results

The table below is `spec/table.md` of the `signoff run signoff/bulref.toml` inside the CI run of
2026-12-26 on commit 7620c61, with a column added for the view. E marks a figure simulated with
the extracted core (capacitance only) and the other blocks as schematics. The sign-off reports such
a row as met "on the schematic", because the mux, level shifters, filter and buffer are not drawn.
RTL marks a run of the trim register's SystemVerilog, routed a check of the trim register as the
flow placed and routed it, and model the fitted real-valued model. The run ended `SIGNOFF PASS`.
The two missed stretch rows gate nothing and stand in `signoff/pending` with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|
| VREF against the fixed target after the production trim at 27 C | at least -3, at most 3 | -1.212 | mV | fast_hot temp=27 sample 5 | -1.212 | 1.129 | met on the schematic | E |
| VREF against the fixed target at mid-code, before trim | at least -64, at most 64 | -8.5602 | mV | fast_hot sample 8 | -8.5602 | 1.8846 | met on the schematic | E |
| box-method temperature coefficient from -40 to 85 C after the trim at 27 C | at most 80 | 29.138 | ppm/C | fast_hot temp=27 sample 4 | 17.111 | 29.138 | met on the schematic | E |
| supply rejection at VREF at 10 kHz | at least 40 | 48.944 | dB | slow_cold iload=100u | 48.944 | 50.299 | met on the schematic | E |
| settled VREF change for a 0 to 100 uA load step | at most 2 | 0.323 | mV | slow_cold cload=5p | 0.262 | 0.323 | met on the schematic | E |
| output current with VREF shorted to ground | at most 1000 | 702.51 | uA | fast_hot | 350.39 | 702.51 | met on the schematic | E |
| buffer loop phase margin | at least 50 | 56.792 | deg | fast_hot cload=50p iload=0 | 56.792 | 85.365 | met on the schematic | E |
| VREF error against its settled value 100 us after a 10 us supply ramp | at most 1 | 0.14114 | % | slow_cold cload=50p trim_code=63 | 0.0014189 | 0.14114 | met on the schematic | E |
| supply current with no load, from a transient | at most 60 | 41.822 | uA | tt | 41.822 | 41.822 | met on the schematic | E |
| box-method temperature coefficient at the typical corner after trim | at most 30 | 16.92 | ppm/C | tt temp=27 | 16.92 | 16.92 | met on the schematic (stretch) | E |
| output noise density at 10 kHz, estimated from .noise | at most 300 | 549.56 | nV/rtHz | fast_hot | 457.48 | 549.56 | missed on the schematic (stretch) | E |
| whole circuit, power-up, fuse load, serial trim and read-back at the typical corner | at least -3, at most 3 | -0.229 | mV | tt temp=27 | -0.229 | -0.229 | met on the schematic | E |
| whole circuit, power-up, fuse load, serial trim and read-back at every corner | at least -3, at most 3 | -1.21 | mV | fast_hot temp=27 | -1.21 | 0.937 | met on the schematic | E |
| largest difference between the fitted model and the transistors over all 64 codes at 27 C | at most 1 | 0.1175 | mV | slow_cold temp=27 | 0.084655 | 0.1175 | met on the schematic | E and model |
| failed checks of the trim register bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and model |
| unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| worst setup slack at the slow Liberty corner with a 5% derate | at least 0 | 9.3394 | ns | tt | 9.3394 | 9.3394 | met | routed |
| worst hold slack at the slow Liberty corner with a 5% derate | at least 0 | 1.2307 | ns | tt | 1.2307 | 1.2307 | met | routed |
| worst setup slack at the fast Liberty corner with a 5% derate | at least 0 | 9.7288 | ns | tt | 9.7288 | 9.7288 | met | routed |
| worst hold slack at the fast Liberty corner with a 5% derate | at least 0 | 0.2864 | ns | tt | 0.2864 | 0.2864 | met | routed |
| detailed-routing DRC markers left in the routed trim register | at most 0 | 0 |  | tt | 0 | 0 | met | routed |
| buffer loop gain margin, at the phase margin's load points | at least 10 | 11.221 | dB | fast_hot cload=50p iload=0 | 11.221 | 15.176 | met on the schematic | E |
| least VDS - Vdsat of the native pair from -40 to 85 C | at least 0.1 | 0.11919 | V | fast_hot | 0.11919 | 0.13309 | met on the schematic | E |
| least VDS - Vdsat of the core mirrors and cascodes from -40 to 85 C | at least 0.05 | 0.06817 | V | fast_hot | 0.06817 | 0.069414 | met on the schematic | E |
| supply rejection of the core at the mid tap, 10 kHz | at least 55 | 46.973 | dB | slow_cold | 46.973 | 49.328 | missed on the schematic (stretch) | E |
| peak of VREF over a power-up with 1 and 10 us supply ramps, above the settled level of the code in force (mid-code until the fuse load) | at most 1 | 0 | % | tt cload=50p ramp=1u trim_code=0 | 0 | 0 | met on the schematic | E |
| peak of VREF after VDDA returns from 1.0 V, above its settled value | at most 1 | 0.7663 | % | fast_hot cload=50p trim_code=0 | 0.013159 | 0.7663 | met on the schematic | E |
| peak of VREF after VDDA returns from a dip to 2.0 or 2.5 V, above its settled value | at most 1 | 0.65225 | % | fast_hot cload=50p dip=2.5 trim_code=0 | 0.00026604 | 0.65225 | met on the schematic | E |
| VREF against its settled value 100 us after VDDA returns from a dip to 1.0 or 2.0 V, with 100 uA of load | at most 1 | 0.026111 | % | slow_cold cload=50p dip=2.0 iload=100u trim_code=63 | 0 | 0.026111 | met on the schematic | E |
| box-method temperature coefficient after the trim at 27 C, every one of 30 mismatch samples | at most 60 | 30.319 | ppm/C | tt temp=27 sample 30 | 16.769 | 30.319 | met on the schematic | E |
| sigma of VREF against the fixed target at mid-code over 30 mismatch samples, mostly constant offset that the trim turns into TC | at most 4 | 3.1773 | mV | tt, sigma of 30 samples | 3.1773 | 3.1773 | met on the schematic | E |
| supply current with no load, at every corner | at most 60 | 56.301 | uA | fast_hot | 29.551 | 56.301 | met on the schematic (stretch) | E |
| VREF at 100 us with VDDD still down, against its mid-code value just before the fuse load | at most 1 | 0.086337 | % | slow_cold cload=5p trim_code=0 | 0.0029453 | 0.086337 | met on the schematic | E |
| phase margin of the core loop through the native gates, follower and MN1 | at least 50 | 67.211 | deg | fast_hot | 67.211 | 73.995 | met on the schematic | E |
| gain margin of the core loop through the native gates, follower and MN1 | at least 10 | 18.757 | dB | fast_hot | 18.757 | 20.575 | met on the schematic | E |
| largest difference between the fitted model and the transistors at codes 0, 32 and 63, read at -40 and 85 C, at 3.0 and 3.6 V, and with 100 uA of load | at most 1 | 0.28708 | mV | fast_hot temp=27 | 0.1399 | 0.28708 | met on the schematic | E and model |

Every row is met. The stretch rows for noise and for the core's own supply rejection are missed.
The sigma of the untrimmed error over 30 samples reads 3.18 mV, and the offset budget
(`doc/offset_budget.md`) gives 3.1 mV. A sample number names one draw of one bench, so sample 5
of the trim row and sample 5 of the tc rows are different parts: the trim deck holds more kit
devices (the register's drivers), which shifts the draws (see the datasheet's Key parameters). The brown-out rows are met with 50 pF on VREF and 1 us edges
of VDDA. Faster returns of VDDA and 5 pF on VREF overshoot by more, which the datasheet gives as
limitations. The runs at the crossings of the ranges are in `doc/crossings.md`, and each finding
with its fix in `doc/design_review.rst`. The load and line transients, which no row judges, are in
`doc/records.md` (`make transients`) and in the datasheet.

## Buffer

`circuit/bulref_buffer.spice` is a two-stage Miller amplifier with a current-limited PMOS output
stage. Its first stage is an NMOS pair whose Miller capacitor returns to a cascode source, which
gives the buffer 49 to 50 dB of supply rejection at 10 kHz, and a capacitor from that source to
VDDA (XCV) lets the output stage's gate follow fast edges of VDDA. The output stage (XM6, in series
with the current limit XMS) works against a 24-unit pull-down (XMD) that follows the core's PTAT
current. The buffer takes its bias from the core.

When VDDA falls to within about one PMOS gate voltage of VREF, or while the first stage or the
current limit has no bias (at power-up and in a deep dip), a hold lifts the output stage's gate to
VDDA and switches the pull-down off, so VREF keeps the charge of its load capacitor. The hold lets go
only once the limit leg carries its current again, and the pull-down returns after it. A capacitor
from VREF to the hold node (XCQ) takes back the charge that the hold couples into VREF, which is
balanced for 50 pF. `doc/failures.md` gives the runs behind each of these, and the datasheet's
limitations the cases outside the rows. The same hold engages when VREF rises to within about one
PMOS gate voltage of VDDA, for example after a short of VREF to VSSA is released and VREF
overshoots, and it then keeps VREF high until its load discharges it.

## Layout

The core is drawn by one script, `layout/bulref_core.py`, with KLayout's Python module. `make
layout` writes `build/gds/bulref_core.gds`, and `make layout-png` renders the picture below
(`doc/layout_core.png`, written by that target with KLayout's own renderer). The picture names
each part and carries a 50 um scale bar. The layout script writes the outline of each part as it
places it to `build/gds/bulref_core.parts.json`, and `layout/render.py` sets the labels beside the
parts from that file, so a moved part keeps its label. Device sizes and finger counts are in the
table at the top of the script, and the resistor counts come from `circuit/gen_core.py`, so a
resized device is a change to that table and to the generator, which
LVS and the pytest suite check.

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
fingers.

The kit's models are binned by W and L, and inside a bin they still depend on W, so a device
simulated as wide as all its fingers is not the device that is drawn. `circuit/gen_core.py`
therefore writes every device of the core as one instance a drawn finger (XMP1_0 to XMP1_3 for
the 60 um XMP1, and so on), and the schematic core gives the extracted core's VREF at tt within
0.1 uV (see `doc/failures.md`). When you change a size or a finger count in the layout's device
table, change it in the generator too. `tests/test_core_fingers.py` fails until both agree.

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

`signoff run signoff/bulref_core.toml`, run on 2026-12-26 on commit 9c97b1f (the netlist in drawn
fingers), ended `SIGNOFF PASS`. Its figures are of the extracted layout, with capacitance only.

| Check | Result |
|---|---|
| DRC (KLayout deck and Magic's full rules) | no violation |
| LVS | 377 devices and 67 ports match |
| Size | 202.5 by 437.5 um, bulref_core.area_um2 = 88598 |
| Extracted wiring capacitance | 7011 fF |
| core_startup error at 100 us (at most 1 %) | 0.0011 to 0.0371 %, worst at slow_cold |
| Planted fault q2_emitter_on_q1 | caught by LVS (Q1 with 2 units, Q2 with 7) |

The planted fault, `tests/faults/q2_emitter_on_q1.patch`, wires one Q2 emitter to the Q1 net, and
LVS catches it.

## Trim register

The register (`rtl/bulref_trim.sv`) loads the fuse word on the third rising clk edge after rst_n
rises and takes a serial code MSB first in test mode (`doc/datasheet.md`). Three benches judge
it, each with no analog corner:

| Bench | Tool | What it does |
|---|---|---|
| logic | Verilator (`tb/bulref_trim_tb.sv`) | the register around the VREF model: blank fuses, the third-edge fuse load, MSB-first scan, load and read-back, reset in test mode, and one LSB a code at all 64 codes; prints the count of failed checks |
| reset | Icarus (`tb/bulref_trim_reset_tb.sv`) | rst_n falls after time zero, and every output is checked for x and z in reset and after the fuse load |
| flow | OpenROAD-flow-scripts (`flow/`) | synthesis, placement and routing on sky130hd at 10 MHz, repaired at both corners, then OpenSTA at the slow and the fast Liberty corner with a 5 % derate |

The figures of the trim register's rows in the Results come from that run. The flow bench
(`signoff sim signoff/bulref.toml flow`, 57 s on two threads) also prints the routed block's size:

| Figure | Slow (ss, 100 C, 1.60 V) | Fast (ff, -40 C, 1.95 V) |
|---|---|---|
| worst setup or max-delay slack, 5 % derate | 9.34 ns | 9.73 ns |
| worst hold slack, 5 % derate | 1.23 ns | 0.29 ns |

| Figure | Value |
|---|---|
| detailed-routing violations | 0 |
| die area (flow.area_um2) | 60 x 60 um, 3600 um2 |
| standard cells (flow.cells) | 111, of which 61 hold and delay cells at the ports |
| logic bench (logic.failures) | 0 failed checks |
| reset test (reset.unknown_outputs) | 0 |

The worst max-delay slack is that of the reset, whose delay to the clear pins is bounded at 10
ns. The clk path group alone keeps 54 ns of setup slack at the slow corner. `flow/README.md`
gives the settings and their reasons.

The planted fault `tests/faults/scan_lsb_first.patch` makes the register shift LSB first, and
the logic bench catches it.

## Model

`model/bulref_model.sv` gives VREF against temperature, supply, code, load and start-up time, as
the equations of the core (VEB of Q3, the PTAT current through R1 and the string up to the
selected tap) and of the buffer (offset, output resistance, supply sensitivity), with a start-up
delay and time constant after VDDA crosses its threshold. It runs under Icarus and Verilator.
The `model` bench fits its parameters at each corner from block runs of the extracted core and
the schematic buffer, runs the fitted model at all 64 codes at 27 C and compares it with 64
checked operating points of the whole circuit (`model.max_error_mv`, at most 1 mV). At 27 C the
fit pins VEB3 and the PTAT gain to the same core run, so that row cannot see the model's
temperature, supply or load terms. The own row `model_away` judges them on codes 0, 32 and 63 of
the whole circuit at -40 and 85 C, 3.0 and 3.6 V and 100 uA of load (`model.away_error_mv`, at
most 1 mV at every corner), and a read that is missing fails the bench. The fitted
parameters stay in the run's folder. The planted fault `tests/faults/mux_taps_swapped.patch`
swaps taps 12 and 45 in the mux generator, and the model agreement row catches it. Records too
long for CI, VREF over temperature at every code and over supply and load at every corner, come
from the fitted model through `make records` and are kept in `doc/records.md`.

## Commands

    make layout       the core's GDS, build/gds/bulref_core.gds, and the outlines of its parts
    make layout-png   doc/layout_core.png from that GDS, labelled from the outlines
    make netlists     rewrite the committed generated netlists from their generators
    make nodeset      rewrite benches/nodeset.inc, the settled benches' operating-point seed
    make trim         production trim at 27 C on the typical corner, from blank fuses
    make budget       offset budget of the matched devices (doc/offset_budget.md)
    make crossings    each block's shortest bench at the crossings of the ranges (outside CI)
    make logic        the trim register's self-checking bench around the model, under Verilator
    make reset        the trim register's reset test under Icarus
    make flow         the trim register through OpenROAD-flow-scripts on sky130hd (flow/README.md)
    make flow-png     doc/flow_trim.png from the routed register's GDS
    make plots        the datasheet's curves in doc/plots/ from signoff sim runs (outside CI,
                      about 6 minutes; the datasheet's Curves section tells how to draw some
                      from your own runs)
    make records      the model bench at each corner, then the model's long records (outside CI,
                      about 2.5 minutes)
    make transients   load and line transients at three corners into doc/records.md (outside CI)
    make test         the project's tests, then signoff run on each configuration in signoff/

Each command builds what it needs first (the Verilator library of the trim register for d_cosim,
the generated netlists in build/circuit/, which sign-off compares with the committed ones, and
the core's GDS). `make target` takes the trim target again from the typical corner's zero-TC
point and rewrites `trim/target.inc`, which is committed. Every settled bench starts Newton from
`benches/nodeset.inc`, which is committed too. Run `make nodeset` after you rename a net or change
the bias of a block, because a stale seed lets the operating point fall back to ngspice's transient
op, and the seed's pytest names the nets that are gone.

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
distribution's python3-matplotlib), checks for it before anything else runs, and is not run by CI. The last line of a `signoff run` is its verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything which failed stands in `signoff/pending`.

## Time

The whole CI run (`.ci/run` on a clean clone beside a copy of the shared folder, with an empty
HOME) took 653 s, about 11 minutes of wall time, on 2026-12-26, on commit 0e255b0 and an 8-core
machine; `make test` took all of it but a second. Its 238 pytest tests passed, `signoff run
signoff/bulref.toml` ended `SIGNOFF PASS` (spec 538 s, three planted faults caught in 86 s) with a
`spec/table.md` identical to the one under Results, and `signoff run signoff/bulref_core.toml`
ended `SIGNOFF PASS`. No run folder of it holds an operating point that ended in ngspice's
transient op. Commit 0e255b0 differs from 7620c61, the commit of the Results table, by documents,
plots, records and the comments beside four devices of the buffer. The time of each bench is in
`doc/bench_times.md`, from the CI run on 7620c61, which took 629 s.
