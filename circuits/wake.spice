* Sleep latch and wake

.subckt wake VIN VREF VSENSE BIASN SLEEP EN RUN TEST CLK OV PERIOD READY SLP SLPB HALT RUNL CLKL VBUF VSS

* wake comparator
* A standard NMOS on VREF against an lvt NMOS on VIN balances where VIN is about VREF less their
* threshold difference. The tails take the start-up string's current and are cut while awake.
xmn_wake_tail WAKE_TAIL BIASN WAKE_TAIL_OFF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1/19 of the string, about 1.5 nA
xmn_wake_tail_switch WAKE_TAIL_OFF SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standard, pA while awake
xmn_wake_ref WAKE_MIRROR VREF WAKE_TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the pin side, n Vt ln 2 lifts the trip to 1.1 V
xmn_wake_pin WAKE_SENSE VIN WAKE_TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 16 um2 for matching, gm/ID near 26

* lvt mirror load, large for matching
xmp_wake_diode WAKE_MIRROR WAKE_MIRROR VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_wake_mirror WAKE_SENSE WAKE_MIRROR VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Park the sense node high while awake, so the second stage stays off with its load cut.
xmp_wake_park WAKE_SENSE SLP VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* current-limited second stage
xmp_wake_gain WAKE_OUT WAKE_SENSE VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_wake_load WAKE_OUT BIASN WAKE_LOAD_OFF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1/19 of the string
xmn_wake_load_switch WAKE_LOAD_OFF SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_wake_out_park WAKE_OUT SLPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
xmn_wake_low WAKE_LOW WAKE_OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standard and long, the input idles at 0 V
xmp_wake_low WAKE_LOW WAKE_OUT VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_wake_high WAKE WAKE_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_wake_high WAKE WAKE_LOW VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable complement
xmn_enable_low EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_enable_low EN_B EN VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clears, any one high pulls CLEAR_B low
xmn_clear_enable CLEAR_B EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_clear_test CLEAR_B TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_clear_wake CLEAR_B WAKE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_clear_period CLEAR_B PERIOD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_clear_enable CLEAR_1 EN_B VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_clear_test CLEAR_2 TEST CLEAR_1 VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_clear_wake CLEAR_3 WAKE CLEAR_2 VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_clear_period CLEAR_B PERIOD CLEAR_3 VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sleep latch, set by SLEEP, held by LATCH, cleared by CLEAR_B low
* Keep the clear device at the foot of the stack. On top, it shares LATCH_B's charge with a
* discharged LATCH_N as EN rises, which set the latch at power-up at ff_hot.
xmn_latch_set LATCH_B SLEEP LATCH_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, static leakage
xmn_latch_hold LATCH_B LATCH LATCH_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_latch_clear LATCH_N CLEAR_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_latch_set LATCH_P SLEEP VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_latch_hold LATCH_B LATCH LATCH_P VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_latch_clear LATCH_B CLEAR_B VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch keeper
* The loop closes through its own inverter, not through SLP, so that the CLK pin's coupling into
* SLP through the clock pass gate and the divider's gate stays outside the loop.
xmn_latch_keep LATCH LATCH_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, static leakage
xmp_latch_keep LATCH LATCH_B VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* storage capacitance
* The latch's two nodes had about 1 fF each. In the whole-circuit decks (trapezoidal, up to 15 ns a
* step across a CLK edge) the solver landed the latch in its other state within one step, since so
* small a charge passes the truncation check. 18 fF of MIM on each node, over the latch, holds it.
xc_latch LATCH VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_latch_b LATCH_B VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* latch outputs
* SLP is taken from the keeper's output, not from LATCH_B. A set or clear removes itself through
* SLP (RUNL forces SLEEP low, SLP cuts the comparator and clears the divider), so SLP must move only
* once the keeper has flipped; taken from LATCH_B it won that race and left the latch half set.
xmn_sleep_drive SLP_DRIVE LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_sleep_drive SLP_DRIVE LATCH VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SLP is a NOR of the latch and EN low, so that it stays at ground while the cell ramps below the
* EN trip, where the latch's own clear is too weak to hold it: at ss_cold SLP sat at 0.31 V with the
* cell at 0.48 V, which held the reference's start-up kick off until the regulator missed RUN.
xmn_sleep_out SLP SLP_DRIVE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the headers' gates outside
xmn_sleep_out_enable SLP EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_sleep_out_enable SLP_NOR EN_B VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_sleep_out SLP SLP_DRIVE SLP_NOR VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_awake_out SLPB SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_awake_out SLPB SLP VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pump halt, OV or SLP
xmn_halt_ov HALT_B OV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_halt_sleep HALT_B SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_halt_ov HALT_NOR OV VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_halt_sleep HALT_B SLP HALT_NOR VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_halt_out HALT HALT_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_halt_out HALT HALT_B VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* logic supply detector
* VSENSE is the regulator's divider tap at 0.889 of VLOG, so the detector passes VREF at VLOG =
* 1.35 V. An equal standard pair with a tail from the start-up string, cut while asleep, and a
* current-limited second stage. GOOD needs both stages to conduct: VSENSE above VREF lets the tap's
* side, on the mirror's diode, pull the sense node up to VBUF, and only then does the second stage's
* load pull GOOD_OUT low. Unbiased, as while the string and the reference rise with the cell, the
* sense node lags VBUF, the gain device holds GOOD_OUT at VBUF and GOOD reads low.
xmn_good_tail GOOD_TAIL BIASN GOOD_TAIL_ON VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1/19 of the string, about 1.5 nA
xmn_good_tail_switch GOOD_TAIL_ON SLPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standard, pA asleep
xmn_good_tap GOOD_MIRROR VSENSE GOOD_TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 32 um2 a side, about 1 mV of offset
xmn_good_ref GOOD_SENSE VREF GOOD_TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_good_diode GOOD_MIRROR GOOD_MIRROR VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; large for matching
xmp_good_mirror GOOD_SENSE GOOD_MIRROR VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_good_gain GOOD_OUT GOOD_SENSE VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_good_load GOOD_OUT BIASN GOOD_LOAD_ON VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1/19 of the string
xmn_good_load_switch GOOD_LOAD_ON SLPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Park GOOD_OUT at VBUF while asleep, so GOOD is low at a wake. Parking the sense node at ground
* instead drew about 20 uA asleep: VREF's device, its drain at ground, pulled the cut tail's node
* down, and the VSENSE device then drew current through the mirror's diode.
xmp_good_out_park GOOD_OUT SLPB VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 18 fF to VBUF, about four times the node's capacitance to ground, holds GOOD_OUT near VBUF while
* the cell rises below the gain device's threshold; the load then takes about 20 us to pull it down
xc_good_out GOOD_OUT VBUF sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* output inverter, standard and long at the input as for the wake comparator; GOOD is high with
* GOOD_OUT pulled low
xmn_good_low GOOD GOOD_OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_good_low GOOD GOOD_OUT VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply latch, armed by RUN and not SLP and READY, set by the detector, cleared while disarmed
* Armed only once READY is up, the latch reads VLOG when the release is due: after a short sleep
* VLOG still sits near its level while the regulator restarts. Once set it holds through the
* droop at each clock edge, which comes within about 10 mV of the detector's trip.
xmn_arm_run ARM_B RUN ARM_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_arm_awake ARM_1 SLPB ARM_2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_arm_ready ARM_2 READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_arm_run ARM_B RUN VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_arm_awake ARM_B SLPB VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_arm_ready ARM_B READY VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_arm_out ARM ARM_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_arm_out ARM ARM_B VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the sleep latch's scheme, clear device at the foot
xmn_good_set GOOD_LATCH_B GOOD GOOD_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_good_hold GOOD_LATCH_B GOOD_LATCH GOOD_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_good_clear GOOD_N ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_good_set GOOD_P GOOD VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_good_hold GOOD_LATCH_B GOOD_LATCH GOOD_P VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_good_clear GOOD_LATCH_B ARM VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_good_keep GOOD_LATCH GOOD_LATCH_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_good_keep GOOD_LATCH GOOD_LATCH_B VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 18 fF on each node, as on the sleep latch, so no solver step across a CLK edge flips it. GOOD_LATCH_B's
* is to VBUF, so while the cell rises below the devices' thresholds it follows VBUF and the latch comes
* up cleared; with both to ground it lagged, 0.07 V with the cell at 0.66 V on a 20 us ramp at tt.
xc_good_latch GOOD_LATCH VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_good_latch_b GOOD_LATCH_B VBUF sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* logic reset, armed and the supply latch set
xmn_reset_arm RESET_B ARM RESET_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_reset_good RESET_1 GOOD_LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_reset_arm RESET_B ARM VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_reset_good RESET_B GOOD_LATCH VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_reset_out RUNL RESET_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives seven shifters' force inputs and the logic's reset
xmp_reset_out RUNL RESET_B VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* logic clock, passed from the pin while awake and held low asleep
* A pass gate rather than a buffer keeps the logic's clock charge on the CLK pin, off the cell.
xmn_clock_pass CLKL SLPB CLK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 2 kOhm with its partner
xmp_clock_pass CLKL SLP CLK VBUF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_clock_hold CLKL SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends wake
