# foyerpump

foyerpump is a thermoelectric harvester IP for a body-worn patch chip on SKY130. It draws power from a
TEG (an open-circuit voltage Voc behind 100 kOhm) and charges the patch's storage cell through an
inductorless series-parallel charge pump of four 175 pF MIM capacitors. The pump multiplies its input
by M + 1, and the controller tracks the TEG's maximum power point by choosing the stage count M (1 to 4):
a copy of the output current charges a capacitor until a comparator trips against the reference, and
the M that trips soonest delivers the most power. The controller runs from the storage cell (the
buffer, 1.6 to 1.8 V) and takes a 60 kHz clock and a 1.2 V bandgap reference from the patch.

```
 Voc --[100k]--+-- VIN ---------------------------------+
               |                                        |
          start-up diode --> VBUF                 pump_core: 4 x 175 pF ladder, switches,
               |                                  drivers, phase generator, sense array
 VBUF -> startup: EN, RUN, OV                           | REP (1/101 of the output)
 VBUF -> bias -> VBN, VBP                               v
 VBUF -> ldo -> VLOG 1.4 V                         sensor -> VINT -> comparator (VREF) -> CMP
                                                        ^                                 |
 mppt search logic on VLOG <-- CLK, RUN, TEST, TSENSE, MSEL                                |
   |  SER[3:1], SNS, RST, TST, STOP  <-------------------------------------------------------+
   +-> lvlshift (VLOG to VBUF, M = 2 and sensor off while RUN is low) -> pump_core, sensor
```

## Results

The datasheet (`doc/datasheet.md`) is the user guide. It gives every row of the specification and of
the project's own, with its typical and worst figure, where the worst occurs and whether it comes from
the model, the schematic blocks or the extracted pump_core, sensor and comparator.

The last `.ci/run` on a clean clone with an empty HOME (commit 5b214af) exited 0 after 105 min 35 s
and 735.7 CPU-minutes on an 8-core machine that ran the decks about twice as slowly as at commit
8ea2283 (79 min 47 s, 357.7 CPU-minutes), over the 60-minute and 180 CPU-minute budget (pending, CPU
note). pump_core, the sensor and the comparator each ended SIGNOFF PASS on their own
configurations, with zero DRC errors, an LVS match and their rows met on the extracted blocks. The
whole circuit ended SIGNOFF OPEN with 47 of 49 rows met, including tracking at every corner (100.3 to
101.2%), pump efficiency on the extracted core (91.7% at worst), the logic's release only with VLOG in
its window at every corner, on a 1 ms and a 20 us cell ramp with VREF at 1.2 V before the cell rose,
on a 20 us ramp with VREF from a bandgap on the cell and wake counters on transistors, and after a
short sleep (VLOG 1.399 V at worst), the sleep rows and the wake block's threshold (1.102 to 1.106 V
over the corners). The open rows are model_copy_agreement, whose model reads M = 1 at Voc 1.0 V 32%
high at tt, and sleep_current, 65.5 nA at tt against 60 nA. All six planted faults were caught: the
replica on the array's drain (LVS), the output switch on the wrong phase (pump_efficiency), the search
keeping the slowest M (logic_bench), the integrator's first size (model_window_tracking), the wake
comparator's inputs swapped (wake_voc) and the supply detector's inputs swapped
(release_vlog_cell_ref, VLOG 0.688 to 0.869 V at release).

`signoff/pending` lists every row that is not met yet, every part of the specification that is not
built yet, and the reason for each. CI prints it.

## How it works

**Start-up.** While the buffer is empty, a diode-connected lvt PMOS charges it from VIN. A
self-referenced detector raises EN at about 0.9 V, which starts the pump at M = 2 (the level shifters
force M = 2 and keep the sensor off while RUN is low), and raises RUN at about 1.5 V, which releases
the search logic from reset. EN falls again near 0.6 V, so a running pump keeps going as the cell sags.
An overvoltage comparator against VREF raises OV at 1.85 V and stops the pump. OV is held low while
RUN is low, so a reference that is not up yet cannot stall start-up.

**Pump.** Phase 1 puts the four 175 pF capacitors between VIN and VSS. Phase 2 stacks them on VIN
in the series-parallel pattern that SER[3:1] selects and joins the top to the buffer, so the output is
M + 1 times VIN. A 21 pF input reservoir on VIN takes the bottom plates' charge at each phase-2 start,
which would otherwise pull the TEG pin below ground.

**Search.** Each frame is 1024 clock cycles and starts with a search. For each M from 1 to 4 the logic
sets M, raises SNS and holds the integrator in reset for 16 cycles, then releases it on a clock edge and
counts cycles until the synchronised comparator output rises, up to 32 cycles including the
synchroniser's two. A trial trips only on a rise seen after the release, so a comparator that is already
high counts as no trip. The M with the lowest count wins, and a tie keeps the lower M. If no trial trips,
the output is too small to measure, so the logic raises STOP, which stops the pump until the next
search, and keeps M. For the rest of the frame the pump runs at the chosen M with the sensor off. Every
output that crosses into the buffer's domain comes straight from a flip-flop, so no code between trials
passes through another M.

**Sensing.** While SNS is high, the wide output switch is off, and the output flows from the top of the
ladder through 400 diode-connected lvt units into the buffer. Four replica units with the same gate and
source, placed in a common-centroid pattern inside the drawn array, carry 1/101 of the output into REP,
where a regulated cascode in the sensor holds it near VBUF. The units are saturated, so the copy does
not rest on any amplifier's offset. The sensor holds the units' gate (SGATE) one unit's VSG at 0.25 nA
below VBUF, so a trial drops about 0.1 V across the array instead of a whole VSG, and a trial ranks M
as the hold state does. The copy charges a 3.0 pF MIM capacitor, and the count is
C_int VREF 101 / (I_out T), about 4.5 cycles at Voc 2.0 V and M = 1 and about 23 at the best M of
Voc 1.0 V, the bottom of the window.

**Test mode.** TEST forces M = MSEL + 1 and holds the integrator in reset. With TSENSE high the
sensor is on and its copy flows out of IPAD into the tester. With TSENSE low the pump runs at the
forced M exactly as in the hold state. TEST, TSENSE and MSEL pass two-flop synchronisers, so a change
on them reaches the outputs on the third clock edge, and a search starts within 3 cycles of TEST falling.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VIN | power in | 0 to 2.0 V | TEG terminal, behind the TEG's 100 kOhm |
| VBUF | power | 1.6 to 1.8 V in operation | Storage cell. Supplies the drivers, the analog blocks and the regulator |
| VSS | ground | | |
| VREF | in | 1.20 V | Bandgap reference from the patch, gate load only |
| CLK | in | 0 to VBUF | 60 kHz clock, gate load only |
| TEST | in | 0 to VBUF | Test mode, forces M = MSEL + 1 |
| TSENSE | in | 0 to VBUF | In test mode, turns the sensor on and steers its copy to IPAD |
| MSEL1, MSEL0 | in | 0 to VBUF | Forced stage count less one, in test mode |
| IPAD | out | 0.5 to 1.2 V | Sensor copy current in test mode, 1/101 of the output, into a tester source |

## Blocks

| Block | File | Function |
|---|---|---|
| pump_core | `circuits/pump_core.spice`, `layout/pump_core.py` | Ladder, switches, drivers, non-overlapping phases, sense array and replica |
| startup | `circuits/startup.spice` | Charge diode with a standard-Vt switch that opens asleep, EN and RUN detector, OV comparator |
| wake | `circuits/wake.spice` | Sleep latch, wake comparator on VIN, the logic supply detector that holds the logic in reset until VLOG is in its window, and the gates that halt the pump, hold the logic in reset and stop its clock asleep |
| wake_count | `circuits/wake_count.spice`, `circuits/wake_count_digital.spice` | The wake block's periodic wake divider (65,536 clock edges) and 32-cycle ready delay, static ripple counters on VBUF; the whole-circuit decks run its event-driven view (wake note) |
| bias | `circuits/bias.spice` | Self-biased 10 nA reference with start-up, switched off asleep |
| ldo | `circuits/ldo.spice` | 1.4 V logic supply, PMOS pass device behind a standard-Vt sleep header, 111 pF output capacitor |
| sensor | `circuits/sensor.spice`, `layout/sensor.py` | Regulated cascode on REP, steering, integrator; the hold loop's break is the port pair SAMPLE and G, which the top joins |
| comparator | `circuits/comparator.spice`, `layout/comparator.py` | Two-stage subthreshold comparator, input pair in a cross-quad |
| lvlshift | `circuits/lvlshift.spice` | VLOG to VBUF shifter with a forced value while RUN is low |
| mppt | `rtl/mppt.sv`, `flow/` | Search logic, run in the benches through ngspice's d_cosim and Icarus, placed and routed by the stock OpenROAD flow |
| model | `model/` | Real-number model of the pump, the sensor and the comparator around the search logic itself |

The top netlist `circuits/foyerpump.spice` only instantiates the blocks. Design notes, with the sizing
of each block and each design failure met, are in `doc/notes/`. The review of the plan and the test or
run that covers each finding are in `doc/design_review.rst`.

## Using the project

You need ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Magic and netgen, OpenROAD with
Yosys and the stock OpenROAD flow scripts under `$FLOW_HOME` (platform sky130hd), KLayout, Python 3
with the packages of `requirements.txt`, the SKY130 PDK (sky130A) under `$PDK_ROOT`, and the `signoff`
command, the project's sign-off tool. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

Run the main job, the whole circuit at tt with Voc 2.0 V, which prints the settled M and the hold
power against each forced M:

    make

Run the project's own tests and the whole sign-off run:

    make test

`make layout` draws pump_core, the sensor and the comparator into `build/gds/`, `make extract` extracts
pump_core and the sensor and writes the merged netlists that the benches simulate (signoff extracts the
comparator itself), and `make plot` redraws `doc/pump_core_layout.png`. `make test` does the first two
before the sign-off runs, which cover the whole circuit and each drawn block's own configuration.
`make core-rc` extracts pump_core with wiring resistance and runs pump_eff on it at tt outside CI,
printing the rails' largest excursions from their ports (about 18 minutes on one core).

`make gmid` prints the gm/ID tables that the blocks were sized from. `make sweeps` runs the longer
cases kept out of CI (tracking at a 1.6 V buffer and at Voc 1.0 V at ss_cold and ff_hot, the whole
circuit at Voc 0.5 V, start-up at low Voc and over a whole frame, and the controller over a whole
frame), and `make crossings` runs each block's shortest bench at the crossings of the operating ranges.
`make flow` takes the search logic through the stock OpenROAD flow and writes its slack, route and
power reports into `build/flow`. `make model` runs the model bench at tt, and `make model-sweep`
copies the sweep from Voc 0.5 to 2.0 V that the bench writes into `doc/model_sweep.csv`, with the
model asleep below the sense window. `make wake-divider` runs the wake block's clears, ready delay and
periodic wake outside CI. `make datasheet-plots`
redraws the datasheet's plots. `make test` runs the flow first, because the flow and controller
benches read its reports, and then the project's tests beside the sign-off runs, printing the tests'
log at the end.
`make logic` runs the search logic's reset test over a whole frame, on the RTL and on the routed netlist
(so `make flow` must run first), and its testbench around the model in Icarus. `make
logic-vcd` runs the same testbench and writes one frame of the logic's activity at Voc 1.2 V, a search
and its hold, to `build/logic/mppt_frame.vcd`. The power report itself takes its activity from a
gate-level run of the routed netlist that `make flow` makes.
