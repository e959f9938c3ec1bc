# Search logic in the stock flow

The search logic (`rtl/mppt.sv`, module `mppt`) is placed and routed by the kit's stock OpenROAD flow on
sky130hd, run by `flow/run.sh`. The script calls the flow's own Makefile with `flow/config.mk` and
writes everything under `build/flow`. After the route it reports the worst slack at the slow and the fast
corner, simulates the routed netlist over one search and its hold, and reports the logic's power from
that activity. You run it all with:

    make flow

It takes about two minutes on two cores. `make test` and `make signoff` run it first.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| Platform | sky130hd | The kit's stock flow |
| Clock | 60 kHz on `clk` (16666.7 ns) | The patch's clock |
| Floorplan | die 100 x 100 um, core 80 x 80 um | Keeps the pins clear of the power grid (see the note on pins beside the power strap) |
| CORNERS | slow, fast | The flow repairs both ends of the supply window |
| HOLD_SLACK_MARGIN | 0.1 ns | Leaves the routed hold slack positive after extraction |
| OR_SEED | 1 | Repeatable detailed route |
| NUM_CORES | 2 | |

Synthesis runs abc as installed. TMPDIR is set to `/tmp`, because abc can hang where it is long.

The logic runs from VLOG, 1.33 to 1.47 V, at 0 to 70 C. The kit's Liberty files that bound that window
most closely are used:

| Corner | Liberty | Why |
|---|---|---|
| slow | `ss_n40C_1v28` | The nearest slow file below 1.33 V. At these supplies the cells are slowest when cold, so -40 C bounds 0 C. |
| fast | `ff_n40C_1v56` | The nearest fast file above 1.47 V |

The cold-is-slow claim was checked on the routed design with maximum RC. The worst setup slack is
5.23 ns at `ss_n40C_1v28`, 7.76 ns at `ss_n40C_1v40` and 8.48 ns at `ss_100C_1v40`. Beyond the window
at the fast end, `ff_n40C_1v65` and `ff_100C_1v65` still give a worst hold slack of 0.174 and 0.172 ns
with minimum RC. These runs used copies of `flow/slack.tcl` with the Liberty changed.

## Constraints

`flow/mppt.sdc` holds the clock, the port constraints and the derate. Every input except the clock is
asynchronous to it. CMP, OV, TEST, TSENSE and both MSEL bits enter two-flop synchronisers, and RUN clears
the reset synchroniser. Each input's delay to its first flip-flop is bounded by `set_max_delay
-ignore_clock_latency 10`, and its hold check is dropped with `set_false_path -hold`, because a hold
check means nothing on an asynchronous input. No path is fully false. A 10 ns bound keeps the bits of
MSEL and the test pins within a small part of the period of each other. The inputs also carry an input
delay of 0, so that `check_setup` finds every endpoint constrained, and an inverter as the driver.

Every output is a flip-flop into a level shifter, with an output delay of 20% of the period at most
and 0 at least and 5 fF of load. The derate is 0.95 early and 1.05 late, and the clock uncertainty
0.1 ns.

## Slack and route reports

`flow/slack.tcl` opens `6_final.odb` in a fresh session for each corner and loads that corner's
Liberty alone. The flow's own `6_final.spef` is nominal, so the script extracts the wiring afresh with
the PDK's OpenRCX rules for the corner's RC: `rules.openrcx.sky130A.max.calibre` at the slow corner and
`rules.openrcx.sky130A.min.calibre` at the fast one. It writes `build/flow/mppt_rcmax.spef` and
`build/flow/mppt_rcmin.spef`, reads the SDC with the clock propagated and the SPEF, and writes
`build/flow/slack_slow.rpt` and `build/flow/slack_fast.rpt`. Each names its Liberty and its rules
file and holds the worst setup and the worst hold slack, recovery and removal included. The full
paths and the output of `check_setup` are in `slack_slow.log` and `slack_fast.log`.

The flow bench, `benches/flow_report.py build/flow`, reads those two reports and the detailed route's
count, both the metric `detailedroute__route__drc_errors` in `5_2_route.json` and the entries of
`5_route_drc.rpt` (the larger is taken). It prints `route_violations`, `slack_slow_ns` and
`slack_fast_ns`, the worse of setup and hold at each corner. It never runs the flow, and it fails when a
report, an entry or a number is missing or unreadable, or when a corner's report names the wrong
rules file.

## Switching activity and power

`tb/mppt_power_tb.sv` runs the routed netlist (`6_final.v`) in Icarus on the kit's cell models
(`-DFUNCTIONAL -DUNIT_DELAY=#1`). RUN is released between clock edges, and the testbench dumps
`build/flow/mppt_search.vcd` over the next 1024 cycles, one search and its hold. The comparator trips 9, 8,
6 and 10 cycles after the integrator's release for M = 1 to 4, so the search must keep M = 3, which
differs from the reset value M = 2, and the testbench stops with an error if it does not, or if STOP
or SLEEP is high. OV stays low.

`flow/power.tcl` then reads the routed design with its parasitics and the VCD, once for each Liberty,
and writes `build/flow/power_LIBERTY.rpt`. The kit has no typical Liberty at 1.40 V, so the logic's
current at typical is taken as the larger of two estimates:

- `ss_n40C_1v40` at exactly VLOG, read as is.
- `tt_025C_1v80` with the switched energy scaled by (1.4/1.8)² and the leakage current taken as at
  1.8 V, which bounds it at 1.4 V.

`benches/logic_share.py` computes both, and fails if a report is missing, has no Total row that adds up,
or shows a pin without simulated activity. The regulator passes the logic's current from the buffer
one for one, so the logic's share of the controller current is that current.

## Results

All figures are from `make flow` on the RTL with OV and SLEEP (1 min 20 s of wall time and 94 s of
CPU time, NUM_CORES = 2), read from `build/flow` by `benches/flow_report.py` and the power reports.

| Figure | Value |
|---|---|
| Detailed-route violations | 0 |
| Worst slack, slow with maximum RC (setup / hold) | 5.2023 / 1.4465 ns |
| Worst slack, fast with minimum RC (setup / hold) | 9.3580 / 0.2131 ns |
| Cells after synthesis | 187 (2405 um²) |
| Standard cells after route | 208, 56 of them flip-flops, with 77 taps and 584 fill cells |
| Design area | 2778 um² (44% of the core) |
| Die | 100 x 100 um |

The worst setup path at both corners is MSEL[1] into its first synchroniser flop, against the 10 ns
bound. OV added three flip-flops (its synchroniser and `ov_seen`). SLEEP has the same next-state
term as STOP, so synthesis merged the two registers and SLEEP is a buffered copy of STOP's flip-flop.

| Liberty | Internal | Switching | Leakage | Logic current at 1.4 V |
|---|---|---|---|---|
| `ss_n40C_1v40` | 83.2 nW | 25.9 nW | 0.04 nW | 77.9 nA |
| `tt_025C_1v80` | 195.9 nW | 47.7 nW | 1.26 nW | 106.0 nA |
| `tt_100C_1v80` | 199.4 nW | 48.3 nW | 382.2 nW | 319.4 nA |

The controller bench and the model bench now take 0.1060 uA, from `tt_025C_1v80`, within the logic's
120 nA in the architecture's budget (Controller current). The activity is that of one search and its
hold, as before. Before OV and SLEEP the same flow gave 193 cells after route with 53 flip-flops,
2638 um², slack of 5.2303 / 1.7405 ns (slow) and 9.3637 / 0.2096 ns (fast), and 108.8 nA at
`tt_025C_1v80`. The current fell by 2.8 nA although three flip-flops were added, and the cause was
not traced. The clock tree draws 51% of the power at `ss_n40C_1v40`. With that earlier
report, `signoff sim signoff/foyerpump.toml controller --corner tt --out build/ctl` (schematic blocks,
8 min of wall time) gave analog_ua 0.1805 uA and current_ua 0.2894 uA. Before the outputs were
registered and the test pins and MSEL synchronised, the logic had 41 flip-flops and drew 101.4 nA.

Note that leakage dominates when hot. At 100 C it adds 212 nA. The controller's limit applies at
typical only, so this figure is not judged.

## Controller current

The controller deck (`benches/controller.sp`) still switches the estimated logic load (an inverter and
1.4 pF on VLOG, in `circuits/mppt.spice`), because the regulator must see a load. The load's current
runs through `vload_probe`, and `benches/controller_measure.inc` takes the same frame sums of it as of
the cell current. The deck prints `analog_ua` (the cell's current less that load's), `estimated_load_ua`
and `analog_hold_ua`, and, over a whole frame, `analog_frame_ua`. The bench's post script
(`benches/logic_share.py`) then prints `logic_ua` and `current_ua`, the figure that the controller row
judges, and `current_frame_ua` where the deck printed a whole frame.

The whole-circuit deck was not run with this split. The frame sums were checked on the stand-in deck in
`tests/cases`, and the post script on a stand-in run folder. To run the bench (about 30 minutes), use:

    make rtl extract flow
    signoff sim signoff/foyerpump.toml controller --corner tt --out build/controller_check

## Activity read from the VCD

A testbench that dumped only the top scope of the netlist gave a VCD that annotated 14 pins of 768,
the ports, because OpenSTA matches the cells' pins and not the nets. Power was then computed from the
default activity elsewhere. The power report now includes OpenSTA's annotation count, and the post
script fails unless every pin has simulated activity. The testbench dumps the whole netlist.

## Tests

`tests/test_flow_report.py` and `tests/test_logic_share.py` run the two scripts on report excerpts in
`tests/cases/flow`, `tests/cases/flow_route_drc.rpt` and `tests/cases/logic_share`.
`tests/test_controller_measure.py` runs the measure include on `tests/cases/controller_measure.sp`, which
now has a stand-in for the logic load behind its probe.
