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
