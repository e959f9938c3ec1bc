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
starts the pump at M = 2, and at 1.5 V it releases the search logic. Above 1.85 V the OV comparator
stops the pump until the cell falls back by 30 mV, so the pump never drives the 1.8 V devices past
their rating.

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
own current.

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

@RESULTS@

## Plots

@PLOTS@

## Start-up from an empty cell

@STARTUP@

## Area

@AREA@

## Views

Each block is one hand-written SPICE subcircuit. Only pump_core is drawn. The model is one
real-number SystemVerilog model of the pump, the sensor and the search, which instantiates the search
logic itself.

| Block | Schematic | Layout | Model | Benches |
|---|---|---|---|---|
| pump_core | circuits/pump_core.spice | layout/pump_core.py (C-only extraction merged by tools/merge_parallel.py) | model/ (pump) | pump_eff, tester, tracking, startup, controller, model |
| sensor | circuits/sensor.spice | schematic only | model/ (sensor) | sensor_loop, tester, tracking |
| comparator | circuits/comparator.spice | schematic only | model/ (trip against VREF) | comparator_trip (crossings), tracking |
| startup | circuits/startup.spice | schematic only | none | enable_trip, startup |
| bias | circuits/bias.spice | schematic only | none | bias_start, regulation |
| ldo | circuits/ldo.spice | schematic only | none | regulation, controller |
| lvlshift | circuits/lvlshift.spice | schematic only | none | lvlshift_levels (crossings), tracking |
| mppt | rtl/mppt.sv | flow/ (OpenROAD, sky130hd) | instantiated by the model | logic, flow, tracking |
