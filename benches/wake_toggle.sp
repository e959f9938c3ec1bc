wake counters alone: stage periods, the ready delay and the current asleep
.include ../circuits/wake_count.spice

* Gear with a 50 ns step limit resolves each stage's edges. The whole-circuit decks' trapezoidal
* 1 us steps do not, which is why the periodic count is judged here (wake note).
.option method=gear klu
.param period=16.667u
.csparam vdd={vdd}
.csparam period={period}

vbuf buf 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} 20u 10n 10n 8.32u 16.667u)
rclock clocksource clk 1k
ven en 0 {vdd}
* asleep from 10 us to 1.5 ms, then awake
vslp slp 0 pwl(0 0 10u 0 10.1u {vdd} 1.5m {vdd} 1.5001m 0)
vslpb slpb 0 pwl(0 {vdd} 10u {vdd} 10.1u 0 1.5m 0 1.5001m {vdd})
xcount clk slp slpb en period_out ready_out buf 0 wake_count

.control
tran 50n 2.2m 0 50n
let half = vdd/2
* rising clock edge n falls at 20 us + (n - 1) period
meas tran stage_1 trig v(xcount.divide_1) val=$&half rise=1 targ v(xcount.divide_1) val=$&half rise=2
meas tran stage_2 trig v(xcount.divide_2) val=$&half rise=1 targ v(xcount.divide_2) val=$&half rise=2
meas tran stage_3 trig v(xcount.divide_3) val=$&half rise=1 targ v(xcount.divide_3) val=$&half rise=2
meas tran stage_4 trig v(xcount.divide_4) val=$&half rise=1 targ v(xcount.divide_4) val=$&half rise=2
meas tran rise_5 when v(xcount.divide_5)=$&half rise=1
meas tran rise_6 when v(xcount.divide_6)=$&half rise=1
let stage_1_cycles = stage_1/period
let stage_2_cycles = stage_2/period
let stage_3_cycles = stage_3/period
let stage_4_cycles = stage_4/period
let stage_5_first_edge = (rise_5 - 20u)/period + 1
let stage_6_first_edge = (rise_6 - 20u)/period + 1
echo "stage_1_cycles = $&stage_1_cycles"
echo "stage_2_cycles = $&stage_2_cycles"
echo "stage_3_cycles = $&stage_3_cycles"
echo "stage_4_cycles = $&stage_4_cycles"
echo "stage_5_first_edge = $&stage_5_first_edge"
echo "stage_6_first_edge = $&stage_6_first_edge"
* READY on the 32nd rising edge after the wake at 1.5 ms
meas tran t_ready when v(ready_out)=$&half rise=1 from=1.5m
let ready_cycles = (t_ready - 1.5m)/period
echo "ready_cycles = $&ready_cycles"
meas tran i_asleep avg i(vbuf) from=0.5m to=1.5m
let asleep_na = -1e9*i_asleep
echo "asleep_na = $&asleep_na"
.endc
.end
