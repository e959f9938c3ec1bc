wake block clears, hold asleep and RUNL on a start-up ramp
.include ../circuits/wake_count.spice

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

* common levels, and the regulator's divider tap at its regulated level, above VREF
vsense vsense 0 pwl(0 0 1u 1.25)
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
xenable vin_low vref vsense biasn sleep enable high zero clk zero period_enable ready_enable slp_enable slpb_enable halt_enable runl_enable clkl_enable buf 0 wake
xenable_count clk slp_enable slpb_enable enable period_enable ready_enable buf 0 wake_count

* clear by TEST, and no set while TEST is high
xtest vin_low vref vsense biasn sleep_twice high high test clk zero period_test ready_test slp_test slpb_test halt_test runl_test clkl_test buf 0 wake
xtest_count clk slp_test slpb_test high period_test ready_test buf 0 wake_count

* clear by the wake comparator
xcompare vin_step vref vsense biasn sleep high high zero clk zero period_compare ready_compare slp_compare slpb_compare halt_compare runl_compare clkl_compare buf 0 wake
xcompare_count clk slp_compare slpb_compare high period_compare ready_compare buf 0 wake_count

* divider from zero, asleep for more than 100 clock cycles with no clear
xzero vin_low vref vsense biasn sleep high high zero clk zero period_zero ready_zero slp_zero slpb_zero halt_zero runl_zero clkl_zero buf 0 wake
xzero_count clk slp_zero slpb_zero high period_zero ready_zero buf 0 wake_count

* start-up ramp from 0 V with its own detector, which RUNL must follow, with CLK low below the ramp
vramp ramp 0 pwl(0 0 1m {vdd})
rramp ramp ramp_buf 10
rramp_teg ramp_vin 0 100k
xramp_startup ramp_vin vref ramp_slp ramp_en ramp_run ramp_ov ramp_biasn ramp_buf 0 startup
xramp ramp_vin vref vsense ramp_biasn zero ramp_en ramp_run zero zero ramp_ov period_ramp ready_ramp ramp_slp ramp_slpb ramp_halt ramp_runl ramp_clkl ramp_buf 0 wake
xramp_count zero ramp_slp ramp_slpb ramp_en period_ramp ready_ramp ramp_buf 0 wake_count

* gate loads, estimated
cslp_ramp ramp_slp 0 100f
crunl_ramp ramp_runl 0 100f

.save v(buf) v(ramp_buf) v(clk) v(slp_enable) v(runl_enable) v(slp_test) v(slp_compare) v(vin_step)
+ v(slp_zero)
+ v(ramp_run) v(ramp_runl) v(ramp_en)

.csparam half = {vdd/2}
.csparam period = 16.667e-6

* The run integrates with the trapezoidal method and a 1 us step limit, as the whole-circuit decks do,
* with chgtol=1e-16 as in the sleep entry deck. Such steps do not resolve the counters' stages (on the
* two-phase stage they divided by 3 and 12 where 4 and 2 were due), so the count is judged by
* benches/wake_toggle.sp with Gear, and this deck judges the clears, the hold and RUNL on a ramp.
.option klu chgtol=1e-16
.control
tran 1u 1.85m uic

* EN low at 200 us
meas tran enable_clear when v(slp_enable)=$&half fall=1
let delay = 1e6 * (enable_clear - 200e-6)
echo "clear_enable_us = $&delay"
meas tran enable_ready when v(runl_enable)=$&half rise=1 td=200u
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
