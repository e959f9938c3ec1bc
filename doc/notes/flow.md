# Search logic in the stock flow

The search logic (`rtl/mppt.sv`, module `mppt`) is placed and routed by the kit's stock OpenROAD flow on
sky130hd, run by `flow/run.sh`. The script calls the flow's own Makefile with `flow/config.mk` and
writes everything under `build/flow`. After the route it reports the worst slack at the slow and the fast
corner, simulates the routed netlist over one search and its hold, and reports the logic's power from
that activity. You run it all with:

    make flow

It takes about three minutes on two cores. `make test` and `make signoff` run it first.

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

The cold-is-slow claim was checked on the routed design. The worst setup slack is 9990.3 ns at
`ss_n40C_1v28`, 9995.3 ns at `ss_n40C_1v40` and 9996.8 ns at `ss_100C_1v40`. Beyond the window at the
fast end, `ff_n40C_1v65` and `ff_100C_1v65` still give a worst hold slack of 0.059 and 0.055 ns.

## Constraints

`flow/mppt.sdc` holds the clock, the port delays and the derate. Every input except the clock feeds a
synchroniser (`cmp`, `test`, `tsense`) or is quasi-static (`msel`), and every output drives a level
shifter. Both sides get a delay of 20% of the period at most and 0 at least, an inverter as the input
driver and 5 fF of output load. RUN clears the two-flop reset synchroniser at any time, so paths from
`run` are false. The derate is 0.95 early and 1.05 late, and the clock uncertainty 0.1 ns.

## Slack and route reports

`flow/slack.tcl` opens `6_final.odb` with `6_final.spef` in a fresh session for each corner, loads that
corner's Liberty alone, reads the SDC with the clock propagated, and writes
`build/flow/slack_slow.rpt` and `build/flow/slack_fast.rpt`. Each holds the worst setup and the worst
hold slack, recovery and removal included. The full paths are in `slack_slow.log` and
`slack_fast.log`.

The flow bench, `benches/flow_report.py build/flow`, reads those two reports and the detailed route's
count, both the metric `detailedroute__route__drc_errors` in `5_2_route.json` and the entries of
`5_route_drc.rpt` (the larger is taken). It prints `route_violations`, `slack_slow_ns` and
`slack_fast_ns`, the worse of setup and hold at each corner. It never runs the flow, and it fails when a
report, an entry or a number is missing or unreadable.

## Switching activity and power

`tb/mppt_power_tb.sv` runs the routed netlist (`6_final.v`) in Icarus on the kit's cell models
(`-DFUNCTIONAL -DUNIT_DELAY=#1`). RUN is released between clock edges, and the testbench dumps
`build/flow/mppt_search.vcd` over the next 1024 cycles, one search and its hold. The comparator trips 6, 5,
8 and 10 cycles after the integrator's release for M = 1 to 4, so the search must keep M = 2, and the
testbench stops with an error if it does not.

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

All figures are from `make flow` at this revision.

| Figure | Value |
|---|---|
| Detailed-route violations | 0 |
| Worst slack, slow (setup / hold) | 9990.334 / 1.695 ns |
| Worst slack, fast (setup / hold) | 9998.480 / 0.102 ns |
| Cells after synthesis | 196 (2031 um²) |
| Standard cells after route | 216, 41 of them flip-flops, with 77 taps and 599 fill cells |
| Design area | 2470 um² (39% of the core) |
| Die | 100 x 100 um |

The worst hold path at the fast corner runs from `cmp` into the comparator's first synchroniser stage,
behind the delay buffer that the flow put on that input.

| Liberty | Internal | Switching | Leakage | Logic current at 1.4 V |
|---|---|---|---|---|
| `ss_n40C_1v40` | 88.4 nW | 23.2 nW | 0.05 nW | 79.7 nA |
| `tt_025C_1v80` | 190.7 nW | 42.7 nW | 1.05 nW | 101.4 nA |
| `tt_100C_1v80` | 195.1 nW | 43.3 nW | 322.0 nW | 281.9 nA |

The controller bench takes 0.1014 uA, from `tt_025C_1v80`, within the logic's 120 nA in the architecture's budget (Controller current).
The clock tree draws 62% of the power at `ss_n40C_1v40`.

Note that leakage dominates when hot. At 100 C it adds 179 nA; a log-linear interpolation between the
25 C and 100 C files puts it near 18 nA at 70 C. The controller's limit applies at typical only, so this
figure is not judged.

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
