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

The figures below come from the whole `signoff run` of both configurations that `.ci/run` made on a
clean clone with an empty HOME, on the commit before the last two pending rows and these documents.
pump_core is its merged C-only extraction in every bench, and every other block is its schematic. Each row gives the worst figure over its corners,
buffer voltages, Voc values and mismatch samples, where it occurs, and the range of all its runs.
The limits are the specification's, except for the rows of the project's own (tracking_reset,
release_window, release_mismatch, enable_fast_ramp, tracking_low_buffer, tracking_bottom_voc and
tracking_mid_voc), which come from the design review.

| Row | Limit | Worst | All runs | Status |
|---|---|---|---|---|
| tracking_typical | at least 85 % | 100.1 % (tt vdd=1.8 voc=2.0) | 100.1 to 100.16 | met |
| tracking | at least 85 % | both ss_cold runs voided by a co-simulation error (they printed 100.16 and 100.03 %) | 100.03 to 100.31 over the six runs | not measured, pending |
| pump_efficiency | at least 55 % | 92.011 % (ff_hot vdd=1.8 voc=2.0) | 92.011 to 92.213 | met |
| startup_enable | at least 0.75, at most 1.05 V | 0.85024 V (ff_hot voc=2.0) | 0.85024 to 0.9334 | met |
| startup_reach | at least 1.5 V | 1.8078 V (ss_cold voc=2.0) | 1.8078 to 1.8771 | met |
| enable_mismatch | at least 0.75, at most 1.05 V | 0.86301 V (tt sample 3) | 0.86301 to 0.912 | met |
| controller_current | at most 0.8 uA | 0.29946 uA (tt) | 0.29946 | met |
| regulation_vout | at least 1.33, at most 1.47 V | 1.3708 V (ss_cold vdd=1.6) | 1.3708 to 1.423 | met |
| regulation_mismatch | at least 1.33, at most 1.47 V | 1.3567 V (tt vdd=1.6 sample 3) | 1.3567 to 1.4193 | met |
| regulation_phase_margin | at least 50 deg | 67.17 deg (tt vdd=1.8) | 67.17 to 80.73 | met |
| sensor_phase_margin | at least 50 deg | 88.46 deg (ss_cold) | 88.46 to 92.47 | met |
| tester_copy | at most 15 % | 7.163 % (ff_hot voc=1.2) | 0.274 to 7.163 | met |
| tester_copy_mismatch | at most 15 % | 16.683 % (tt voc=2.0 sample 6) | 0.346 to 16.683 | missed, pending |
| bias_startup | at least 90 % | 100 % (tt) | 100 | met |
| model_agreement | at most 10 % | | | not built, pending |
| model_net_power | at least 40 % | | | not built, pending (stretch) |
| logic_bench | at most 0 | | | not built, pending |
| logic_reset | at most 0 | 0 (tt) | 0 | met |
| flow_routing | at most 0 | | | not built, pending |
| flow_slack_slow | at least 0 ns | | | not built, pending |
| flow_slack_fast | at least 0 ns | | | not built, pending |
| tracking_reset | at most 0 | 0 (tt vdd=1.8 voc=1.2) | 0 | met |
| release_window | at least 1.4, at most 1.58 V | 1.5214 V (ss_cold) | 1.4964 to 1.5214 | met |
| release_mismatch | at least 1.4, at most 1.58 V | 1.5404 V (tt sample 6) | 1.4914 to 1.5404 | met |
| enable_fast_ramp | at least 0.75, at most 1.05 V | 0.84779 V (ff_hot) | 0.84779 to 0.94783 | met |
| tracking_low_buffer | at least 85 % | 100.16 % (tt vdd=1.6 voc=2.0) | 100.16 to 100.18 | met |
| tracking_bottom_voc | at least 85 % | 100.25 % (tt vdd=1.8 voc=1.0) | 100.25 | met |
| tracking_mid_voc | at least 85 % | 100.25 % (tt vdd=1.8 voc=1.5) | 100.25 | met |

The drawn core passes its own configuration (`signoff run signoff/pump_core.toml`): zero DRC errors
in the kit's KLayout deck and Magic's full rules, an LVS match, and pump_efficiency_extracted of
92.21% at tt, 92.18% at ss_cold and 92.01% at ff_hot (at least 55%). It covers 0.429 mm². The
schematic, which no longer carries estimated bottom plates, gives 97.6% at tt, so the extracted
bottom plates and gate wiring cost about 5.4 points.

There are three planted faults. A replica pair wired to the array's drain in the layout script is
caught by LVS in the drawn core's run. The search keeping the slowest M (for tracking_typical) and the
output switch on the wrong phase (for pump_efficiency, now patched into the layout script too) had not
finished in the clean-clone run when these documents were written. In a patched copy, `signoff sim`
gave -229.6% for pump_eff with the output-switch fault. The model, the logic's bench around it and the OpenROAD flow are not built
yet, so their rows are open.

Longer runs, made once outside CI and recorded in `doc/notes/`: tracking at a 1.6 V buffer at ss_cold
and ff_hot (100.0 to 100.3%), tracking at Voc 1.0 V at ss_cold and ff_hot (100.0 and 100.3%, on the
schematic core), the whole circuit at Voc 0.5 V (STOP raised, the cell loses only the controller's
0.30 uA), start-up from an empty cell at Voc 1.2, 1.4 and 1.6 V (EN at 0.89 V in each, so the
harvester starts at Voc 1.2 V or less) and each block's shortest bench at three crossings of the
operating ranges.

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
synchroniser's two. The M with the lowest count wins, and a tie keeps the lower M. If no trial trips,
the output is too small to measure, so the logic raises STOP, which stops the pump until the next
search, and keeps M. For the rest of the frame the pump runs at the chosen M with the sensor off.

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
forced M exactly as in the hold state.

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
| startup | `circuits/startup.spice` | Charge diode, EN and RUN detector, OV comparator |
| bias | `circuits/bias.spice` | Self-biased 10 nA reference with start-up |
| ldo | `circuits/ldo.spice` | 1.4 V logic supply, PMOS pass device, 111 pF output capacitor |
| sensor | `circuits/sensor.spice` | Regulated cascode on REP, steering, integrator |
| comparator | `circuits/comparator.spice` | Two-stage subthreshold comparator |
| lvlshift | `circuits/lvlshift.spice` | VLOG to VBUF shifter with a forced value while RUN is low |
| mppt | `rtl/mppt.sv` | Search logic, run in the benches through ngspice's d_cosim and Icarus |

The top netlist `circuits/foyerpump.spice` only instantiates the blocks. Design notes, with the sizing
of each block and each design failure met, are in `doc/notes/`. The review of the plan and the test or
run that covers each finding are in `doc/design_review.rst`.

## Using the project

You need ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Magic and netgen, Python 3 with NumPy,
pytest and gdstk, the SKY130 PDK (sky130A) under `$PDK_ROOT`, and the `signoff` command, the project's
sign-off tool. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

Run the main job, the whole circuit at tt with Voc 2.0 V, which prints the settled M and the hold
power against each forced M:

    make

Run the project's own tests and the whole sign-off run:

    make test

`make layout` draws pump_core into `build/gds/pump_core.gds`, `make extract` extracts it and writes the
merged netlist that the benches simulate, and `make plot` redraws `doc/pump_core_layout.png`. `make test`
does the first two before the sign-off runs.

`make gmid` prints the gm/ID tables that the blocks were sized from. `make sweeps` runs the longer
cases kept out of CI (tracking at a 1.6 V buffer and at Voc 1.0 V at ss_cold and ff_hot, the whole
circuit at Voc 0.5 V, start-up at low Voc and over a whole frame, and the controller over a whole
frame), and `make crossings` runs each block's shortest bench at the crossings of the operating ranges.
`make logic` runs the search logic's reset test and its testbench around the model in Icarus. `make
logic-vcd` runs the same testbench and writes one frame of the logic's activity at Voc 1.2 V, a search
and its hold, to `build/logic/mppt_frame.vcd` for the power report.
