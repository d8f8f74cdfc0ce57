# Design failures

Each entry is a failure met while the first-cut circuits were designed or the core was drawn, with
its cause and the fix that the design now carries. Figures come from schematic simulations of the
named bench, except in the layout entries at the end, whose figures come from the layout script's
GDS and the checks of `signoff`.

## Core cascodes in triode at slow_cold
The first core kept the follower at W=2, L=4 and the mirror mains at W/L of 1. At 3.0 V, ss and
-40 C the follower needed 1.37 V of gate drive (body effect), which put MN1's drain at 2.57 V. The
PMOS cascode of that branch was left with 95 mV across it and MK2 with 12 mV, both in triode.
The follower was widened to W=10, L=2, the mains to W=28, L=14 (same area, less Vdsat) and the
cascodes to W/L of 8. The worst margin in `core_dc` is now 0.08 V on the mirrors and 0.2 V on
the natives.

## Core loop with 21 to 28 degrees of margin
The level-shift follower drives about 2.4 pF of native gates, which adds a pole near 1 MHz to
the loop through MN1. Tian's method gave 22.6 deg at tt, 27.7 deg at slow_cold and 20.8 deg at
fast_hot. A 1.8 pF MIM capacitor across the follower bypasses that pole and gives 77 to 81 deg
(`core_loop`).

## Core supply rejection of 41 dB at the mid tap
With W=40 cascodes and the cascode bias resistor over the substrate, VDDA reached MN1's drain
through the cascode's drain junction and MK2's gate, and the unbalanced current moved the PTAT
current by 0.34 % per volt at 10 kHz. The core alone rejected the supply by only 41.9 dB at
10 kHz (tt). The cascodes were cut to W=10, L=1.25 and the NMOS cascodes to W=10, L=0.5, and the
bias resistor is drawn over an n-well at VDDA. A run of the core alone, made while the cascode
bias resistor still had 150 units (it has 125 now), gave 54 to 61 dB; that run was not repeated
on the present core. In the whole circuit (`core_dc`, the mid tap as the mux passes it) the mux
switches' gate and well capacitance to VDDA bring it to 46 to 49 dB, which still misses the 55 dB
design target (a stretch row of the project's own) but leaves the specification's 40 dB row met.

## Slow settling after the fuse load
The first filter had 29.8 pF. The tap's own source resistance (up to 300 kOhm of string under tap
63) adds to the filter resistor, so the path settled with tau near 20 us instead of 10 us.
`startup` with trim code 63 read 0.98 % at 100 us against its 1 % limit. The capacitor was cut to
14.8 pF, which gives 0.011 % at tt and 0.065 % at slow_cold.

## Buffer supply rejection with direct Miller compensation
The plan's direct Miller capacitor with a nulling resistor gave the buffer 42.2, 39.9 and 44.8 dB
of rejection at 10 kHz (tt, slow_cold, fast_hot), under the 45 dB that the plan asks of it. The
capacitor was returned to the output-side cascode of the first stage. That version rang near
20 MHz, because the compensation node's impedance was as high as the input pair's 1/gm. A 1 uA
current through that cascode alone, a 2 uA tail and 0.3 pF of direct capacitance cure it. The
buffer now rejects the supply by 56 to 61 dB and keeps 70 deg or more.

## Current limit of 200 units too low
With a 1 uA bias leg, 200 units of the leg device give about 140 uA at slow_cold, under the
312 uA (2.5 times 125 uA) needed. The series PMOS has 480 units, which gives 356 to 705 uA
in `short`.

## Level shifter flipped at power-up in mismatch samples
With equal cross-coupled loads, 4 of 10 mismatch samples at each corner brought out up to 2.2 V
during a VDDA ramp with both inputs low, and the default pull-up corrected it only near 2.3 V.
MP2 was made four times longer than MP1, so out_n wins the race.

## Register model not in reset at time zero
The Verilator model reacts to an asynchronous reset only on an edge, and rst_n held low from time
zero gives none, so the register started at 000000 instead of mid-code. The cosimulation wrapper
starts its internal reset high and follows the pin from the first evaluation, which gives the
edge. The register itself is unchanged.

## Core layout with VDDA shorted to VSSA
The first run of `layout/bulref_core.py` drew a core in which `signoff extract` found the ports
VDDA and VSSA shorted. Each MOS row listed a net once for every finger that used it, so a mirror
row was drawn 24.5 um tall where the placement had left 17.5 um, and the drain tracks of one
mirror row lay on the gate tracks of the next (pa4 at -133.8 um, pa at -133.7 um). That joined pa,
pa1 to pa5, VDDA and VSSA. Each net now has one track per row, and each row takes its height
from that list.

## MOS rows 2 um apart
Moving the MOS rows from 3 um to 2 um apart gave 3 nwell.2a and 4 hvi.2a violations in KLayout
and 7 nwell.8 violations (HV n-well spacing below 2.0 um) in Magic, because each row drew its own
n-well and thick-oxide marker. One HVI marker now covers all the MOS rows, and the n-wells of
neighbouring PMOS rows are merged, which saves 6 um of height.

## VREF overshoot at power-up and after a brown-out
The first `startup` bench read VREF only at 100 us, so it missed what happened before. With code 32
and 50 pF, a 10 us ramp of both supplies took VREF to 1.395 V at slow_cold (14 % over its settled
1.225 V), 1.335 V at tt and 1.227 V at fast_hot, and a 1 us ramp to 1.394, 1.344 and 1.326 V. When
VDDA fell to 1.0 V for 10 us and returned in 1 us (code 63, 50 pF), VREF peaked at 1.98 V at
slow_cold (54 % over), 1.67 V at tt and 1.75 V at fast_hot.

The buffer's output stage is held by stored charge, not by current, whenever its first stage has
lost control. At power-up the filter output stays below the input pair's common-mode range for 5 to
15 us (0.41 V at 5 us in a 1 us ramp at slow_cold), so the tail is starved. XMX, a copy of the fast
bias, then pulls stage1 to 0 V, while XMP, which balances it, waits for the limit leg. That leg
charges the gate of the 480-unit XMS (about 11 pF) from 1 uA and takes 5 to 7 us. Once it is up, XMS
and the fully-on XM6 drive VREF at the current limit (6 to 14 V/us into 50 pF), and the 2 uA first
stage needs about 1 us to lift stage1 again. After the brown-out, stage1 rested near 1 V on its
capacitance to ground while VDDA returned to 3 V, and the gate of XMS returned with VDDA, so the
output stage was fully on while the core restarted. The core's start-up made it worse. XMSK pulled
the mirror gate pa to ground with no bound on the current, so every start drove all branches far
past 2 uA. Tap 32 reached 2.03 V at 1.4 us in the 1 us ramp at slow_cold, and after the brown-out
the gate of the buffer's bias mirror rose 50 mV above its settled value, so XMX outran XMP again.

XMSK now mirrors the 0.4 uA start-up pull-up from a new diode XMSD and draws about 0.8 uA from pa.
In the buffer a small PMOS (XMH) lifts stage1 to VDDA while the tail is starved (XMHS), while the
limit leg lags the bias (XMHB against XMHC), or while VDDA rises faster than a 0.5 pF capacitor
follows it through a long chain (XMHP0 to XMHP3, XCH). The hold adds 0.6 uA to the supply current.
`startup` (1 and 10 us ramps, codes 0 and 63, 5 and 50 pF) and `brownout` (codes 0 and 63, 50 pF)
now give at most 0.03 % of overshoot at every corner.

A 1 pF capacitor from stage1 to VDDA alone raised the brown-out peak at slow_cold to 2.60 V, because
the core's start-up kick then pulled stage1 down through XMX. Added to the hold, it cut the harder
brown-outs below but lowered the phase margin at fast_hot and 50 pF to 48.6 deg, so it was dropped.
The hold without XMHC and XMHB met both rows but left 36 % at slow_cold after a dip to 0 V, which is
now 0.03 %.

Harder brown-outs than the row's still overshoot, in scratch runs of the brown-out bench at code 63
and 50 pF that are not in the repository. With 1 us edges, a dip to 2.0 V gives 24 % at slow_cold, a
dip to 2.5 V 1.1 % at tt and 1.4 % at fast_hot, and 1 us at 1.0 V 15 % at tt and 5.9 % at fast_hot.
A return from 1.0 V over 10 us gives 16 % at slow_cold and 8.9 % at tt, and edges of 0.1 us give up
to 26 %. In each of these the core keeps part of its current, or the edge is too slow or too short
for the hold, and stage1 is still left low against the returning supply.

## Threshold mismatch turned into temperature coefficient by the trim
A 30-sample mismatch run with other seeds gave one draw with an untrimmed error of -22 to -25 mV
and 80.0, 81.2 and 82.9 ppm/C after trim at slow_cold, tt and fast_hot, against the 80 ppm/C
row. Over its 90 values the untrimmed sigma was 7.8 to 8.4 mV and the TC followed the size of the
untrimmed error (correlation 0.81). Seeds 1 to 30 gave 11.4 mV at tt (`untrimmed`). The trim
adds PTAT voltage, so a constant error E is cancelled at 27 C only and leaves about
E / (300 K x 1.225 V), 2.7 ppm/C for each millivolt. The budget of `make budget` put 9.2 mV of
constant error at 27 C, mostly in the mirror mains (7.0 mV), the buffer's 1 uA return through the
current-limit leg (4.3 mV) and the native pair (3.0 mV). The mains are now stacks of three
60 x 20 um devices, the natives 100 x 24 um, and the return has a leg of its own (see
`doc/offset_budget.md`). The budget is 3.1 mV and 11.0 ppm/C of slope, and 30 samples give
3.13, 3.11 and 3.38 mV (tt, slow_cold, fast_hot) and 16.1 to 37.0 ppm/C at tt.

## Buffer return from the input mirror lost its phase margin
The first fix for the buffer's return made XMP a third unit of the input mirror XM3, so that the
returned 1 uA tracked the tail and no leg was added. With the mirror at 10 x 8 um, the pair at
160 x 2 um and the tail and XMX at 80 x 4 um, `stability` gave 31.4, 30.8 and 29.4 deg at 50 pF
and no load (tt, slow_cold, fast_hot), although 30 samples of `untrimmed` gave 3.80, 3.67 and
4.02 mV with stacks of two 80 x 20 um mains. The mirror path then carried twice the signal of the
direct path into stage1, and the larger devices loaded the compensation node. With the pair and
tail as before it still gave 48.2 deg at tt. XMP now mirrors its own diode XMPD, fed by XMY from
the bias line, and the pair keeps W=80 at L=4, which gives 56.8 deg or more.

## Buffer gain margin of 7.6 dB after the matching resize
The input pair at 80 x 4 um, the mirror at 10 x 8 um and the return on its own 720 um2 leg left
the buffer with 64.0 deg and 7.6 dB at tt, 50 pF and no load (`stability`), and 7.5 to 8.8 dB at
the other 50 pF points, against the own gain_margin row of 10 dB. The phase crossed -180 deg near
4.4 MHz with the loop gain at -7.6 dB, while the unity-gain frequency was 1.59 MHz.

At 50 pF the output node is the dominant pole, because gm of XM6 over the load (0.66 mS, about
2 MHz) lies near the unity-gain frequency. The Miller current of XCC reaches stage1 only through the
source of XMC2, whose 1/gm of about 23 kOhm at 2.15 uA puts a time constant of about 40 ns in
series with XCC. This local loop through XCC, XMC2, stage1 and XM6 formed a complex pole pair near
5 MHz. The probe of stage1 showed it as a flat magnitude with 81 deg of lag at 4 MHz. The mirror
adds lag of its own, since XM3 and XM4 give 9 uS into about 0.3 pF of gate, a pole near 5 MHz
on the half of the signal that passes the mirror. At 5 pF the gate of XM1 (0.64 pF) against the
load sets a floor of about -18 dB in the loop gain above 30 MHz, and the second stage peaks at 15
to 50 MHz, so the margin there cannot be bought with a lower unity-gain frequency alone.

XCD is now 0.8 pF (20 x 20 um) in series with XRZ, 40 kOhm of res_high_po, which places a
left-half-plane zero near 5 MHz on the direct path. It cancels the complex pair at 50 pF, and the
direct path still damps the peak at 5 pF. XCC keeps its 29 x 29 um, and the unity-gain frequency
falls to 1.16 to 1.20 MHz at tt. A larger XRZ lowers its pole with the stage1 capacitance and lifts
the peak near 50 MHz at 5 pF and 100 uA. At fast_hot and no load the settled operating point
currently fails in the core, so that column was taken at 1 uA in a scratch deck.

| corner | 5 pF, 0 | 5 pF, 100 uA | 50 pF, 0 | 50 pF, 100 uA | unity gain |
|---|---|---|---|---|---|
| tt | 81.4 deg, 13.4 dB | 83.1 deg, 12.7 dB | 68.1 deg, 14.9 dB | 76.9 deg, 15.2 dB | 1.16 to 1.20 MHz |
| slow_cold | 82.9 deg, 14.0 dB | 84.5 deg, 12.3 dB | 71.4 deg, 16.3 dB | 79.9 deg, 16.5 dB | 0.90 to 0.92 MHz |
| fast_hot | 78.5 deg, 13.1 dB (1 uA) | 80.2 deg, 12.9 dB | 63.2 deg, 13.1 dB (1 uA) | 72.0 deg, 13.6 dB | 1.52 to 1.58 MHz |

The direct path costs supply rejection. `psrr` gives 48.5, 46.7 and 50.2 dB (tt, slow_cold,
fast_hot), against 53.9 dB at tt and 52.2 dB at slow_cold before, and 46.2 and 45.0 dB with the
drawn core at tt and slow_cold. `load` gives 0.26 and 0.32 mV, `short` 512, 351 and 704 uA, and
`iq` 54.2 uA. The start-up and overshoot rows of `startup` are unchanged, and `startup` misses its
1 % at slow_cold (2.22 %) with the old and the new compensation alike.

The larger capacitance from stage1 to VREF holds stage1 back while VDDA returns from a dip. The
shallow brown-out at code 63 and 50 pF overshoots by 9.7 % at tt for a dip to 2.0 V (1.5 % before),
41.7 % at slow_cold (18.1 %) and 2.9 % at fast_hot for a dip to 2.5 V (1.4 %). The deep brown-out
(startup_overshoot_brownout) fails at tt and fast_hot with either compensation while the core does
not start cleanly, at 9.0 % and 36.2 % against 22.7 % and 34.3 % before, and gives 0.72 % at
slow_cold. XMH at twice its width did not change the shallow case (9.71 %).

These attempts fell short, with figures at tt unless a corner is named:

| attempt | result |
|---|---|
| XCD removed, XCC 32 x 32 um | 78.2 deg, but 5.4 dB at 50 pF and 0.6 dB at 5 pF (peak near 15 MHz) |
| XCC 35 x 35 um with the old XCD | 1.14 MHz, 8.1 dB at 50 pF |
| XM3 and XM4 at 20 x 4 um (same area) | 67.5 deg and 7.8 dB, 6.5 dB at fast_hot |
| 2 uA through XMC2 (XMX, XMY 240 x 6 um), XCC 33 x 33 um, 0.3 pF with 30 kOhm | 55.2 dB of rejection, but 10.6 dB at fast_hot, 2 uA more supply and a larger return error, which grows with the current |
| 10 kOhm in series with XCC | 5.6 dB at 50 pF |
| XCD 0.5 pF with 55 kOhm | 10.9 dB at slow_cold, 5 pF and 100 uA |
| 0.4 pF from stage1 to VDDA beside the fix | 57.0 deg and 11.3 dB at fast_hot and 50 pF, 9.9 dB at 5 pF |

With XCC typed a decade low (w=2.9), the worst phase margin of the four load points is 33.7 deg at
tt, 38.4 deg at slow_cold and 37.7 deg at fast_hot (100 uA), against the 50 deg row. At tt, 50 pF
and no load it gives 33.7 deg and 12.2 dB, against 68.1 deg and 14.9 dB for the intended size.

## Two-device mirror stacks left 4.4 to 4.8 mV
Stacks of two 80 x 20 um devices (3,200 um2 a branch, W/L of 2 as before) with the larger natives
and the buffer's own return leg gave a budget of 3.66 mV and 11.8 ppm/C, and 30 samples gave
4.56, 4.41 and 4.75 mV (tt, slow_cold, fast_hot), over the 4 mV design target. The drain-side
device of each stack, in saturation at a gm/Id near 11, carried twice the error of the one above
it. A third device in each stack lowers the stack's gm/Id as well as adding area. The mirror
then gives 1.77 mV instead of 2.57 mV.

## NMOS cascode MK2 squeezed by the stacked mains
The stacks need more gate drive than the single mains, which lowered the mirror gate and with it
the cascode bias pb. At 3.0 V, ss and -40 C, MK2 kept 0.056 V of VDS - Vdsat with two devices
in each stack and 0.024 V with three (`core_dc`, own row 0.05 V). The cascode bias resistor was
cut from 125 to 112 units and MK1 and MK2 were lengthened from 0.5 to 0.7 um, which lowers MN2's
drain. With stacks of 80 um wide devices the worst margins were 0.092 V on the mirrors and
0.14 V on the natives, and with the present 60 um devices they are 0.075 V (slow_cold) and
0.14 V. L=1 um gave only 0.11 V on the natives at fast_hot.

## MK2 headroom at ss, -40 C, 3.0 V with low R and C
The crossing runs (doc/crossings.md) left the NMOS cascode MK2 with 7 mV of VDS - Vdsat at ss,
-40 C, 3.0 V with low R and C, against the 0.05 V of the own row mirror_headroom (`core_dc` on the
extracted core). Low R raises the PTAT current and every VGS in the core with it, and MK2's drain
sits at the cascode bias pb, below the mirror gate by the cascode bias resistor's drop. MK2 is
least at -40 C and the natives at 85 C, and both share pb - VEB. Lengthening MK1 and MK2 moves
headroom from the natives to MK2, but costs the natives twice as much when hot as it gives MK2
when cold: L = 1 um gave MK2 0.052 V and left the natives 0.0996 V at ff, 85 C, 3.0 V (missed).
Shortening the cascode bias resistor moves headroom from the mains to MK2 one for one. The core
now has MK1 and MK2 at 0.85 um and the resistor at 20 units (107 kOhm). Extracted core, `core_dc`:
0.055 V (mains) and 0.134 V (natives) at ss_cold_low_rc, 0.065 V and 0.116 V at
ff_hot_low_supply, 0.068 V and 0.133 V at slow_cold, 0.068 V and 0.119 V at fast_hot.

## Buffer bias copy off the stacked mains
XMP4, the buffer's bias copy, stayed at 28 x 14 um while the mains became stacks with a lower
W/L. At the stacks' gate voltage it carried 1.5 times the branch current, and the buffer's
supply current rose with it to 85.2 uA at tt (`iq`, 60 uA limit). XMP4 and XMP5 now have the
stacks' W/L at L=20 um (18 and 9 um wide), which gives 2.06 and 1.03 uA against 2.06 uA in the
branches, and `iq` reads 53.6 uA.

## Core loop margin with the larger native gates
Native devices of 100 x 24 um carry four times the gate capacitance of 60 x 10 um, so the follower
pole came back into the core loop. `core_loop` gave 51.6 deg at fast_hot with the 1.8 pF bridge.
The bridge is now 45 x 45 um (about 4 pF), which gives 66.7 to 73.2 deg.

## Mirror stacks of 80 um wide devices took 14,400 um2
Stacks of three 80 x 20 um devices met the targets (3.03, 3.01 and 3.29 mV over 30 samples,
16.2 to 36.8 ppm/C at tt) but put 14,400 um2 of gate in the three matched branches, eight
times the first mirror. The mirror's error goes as gm/Id over the root of the area, and gm/Id
falls with W/L, so narrower devices lose little. Stacks of 60 x 20 um (W/L of 1) give 1.78 mV
against 1.77 mV in the budget with a quarter less area, and the mirror margin at slow_cold
drops from 0.092 to 0.075 V. They are the present mains. Narrower devices were not tried, because the
step from 80 to 60 um took 0.017 V and only 0.025 V is left over the 0.05 V row.

## Supply rejection of 40.5 dB on the extracted core
Once the drawn core replaced the schematic in `psrr` (capacitance only), VREF rejected the supply
by 41.35, 40.53 and 42.11 dB at 10 kHz (tt, slow_cold, fast_hot), against 46.1, 45.0 and 47.1 dB
with the schematic core. The ripple rose at 20 dB/decade from near 600 Hz above a DC rejection of
63 dB, and the mid tap followed VREF within 0.7 dB, so the path lay ahead of the buffer. The
figures in this entry come from `signoff sim` on the extracted core and from .ac runs of its
decks.

The core sets its current by balancing the two mirror branches. A current that enters a branch
without passing the mirror unbalances them, and the loop and the string turn it into a tap error.
At fast_hot and 10 kHz the transimpedance to tap 32 was -470 kOhm for a current into the mirror
gate pa, the cascode gate pb or any node of the cascode bias resistor, +250 kOhm for a current
into MN1's drain and 220 kOhm, the string's own, for a current into a tap. The first group follows
VDDA and the others must stay quiet while it moves, so any capacitance between a node of one kind
and a node of the other carries a current in proportion to frequency. The sum of impedance times
capacitance was about 110 ns (an equivalent 500 fF on the string's 220 kOhm), which overtakes the
DC term between 600 Hz and 1 kHz.

VDDA was split by terminal into separate sources (mirror sources and wells, cascode wells,
resistor wells, wiring, select lines, mux wells, buffer). Their shares of the tap-32 ripple add up
exactly in a linear .ac run. At fast_hot they were:

| Path | Share of the tap-32 ripple |
|---|---|
| select lines at VDDA, through the mux switch gates to the taps | 26 % |
| n-wells of the mux PMOS switches at VDDA, through their junctions | 16 % |
| core wiring between the VDDA-following nets and the substrate or quiet nets | 50 % |
| core devices | 9 % |

Most of the core's share lay on the VDDA-following nets. pa had 23.4 fF to VSSA, spread over its
track along the NMOS row to MSK at the far end (about 6 fF), its channel track and its gate tracks
over the mirror rows. pb had 10.3 fF to VSSA and 15.1 fF to r1top on the neighbouring channel
track, and the 124 inner nodes of the cascode bias resistor had 47 fF to VSSA. The extraction
still assigns part of the fringe capacitance of a wire inside an n-well to the substrate, so the
n-well under that resistor took only 40 % of its heads' and straps' capacitance. Each femtofarad
from pa, pb or the resistor to VSSA cost about 3e-5 of ripple at 10 kHz.

Four changes remove most of it:

- The tap mux uses NMOS switches alone, at W=0.42 and L=0.5 (`circuit/gen_mux.py`). This drops the
  PMOS n-wells at VDDA and cuts the gate area that couples the select lines into the taps. Six
  switches in series give 46 to 100 kOhm, against 21 to 44 kOhm for the transmission gates, still
  small beside the 334 kOhm filter resistor.
- The channel places pa, pb and pa1 to pa5 outermost over an n-well at VDDA, then VDDA, sx, vbn
  and VSSA, and the quiet nets nearest the parts. MSK moves to the start of the NMOS row, so pa's
  track there is short.
- The cascode bias resistor has 25 units of 24.85 um instead of 125 of 4 um (150 kOhm at 27 C
  either way), so a fifth of the heads load the chain.
- A VDDA track, tied through the channel's n-well, runs outside pa's track and takes the fringe of
  its outer edge. In the cascode row a VDDA gate track separates pb from the VSSA gate track of
  the start-up pull-up. This took pa from 19.0 to 12.4 fF and pb from 8.2 to 5.0 fF to VSSA.

The rejection after each step, in dB at no load:

| Step | psrr tt | psrr slow_cold | psrr fast_hot | core_psrr_db tt |
|---|---|---|---|---|
| drawn core as first extracted | 41.35 | 40.53 | 42.11 | 41.97 |
| channel order and n-well, MSK first | 42.30 | 41.42 | 43.10 | 43.06 |
| mux of NMOS switches alone | 45.85 | 44.83 | 46.58 | 47.16 |
| cascode bias resistor of 25 long units | 47.88 | 46.66 | 48.69 | 49.76 |
| VDDA shield tracks beside pa and pb | 48.55 | 47.25 | 49.38 | 50.64 |

Two attempts fell short. The channel order with its n-well alone gained 0.7 dB at fast_hot,
because most of pa's capacitance to the substrate lay outside the channel, and pa's track, now the
outermost, took the substrate fringe of its outer edge. An NMOS mux of W=1 gave 43.45 dB at
slow_cold, too close to the 43 dB that leaves 3 dB over the limit.

The core's own rejection at the mid tap (core_rejection, 55 dB) is still missed, at 48 to 50 dB.
About half of what remains is wiring capacitance to VSSA of nets that follow VDDA, chiefly the
fringe of pa's gate tracks over the mirror rows (18 fF). With every such wire moved onto VDDA in
the extracted netlist, tap 32 reached 55.9 dB at tt, so the next gains lie in screening those
tracks and in the select-line coupling that remains in the mux.

## Core start-up slowed by narrow spare mirror fingers
The first layout at the final sizes drew MP4 and MP5 as 4.5 um fingers (four and two) in one
diffusion, MP4 MP5 MP4. `signoff run signoff/bulref_core.toml` gave 1.059 % in core_startup at
slow_cold, over the 1 % limit, against 0.745 % for the schematic. Scratch runs of that bench's deck
with parts of the extraction put back into the schematic found the cause. Splitting XMP4 and
XMP5 of the schematic into 4.5 um fingers alone gave 0.949 %, and 9 um fingers gave 0.745 %,
because the kit's models are binned by width and 4.5 um falls in another bin (3 to 7 um) than
9 um (7 to 15 um). The netlist's 18 um XMP4 lay in a third bin (15 to 20 um) until the netlist was
written in drawn fingers (see the last entry).
Splitting the mains into 15 um fingers and the natives into 12.5 or 25 um fingers moved it by
less than 0.02 %.
MP4 is now two 9 um fingers on either side of MP5, each in its own diffusion, and the extracted
core gives 0.81 %. With the narrow spares, the extracted devices without any wiring gave 0.903 %,
and the wiring of the VDDA-following nets and that of the quiet nets each added about 0.1 %.

## Native fingers of 25 um against the latch-up rule
Native pairs of 25 um fingers in two rows (AB over BA) saved 22 um of height, but Magic reported
16 LU.2 violations (N-diff more than 15 um from a p-tap), because the middle of each finger lay
16.5 um from the row's ring. The natives are back to four rows of 12.5 um fingers.

## Core half started in the settled operating points at fast_hot
With the bounded start-up and the resized matched devices, `untrimmed` at fast_hot stopped with a
core current of 0.155 uA, and `psrr`, `stability` and `core_loop` at iload=0 failed the same way,
while tt and slow_cold passed. The state looked like a second operating point, but it is none.
Its currents do not add up at d1 (0.30 uA from MC1 against 2 nA into MK1) or at vg (71 nA into
MFS against 0.08 nA from the follower), because the difference charges the bridge and the native
gates.

In the whole circuit ngspice's op fails gmin stepping at every corner but ff -40 C 3.6 V, and
source stepping at fast_hot and at the ff and ss crossings at 85 C and 3.0 V. It then falls back to a transient operating point, a 10 us
transient from a step of every supply, and keeps its last state. The cores before the bounded
start-up and the resizing fail the same two steps and only passed because they started inside
those 10 us. The start-up now pulls 0.3 to 0.8 uA out of about 35 pF of mirror gates on pa and
must then lift about 14 pF of native gates through the follower. After a supply step, the core
current is still zero at 10 us and reaches 90 % of its settled value after about 40 us at
fast_hot and about 60 us at slow_cold and ss 85 C 3.0 V. The core alone, with no mux or level
shifters, converges by gmin stepping to 2.78 uA at fast_hot.

A continuation .dc sweep of VDDA from 0 to 3.6 V and back gives one curve at fast_hot. A 1 ms
ramp up, a 1 ms hold and a 1 ms ramp down give the same current rising and falling at 3.0 V and
above (within 1 nA) at tt, slow_cold, fast_hot and the five crossings of
crossings/bulref_crossings.toml, between 1.43 and 2.78 uA. The rising ramp reaches 90 % of the
settled current at 2.3 to 2.7 V. Below about 2.2 V the rising ramp lags the falling one, because
the start-up current cannot pull pa down as fast as its gate capacitance follows the ramp.

benches/settled_op.inc now sets the transient operating point to 1 ms in 1 us steps ahead of its
op, so that the fallback returns the settled core (2.7823 uA and the same VREF as with a 3 ms
window at fast_hot). The core is unchanged. Sinking XMSK at pb instead of pa let source stepping
converge for `untrimmed` at fast_hot, but not for `psrr` at iload=0 or at 85 C 3.0 V, so it was
dropped. Stronger start-ups that would start inside 10 us were not tried, because they bring back
the overshoot of the unbounded XMSK.

## Core start-up over 100 us at the final device sizes
With the bounded start-up (XMSK at w=2, l=4, about 0.8 uA) and the resized mirror stacks and
natives, the core needed 40 to 80 us to start after a supply step. `startup` missed at slow_cold
with 2.22 % (codes 0 and 63, 5 and 50 pF, error from 100 to 250 us), `startup_without_vddd` gave
1.64 % and `core_startup` 0.70 %. At slow_cold the mirror gate pa was still 0.6 V above its
settled value at 20 us and the native gates began to rise only after 30 us.

Two delays add up. XMSK must first pull about 35 pF of mirror gates on pa down by 1 to 1.5 V, which
takes 50 us at 0.8 uA. Once the core runs, the filter still has to follow the taps, and the string's
source resistance with the filter's 334 kOhm and 14.8 pF settles with a time constant of about
12 us. The fuse load at 22.5 us moves the mux away from mid-code, so the filter starts over there
too. To leave less than 0.5 % at 100 us, the core must therefore run within about 35 us.

XMSK is now w=16, l=4, so it mirrors the 0.4 uA pull-up of XMSD 16 to 1 and draws at most
10.6 uA (tt) from pa while the core is off. XMSS still turns the start-up off once vbn rises, and
after start the pull-up chain carries 0.39 uA at 3.3 V, 27 C, typical, with XMSK off (20 fA). The
core now reaches its settled current about 20 us after a 10 us ramp at slow_cold.

| Row (schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| startup, error 100 to 250 us | 0.034 % | 0.142 % | 0.005 % |
| startup_overshoot | 0 | 0 | 0 |
| startup_without_vddd | 0.020 % | 0.087 % | 0.003 % |
| core_startup | 0.008 % | 0.037 % | 0.001 % |

A 1 ms supply ramp at slow_cold still starts the core (tap 32 reaches 1.1 V at 0.85 ms, 2.55 V
of VDDA) and gives no overshoot of the tap (0.1 mV over its settled value).

In `core_startup` at slow_cold, XMSK at w=8 gave 0.087 % and w=32 gave 0.025 %. At w=32, pa fell
0.17 V below its settled value at 10 us while the native gates were still at 0 V, so every branch
ran above its settled current before the core took over. That is the start of the tap overshoot
that the unbounded XMSK gave, so w=16 was kept. The layout draws XMSK as two 8 um fingers, and
the netlist writes them as two instances.

## VREF overshoot after a return from a brown-out
With the core's faster start-up in place, `brownout` still gives the following overshoot with
code 63 (code 0 for the dip to 1.0 V where it is the larger) and 50 pF.

| Dip of VDDA | tt | slow_cold | fast_hot |
|---|---|---|---|
| 1.0 V (startup_overshoot_brownout) | 8.9 % | 0.04 % | 36.2 % |
| 2.0 V (brownout_shallow_overshoot) | 9.6 % | 41.2 % | 0.9 % |
| 2.5 V (brownout_shallow_overshoot) | 2.3 % | 0.04 % | 2.8 % |

Stage1 of the buffer is held by its capacitance to ground and to VREF (XCD with XRZ, the drain of
XM6), not by a current, while VDDA returns. During a dip to 2.0 V the loop still holds VREF, with
stage1 about 1.0 V under VDDA. When VDDA rises 1 V in 1 us, stage1 should follow at 1 V/us, but the
2 uA first stage can lift it at about half that rate. The gate-source voltage of XM6 grows with
the edge, so XM6 drives VREF up with 30 uA (limited by XMS) while XMD, whose bias has fallen with
the core current during the dip (bias 0.75 V against 0.85 V at slow_cold), sinks only a few uA.
VREF rose 0.5 V/us and peaked at 1.81 V. In the dip to 1.0 V at fast_hot, VREF is 0.13 V under
its input at the end of the dip, stage1 rests at 0.32 V, and XM6 slews VREF at 1.3 V/us past its
input within the first 0.3 us of the edge. The hold (XMH) turns on only once VDDA has risen a
PMOS threshold, about 1 V, above its node XCH, so it never acts on the 0.5 and 1 V returns and
acts too late on the 2.6 V return.

Five changes were tried in scratch runs, none of which is in the circuit:

- A capacitor from stage1 to VDDA (XCV) of 1 pF gave 32 % at fast_hot (dip to 1.0 V, code 0) and
  37 % at slow_cold (dip to 2.0 V), and 4 pF gave 25.5 % at slow_cold. Stage1 follows only the
  fraction of the edge that this capacitor holds against XCD and the other stage1 capacitance.
- XMH at w=20, l=0.5 gave 18 % at fast_hot and left slow_cold at 41 %, because the threshold of
  the hold is unchanged.
- A second hold armed closer to the threshold (a diode XMKR of w=40, l=0.5 with about 50 nA from
  bias, a chain of four long PMOS devices to a 0.5 pF node and XMHK, w=2, l=0.5, on stage1) gave 35 %
  and 40 %. The chain, whose gates are at VSSA, cannot pull its node below about 1.4 V in a dip to
  1.0 V, the diode sat only 0.11 V under VDDA at slow_cold, and its static current moved VREF by
  0.8 mV at fast_hot.
- An edge detector on the hold node (a 1 pF capacitor from VDDA to the gate of a small NMOS that
  pulls hold down, the gate held at the voltage of an NMOS diode fed by 0.4 uA through four long
  devices) fired on every return but gave 31 % at fast_hot and 24 % at slow_cold. VREF had already
  risen 0.23 V in the first 0.5 us of the edge, before hold was a PMOS threshold under VDDA.
- A 2 pF capacitor from the limit gate to VDDA, so that XMS keeps its gate voltage through the
  edge, gave 36 % at fast_hot, 7.2 % at tt (dip to 1.0 V, code 0) and 41 % at slow_cold.

The remaining fix must make the output stage's pull-up follow a current that is set while the
first stage has control, for example a limit leg for XMS that falls with bias as fast as XMD's
current does, or a pull-up on stage1 whose strength follows VDDA's slope rather than a threshold.
Both rows stay missed until then.

## Output noise above the 300 nV/rtHz stretch target
The `noise` bench gives 458 to 549 nV/rtHz at 10 kHz over the corners (extracted core, sign-off
run on e8fb9f2), against the specification's stretch target of 300. At tt (511 nV/rtHz) Q1's shot
noise alone is 26 % of the power, the eight Q2 units 16 %, the native fingers 11 % and the mirror
stacks most of the rest. The PTAT core's noise at the taps falls only as the square root of its
current, and the string's gain of about 10 carries it to VREF. The tap filter (334 kOhm, 14.8 pF)
has its corner near 24 kHz with the tap's own resistance, so it barely attenuates at 10 kHz.
Three changes were run at tt on scratch copies, none of which is in the circuit:

- Filter capacitor 59 pF (4 times): 236 nV/rtHz, but VREF is 12.1 % from its settled value 100 us
  after the supply ramp (startup row, 1 %), because the filter's time constant grows to about
  40 us.
- Filter capacitor 29.8 pF (twice): 380 nV/rtHz, and the startup row reads 3.5 % at slow_cold.
- Twice the core current (R1 and the string's units at half their length, schematic core): 442
  nV/rtHz, and the supply current rises to 86 uA (iq row, 60 uA), because the buffer's bias
  follows the core's branch current.

Reaching 300 nV/rtHz needs a filter corner near 3 kHz, which cannot settle within the 100 us of
the startup row, or about three times the core current, which the 60 uA supply budget cannot
carry. The stretch row stays missed.

## Temperature sweep that lost the core above 70 C
The `tc` bench took its curve from one `.dc temp -40 85 5` sweep after the trim. On the final
sizes, with the extracted core, its sweep at tt jumped from 1.2267 V at 20 C to 0.25 V at 25 C, gave
values that wandered by 5 mV from 30 to 65 C and fell to 0.075 V from 70 C on, so sample 4 read
13,984 ppm/C and 14 of the 30 tc values failed. The schematic core gave points of 6 to 10 V from
70 or 75 C on. Each failed Newton step between two temperatures fell back to gmin stepping from
scratch and kept whatever it found, and nothing in the sweep checked the core. Iteration limits of
500 (itl1, itl2) and a 1 TOhm shunt on every node did not cure it. The sweep is now 14 operating
points (-40 to 80 C in steps of 10 C, and 85 C), each the checked operating point of every settled
bench, so a point that loses the core stops the run. At fast_hot on the schematic a sample takes
36 s, against 150 s for the failing sweep.

## Whole-circuit operating points 0.13 mV apart by solver path
On the schematic at tt, the `model` bench first read the 64 codes from one `.dc` sweep of a code
source, so that each point would start from the last one's solution. Newton did not converge from a
neighbouring point, nor from the same point again (itl2 of 500 and 2000 did not help), and every point fell
back to gmin stepping, source stepping and the 1 ms transient op of benches/settled_op.inc, at
about 4 s a point. The codes are now fresh checked operating points, as in `tc`.

The same runs showed two answers at one code. On the schematic at tt, code 33 read 1.2280184 V
after failed gmin and source stepping and the transient op, and 1.2281564 V from the transient op
alone (`.options gminsteps=0 srcsteps=0`). Code 32, whose op converged by true gmin stepping, read
1.2256819 V, on the line of the second set. Every tap moved by 0.134 mV while e3 moved by 9 uV,
so the Q3 branch current differed by about 0.5 nA. The cause, ngspice's convergence test, and the
fix are in the next entry. A transient op of 200 or 300 us instead of 1 ms left code 32 8 to 11 mV
off on the schematic, so the fallback keeps its 1 ms window.


## Whole-circuit operating points reached only by the transient op
Once the buffer held its output stage off on a starved tail and on low headroom (XMHS, XMHU and the
detector XMDT to XMDK), every settled operating point of the whole circuit failed Newton, dynamic
and true gmin stepping and source stepping, and ended in ngspice's transient op. At tt, 78 of the
`model` bench's 79 whole-circuit reads did, and the bench took 419 s. The figures carried the
error of the previous entry, so `untrimmed` read -0.421 mV at tt where the converged op gives
-0.289 mV.

The op was run at tt on growing parts of the circuit with the extracted core, from ngspice's
default start and with each method alone.

| Blocks | Newton | gmin stepping | source stepping |
|---|---|---|---|
| core, ibias held at 1.8 V | fails | converges | converges |
| and mux, select lines from ideal sources | fails | converges | converges |
| and level shifters driven by the code sources | fails | converges | converges |
| and filter | fails | converges | converges |
| and buffer | fails | fails | fails |
| and the buffer of commit 62e76b9, before the hold was reworked | fails | fails | converges |
| buffer alone, ideal input and 2 uA bias | fails | converges | fails |

Newton fails from the default start with the core alone, whose zero-current state lies at that
start. The two stepping methods fail on the buffer's hold, which has hysteresis. Swept alone at
tt, the buffer stays held with VREF near 0 V up to an input of 0.81 V going up, and follows its
input down to 0.885 V going down, and neither .dc sweep converges past those points. XMHS closes
a positive loop. With the hold on, VREF and the gate of XM1 fall, the 2 uA tail runs through XM2 alone, and
the tail node drops, which turns XMHS on harder. Both stepping methods start from a circuit with no
current, where the tail is starved and the hold is on, so both must cross that fold. Dynamic gmin
stepping stalled at 4.25 nS with the core's taps pulled down to put the filter output at 0.83 V,
and source stepping stalled at 64 % of the supplies. With XMHS taken out of a scratch copy of the
buffer, gmin stepping converged at all 39 points tried (the three corners at codes 0, 32 and 63,
-40 to 85 C, 3.0 and 3.6 V, 100 uA of load), where gmin and source stepping together reached 3 of
the 39 with it.

Newton alone converges only from a start close to the answer. A nodeset of every net, taken from
the op at tt, 27 C, 3.3 V and code 32, converged at 9 of 24 other points. Codes 0 and 63 flip
level-shifter latches that such a nodeset holds, and at -40 C the emitters start 0.12 V below their
VBE. At slow_cold, a start 0.08 to 0.24 V off in any one of ibias, the buffer's bias, its tail or
stage1 made Newton diverge.

The two answers at one code come from ngspice's convergence test. At its default reltol of 1e-3
and vntol of 1 uV, an op is accepted once the branch currents agree within about 2 nA, and the
core's loop leaves a direction in which VREF moves by tenths of a millivolt inside that band. After
failed source stepping, the transient op of code 33 settled 0.138 mV low and stayed there at 1 and
10 ms and with gear integration, and Newton restarted from that state returned to 1.2281560 V.
Newton from three starts seeded between 15 and 40 C spread by 95 uV at reltol 1e-3, 2.9 uV at 1e-4
and 23 nV at 1e-6. In the settled deck, reltol 1e-6 alone still left 1 uV between starts, which a
vntol of 1 nV brought to 0.4 uV.

The three integers of ngspice's `optran` command are, in order, whether the first Newton iteration
runs (1) or is skipped (0), the number of gmin steps (0 for none, 1 for dynamic and then true gmin
stepping) and the number of source steps, and they override `.options noopiter`, `gminsteps` and
`srcsteps`. The former `optran 1 0 1` of the `model` bench therefore did skip both kinds of gmin
stepping. Source stepping runs a short gmin ladder of its own only when the circuit with every
source at zero does not converge, which it did here. Its source stepping failed at 78 of the 79
reads once the buffer had its hold, so those reads came from the transient op.

The settled benches now start Newton from a seed of the design's own operating point,
`benches/nodeset.inc`. `make nodeset` runs `benches/gen_nodeset.py`, which takes the transient op
alone (3 ms) of the schematic at mid-code on the typical corner at 3.0, 3.3 and 3.6 V and -40, 27
and 85 C, fits each net as a quadratic in temperature and linear in supply, and fails unless Newton
alone converges from the written seed at five other codes, supplies and temperatures. The seed
holds every net of the buffer, whatever its name, with vref, vfilt, vtap, ibias and the core's pa,
pb, vg, d1, vbn, e1, e2, r1top and sx. It leaves out the taps, the mux and the select lines, which
follow the code. `benches/settled_op.inc` sets op_temp to the run's temperature and resets, so that
the seed follows a temperature set with option temp, and takes its op at reltol 1e-6 and vntol 1 nV.
The fallbacks and the windows are unchanged. A net renamed in a block leaves the seed stale, which
`tests/test_nodeset.py` reports, and you then run `make nodeset` again. `core_dc` now takes the
core's headroom from 26 checked operating points from -40 to 85 C, as `tc` does, instead of a .dc
temperature sweep, and stops if the least core current lies outside the window of
`benches/settled_op.inc` (1.0 to 4.0 uA).

Newton alone from the seed converged at all 75 points of a scratch run on the extracted core: the
codes from 0 to 63 in steps of 7 at tt, -40 to 85 C in 15 C steps, codes 0 and 63 at both ends and
3.0 and 3.6 V at each corner, and codes 0, 32 and 63 and 100 uA at the five crossings of
`crossings/bulref_crossings.toml`. It converged in all ten mismatch samples of `untrimmed` at tt. At
code 33 on the schematic at tt, the seeded op and a 3 ms transient op alone agree within 0.5 nV, and
starts 20 or 40 C off within 0.4 uV. No run of the benches below ends in the transient op. Their
times are those of `signoff sim signoff/bulref.toml BENCH --corner C --samples 0 -j 2` on the
circuits of commit bfb6a22 with the extracted core, one bench at a time.

| Bench | tt before, s | tt, s | slow_cold before, s | slow_cold, s | fast_hot before, s | fast_hot, s |
|---|---:|---:|---:|---:|---:|---:|
| untrimmed | 13 | 6 | 12 | 5 | 13 | 5 |
| psrr | 22 | 9 | 28 | 5 | 28 | 5 |
| load | 25 | 10 | 37 | 10 | 32 | 9 |
| stability | 49 | 8 | 41 | 9 | 38 | 6 |
| core_dc | 202 | 17 | 279 | 15 | 273 | 11 |
| tc | 153 | 13 | 179 | 12 | 150 | 10 |
| model | 419 | 47 | 432 | 45 | 433 | 50 |
| short | 62 | 64 | not run | 53 | not run | 52 |
| core_loop | 26 | 8 | 27 | 7 | 29 | 7 |
| noise | 18 | 6 | 88 | 8 | 18 | 6 |

The figures moved by about the error of the old path. `untrimmed` reads -0.289, -1.687 and
-3.742 mV (tt, slow_cold, fast_hot) against -0.421, -1.844 and -3.849 mV before, and the largest
difference of the model over the 64 codes is 0.085, 0.118 and 0.085 mV against 0.218, 0.281 and
0.188 mV. The headroom of `core_dc` agrees with the old sweep's within 10 uV, and the phase margins
of `stability` move by at most 0.18 deg.

## Schematic core in other model bins than the drawn fingers
The netlist wrote each device of the core whole, while the layout draws most of them as fingers,
so the schematic and the extracted core were simulated with different model parameters. ngspice's
`showmod` on every size of circuit/bulref_core.spice and of the extracted core gave the bins below.
They hold in the compatibility mode of every run in the project (`set ngbehavior=hsa`, in the
.spiceinit that sign-off writes and in that of benches/spice.py), where a size on a bin edge takes
the upper bin: W of 15 um falls in 15 to 20 um, an NMOS W of 5 um in 5 to 7 um, L of 2 um in 2
to 4 um and L of 4 um in 4 to 8 um. ngspice started without that .spiceinit takes the lower bin
at every edge, so read the bins with the .spiceinit of a run.

| Device | Netlist W x L, um | Its bin | Drawn finger, um | Finger's bin |
|---|---|---|---|---|
| XMP1 to XMP3 stacks, 9 devices | 60 x 20 | phv_model.1 (W 20 um and up) | 4 of 15 | phv_model.8 (W 15 to 20 um) |
| XMP4 | 18 x 20 | phv_model.8 | 2 of 9 | phv_model.15 (W 7 to 15 um) |
| XMC1 to XMC4 | 10 x 1.25 | phv_model.18 | 2 of 5 | phv_model.25 |
| XMK1, XMK2 | 10 x 0.85 | nhv_model.19 | 2 of 5 | nhv_model.26 |
| XMF | 10 x 2 | nhv_model.17 | 2 of 5 | nhv_model.24 |
| XMSK | 16 x 4 | nhv_model.9 | 2 of 8 | nhv_model.16 |
| XMN1, XMN2 | 100 x 24 | nhvnative_model.1 | 8 of 12.5 | nhvnative_model.1 |

Every other device is drawn as one finger of its netlist size. `signoff sim signoff/bulref.toml
untrimmed --corner tt --samples 0` gave an error of -0.288 mV (VREF 1.225683 V) on the extracted
core before and after the change, because the layout did not change. With `--schematic` it gave
-0.289 mV with the whole devices, -0.427 mV with every device but the natives in fingers, and
-0.288 mV with the natives in fingers too, within 0.1 uV of the extracted core. The close first
figure was two errors that cancelled. The natives keep one bin either way, but the model's
narrow-width terms still depend on W inside a bin, and a 100 um device reads VREF 0.14 mV lower
than eight 12.5 um fingers.

circuit/gen_core.py now writes every device as one instance a drawn finger (NAME_0, NAME_1 and on),
with the nets unchanged. LVS matches 377 devices, `core_startup` is unchanged (the extracted core
is the same), and `tests/test_core_fingers.py` checks each instance against the layout's device
table. The offset budget folds the fingers of a device back into one step, since a common step with
the sigma of the whole width gives the same share at VREF as the fingers' own draws.

## VREF through supply dips, second round
The first hold (previous entry) left the two brown-out rows missed. Its rework gave XMH a third
condition, a headroom detector (XMDT against XMDS) that trips once VDDA - VREF falls below about
one PMOS VSG and empties the hold node through XMHU, and switched XMD off with that detector. In
`signoff sim signoff/bulref.toml brownout` with the extracted core and no mismatch, every dip to
1.0 V then read at most 0.04 %, but dips to 2.0 and 2.5 V still read up to 2.85 % (fast_hot,
2.0 V, code 0) and 1.70 % (fast_hot, 2.5 V, code 0). Two faults remained.

XMD came back with the detector, as soon as VDDA returned, while XMH still held stage1 for the
10 us that the limit leg takes to charge XMS's gate. XMD then emptied the 50 pF to 0 V, and VREF
came back only with the core's restart. That passed the overshoot rows, but not the intent of
the hold. XMD is now switched by the hold itself, through two inverters (held, run) whose first
stage switches only with the hold node near VDDA, so XMD returns after XMH has let go.

The shallow dips are a supply rejection problem near 1 MHz. XM6 runs near weak inversion, so
1 mV of error between stage1 and VDDA moves its current by about 1 uA, and VREF by 20 mV/us at
50 pF. A small-signal copy of the dip (the `psrr` deck at tt, 50 pF, VDDA raised by 10 mV in 1 us,
scaled to 1 V) separated the cases in 15 s each:

| Stage1 follows VDDA through | VREF during and after a 1 V/us edge, mV per V | Rejection at 1 MHz |
|---|---|---|
| 1.25 pF to VSSA on the return diode (XCR, mirrored into stage1 by XMP) | -42 to +22 | 12.6 dB |
| the same at 0.6 pF | -13 to +28 | 14.0 dB |
| the same with XMPD and XMP at l=4 | -11 to +14 | 19.7 dB |
| 0.8 pF from stage1 to VDDA, no XCR | -4 to +50 | 10.4 dB |
| 0.8 pF from the cascode source (drain_inp) to VDDA | -5 to +9 | 26.5 dB |

The return mirror acted about 0.2 us after the edge began and went on after it ended, because
its diode at 1 uA needs that long to move its gate, and it stopped altogether on a fall faster
than 1 uA over XCR. Earlier scratch runs of the same mirror with a 2 uA leg and XMX and XMY at
w=240 gave 0.58 to 1.26 % at 2.5 V and 3.4 % at fast_hot, 2.0 V, and with 1.8 pF 0.38 to 1.05 %
and 5.0 %. An edge path of its own (a 25 nA diode copied ten times) was slower still and left a
4.7 mV offset. A capacitor from the cascode's source to VDDA acts through XMC2 at once and both
ways, without loading stage1. It is the fix (XCV). The gain margin at fast_hot, 50 pF fell from
13.2 to 11.2 dB and the phase margin stayed at 62 deg.

With XMD off for the whole hold, VREF keeps its charge, but the hold itself moves it. XMH holds
stage1 at VDDA, a VSG above its level in operation, and XCD (0.8 pF) carries that into VREF, while
XCV lifts the cascode source at the return and XCC (1.7 pF) carries that too. After a dip to 1.0 V
at tt (code 63) VREF stood 24 mV (1.9 %) above its settled value at the end of the return, and
dips to 2.0 V read up to 1.45 % at slow_cold. Three changes were tried in scratch runs of the
`brownout` deck:

- An NMOS that pulled the cascode source to VSSA during the hold turned XMC2 fully on against
  XMH, and the buffer stayed at VREF = VDDA after the power-up, a second stable state.
- A PMOS diode between XMH and stage1, to hold stage1 a threshold under VDDA instead of at it,
  let XM6 conduct whenever the first stage pulled on stage1: 32 % at tt and 75 % at fast_hot.
- XCV on a node of its own, with its own cascode carrying XMX's 1 uA, removed the lift of the
  cascode source (0.73 to 1.2 %), but left XMC2 with 1 uA and a gain margin of 10.3 dB.

The fix is XCQ, 0.55 pF from VREF to the hold node. The hold node falls from VDDA to 0 V as stage1
rises to VDDA and rises again as stage1 is released, so it takes back the charge of the hold and
gives it back on release. 0.25, 0.36, 0.45 and 0.55 pF gave peaks of 1.19, 0.80, 0.57 and
0.50 % after the dip to 1.0 V at tt. The same runs with XMD at 24 units instead of 36 (supply
current, see the next entry) read at most 0.76 % at fast_hot.

The circuit was then run outside the rows in scratch copies of the `brownout` deck at every corner,
codes 0 and 63, with the buffer as committed (XMD at 24 units). With 50 pF, dips to 1.5 and 2.8 V,
a dip of 100 us to 1.0 V, 0.2 us edges to 1.0 V and 5 us returns read at most 0.76 %. Two cases
miss the 1 %:

- Faster returns from a dip that leaves the core running. XCV lets stage1 follow VDDA as long as
  XMC2's 2 uA covers C*dV/dt, about 2.5 V/us, and the error left grows with the slope. Returns in
  0.5 us read 1.2 to 2.0 % after dips to 2.5 V at tt and fast_hot, and returns in 0.3 us 3.4 to
  5.1 %. At fast_hot, code 0, the core's output falls to about 1.0 V during a dip to 2.0 V, the
  headroom detector lets go, and a return in 0.3 us then reads 16 %. slow_cold reads at most 1.4 %.
  Twice XMX's current (3 uA in XMC2) halved the rise error of the small-signal copy and gave 0.2 to
  0.9 % for 0.5 us returns, but the charge of the hold no longer balanced: 1.16 to 1.39 % after
  the dip to 1.0 V at fast_hot, with XCQ at 0.55 to 0.76 pF. XCQ moved from the hold node to run,
  which rises only after XMH lets go, gave up to 1.2 % at tt and slow_cold.
- 5 pF on VREF. The balance of the hold is a ratio of capacitors, set for 50 pF, and with 5 pF the
  coupled charge gives ten times the voltage: 9.4 to 19.8 % after dips to 1.0 V and 4.4 to 10.8 %
  after dips to 2.0 V over the corners, and at most 0.63 % after dips to 2.5 V.

Neither case has a row. The datasheet gives both as limitations.
