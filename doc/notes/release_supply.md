# The logic left reset before its supply was up

## Fault

The specification's start-up releases the search at 1.5 V, and its regulation row holds the logic
supply at 1.4 V within 5%. RUNL, the logic's reset and the shifters' force input, was RUN and not
SLP and READY. READY is set at once by EN low, so at power-up RUNL followed RUN, and after a wake it
followed 32 clock cycles later. Nothing waited for VLOG. The regulator needs the reference, whose
start-up kick was charged only by the leakage of an off lvt PMOS; at ss_cold that took about 1 ms
from the cell's rise, and again about 1 ms after a short sleep. While VLOG is down the shifters'
pull-downs have no input to act on, so RUNL high passed their undriven latches to pump_core, the
sensor and the sleep latch.

The benches had passed because the logic's view runs the RTL in Icarus whatever VLOG is, no bench
read VLOG when RUNL rose, no whole-circuit deck ramped the cell faster than 1 ms, and the sleep deck
runs at tt only.

## Rows that show it

`benches/release.sp` (whole circuit, the cell a source at VBUF behind 100 Ohm with 10 nF on the pin,
Voc 2.0 V, CLK from 0 to VBUF through 2 kOhm, VREF behind 10 kOhm) and `benches/release_wake.sp`
(the same, with the sleep entry deck's logic stand-in, 12 cycles asleep at Voc 0.5 V, then Voc
stepped to 2.0 V) write RUNL, VLOG and VBUF, and `benches/release_levels.py` prints VLOG at every
rise of RUNL and the number of rises. The rows are release_vlog (tt, ss_cold and ff_hot, cell ramped
from 0 V in 1 ms and in 20 us), release_vlog_wake and release_wake_rises (ss_cold), each VLOG at
least 1.33 V, and tracking_fast_ramp with its search margin (tracking deck, ss_cold, 20 us ramp).
release.sp stops 1 ms after the ramp's end, past the latest second release that the circuit before
the mend showed (0.558 ms on the 20 us ramp, 1.442 ms on the 1 ms ramp). Up to commit 0e39562 the
runs on the 20 us ramp also stopped at 2 ms (the note on simulation time); at tt the shorter run read
the same 1.4082 V.

On the circuit before the mend (`signoff sim signoff/foyerpump.toml release --corner
tt,ss_cold,ff_hot` and `release_wake --corner ss_cold`; schematic blocks, pump_core, sensor and
comparator extracted, wake counters as their event-driven view):

| Run | Releases: time and VLOG there |
|---|---|
| 1 ms ramp, tt / ss_cold / ff_hot | 0.855 ms, 1.402 V / 1.442 ms, 1.407 V / 0.840 ms, 1.403 V |
| 20 us ramp, tt | 0.011 ms, 0.001 V; 0.558 ms, 1.410 V (after a sleep and wake that nothing requested) |
| 20 us ramp, ss_cold | 0.013 ms, 0.013 V |
| 20 us ramp, ff_hot | 0.009 ms, 0.000 V; 0.022 ms, 0.350 V; 0.558 ms, 1.413 V |
| short sleep, ss_cold | 0.014 ms, 0.013 V; after the wake 2.342 ms, 1.243 V |

The tracking deck at ss_cold on a 20 us ramp with its default stiff cell (10 Ohm, no pin
capacitor, VREF and CLK behind 1 kOhm) held 100.3% with M = 1 on that circuit. With the cell behind
100 Ohm and 10 nF on the pin, VREF behind 10 kOhm and CLK behind 2 kOhm, the conditions that
tracking_fast_ramp now sets, it kept M = 2: the M = 1 trial counted 12.78 cycles against 6.96 for
M = 2, and the hold delivered 6.41 uW against 8.49 uW at M = 1, 75.6% against the row's 85%.

## The sleep latch set at RUN's trip

On the 1 ms ramp at ss_cold the first release came only at 1.442 ms, 32 cycles after a wake, with
RUN up at 0.872 ms. A copy of the release deck that saved the wake block's nodes (ss_cold, 1 ms ramp, on the circuit before the mend) showed the
sleep latch flip in a single 58 ns solver step at 0.87139 ms, 0.26 us before RUN rose: LATCH went
from 0 to 1.46 V with SLEEP at 0 V, CLEAR_B at VBUF and every other input of the latch still, and in
the same step SLP rose, VBN fell from 0.164 to 0.018 V and nodes that SLP drives jumped past the
rails (EN 1.603 V and the wake comparator's sense node 1.676 V on a 1.568 V cell). `.option
trtol=1` left the run unchanged to the last digit. The same copy with a source whose corners force a
time point every 1 ns from 0.8712 to 0.8715 ms kept the latch cleared: VIN, VBN and EN moved
smoothly through the same interval, RUN rose at 0.87162 ms and RUNL followed, and SLEEP then sat at
0.24 V, the sleep shifter's undriven latch passed to its output with VLOG at 0.06 V. So what set
the latch is the solver landing on the latch's other stable state within one long step, not a path
in the circuit; the undriven shifter behind it is the circuit's part, and the mend below removes
it. On the mended circuit a slow start-up (a copy of the startup deck with Voc ramped to 2.0 V in 2 ms
into an empty 10 nF cell, VREF behind 10 kOhm, CLK through 2 kOhm, ss_cold) released the logic once,
at RUN's rise at 3.208 ms, with VLOG at 1.401 V, and the latch stayed cleared; the reference was up
by 0.5 ms, with the cell at 0.82 V.

## Mend

- **The release waits for VLOG.** The wake block has a supply detector: VSENSE, a tap of the
  regulator's own divider at 0.889 of VLOG, against VREF, so it trips at VLOG = 1.35 V. It sets a
  latch that is cleared while RUN and not SLP and READY is low, and RUNL is that condition and the
  latch. Armed only once READY is up, it reads VLOG when the release is due, and once set it holds
  through the clock-edge droop (wake note).
- **The reference restarts at once after a wake.** A standard PMOS on SLPB holds the kick node at
  VBUF while asleep, so on a wake the kick pulls the mirror on at once (bias note). The same device
  charges the node while the cell rises through its threshold, so on a 20 us ramp at ss_cold the
  logic was released with VLOG in its window 0.135 ms after the ramp began.

## After the mend

Same commands and decks as above; the clean-clone CI run at commit e77131c printed the same VLOG
figures, tracking_fast_ramp 100.29% with a margin of 90.7 cycles, and caught the planted swap of the
detector's inputs (release at 0.0135 ms with VLOG at 0.014 V):

| Run | Releases: time and VLOG there |
|---|---|
| 1 ms ramp, tt / ss_cold / ff_hot | 0.855 ms, 1.402 V / 0.872 ms, 1.400 V / 0.839 ms, 1.403 V |
| 20 us ramp, tt / ss_cold / ff_hot | 0.101 ms, 1.409 V / 0.135 ms, 1.408 V / 0.074 ms, 1.418 V |
| short sleep, ss_cold | 0.134 ms, 1.427 V; after the wake 2.342 ms, 1.415 V, 32.5 cycles after the step |

After the short sleep at ss_cold the release is again set by READY's 32 cycles, so the model's
wake delay of 32 cycles stands. tracking_fast_ramp on the mended circuit (ss_cold, the same
conditions) keeps M = 1 with trials of 5.83 and 6.96 cycles for M = 1 and 2, and holds 100.3%, with
the hold window 90.7 cycles after the search's end.

## A reference that rises with the cell

### Fault

The mend above was judged with VREF an ideal 1.2 V source present before the cell rises. The patch's
bandgap runs from the same cell, so it can't be at 1.2 V before the cell is. With VREF from a source
that follows the cell, min(1.2 V, VBUF - 0.3 V) behind 10 kOhm, and the cell put in place in 20 us,
the logic left reset with VLOG near 0 V. `benches/release_cell.sp` is that case on the whole circuit
with the wake counters on transistors, and its row, release_vlog_cell_ref, asks for VLOG of at least
1.33 V at every rise of RUNL at tt, ss_cold and ff_hot. On the circuit before this mend,
`signoff sim signoff/foyerpump.toml release_cell --corner tt,ss_cold,ff_hot` (the deck as it now
stands, Gear, 0.4 ms) and, with the event-driven counters, release.sp with the reference on the cell
(trapezoidal, 1 ms) released the logic at:

| Corner | release_cell, counters on transistors | release.sp, event-driven counters |
|---|---|---|
| tt | 0.011 ms, 0.000 V | 0.011 ms, 0.000 V; again at 0.558 ms, 1.410 V |
| ss_cold | 0.014 ms, 0.000 V | 0.140 ms, 1.415 V (met) |
| ff_hot | 0.009 ms, 0.001 V | 0.009 ms, 0.001 V; again at 0.542 ms, 1.413 V |

The event-driven view hid the fault at ss_cold, so the new deck carries the counters' netlist.

### Cause

The detector's tail and second-stage load are 1.5 nA mirrors of BIASN, the foot of the start-up
string, which lags a fast ramp (0.12 V at 14 us at ss_cold). VREF rising with the cell lifted the
pair's common source so that neither side conducted, the output side's node lagged VBUF by about
1 V, and the gain PMOS pulled GOOD_OUT up with VBUF. In that arrangement GOOD_OUT high meant VLOG
good, so an unbiased detector read good until about 0.1 ms. ARM rose with RUN's early trip on the
fast ramp, READY being set at once by EN low, and the supply latch set at once.

### Mend

- **Only a biased detector reads good.** The pair's inputs are swapped, VSENSE on the mirror's diode
  side and VREF on the sense side, and GOOD is now GOOD_OUT inverted. GOOD high needs the tail's
  current through the VSENSE side to lift the sense node to VBUF and the load's current to pull
  GOOD_OUT down; with either missing, the gain PMOS holds GOOD_OUT at VBUF. Asleep GOOD_OUT is
  parked at VBUF, so GOOD reads low at a wake until the detector has settled (wake note).
- **Nodes fixed below the thresholds.** 18 fF from GOOD_OUT to VBUF holds it near VBUF while the
  cell is below the gain PMOS's threshold, and the supply latch's GOOD_LATCH_B now has its 18 fF to
  VBUF instead of ground, so the latch comes up cleared. Without them a 2 us ramp at tt (event-driven
  counters) lifted GOOD to 0.48 of VBUF with the cell at 0.62 V, before ARM rose, and in a run at tt
  with both latch nodes capacitive to ground GOOD_LATCH_B sat at 0.07 V with the cell at 0.66 V.
- **Gear in the release decks.** On the mended detector three of eleven trapezoidal runs with the
  counters on transistors set the supply latch within one step with GOOD at 0 V (wake note, design
  failures). Two of them, rerun unchanged, repeated to the digit; with Gear both kept the latch
  cleared, and the ff_hot one did so on the trapezoidal rule with steps held to 50 ns.
  `benches/release_cell.sp` therefore integrates with Gear. The release decks with the event-driven
  counters, where none of the runs here set the latch so, keep the trapezoidal rule of the other
  whole-circuit decks (Gear cost four times as much on the tracking deck, CPU note).

### After the mend

`signoff sim signoff/foyerpump.toml release_cell --corner tt,ss_cold,ff_hot` (schematic blocks,
pump_core, sensor and comparator extracted, counters on transistors, Gear):

| Corner | Release | VLOG there | VLOG passed 1.35 V |
|---|---|---|---|
| tt | 0.1346 ms | 1.4035 V | 0.0998 ms |
| ss_cold | 0.2123 ms | 1.4126 V | 0.1624 ms |
| ff_hot | 0.0903 ms | 1.4167 V | 0.0651 ms |

Each run released the logic once. Runs of copies of the deck on the mended circuit (trapezoidal
unless named) also released once with VLOG in the window: the ideal reference at ss_cold and ff_hot,
1.4079 and 1.4163 V, and with Gear at tt, 1.4022 V; Voc 1.2 V at ff_hot with Gear, 1.4166 V; a 2 us
ramp at tt, 1.4099 V; and, before the two capacitors were added, with the event-driven counters a
reference held at 0 V for 0.1 ms at ss_cold, 1.4041 V.

The rows met before stay met on the mended circuit (`signoff sim signoff/foyerpump.toml BENCH`,
schematic blocks with pump_core, sensor and comparator extracted):

| Run | Figures |
|---|---|
| release, tt / ss_cold / ff_hot, 1 ms ramp | 0.855 ms, 1.402 V / 0.872 ms, 1.400 V / 0.840 ms, 1.403 V |
| release, tt / ss_cold / ff_hot, 20 us ramp | 0.121 ms, 1.408 V / 0.161 ms, 1.412 V / 0.090 ms, 1.416 V |
| release_wake, ss_cold | 0.156 ms, 1.422 V; after the wake 2.342 ms, 1.415 V, 32.5 cycles after the step |
| tracking_fast_ramp, ss_cold | 100.31%, M = 1, hold window 88.7 cycles after the search |
| sleep_entry, tt / ss_cold / ff_hot | entry at 1.2 ms; 65.5 / 47.0 / 85.1 nA (a copy that saves more nodes) |
| wake_trip, tt / ss_cold / ff_hot | V_wake 1.102 / 1.105 / 1.106 V; block asleep 14.1 / 10.7 / 19.3 nA |
| controller, tt | 0.289 uA |
| sleep, tt | entry 4.09 ms, no wake before the step, RUNL 31.5 cycles after the step, no logic output unknown, 100.56% |
| ov_hold, tt | no sleep entry, STOP low |
| startup, tt | EN at 0.897 V, RUN at 2.41 ms, the buffer at 1.835 V at 6.5 ms |

The planted swap of the detector's inputs (`tests/faults/supply_detector_swapped.patch`, now for the
mended detector) released the logic at power-up with VLOG at 0.780 V in release_wake at ss_cold. The
fault is now aimed at release_vlog_cell_ref: in the clean-clone CI run at commit 5b214af the patched
copy released the logic once at each corner, with VLOG at 0.869 / 0.812 / 0.688 V at tt / ss_cold /
ff_hot. signoff runs a fault's runs one at a time, so its three runs took 1,109 s there, about what
release_wake's one run takes; the fault was moved in the expectation that the three would run side
by side.
