wake block clears, periodic wake divider and ready delay

* buffer, up within 1 us
* The run starts from zero with uic, since the operating point of seven latched blocks stalled in
* gmin stepping for minutes. Every source therefore rises from 0 V over the first microsecond.
vbuf buf 0 pwl(0 0 1u {vdd})

* start-up string's foot diode, carrying the string's current
ibias buf biasn 29n
xstring biasn biasn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bandgap reference and a TEG pin below the wake threshold
vref refsource 0 pwl(0 0 1u 1.2)
rref refsource vref 1k
vlow vin_low 0 pwl(0 0 1u 0.8)

* clock from 20 us
vclock clocksource 0 pulse(0 {vdd} 20u 10n 10n 8.32u 16.667u)
rclock clocksource clk 1k

* common levels
vhigh high 0 pwl(0 0 1u {vdd})
vzero zero 0 0

* sleep requests at 50 us, and a second one at 250 us while TEST is high
vsleep sleep 0 pwl(0 0 50u 0 50.1u {vdd} 60u {vdd} 60.1u 0)
vsleep_twice sleep_twice 0 pwl(0 0 50u 0 50.1u {vdd} 60u {vdd} 60.1u 0 250u 0 250.1u {vdd} 260u {vdd} 260.1u 0)

* early sleep request for the preset divider
vsleep_early sleep_early 0 pwl(0 0 2u 0 2.01u {vdd} 4u {vdd} 4.01u 0)

* EN falls at 200 us and returns at 300 us
venable enable 0 pwl(0 0 1u {vdd} 200u {vdd} 200.1u 0 300u 0 300.1u {vdd})

* TEST rises at 150 us
vtest test 0 pwl(0 0 150u 0 150.1u {vdd})

* VIN steps across the wake threshold at 300 us, behind the TEG's 100 kOhm and 25 pF
vstep step 0 pwl(0 0 1u 0.8 300u 0.8 301u 1.4)
rstep step vin_step 100k
cstep vin_step 0 25p

* clear by EN low
xenable vin_low vref biasn sleep enable high zero clk zero slp_enable slpb_enable halt_enable runl_enable clkl_enable buf 0 wake

* clear by TEST, and no set while TEST is high
xtest vin_low vref biasn sleep_twice high high test clk zero slp_test slpb_test halt_test runl_test clkl_test buf 0 wake

* clear by the wake comparator
xcompare vin_step vref biasn sleep high high zero clk zero slp_compare slpb_compare halt_compare runl_compare clkl_compare buf 0 wake

* periodic wake from a preset count of 2^16 - 8, then the ready delay
xperiod vin_low vref biasn sleep_early high high zero clk zero slp_period slpb_period halt_period runl_period clkl_period buf 0 wake

* preset of the periodic divider
* The divider sleeps at 2 us with every stage cleared, so stages 2 to 17 have their slave open and
* their master holding. A 50 uA pulse on the master of stages 16 down to 4, from the top so that no
* rising output reaches a stage still to be set, sets each of those outputs high. The count is then
* 2^16 - 8 before the first clock edge at 20 us.
iset_16 xperiod.xdivide_16.master 0 pwl(0 0 5.0u 0 5.01u 50u 5.20u 50u 5.21u 0)
iset_15 xperiod.xdivide_15.master 0 pwl(0 0 5.4u 0 5.41u 50u 5.60u 50u 5.61u 0)
iset_14 xperiod.xdivide_14.master 0 pwl(0 0 5.8u 0 5.81u 50u 6.00u 50u 6.01u 0)
iset_13 xperiod.xdivide_13.master 0 pwl(0 0 6.2u 0 6.21u 50u 6.40u 50u 6.41u 0)
iset_12 xperiod.xdivide_12.master 0 pwl(0 0 6.6u 0 6.61u 50u 6.80u 50u 6.81u 0)
iset_11 xperiod.xdivide_11.master 0 pwl(0 0 7.0u 0 7.01u 50u 7.20u 50u 7.21u 0)
iset_10 xperiod.xdivide_10.master 0 pwl(0 0 7.4u 0 7.41u 50u 7.60u 50u 7.61u 0)
iset_9 xperiod.xdivide_9.master 0 pwl(0 0 7.8u 0 7.81u 50u 8.00u 50u 8.01u 0)
iset_8 xperiod.xdivide_8.master 0 pwl(0 0 8.2u 0 8.21u 50u 8.40u 50u 8.41u 0)
iset_7 xperiod.xdivide_7.master 0 pwl(0 0 8.6u 0 8.61u 50u 8.80u 50u 8.81u 0)
iset_6 xperiod.xdivide_6.master 0 pwl(0 0 9.0u 0 9.01u 50u 9.20u 50u 9.21u 0)
iset_5 xperiod.xdivide_5.master 0 pwl(0 0 9.4u 0 9.41u 50u 9.60u 50u 9.61u 0)
iset_4 xperiod.xdivide_4.master 0 pwl(0 0 9.8u 0 9.81u 50u 10.00u 50u 10.01u 0)

* divider from zero, asleep for more than 100 clock cycles with no clear
xzero vin_low vref biasn sleep high high zero clk zero slp_zero slpb_zero halt_zero runl_zero clkl_zero buf 0 wake

* start-up ramp from 0 V with its own detector, which RUNL must follow, with CLK low below the ramp
vramp ramp 0 pwl(0 0 1m {vdd})
rramp ramp ramp_buf 10
rramp_teg ramp_vin 0 100k
xramp_startup ramp_vin vref ramp_slp ramp_en ramp_run ramp_ov ramp_biasn ramp_buf 0 startup
xramp ramp_vin vref ramp_biasn zero ramp_en ramp_run zero zero ramp_ov ramp_slp ramp_slpb ramp_halt ramp_runl ramp_clkl ramp_buf 0 wake

* gate loads, estimated
cslp_ramp ramp_slp 0 100f
crunl_ramp ramp_runl 0 100f
crunl_period runl_period 0 100f

.save v(buf) v(ramp_buf) v(clk) v(slp_enable) v(runl_enable) v(slp_test) v(slp_compare) v(vin_step)
+ v(slp_period) v(runl_period) v(xperiod.divide_1) v(xperiod.divide_4) v(xperiod.divide_16) v(xperiod.period)
+ v(xzero.divide_1) v(xzero.divide_2) v(xzero.divide_3) v(xzero.divide_7) v(slp_zero)
+ v(ramp_run) v(ramp_runl) v(ramp_en)

.csparam half = {vdd/2}
.csparam period = 16.667e-6

* The run integrates with the trapezoidal method and a 1 us step limit, as the whole-circuit decks do.
.control
tran 1u 1.85m uic

* EN low at 200 us
meas tran enable_clear when v(slp_enable)=$&half fall=1
let delay = 1e6 * (enable_clear - 200e-6)
echo "clear_enable_us = $&delay"
meas tran enable_ready when v(runl_enable)=$&half rise=1 td=200.1u
let delay = 1e6 * (enable_ready - 200e-6)
echo "ready_enable_us = $&delay"

* TEST high at 150 us, then a SLEEP pulse at 250 us
meas tran test_clear when v(slp_test)=$&half fall=1
let delay = 1e6 * (test_clear - 150e-6)
echo "clear_test_us = $&delay"
meas tran test_blocked max v(slp_test) from=250u to=400u
echo "slp_while_test_v = $&test_blocked"

* VIN step to 1.4 V at 300 us
meas tran compare_clear when v(slp_compare)=$&half fall=1
let delay = 1e6 * (compare_clear - 300e-6)
echo "clear_compare_us = $&delay"

* preset count, then rising clock edges from the first at 20 us to the periodic clear
meas tran preset_low max v(xperiod.divide_1) from=15u to=19u
meas tran preset_high min v(xperiod.divide_4) from=15u to=19u
meas tran preset_top min v(xperiod.divide_16) from=15u to=19u
meas tran preset_period max v(xperiod.period) from=15u to=19u
meas tran period_clear when v(slp_period)=$&half fall=1
let edges = floor((period_clear - 20e-6) / period) + 1
echo "period_edges = $&edges"
meas tran period_ready when v(runl_period)=$&half rise=1
let cycles = (period_ready - period_clear) / period
echo "ready_cycles = $&cycles"

* the first stages from zero
meas tran divide_1 trig v(xzero.divide_1) val=$&half rise=2 targ v(xzero.divide_1) val=$&half rise=3
let ratio = divide_1 / period
echo "divide_1_ratio = $&ratio"
meas tran divide_2 trig v(xzero.divide_2) val=$&half rise=2 targ v(xzero.divide_2) val=$&half rise=3
let ratio = divide_2 / period
echo "divide_2_ratio = $&ratio"
meas tran divide_3 trig v(xzero.divide_3) val=$&half rise=1 targ v(xzero.divide_3) val=$&half rise=2
let ratio = divide_3 / period
echo "divide_3_ratio = $&ratio"
meas tran divide_7 trig v(xzero.divide_7) val=$&half rise=1 targ v(xzero.divide_7) val=$&half fall=1
let ratio = divide_7 / period
echo "divide_7_high_cycles = $&ratio"

* asleep with the clock running and no clear, from the SLEEP pulse to the end
meas tran zero_hold min v(slp_zero) from=61u to=1.85m
echo "slp_asleep_min_v = $&zero_hold"
let cycles = floor((1.85e-3 - 50e-6) / period)
echo "cycles_asleep = $&cycles"

* RUNL against RUN on the start-up ramp
meas tran ramp_release when v(ramp_run)=v(ramp_buf)/2 rise=1 td=0.3m
meas tran ramp_follow when v(ramp_runl)=v(ramp_buf)/2 rise=1 td=0.3m
let delay = 1e9 * (ramp_follow - ramp_release)
echo "runl_after_run_ns = $&delay"
meas tran ramp_release_v find v(ramp_buf) when v(ramp_run)=v(ramp_buf)/2 rise=1 td=0.3m
.endc

.end
