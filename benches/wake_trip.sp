wake threshold on a slow VIN ramp and the wake block's current asleep

* Integrate with Gear. Trapezoidal steps rang at the clock edges and flipped the divider's last
* stage, which woke the latch after 35 cycles.
.option method=gear

* storage cell ramped from empty, so that EN and RUN trip as on silicon
vcell cell 0 pwl(0 0 1m {vdd})
rcell cell buf 10

* separate meters for the two blocks
vwake_meter buf wake_buf 0
vstartup_meter buf startup_buf 0

* TEG at 0.8 V, then ramped to 1.4 V at 0.15 V/ms
vteg teg 0 pwl(0 0.8 2m 0.8 6m 1.4)
rteg teg vin 100k

* bandgap reference
vref refsource 0 1.2
rref refsource vref 1k

* clock from 1 ms, once the cell is up
vclock clocksource 0 pulse(0 {vdd} 1m 10n 10n 8.32u 16.667u)
rclock clocksource clk 1k

* sleep request from the logic's shifter, one pulse after RUN
vsleep sleep 0 pwl(0 0 1.3m 0 1.3001m {vdd} 1.32m {vdd} 1.3201m 0)
vtest test 0 0

* detector and wake block under test
xstartup vin vref slp en run ov biasn startup_buf 0 startup
xwake vin vref biasn sleep en run test clk ov slp slpb halt runl clkl wake_buf 0 wake

* gate loads of the headers, pump_core, the shifters and the logic, estimated
cslp slp 0 100f
cslpb slpb 0 20f
chalt halt 0 20f
crunl runl 0 100f
cclkl clkl 0 100f

.save v(buf) v(vin) v(slp) v(runl) i(vwake_meter) i(vstartup_meter)

.control
tran 0.1u 6m 0 0.5u

* current asleep over 24 clock cycles with VIN at 0.8 V
meas tran wake_supply avg i(vwake_meter) from=1.6m to=2.0m
let block = 1e9 * wake_supply
echo "sleep_block_na = $&block"
meas tran startup_supply avg i(vstartup_meter) from=1.6m to=2.0m
let detector = 1e9 * startup_supply
echo "sleep_detector_na = $&detector"

* awake after the ramp, entry after the SLEEP pulse, then the wake on the ramp
meas tran early max v(slp) from=1.0m to=1.29m
echo "slp_before_sleep_v = $&early"
meas tran sleep_entry when v(slp)=v(buf)/2 rise=1
let entry = 1e3 * sleep_entry
echo "sleep_entry_ms = $&entry"
meas tran wake_v find v(vin) when v(slp)=v(buf)/2 fall=1 td=1.3m
.endc

.end
