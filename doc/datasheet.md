# Bulref datasheet

Bulref is a trimmed bandgap voltage reference for SKY130. It runs from a 3.0 to 3.6 V analog
supply and gives a buffered reference of about 1.2 V that you can load with up to 100 uA and 5 to
50 pF. A single trim at 27 C, stored as a 6-bit fuse word, sets VREF within 3 mV of its target.
The core is an amplifier-less bandgap: a cascoded PMOS mirror and a native NMOS pair force equal
currents and equal emitter voltages in two PNP branches at an 8:1 emitter ratio, and a mirrored
PTAT current flows through a tapped resistor string into a third PNP. A 6-bit switch tree picks
the tap, and a two-stage buffer drives VREF.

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

A 6-bit trim register on the 1.8 V domain (VDDD) holds the code. It loads the fuse word after
reset and can take a code over a serial port in test mode. Six level shifters bring the code to
the VDDA domain.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---:|---:|---:|---|
| VDDA | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.6 | 1.8 | 1.95 | V |
| Junction temperature | -40 | 27 | 85 | C |
| VREF load current, sourced | 0 | | 100 | uA |
| VREF load capacitance | 5 | | 50 | pF |
| clk frequency | | | 10 | MHz |

## Pins

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VSSA | ground | 0 V | analog ground and substrate |
| VDDD | supply | 1.6 to 1.95 V | trim register supply |
| VREF | output | VDDA | reference output, 0 to 100 uA into 5 to 50 pF |
| VSENSE | input | VDDA | buffer feedback, tie to VREF at the load |
| rst_n | input | VDDD | asynchronous reset, active low |
| clk | input | VDDD | register and scan clock, 10 MHz at most |
| fuse[5:0] | input | VDDD | fuse word, loaded after reset |
| test_mode | input | VDDD | enables the serial port |
| scan_in | input | VDDD | serial code, MSB first |
| scan_load | input | VDDD | copies the shift register into the trim code |
| scan_out | output | VDDD | last bit of the shift register, for read-back |

## Supplies

| Supply | Range | Current | Notes |
|---|---|---|---|
| VDDA | 3.0 to 3.6 V | 41.8 uA at 3.3 V, tt, no load (60 uA at most), 29.5 to 56.3 uA over the corners, plus the load | core, mux, level shifters and buffer |
| VDDD | 1.6 to 1.95 V | about 4 nA static at tt (register leakage in the `iq` run) | trim register only; it may come up after VDDA |
| VSSA | 0 V | | analog ground and substrate |

The VDDA figures are from the `iq` bench of the sign-off run named under Key parameters. The
register's clock current is not simulated, because the bench clocks it only in bursts.

Most of the current follows the core's PTAT branch current, which rises by a factor of about 1.35
from tt to fast_hot, because the buffer's bias is a copy of it. The table splits the VDDA current
by block at the checked operating point of mid-code, from `signoff sim signoff/bulref.toml
iq_blocks --corner tt,slow_cold,fast_hot --samples 0` on the circuits of commit 2ba1f4c (extracted
core, the other blocks as schematics, no mismatch). Each buffer group is read from the source
currents of its PMOS devices at VDDA, which feed its NMOS legs, and the core's row is the rest.

| Block | tt, 27 C, 3.3 V | slow_cold | fast_hot | Unit |
|---|---:|---:|---:|---|
| core, with the buffer's bias copy and the level shifters | 10.1 | 7.2 | 13.6 | uA |
| buffer first stage and its return leg (XM3, XM4, XMP, XMPD) | 4.3 | 3.4 | 5.4 | uA |
| buffer limit leg (XMLD) | 1.0 | 0.7 | 1.4 | uA |
| buffer output stage (XMS and XM6, into XMD) | 25.5 | 17.7 | 34.6 | uA |
| buffer hold and headroom detector | 0.9 | 0.6 | 1.2 | uA |
| total | 41.8 | 29.5 | 56.3 | uA |

## Key parameters

Limits are the specification's, except where a row says design target or stretch. Min and max are
the least and greatest figures over the tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C) and
fast_hot (ff, 3.6 V, 85 C) corners, over every condition of the row and the mismatch samples that
it draws. Typ is the figure at tt: the median of the tt samples for a row that draws mismatch,
and the worst of its conditions otherwise. Every figure comes from the `signoff run
signoff/bulref.toml` inside the CI run of 2026-12-26 on commit 7620c61, with the extracted core and
the other blocks as schematics (view E), unless the view column says otherwise.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | View |
|---|---|---:|---:|---:|---|---|---|
| Trim target | fixed, `trim/target.inc` | | 1.225971 | | | V | constant |
| Trim step (LSB) | nominal, `trim/target.inc` | | 2.475 | | | mV | constant |
| Trim range | codes 0 and 63 about mid-code | -79 | | +77 | | mV | E |
| Error after the production trim | 27 C, 10 samples a corner | -1.21 | 0.21 | 1.13 | +-3 | mV | E |
| Error before trim | mid-code, 10 samples a corner | -8.56 | -1.67 | 1.89 | +-64 | mV | E |
| Sigma of the error before trim | tt, 30 samples | | 3.18 | | 4 (design target) | mV | E |
| Temperature coefficient after trim | box, -40 to 85 C, 10 samples a corner | 17.1 | 19.5 | 29.1 | 80 | ppm/C | E |
| Temperature coefficient after trim | tt, 30 samples | 16.8 | 20.0 | 30.3 | 60 (design target) | ppm/C | E |
| Temperature coefficient after trim | tt, no mismatch | | 16.9 | | 30 (stretch) | ppm/C | E |
| Supply rejection | 10 kHz, 0 and 100 uA | 48.9 | 49.9 | 50.3 | at least 40 | dB | E |
| Load step | 0 to 100 uA, settled, 5 and 50 pF | 0.26 | 0.28 | 0.32 | 2 | mV | E |
| Output current, VREF shorted | | 350 | 511 | 703 | 1000 | uA | E |
| Buffer phase margin | 0 and 100 uA, 5 and 50 pF | 56.8 | 62.5 | 85.4 | at least 50 | deg | E |
| Buffer gain margin | same points | 11.2 | 13.2 | 15.2 | at least 10 (design target) | dB | E |
| Error 100 us after power-up | 10 us ramp, codes 0 and 63, 5 and 50 pF | 0.001 | 0.034 | 0.141 | 1 | % | E |
| Overshoot at power-up | 1 and 10 us ramps, codes 0 and 63 | 0 | 0 | 0 | 1 (design target) | % | E |
| VREF with VDDD still down | 100 us, against mid-code | 0.003 | 0.020 | 0.086 | 1 (design target) | % | E |
| Supply current | no load | 29.6 | 41.8 | 56.3 | 60 at tt; 60 at every corner (stretch) | uA | E |
| Output noise | 10 kHz, estimated from .noise | 458 | 511 | 550 | 300 (stretch, missed) | nV/rtHz | E |
| Whole-circuit trim and read-back | 27 C | -1.21 | -0.23 | 0.94 | +-3 | mV | E |
| Model agreement | 64 codes, 27 C | 0.085 | 0.085 | 0.12 | 1 | mV | E and model |
| Model away from its fit | codes 0, 32, 63 at -40 and 85 C, 3.0 and 3.6 V, 100 uA | 0.14 | 0.23 | 0.29 | 1 (design target) | mV | E and model |
| Core supply rejection | mid tap, 10 kHz | 47.0 | 48.6 | 49.3 | 55 (design target, stretch, missed) | dB | E |
| Native pair headroom | VDS - Vdsat, -40 to 85 C | 0.119 | 0.127 | 0.133 | at least 0.1 (design target) | V | E |
| Mirror and cascode headroom | VDS - Vdsat, -40 to 85 C | 0.068 | 0.069 | 0.069 | at least 0.05 (design target) | V | E |
| Core loop phase margin | | 67.2 | 70.4 | 74.0 | at least 50 (design target) | deg | E |
| Core loop gain margin | | 18.8 | 19.6 | 20.6 | at least 10 (design target) | dB | E |
| Overshoot after a VDDA dip to 1.0 V | 1 us edges, 10 us at 1.0 V, codes 0 and 63, 50 pF | 0.01 | 0.47 | 0.77 | 1 (design target) | % | E |
| Overshoot after a VDDA dip to 2.0 or 2.5 V | same, codes 0 and 63, 50 pF | 0.00 | 0.45 | 0.65 | 1 (design target) | % | E |
| Error 100 us after a VDDA dip | to 1.0 and 2.0 V, 100 uA, 50 pF | 0 | 0.006 | 0.026 | 1 (design target) | % | E |
| Register bench failures | 907 checks, Verilator | | 0 | | 0 | | RTL and model |
| Unknown outputs after reset | Icarus | | 0 | | 0 | | RTL |
| Register setup slack | slow / fast Liberty, 5 % derate | 9.34 | | 9.73 | at least 0 | ns | routed |
| Register hold slack | slow / fast Liberty, 5 % derate | 0.29 | | 1.23 | at least 0 | ns | routed |
| Routing violations | | | 0 | | 0 | | routed |

View E is the extracted core with the other blocks as schematics, constant a committed value,
RTL a run of the register's SystemVerilog, model the fitted real-valued model, and routed the
register after the flow. Two stretch rows are missed: the output noise and the core's own supply
rejection. The trim range is taken from the code-0 and code-63 levels of the `startup` bench at
tt (1.1465 and 1.3024 V against 1.2257 V at mid-code).

The +-3 mV of the specification holds at 27 C, where the part is trimmed. Over temperature,
VREF moves with the bow that the trim leaves: the part without mismatch at tt, trimmed at code
32, reads -2.78 mV at -40 C and -2.79 mV at 85 C against the target (the `tc` run at tt in the
sign-off run above), and a part with mismatch moves further by its temperature coefficient.

A mismatch sample number names one draw of one bench. The same number in two benches is not the
same part, because the draws follow the order of the kit devices in each deck, and the `trim`
deck holds more of them (the register's drivers) than the `tc` and `untrimmed` decks. Sample 1
at tt reads -6.26 mV at mid-code in `trim` and -0.89 mV in `tc` and `untrimmed`.

## Load and line transients

The table gives the peak and the settling time of VREF for a load step of 0 to 100 uA with 100 ns
edges, and for a step of VDDA by 0.3 V in 1 us, each one way and back, at mid-code. Each cell
spans the runs with 5 and 50 pF on VREF. The supply step runs from 3.3 to 3.6 V at tt and
fast_hot and from 3.0 to 3.3 V at slow_cold, with no load. The figures come from `make
transients`, run on 2026-12-26 on commit ea7712a without mismatch, with the extracted core and
the other blocks, the buffer among them, as schematics. `doc/records.md` gives every run
separately, with the benches' definitions.

| Figure | Edge | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|---|
| Load step, peak | 0 to 100 uA | 38.9 to 44.6 | 41.4 to 44.9 | 35.1 to 42.5 | mV |
| Load step, peak | 100 to 0 uA | 42.2 to 49.6 | 43.8 to 53.1 | 39.8 to 44.6 | mV |
| Load step, settling to 1 mV | 0 to 100 uA | 0.51 to 0.53 | 0.69 to 0.70 | 0.36 to 0.39 | us |
| Load step, settling to 1 mV | 100 to 0 uA | 0.51 to 0.58 | 0.67 to 0.69 | 0.38 to 0.64 | us |
| Supply step, peak | up | 2.5 to 2.6 | 2.5 to 2.7 | 2.3 to 2.4 | mV |
| Supply step, peak | down | 2.2 | 2.1 | 2.2 | mV |
| Supply step, settling to 1 mV | up | 7.89 | 1.19 to 1.28 | 7.54 | us |
| Supply step, settling to 1 mV | down | 7.72 | 1.18 to 1.27 | 7.43 | us |

The peak is the largest excursion from the value settled before the edge, and the settling time
runs from the start of the edge until VREF stays within 1 mV of its new settled value. A load
step dips or lifts VREF by about 35 to 53 mV for well under 1 us, while the buffer's loop takes up
the new current. A supply step moves VREF by under 3 mV, and VREF recovers within 2 us to about 1 mV, and the rest is a
slow tail of the core's taps through the tap filter. At tt and fast_hot that tail stays just
above 1 mV for some microseconds, which sets the longer settling time there.

## Power-up and sequencing

VREF comes up from VDDA alone. The core has a zero-current state, which a start-up branch leaves
within a few microseconds of the supply ramp and then turns off. While VDDD is down, the level
shifters rest at mid-code, so VREF settles at its untrimmed value even when VDDD is made by an LDO
that VREF itself feeds.

The trim code takes effect in this order:

1. VDDA and VDDD are up (either order). The register holds mid-code while rst_n is low.
2. rst_n rises. It is released through a two-stage synchroniser on clk.
3. On the third rising clk edge after rst_n rises, the code loads from the fuses (code = fuse XOR
   100000). VREF then moves from its mid-code value to its trimmed value, by up to about 80 mV at
   codes 0 and 63, and settles with the filter's time constant of about 10 us.

The start-up figures assume supply ramps of 1 to 10 us through 2 Ohm with 200 pF of bypass, rst_n
released 20 us after the ramp starts, and three 1 MHz clock edges after it. If you keep the clock
stopped, the code stays at mid-code.

A reset of the 1.8 V domain at any time, also in test mode, returns the code to mid-code at once.
VREF then moves to its untrimmed value (by up to about 80 mV at codes 0 and 63) with the filter's
time constant, and back to its trimmed value when the fuses load again, on the third rising clk
edge after rst_n rises. If your system resets the register while VREF is in use, keep the clock
running through the release, or expect VREF at its untrimmed value until the clock returns. The
row `startup_without_vddd` holds VREF within 0.09 % of its mid-code value while VDDD is down.

## Trim register

| Event | Action |
|---|---|
| rst_n low | code = 100000, shift register cleared, fuses marked not loaded |
| third rising clk edge after rst_n rises | code = fuse[5:0] XOR 100000 |
| rising clk edge, test_mode high, scan_load low | scan_in shifts in, MSB first |
| rising clk edge, test_mode and scan_load high | code = shift register, which holds its contents |

Blank fuses (000000) give code 100000, so an untrimmed part sits at mid-code. scan_out shows the
last bit of the shift register, so six more clock edges with scan_load low read a scanned code
back. code_n is the complement of code, taken from the same flops.

## Trim procedure

The production trim is a single correction at 27 C, simulated by `make trim`:

1. Power up with blank fuses and read VREF (mid-code).
2. Compute code = 32 + round((Vtarget - VREF) / LSB) with `trim/trim_code.py`, which refuses a
   reading that is missing, not a number, outside 0.9 to 1.5 V, or whose code falls outside 0 to 63.
3. Scan the code in (test_mode high, six bits MSB first, then one edge with scan_load high) and
   read VREF again.
4. If the error still exceeds half an LSB, move the code by one step towards the target.
5. Program the fuse word code XOR 100000.

Vtarget and the nominal LSB are fixed constants in `trim/target.inc`, taken once from the
zero-TC point of the typical corner by `make target`: Vtarget = 1.225971 V and LSB = 2.4751 mV.

As an example, mismatch sample 1 of the `trim` bench at tt in the sign-off run named under Key parameters reads 1.219707 V
at mid-code, 6.264 mV under the target. The code is 32 + round(6.264 / 2.4751) = 32 + 3 = 35.
After the scan, VREF is 1.080 mV above the target, within half an LSB (1.24 mV), so no correction follows. The fuse
word to program is 35 XOR 32 = 100011 XOR 100000 = 000011. A part that reads within half an LSB
at mid-code keeps code 32 and blank fuses.

## Curves

The curves are written by `make plots` (`doc/plot_curves.py`), which runs `signoff sim` on each
bench without mismatch and plots what those runs printed or, for the swept curves, what a copy of
the bench's own deck writes with its last control block replaced by a sweep. They are of the
extracted core with the other blocks as schematics. Each corner runs at its own supply: 3.3 V at
tt, 3.0 V at slow_cold (ss) and 3.6 V at fast_hot (ff). Every curve was made by `make plots` on
2026-12-26 on the circuits of commit 7620c61, in 354 s.

You can draw some of the curves from runs that you made yourself. Name the curves and give the
folder that holds one `BENCH_CORNER` run folder of each bench they need, as written by `signoff
sim ... --out FOLDER/BENCH_CORNER`:

    signoff sim signoff/bulref.toml stability --corner tt --samples 0 -j 2 --out runs/stability_tt
    signoff sim signoff/bulref.toml startup --corner tt --samples 0 -j 2 --out runs/startup_tt
    python3 doc/plot_curves.py --runs runs loop startup

The curves are temperature, code, startup, psrr and loop. A missing run folder stops the script
with the command that makes it.

![VREF against temperature after the trim](plots/vref_temperature.png)

VREF after the production trim at 27 C, from the `tc` bench's 14 checked operating points. The
curvature left after trim is the bandgap's own (VEB is not linear in temperature), 2.59 to 2.63 mV
from -40 to 85 C. The trim sets the level and leaves the curvature.

![VREF against the trim code](plots/vref_code.png)

VREF at every code at 27 C from the `model` bench's operating points of the whole circuit, the
model fitted at the same corner (dashed), and the model's error (at most 1 mV is allowed).

![Power-up](plots/startup.png)

Power-up at tt with 50 pF, for fuse words that give codes 0 and 63. From the top, the picture
shows VDDA and VDDD ramped together in 1 and 10 us, rst_n and clk as the bench drives them, the
code that the register drives (read from its outputs once VDDD is above 1 V), and VREF. rst_n
rises at 20 us, and the fuse load on the third clk edge (dotted, 22.5 us) moves the code from 32
to the fused value. The buffer's output stage is held off until its input is inside the input
pair's range, so VREF stays under 0.1 V until about 25 us after the 1 us ramp and 31 us after
the 10 us ramp, and then rises to the level of the loaded code without overshoot.

![Supply rejection](plots/psrr.png)

Rejection of a small signal on VDDA at VREF, mid-code, no load, 5 pF. The rows hold it at 10 kHz.

![Buffer loop](plots/loop.png)

Loop gain and phase of the buffer, broken at its sense input, at mid-code and no load with 5 and
50 pF at tt. The markers give the unity-gain frequency on the gain curve and the phase margin
above -180 deg on the phase curve, read from the plotted data: 1.19 MHz and 81.2 deg with 5 pF,
1.16 MHz and 62.5 deg with 50 pF. The script stops if they differ from the `ugf_hz` and `pm_deg`
that the bench printed by more than 2 % or 0.5 deg. Over the corners and the four load points of
the rows, the phase margin is 56.8 to 85.4 deg and the gain margin 11.2 to 15.2 dB (sign-off run
named under Key parameters).

![Core layout](layout_core.png)

The drawn core (`make layout-png`), 202.5 by 437.5 um, with a 50 um scale bar. Each part is
labelled: the tap string and R1 on top, the cascode bias resistor, the PNP array of Q1 and Q2, Q3
and the bridge capacitor XCB, the seven rows of the PMOS mirror, the row of PMOS cascodes and the
start-up pull-up, the native pair, and the row of the start-up, NMOS cascodes, follower and bias
at the bottom, with the routing channel on the left. The README describes it part by part.

## Area

| Block | View | Size |
|---|---|---|
| bulref_core | drawn, `layout/bulref_core.py` | 202.5 x 437.5 um, 88,598 um2 |
| bulref_trim | placed and routed on sky130hd, `flow/` | 60 x 60 um die, 3,600 um2, 111 cells |

The mux, level shifters, filter and buffer are not drawn yet, so the macro's total area is not
known. The core's size is set by the matching of its mirror stacks, native pair and PNP array
(`doc/offset_budget.md`).

## Limitations

- Supply dips: after VDDA dips to 1.0, 2.0 or 2.5 V for 10 us and returns in 1 us, VREF
  overshoots its settled value by at most 0.77 % with 50 pF (rows `startup_overshoot_brownout`
  and `brownout_shallow_overshoot`). During a dip below about VREF + 1 V the output stage and its
  pull-down are held off, so VREF keeps the charge of the load capacitor, and after a dip to
  1.0 V it follows the core's restart for some tens of microseconds (within 0.03 % 100 us after
  the return, with 100 uA of load). Scratch runs of the `brownout` deck outside the rows
  (`doc/failures.md`) found two cases that overshoot by more:
  - a faster return of VDDA from a dip that leaves the core running: 1.2 to 2.0 % for a return in
    0.5 us from 2.5 V, 3.4 to 5.1 % in 0.3 us, and 16 % for a return in 0.3 us from 2.0 V at
    fast_hot, code 0;
  - 5 pF on VREF: 9.4 to 19.8 % after a dip to 1.0 V and 4.4 to 10.8 % after a dip to 2.0 V.
  If a load cannot stand this, hold it off with the supply supervisor until about 100 us after
  VDDA returns, or keep VDDA's return slower than about 2 V/us and the load capacitance near 50 pF.
- Short of VREF: the output current into a short is limited (Key parameters), but when a short of
  VREF to VSSA is released, VREF overshoots towards VDDA. Once VDDA - VREF falls below about one
  PMOS gate voltage, the hold engages and keeps VREF high until the load discharges it to the
  hold's trip. No row covers this recovery. If a load cannot stand it, hold that load off after a
  short until VREF is back at its level, as after a supply dip.
- Noise: 458 to 550 nV/rtHz at 10 kHz against the 300 nV/rtHz stretch target, set by the 2 uA
  core's devices and the string's gain of about 10.
- Only the core and the trim register are laid out. The mux, level shifters, filter and buffer
  are simulated as schematics with estimated wire loads.
- The model (`model/bulref_model.sv`) agrees with the transistors within 0.12 mV over the codes at
  27 C, and within 0.29 mV at -40 and 85 C, 3.0 and 3.6 V and 100 uA (sign-off run above). At
  27 C the fit takes VEB3 and the PTAT gain from the same core run that the 64 codes are compared
  with, so only the row `model_away` judges the model's temperature, supply and load terms. It
  allows 1 mV at codes 0, 32 and 63 at those five points, at every corner. The model's
  start-up threshold is a set value, not a fit.
- The model does not cover supply dips. Its start-up envelope describes a power-up from zero
  only: a dip below 2.5 V takes VREF to zero at once and repeats the fitted start-up, and a
  shallower dip moves VREF only by the supply slope. Neither shows the hold and the overshoot
  described above, so judge a dip on the transistors (`brownout` bench).
