# foyerpump datasheet

foyerpump is a thermoelectric harvester for a body-worn patch chip on SKY130. It takes power from a
thermoelectric generator (TEG), which you can treat as an open-circuit voltage Voc behind 100 kOhm,
and charges the patch's storage cell through an inductorless series-parallel charge pump of four
175 pF MIM capacitors. The pump multiplies its input by M + 1, and the controller tracks the TEG's
maximum power point by choosing the stage count M from 1 to 4. The controller runs from the storage
cell and needs only a 60 kHz clock and a 1.2 V bandgap reference from the patch.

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

## How it works

**Start-up.** From an empty cell, a diode from VIN charges VBUF. At 0.9 V the enable detector
starts the pump at M = 2, and at 1.5 V it releases the search logic, once the logic's 1.4 V supply
has passed 1.35 V. Above 1.85 V the OV comparator stops the pump until the cell falls back by 30 mV.

**Search and hold.** Every 1024 clock cycles (17 ms) the logic tries each M in turn. For each trial
it sets M, diverts the output through the sense array for 16 settling cycles, then releases the
integrator and counts cycles until the comparator trips. A four-unit replica of the 400-unit sense
array copies 1/101 of the output current onto a 3.0 pF integrator, so at a fixed cell voltage the
trial that trips soonest is the M that delivers the most power. A trial is capped at 32 cycles, and a
tie keeps the lower M. The search takes at most 192 cycles, and M is then held for the rest of the
frame with the sensor off.

**Below the sense window.** If no trial trips, the output is too small to rank and may be reversed,
because the pump drains the cell once Voc falls below VBUF/(M + 1). The logic then raises STOP, which
opens every pump switch until the next search, and keeps M. The cell then loses only the controller's
own current. A search that saw OV high in any trial proves nothing and raises no STOP.

**Sleep.** The logic also raises SLEEP after a search with no trip, and the wake block
(`circuits/wake.spice`, with its counters in `circuits/wake_count.spice`) holds a sleep latch that
stops the pump, holds the logic in reset with its clock stopped, switches off the reference and heads
off the regulator and the charge diode. The latch clears when VIN passes V_wake, every 65,536 clock
cycles, on EN low and on TEST high, and the logic leaves reset 32 cycles after a wake, and not before
its supply has passed 1.35 V. In the release runs (schematic blocks, extracted pump_core, sensor and
comparator) the logic left reset once at power-up, with VLOG at 1.399 to 1.422 V, at tt, ss_cold and
ff_hot: on a cell charged from empty in 1 ms or put in place in 20 us with VREF at 1.2 V before the
cell rises (release_vlog, wake counters event-driven), and on a cell put in place in 20 us with VREF
from a bandgap on that cell (release_vlog_cell_ref, counters on transistors); at ss_cold it left
reset again 32.5 cycles after a wake from a 12-cycle sleep, at 1.415 V (release_vlog_wake). The
release_vlog_cell_ref runs integrate with Gear: with the trapezoidal rule, three of eleven runs on
a 20 us ramp with the counters on transistors set the supply latch within one solver step with its
input low and released the logic at VLOG 0.002 to 0.98 V (release note). On its own bench
the wake block clears at V_wake = 1.102 / 1.105 / 1.106 V at tt / ss_cold / ff_hot (wake_trip,
schematic). In the whole circuit at tt (schematic blocks, extracted pump_core) the harvester sleeps
after the search at Voc 0.5 V, stays asleep until Voc steps to 1.3 V, wakes within a cycle, leaves
reset 31.5 cycles after the step and holds 100.6% of the best fixed M (sleep). Asleep it draws 65.5 /
47.0 / 85.1 nA from the cell at tt / ss_cold / ff_hot (sleep_entry), against 0.29 uA awake; the
typical figure misses the 60 nA row by the wake counters' current (pending). The whole-circuit decks
that judge the search run the counters as an event-driven view of the same stages (see Views).

**Test mode.** With TEST high, M is forced to MSEL + 1. With TSENSE also high, the sensor's copy is
steered to IPAD, which a tester holds between 0.5 and 1.2 V. The pad current is 1/101 of the output
current before any trim. With TSENSE low the pump runs at the forced M exactly as in the hold state.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | power in | 0 to 2.0 V | TEG terminal, behind the TEG's own 100 kOhm |
| VBUF | power | 1.6 to 1.8 V in operation | Storage cell. Supplies the drivers, the analog blocks and the regulator |
| VSS | ground | | |
| VREF | in | 1.20 V | Bandgap reference. Gate load only |
| CLK | in | 0 to VBUF, 60 kHz | Clock. Gate load only |
| TEST | in | 0 to VBUF | Test mode, forces M = MSEL + 1 |
| TSENSE | in | 0 to VBUF | In test mode, turns the sensor on and steers its copy to IPAD |
| MSEL1, MSEL0 | in | 0 to VBUF | Forced stage count less one, in test mode |
| IPAD | out | 0.5 to 1.2 V | Copy of the output current in test mode, into a tester source |

Tie TEST, TSENSE and MSEL low in normal operation. The logic runs from its own 1.4 V regulator,
and every input may swing to VBUF.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Storage cell voltage VBUF in operation | 1.6 | 1.8 | 1.8 | V |
| TEG open-circuit voltage Voc, harvesting | 1.0 | | 2.0 | V |
| TEG source resistance | | 100 | | kOhm |
| Ambient temperature | 0 | | 70 | °C |
| Clock frequency | | 60 | | kHz |
| Reference VREF | | 1.20 | | V |
| Storage cell for the start-up figures | | 10 | | nF |

## Results

The table comes from the whole `signoff run` of every configuration that `.ci/run` made on a clean
clone with an empty HOME (commit 5b214af), written by `tools/datasheet_rows.py` from that run's
`spec/values.csv`. The whole circuit's configuration ended SIGNOFF OPEN, with model_copy_agreement
and sleep_current missed at tt and on the pending list, and pump_core, sensor and comparator each
ended SIGNOFF PASS.
Typical is the tt figure at each Voc or buffer voltage of the row, worst is the figure nearest the
limit over every corner, Voc, buffer voltage and mismatch sample. Source says what was simulated:
the drawn blocks are their C-only extractions, with parallel units merged for pump_core and the
sensor, so they carry wiring capacitance but no wiring resistance, and the model rows use the
real-number model with parameters from block runs at the same corner. Rows after flow_slack_fast are
the project's own, from the design review. wake_voc and wake_voc_mismatch judge the wake block alone
with the start-up detector.

| Row | Limit | Unit | Typical | Worst | At | Source |
|---|---|---|---|---|---|---|
| tracking_typical | ≥ 85 | % | 101.2, 100.3 | 100.3 | tt vdd=1.8 voc=2.0 | schematic blocks, extracted pump_core, sensor and comparator |
| tracking | ≥ 85 | % | 101.2, 100.3 | 100.3 | tt vdd=1.8 voc=2.0 | schematic blocks, extracted pump_core, sensor and comparator |
| pump_efficiency | ≥ 55 | % | 91.85 | 91.73 | ff_hot vdd=1.8 voc=2.0 | extracted pump_core |
| startup_enable | ≥ 0.75, ≤ 1.05 | V | 0.8966 | 0.8503 | ff_hot voc=2.0 | schematic blocks, extracted pump_core, sensor and comparator |
| startup_reach | ≥ 1.5 | V | 1.835 | 1.813 | ss_cold voc=2.0 | schematic blocks, extracted pump_core, sensor and comparator |
| enable_mismatch | ≥ 0.75, ≤ 1.05 | V | see worst | 0.864 | tt sample 5 | schematic |
| controller_current | ≤ 0.8 | uA | 0.289 | 0.289 | tt | schematic blocks, extracted pump_core, sensor and comparator |
| regulation_vout | ≥ 1.33, ≤ 1.47 | V | 1.376, 1.382 | 1.37 | ss_cold vdd=1.6 | schematic |
| regulation_mismatch | ≥ 1.33, ≤ 1.47 | V | see worst | 1.363 | tt vdd=1.6 sample 1 | schematic |
| regulation_phase_margin | ≥ 50 | deg | 72.7, 67.11 | 67.11 | tt vdd=1.8 | schematic |
| sensor_phase_margin | ≥ 50 | deg | 84.78 | 84.78 | tt | schematic blocks, extracted sensor |
| tester_copy | ≤ 15 | % | 0.458, 0.154 | 8.741 | ff_hot voc=1.2 | schematic blocks, extracted pump_core and sensor |
| tester_copy_mismatch | ≤ 15 | % | see worst | 7.491 | tt voc=1.2 sample 3 | schematic blocks, extracted pump_core and sensor |
| bias_startup | ≥ 90 | % | 100 | 100 | tt | schematic |
| model_agreement | ≤ 10 | % | 1.388 | 3.356 | ff_hot voc=2.0 | model in Icarus, parameters from block runs |
| model_net_power (stretch) | ≥ 40 | % | 82.35 | 80.75 | ff_hot voc=2.0 | model in Icarus, parameters from block runs |
| logic_bench | ≤ 0 |  | 0 | 0 | tt | Icarus |
| logic_reset | ≤ 0 |  | 0 | 0 | tt | Icarus |
| flow_routing | ≤ 0 |  | 0 | 0 | tt | OpenROAD flow reports |
| flow_slack_slow | ≥ 0 | ns | 1.446 | 1.446 | tt | OpenROAD flow reports |
| flow_slack_fast | ≥ 0 | ns | 0.2131 | 0.2131 | tt | OpenROAD flow reports |
| sleep_wakes | ≤ 0 |  | 0 | 0 | tt vdd=1.8 voc=1.3 | schematic blocks, extracted pump_core, sensor and comparator |
| wake_tracking | ≥ 85 | % | 100.6 | 100.6 | tt vdd=1.8 voc=1.3 | schematic blocks, extracted pump_core, sensor and comparator |
| wake_release | ≤ 64 | cycles | 31.5 | 31.5 | tt vdd=1.8 voc=1.3 | schematic blocks, extracted pump_core, sensor and comparator |
| wake_reset | ≤ 0 |  | 0 | 0 | tt vdd=1.8 voc=1.3 | schematic blocks, extracted pump_core, sensor and comparator |
| tracking_bottom_voc | ≥ 85 | % | 101.9 | 101.9 | tt vdd=1.8 voc=1.0 | schematic blocks, extracted pump_core, sensor and comparator |
| tracking_fast_ramp | ≥ 85 | % | see worst | 100.3 | ss_cold cell_c=1e-08 cell_r=100 clk_r=2000.0 ramp=2e-05 ref_r=10000.0 vdd=1.8 voc=2.0 | schematic blocks, extracted pump_core, sensor and comparator |
| tracking_search_margin_fast_ramp | ≥ 12 | cycles | see worst | 88.75 | ss_cold cell_c=1e-08 cell_r=100 clk_r=2000.0 ramp=2e-05 ref_r=10000.0 vdd=1.8 voc=2.0 | schematic blocks, extracted pump_core, sensor and comparator |
| tracking_mid_voc | ≥ 85 | % | 100.5 | 100.5 | tt vdd=1.8 voc=1.5 | schematic blocks, extracted pump_core, sensor and comparator |
| tracking_low_buffer | ≥ 85 | % | 100.9, 100.2 | 100.2 | tt vdd=1.6 voc=2.0 | schematic blocks, extracted pump_core, sensor and comparator |
| sleep_current | ≤ 0.06 | uA | 0.06553 | 0.06553 | tt voc=0.5 | schematic blocks, extracted pump_core, sensor and comparator |
| sleep_current_corners | ≤ 0.15 | uA | 0.06553 | 0.08509 | ff_hot voc=0.5 | schematic blocks, extracted pump_core, sensor and comparator |
| release_vlog_wake | ≥ 1.33 | V | see worst | 1.415 | ss_cold vdd=1.8 voc=2.0 | schematic blocks, extracted pump_core, sensor and comparator |
| release_wake_rises | ≥ 2, ≤ 2 |  | see worst | 2 | ss_cold vdd=1.8 voc=2.0 | schematic blocks, extracted pump_core, sensor and comparator |
| release_vlog | ≥ 1.33 | V | 1.402, 1.408 | 1.399 | ss_cold ramp=0.001 vdd=1.8 voc=2.0 | schematic blocks, extracted pump_core, sensor and comparator |
| sleep_above_ov | ≤ 0 |  | 0 | 0 | tt vdd=1.9 voc=2.0 | schematic blocks, extracted pump_core, sensor and comparator |
| stop_above_ov | ≤ 0 |  | 0 | 0 | tt vdd=1.9 voc=2.0 | schematic blocks, extracted pump_core, sensor and comparator |
| release_vlog_cell_ref | ≥ 1.33 | V | 1.404 | 1.404 | tt vdd=1.8 voc=2.0 | schematic blocks, extracted pump_core, sensor and comparator |
| wake_voc | ≥ 1.05, ≤ 1.2 | V | 1.102 | 1.102 | tt | schematic |
| wake_voc_mismatch | ≥ 1.05, ≤ 1.2 | V | see worst | 1.1 | tt sample 5 | schematic |
| tracking_reset | ≤ 0 |  | 0, 0 | 0 | tt vdd=1.8 voc=1.2 | schematic blocks, extracted pump_core, sensor and comparator |
| release_window | ≥ 1.4, ≤ 1.58 | V | 1.51 | 1.521 | ss_cold | schematic |
| release_mismatch | ≥ 1.4, ≤ 1.58 | V | see worst | 1.538 | tt sample 4 | schematic |
| enable_fast_ramp | ≥ 0.75, ≤ 1.05 | V | 0.8978 | 0.8478 | ff_hot | schematic |
| tracking_search_margin | ≥ 12 | cycles | 29.75, 49.75 | 19.75 | ss_cold vdd=1.8 voc=1.2 | schematic blocks, extracted pump_core, sensor and comparator |
| tracking_search_margin_low_buffer | ≥ 12 | cycles | 35.75, 45.75 | 35.75 | tt vdd=1.6 voc=1.2 | schematic blocks, extracted pump_core, sensor and comparator |
| tracking_search_margin_mid_voc | ≥ 12 | cycles | 63.75 | 63.75 | tt vdd=1.8 voc=1.5 | schematic blocks, extracted pump_core, sensor and comparator |
| tracking_search_margin_bottom_voc | ≥ 12 | cycles | 22.75 | 22.75 | tt vdd=1.8 voc=1.0 | schematic blocks, extracted pump_core, sensor and comparator |
| model_window_tracking | ≥ 85 | % | 100 | 92.21 | ss_cold voc=2.0 | model in Icarus, parameters from block runs |
| model_copy_agreement | ≤ 10 | % | 32.34 | 32.34 | tt voc=2.0 | model in Icarus, parameters from block runs |

Each drawn block passes its own configuration with zero DRC errors in KLayout and Magic and an LVS
match (same run):

| Block | Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| pump_core | pump_efficiency_extracted | 91.85% | 91.82% | 91.73% | ≥ 55% |
| sensor | sensor_phase_margin_extracted | 84.78 deg | 85.27 deg | 89.60 deg | ≥ 50 deg |
| comparator | comparator_offset_extracted (the project's own) | 3.32 mV | 3.76 mV | -1.84 mV | within ±12 mV |

The comparator's offset is read on a 1 mV/us ramp, so it holds the extracted delay too (3.43 us at
tt against 1.99 us on the schematic). The controller's 0.291 uA is 0.185 uA of analog current from
transistors and 0.106 uA of logic current from the post-route power report (Liberty ss_n40C_1v40 and
tt_025C_1v80 scaled to 1.4 V, the larger taken).

## Plots

Each plot is made by a committed script (`make datasheet-plots`).

![Output power against Voc](model_sweep.png)

Output power into a 1.8 V cell for each fixed M, the M that the search settles on and its hold power,
and the frame average less the controller's power, against the available Voc²/4R. This is the model
at tt with its parameters from the tt block runs (`make model-sweep`, recorded in
`doc/model_sweep.csv`). The search settles on the best fixed M everywhere except at Voc 1.40 and
1.45 V, just above the crossover of M = 1 and M = 2, where it keeps M = 2 and delivers 96.4 and 92.7%
of the best. It never raises STOP between 1.0 and 2.0 V. Below 1.0 V the model's search finds no
trip, the model sleeps, and it wakes only by the periodic wake (V_wake 1.102 V), searches again and
sleeps again, so the cell loses 0.114 to 0.122 uW there (the sleep current of 63.3 nA from the model's
block deck of every block asleep, and each search's trials).

![Pump efficiency](pump_eff.png)

Efficiency and output current of pump_core at M = 1 into a 1.8 V cell, on the schematic (dashed) and
on the extracted layout (solid), at the three corners. The extracted bottom plates and gate wiring
cost 5 to 19 points, most at low Voc where the output current is small against the fixed per-cycle
losses. These are `signoff sim` runs of the pump_eff bench made by `make datasheet-plots`.

![Start-up](startup.png)

The buffer, EN and RUN from an empty 10 nF cell at Voc 2.0 V at the three corners, from the start-up
bench's runs in the same CI run (schematic blocks, extracted pump_core). EN trips at 0.85 to 0.93 V,
RUN at 1.52 to 1.53 V, and OV then holds the cell near 1.8 V.

![Layout of pump_core](pump_core_layout.png)

The drawn core: four flying capacitors of 100 MIM units each, the 21 pF input reservoir, the strip of
switches, drivers and phase logic under them, and the sense array with its common-centroid replica.

## Start-up from an empty cell

From an empty 10 nF cell at Voc 2.0 V the enable trips at 0.85 to 0.93 V and the cell passes 1.5 V
at every corner (startup_enable and startup_reach in the results).

The charge diode alone must first bring the empty cell to the enable trip, and it stalls at Voc less
0.45 to 0.6 V. The whole circuit started from an empty cell at Voc 1.2, 1.4 and 1.6 V at tt, with EN
at 0.89 V and the cell at 1.83 to 1.84 V after 22 ms, so the minimum start-up Voc is 1.2 V or less at
tt. Lower Voc and the other corners were not run. These are `make startup-low-voc` runs on the
schematic blocks with the extracted pump_core, before the charge path had its sleep switch. With the
switch and the wake block in place, the same bench at Voc 1.2 V (`signoff sim signoff/foyerpump.toml
startup --corner tt --at voc=1.2 --at t_stop=12.5e-3`) tripped EN at 0.891 V, raised RUN at 7.98 ms
(7.35 ms before) and ended its first search at 10.41 ms, with the cell at 1.835 V at 12.5 ms.

Below the sense window (Voc under about 1.0 V) no trial trips and the logic stops the pump. Before
the sleep mode, at Voc 0.5 V the whole circuit raised STOP and kept M = 2, and the cell lost the
controller's 0.30 uA (`make tracking-low-voc`, tt); it now sleeps there (Sleep above).

## Area

| Part | Area | How it was obtained |
|---|---|---|
| pump_core (drawn) | 475,230 um² | signoff's area of the drawn cell (`signoff run signoff/pump_core.toml`) |
| mppt logic | 2,470 um² of cells in a 100 x 100 um block | the stock OpenROAD flow's report (`make flow`) |
| ldo | about 97,000 um² | estimated from the devices, mostly the 111 pF output capacitor and the divider |
| startup | about 47,000 um² | estimated from the devices, mostly the detector's poly resistors |
| bias | about 8,800 um² | estimated from the devices |
| sensor (drawn) | 10,944 um² | signoff's area of the drawn cell (`signoff run signoff/sensor.toml`) |
| comparator (drawn) | 676 um² | signoff's area of the drawn cell (`signoff run signoff/comparator.toml`) |
| 7 level shifters | under 500 um² | estimated from the devices |
| Total | about 0.65 mm² | |

The estimates come from `tools/block_area.py`, which counts each MIM plate with a 2 um border, each
MOSFET's gate grown by its diffusion and contacts and tripled for wells, taps and wiring, and each
poly resistor with its heads. They are not drawn areas. The drawn sensor is three times its estimate,
because its two strips face wiring channels and C_int is one 38.7 um MIM unit. The plan's budget is 0.40 mm² for the core
and 0.5 mm² for the whole IP.

## Views

Each block is one hand-written SPICE subcircuit. pump_core, the sensor and the comparator are drawn,
and every whole-circuit bench simulates their extractions, which carry wiring capacitance only
(`make core-rc` shows pump_core's wiring resistance outside CI). The model is one
real-number SystemVerilog model of the pump, the sensor and the search, which instantiates the search
logic itself.

| Block | Schematic | Layout | Model | Benches |
|---|---|---|---|---|
| pump_core | circuits/pump_core.spice | layout/pump_core.py (C-only extraction merged by tools/merge_parallel.py), signoff/pump_core.toml | model/ (pump) | pump_eff, tester, tracking, startup, controller, model |
| sensor | circuits/sensor.spice | layout/sensor.py (C-only extraction merged by tools/merge_parallel.py), signoff/sensor.toml | model/ (sensor) | sensor_loop, tester, tracking, model |
| comparator | circuits/comparator.spice | layout/comparator.py (C-only extraction), signoff/comparator.toml | model/ (trip against VREF) | comparator_trip, tracking |
| startup | circuits/startup.spice | schematic only | none | enable_trip, startup |
| wake | circuits/wake.spice | schematic only | model/ (sleep latch) | wake_trip, sleep, sleep_entry, ov_hold, tracking, startup, controller |
| wake_count | circuits/wake_count.spice; event-driven view circuits/wake_count_digital.spice | schematic only | model/ (periodic wake and ready delay) | wake_trip, sleep_entry and wake_divider on transistors; sleep, ov_hold, tracking, startup and controller on the event-driven view |
| bias | circuits/bias.spice | schematic only | none | bias_start, regulation |
| ldo | circuits/ldo.spice | schematic only | none | regulation, controller |
| lvlshift | circuits/lvlshift.spice | schematic only | none | lvlshift_levels (crossings), tracking |
| mppt | rtl/mppt.sv | flow/ (OpenROAD, sky130hd) | instantiated by the model | logic, flow, tracking |
