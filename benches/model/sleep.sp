* Sleep current

.param period = {1/60k}
.param t_sleep = {2*period}
.param t_from = {24*period}
.param t_to = {t_from + 16*period}
.param t_stop = {t_to + 1u}

* one measured supply for each block
vsupply_bias bias_supply 0 {vdd}
vsupply_ldo ldo_supply 0 {vdd}
vsupply_comparator comparator_supply 0 {vdd}
vsupply_startup startup_supply 0 {vdd}
vsupply_wake wake_supply 0 {vdd}
vsupply_shift shift_supply 0 {vdd}
vsupply_sensor sensor_supply 0 {vdd}
vsupply_pump pump_supply 0 {vdd}
vlow low 0 0

* bandgap reference, clock and the TEG below the window
vref ref_source 0 1.2
rref ref_source vref 1k
vclk clk_source 0 pulse(0 {vdd} {period/2} 10n 10n {period/2-10n} {period})
rclk clk_source clk 1k
vteg teg 0 0.5
rteg teg vin 100k

* wake block with its enable low for the first cycle, so its latch and counters start cleared, and
* one sleep request
ven_wake en_wake 0 pwl(0 0 {period} 0 {period+10n} {vdd})
vsleep sleep 0 pwl(0 0 {t_sleep} 0 {t_sleep+10n} {vdd} {t_sleep+period} {vdd} {t_sleep+period+10n} 0)
xstartup vin vref slp en run ov biasn startup_supply 0 startup
xwake vin vref vsense biasn sleep en_wake run low clk ov period_wake ready_wake slp slpb halt runl clkl wake_supply 0 wake
xwake_count clk slp slpb en_wake period_wake ready_wake wake_supply 0 wake_count

* references and the logic supply, switched off by SLP
xbias slp slpb vbn vbp bias_supply 0 bias
xldo vref vbn vbp slp vlog vsense ldo_supply 0 ldo

* level shifters forced by RUNL, their inputs low as the logic's outputs are once VLOG has gone
xshift_ser1 low runl low ser1 vlog shift_supply 0 lvlshift
xshift_ser2 low runl shift_supply ser2 vlog shift_supply 0 lvlshift
xshift_ser3 low runl low ser3 vlog shift_supply 0 lvlshift
xshift_sns low runl low sns vlog shift_supply 0 lvlshift
xshift_rst low runl shift_supply rst vlog shift_supply 0 lvlshift
xshift_tst low runl low tst vlog shift_supply 0 lvlshift
xshift_stop low runl low stop vlog shift_supply 0 lvlshift
xshift_sleep low runl low sleep_shifted vlog shift_supply 0 lvlshift

* pump halted by the wake block, with the sense path behind it
xpump vin rep sgate clk en halt stop ser1 ser2 ser3 sns ph1 ph2 pump_supply 0 pump_core
xsensor rep sgate ph1 ph2 sns rst tst vint ipad sense_hold sense_hold vbn vbp sensor_supply 0 sensor
xcomparator vint vref cmp vbn vbp comparator_supply 0 comparator
rpad ipad 0 1meg

.csparam vdd = {vdd}
.csparam t_from = {t_from}
.csparam t_to = {t_to}
.save i(vsupply_bias) i(vsupply_ldo) i(vsupply_comparator) i(vsupply_startup) i(vsupply_wake)
+ i(vsupply_shift) i(vsupply_sensor) i(vsupply_pump) v(vin) v(slp)
* The wake counters' nodes carry about 1 fF, whose charge passes the default truncation check
* unseen; chgtol=1e-16 holds the steps to them, as in the whole circuit's sleep entry deck.
.option klu chgtol=1e-16
.tran 1u {t_stop}

.control
run

* add up the blocks asleep
let total = 0
foreach block bias ldo comparator startup wake shift sensor pump
  meas tran drawn avg i(vsupply_$block) from=$&t_from to=$&t_to
  let block_na = -1e9*drawn
  echo "sleep_na_$block = $&block_na"
  let total = total - drawn
end
meas tran slp_low min v(slp) from=$&t_from to=$&t_to
let half = vdd/2
if slp_low gt half
  echo "i_sleep = $&total"
end

.endc
