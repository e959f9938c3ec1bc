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

Every figure below comes from the whole `signoff run signoff/foyerpump.toml` that CI made on a clean
clone before pump_core was drawn, so every block is the schematic there. Where a row runs at several
corners, the table gives the typical figure and then the worst over the corners. The last column is the
specification's limit.

| Row | Figure | tt | Worst over tt, ss_cold, ff_hot | Limit |
|---|---|---|---|---|
| tracking_typical, tracking | power_pct, Voc 1.2 / 2.0 V, buffer 1.8 V | 100.1 / 100.1% (M = 2 / 1) | 100.1% (ss_cold, Voc 2.0 V) | at least 85% |
| tracking_low_buffer (own row) | power_pct, buffer 1.6 V | 100.0 / 100.0% | tt only | at least 85% |
| tracking_reset (own row) | logic outputs unknown at the first trial | 0 | tt only | 0 |
| pump_efficiency | efficiency at M = 1, Voc 2.0 V | 95.96% | 95.78% (ff_hot) | at least 55% |
| startup_enable | buffer at the EN trip, empty 10 nF cell | 0.920 V | 0.689 V (ss_cold), missed | 0.75 to 1.05 V |
| startup_reach | buffer reached after EN | 1.844 V | 1.800 V (ss_cold) | at least 1.5 V |
| enable_mismatch | EN trip, 10 samples at tt | 0.878 to 0.903 V | | 0.75 to 1.05 V |
| release_window, release_mismatch (own rows) | RUN trip | 1.499 V | 1.517 V (ss_cold); 1.476 to 1.526 V over 10 samples | 1.4 to 1.58 V |
| controller_current | controller current over a frame, logic share estimated | 0.293 uA | tt only | at most 0.8 uA |
| regulation_vout | VLOG under the logic load, buffer 1.6 / 1.8 V | 1.377 / 1.383 V | 1.371 V (ss_cold, 1.6 V) | 1.33 to 1.47 V |
| regulation_mismatch | VLOG, 10 samples at each buffer | 1.357 to 1.419 V | | 1.33 to 1.47 V |
| regulation_phase_margin | loop margin, loads 0 to 240 nA | 67.2 deg | 67.2 deg (tt, 1.8 V) | at least 50 deg |
| sensor_phase_margin | sensor loop margin | 86.7 deg | 86.7 deg (tt) | at least 50 deg |
| tester_copy | pad against output / 101, worst of M = 1 to 4, Voc 1.2 / 2.0 V | 0.25 / 0.56% | 10.5% (ff_hot, Voc 1.2 V) | at most 15% |
| tester_copy_mismatch | the same over 10 samples at tt | 3.5 to 13.0% | | at most 15% |
| bias_startup | reference after a slow ramp | 100% | 100% | at least 90% |
| logic_reset | unknown outputs after reset, Icarus | 0 | | 0 |

pump_core is now drawn (`layout/pump_core.py`, 0.429 mm²), and the whole-circuit benches simulate its
extraction. Its own `signoff run signoff/pump_core.toml` passes DRC and LVS, and pump_efficiency_extracted
is 92.21% at tt, 92.18% at ss_cold and 92.01% at ff_hot (at least 55%). The extracted bottom plates and
gate wiring cost 5.4 points against the schematic, which no longer carries bottom-plate estimates (97.57%). The whole foyerpump run has not been repeated with
the extracted core yet.

The two planted faults (the search keeping the slowest M, and the output switch on the wrong phase)
are each caught by the row they guard, and a planted layout fault (a replica pair wired to the array's
drain) is caught by LVS. The model, the logic's bench around it and the OpenROAD flow
are not built yet, so their rows are open.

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

You need ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3 with NumPy, pytest and gdstk, the
SKY130 PDK (sky130A) under `$PDK_ROOT`, and the `signoff` command, the project's sign-off tool. Only a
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

`make gmid` prints the gm/ID tables that the blocks were sized from.
