wake threshold on a VIN ramp and the wake block's current asleep
.include ../circuits/wake_count.spice

* Integrate with Gear for the current reading only. With trapezoidal 1 us steps the block holds its
* state, but the supply meter's average is biased by ringing (16.5 nA against 6.6 nA at tt).
.option method=gear

* storage cell ramped from empty, so that EN and RUN trip as on silicon
vcell buf 0 pwl(0 0 0.5m {vdd})

* separate meters for the two blocks
vwake_meter buf wake_buf 0
vstartup_meter buf startup_buf 0

* TEG at 0.8 V, then a step to 1.02 V and a ramp to 1.22 V over ramp_ms
* At 0.08 V/ms the threshold reads within 2 mV of a ramp four times slower.
.param ramp_ms=2.5
vteg teg 0 pwl(0 0.8 1.3m 0.8 1.32m 1.02 {1.32e-3 + ramp_ms*1e-3} 1.22)
rteg teg vin 100k
cteg vin 0 25p

* bandgap reference
vref refsource 0 1.2
rref refsource vref 1k

* clock only over the window where the current is averaged, held low elsewhere
vclock clocksource 0 pwl(0 0 800u 0 800.01u {vdd} 808.33u {vdd} 808.34u 0 816.667u 0
+ 816.677u {vdd} 824.997u {vdd} 825.007u 0 833.334u 0 833.344u {vdd} 841.664u {vdd} 841.674u 0
+ 850.001u 0 850.011u {vdd} 858.331u {vdd} 858.341u 0 866.668u 0 866.678u {vdd} 874.998u {vdd}
+ 875.008u 0 883.335u 0 883.345u {vdd} 891.665u {vdd} 891.675u 0 900.002u 0 900.012u {vdd}
+ 908.332u {vdd} 908.342u 0 916.669u 0 916.679u {vdd} 924.999u {vdd} 925.009u 0 933.336u 0
+ 933.346u {vdd} 941.666u {vdd} 941.676u 0 950.003u 0 950.013u {vdd} 958.333u {vdd} 958.343u 0
+ 966.67u 0 966.68u {vdd} 975u {vdd} 975.01u 0 983.337u 0 983.347u {vdd} 991.667u {vdd}
+ 991.677u 0 1000u 0 1000.01u {vdd} 1008.33u {vdd} 1008.34u 0 1016.67u 0 1016.68u {vdd}
+ 1025u {vdd} 1025.01u 0 1033.34u 0)
rclock clocksource clk 1k

* the regulator's divider tap at its regulated level, above VREF
vsense vsense 0 1.25

* sleep request from the logic's shifter, one pulse after RUN
vsleep sleep 0 pwl(0 0 0.6m 0 0.6001m {vdd} 0.62m {vdd} 0.6201m 0)
vtest test 0 0

* detector and wake block under test
xstartup vin vref slp en run ov biasn startup_buf 0 startup
xwake vin vref vsense biasn sleep en run test clk ov period_wake ready_wake slp slpb halt runl clkl wake_buf 0 wake
xwake_count clk slp slpb en period_wake ready_wake wake_buf 0 wake_count

* gate loads of the headers, pump_core, the shifters and the logic, estimated
cslp slp 0 100f
cslpb slpb 0 20f
chalt halt 0 20f
crunl runl 0 100f
cclkl clkl 0 100f

.save v(buf) v(vin) v(slp) v(runl) i(vwake_meter) i(vstartup_meter)

.csparam stop = {1.4e-3 + ramp_ms*1e-3}

.control
tran 1u $&stop 0 4u

* current asleep over 12 clock cycles with VIN at 0.8 V
meas tran wake_supply avg i(vwake_meter) from=0.83334m to=1.03334m
let block = 1e9 * wake_supply
echo "sleep_block_na = $&block"
meas tran startup_supply avg i(vstartup_meter) from=0.83334m to=1.03334m
let detector = 1e9 * startup_supply
echo "sleep_detector_na = $&detector"

* awake after the ramp, entry after the SLEEP pulse, then the wake on the ramp
meas tran early max v(slp) from=0.5m to=0.59m
echo "slp_before_sleep_v = $&early"
meas tran sleep_entry when v(slp)=v(buf)/2 rise=1
let entry = 1e3 * sleep_entry
echo "sleep_entry_ms = $&entry"
meas tran wake_v find v(vin) when v(slp)=v(buf)/2 fall=1 td=0.6m
.endc

.end
