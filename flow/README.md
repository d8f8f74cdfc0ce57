# Trim register flow

The trim register (`rtl/bulref_trim.sv`, 15 flops) is placed and routed on sky130hd with the
stock OpenROAD-flow-scripts flow of the machine (`$FLOW_HOME`). Synthesis reads the
SystemVerilog source directly with Yosys' built-in slang front end. The flow writes everything
under `build/flow`, and the routed block is then timed by OpenSTA at the slow and the fast
Liberty corner, one corner in each session.

## Running it

```
make flow        # or: bash flow/run.sh
make flow-png    # doc/flow_trim.png from the routed GDS
signoff sim signoff/bulref.toml flow --corner tt
```

The script needs `make`, `yosys`, `openroad` and `sta` on the path, `FLOW_HOME` set to the
flow's folder and `PDK_ROOT` holding sky130A. It uses two threads (set `FLOW_CORES` to change
this). It prints the figures below as `name = value` and exits non-zero when a flow step fails,
a result file or the routing report is missing, or a slack cannot be read.

| figure | meaning |
|---|---|
| setup_slow_ns, setup_fast_ns | worst max-delay slack (setup and the reset's bound) at that corner |
| hold_slow_ns, hold_fast_ns | worst min-delay slack at that corner |
| route_violations | markers left in the detailed router's report `5_route_drc.rpt` |
| area_um2 | die area of the routed block |
| cells | standard cells, without fill, decap and tap cells |

## Settings

| setting | value | reason |
|---|---|---|
| clock | 100 ns on clk | 10 MHz, for normal operation and for scan |
| corners | ss_100C_1v60 and ff_n40C_1v95 | the ends of the 1.6 to 1.95 V supply and of the temperature range |
| derate | 0.95 early, 1.05 late | spread that the Liberty corners do not hold |
| clock uncertainty | 0.5 ns setup, 0.2 ns hold | jitter and a hold margin |
| input delay | 40 ns max, 0 ns min | the tester and the transceiver's logic launch on the same edge of clk |
| output delay | 40 ns max, 0 ns min | scan_out is sampled on the next edge, and code must be stable well inside one cycle |
| rst_n | 10 ns max delay, no hold or removal check | timed as an asynchronous input (below) |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.2 ns, 0.5 ns | repair to a margin over the checks |
| die, core | 60 x 60 um, 5 um margin | one met5 strap of the stock grid needs a core of at least 27.2 um |

rst_n clears every flop directly, and its release reaches the logic only through the two-stage
synchroniser, while every other flop holds its reset value until the synchroniser output rises.
A release close to a clk edge can therefore upset only the synchroniser, which is what it is
there for. The pin is timed as an asynchronous input rather than cut, so that its delay to the
clear pins keeps a bound of a tenth of the period. Its hold and removal checks are removed.

The flow repairs timing at both corners (`CORNERS = slow fast`). The clock tree is built without
repair, and `post_cts.tcl` then reads the SDC again with `clock_tree_built` set, repairs
timing and legalises. `padding.tcl` keeps one site free on each side of every conb_1 tie cell
before each legalisation, because a tie cell right beside some cells breaks the npc.2 rule.

## Results

These figures come from the routed layout, with the parasitics extracted by the flow's OpenRCX
rules, in the run `signoff sim signoff/bulref.toml flow --corner tt` (58 s on two threads).

| figure | slow | fast |
|---|---|---|
| worst max-delay slack (rst_n to code[5], bounded at 10 ns) | 9.34 ns | 9.73 ns |
| worst setup slack of the clk group (fuse[2] to code[2]) | 54.2 ns | 57.8 ns |
| worst hold slack (test_mode to shift[0]) | 1.23 ns | 0.29 ns |

| figure | value |
|---|---|
| route_violations | 0 |
| area_um2 | 3600 |
| cells | 111 |

Of the 111 cells, 38 are hold buffers and 23 are delay cells at the ports. They come from the
zero minimum input delay, against which every input path must outlast the clock tree's
insertion delay plus the hold margin at the fast corner.

## Limits

The parasitics come from the platform's single set of OpenRCX rules, and the same SPEF is used
at both corners, so no max or min RC corner is applied. The GDS is not checked here by a DRC or
LVS run, and the flow's own `make lvs` fails as installed.
