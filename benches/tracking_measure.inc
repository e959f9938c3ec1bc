* Tracking measurement
.control
run

* count logic outputs at neither rail when the first trial starts
meas tran t_run when v(xtop.xcontrol.run)=0.9 rise=1
let t_trial = t_run + 3*period
let unknown = 0
foreach out raw_ser1 raw_ser2 raw_ser3 raw_sns raw_rst raw_tst raw_stop
  meas tran level find v(xtop.xcontrol.xlogic.$out) at=$&t_trial
  if level gt 0.2 and level lt 1.2
    let unknown = unknown + 1
  end
end
echo "unknown_outputs = $&unknown"

* Trial timing: cycles from each release of the integrator to the comparator's rise, -1 where the
* trial never trips. The search tries M = 1 to 4 in that order.
let half = vdd/2
let trial = 1
while trial le 4
  let t_release = -1
  meas tran t_release when v(xtop.xcontrol.xlogic.raw_rst)=0.7 fall=$&trial from=$&t_run
  let t_trip = t_release - period
  if t_release gt 0
    let t_limit = t_release + 40*period
    meas tran cmp_peak max v(xtop.xcontrol.cmp) from=$&t_release to=$&t_limit
    if cmp_peak gt half
      meas tran t_trip when v(xtop.xcontrol.cmp)=$&half rise=1 from=$&t_release to=$&t_limit
    end
  end
  let cycles = (t_trip - t_release)/period
  echo "trial_cycles_m$&trial = $&cycles"
  let trial = trial + 1
end

* read the stage count that the search settled on
let t_hold = t_test - 0.4m
meas tran ser1 find v(xtop.xcontrol.xlogic.raw_ser1) at=$&t_hold
meas tran ser2 find v(xtop.xcontrol.xlogic.raw_ser2) at=$&t_hold
meas tran ser3 find v(xtop.xcontrol.xlogic.raw_ser3) at=$&t_hold
meas tran stop_level find v(xtop.xcontrol.xlogic.raw_stop) at=$&t_hold
let m_settled = 1 + (ser1 gt 0.7) + (ser2 gt 0.7) + (ser3 gt 0.7)
echo "m_settled = $&m_settled"
let stop_flag = stop_level gt 0.7
echo "stopped = $&stop_flag"

* cycles from the search's end (SNS falling) to the start of the hold window
meas tran t_searched when v(xtop.xcontrol.xlogic.raw_sns)=0.7 fall=1 from=$&t_trial
let search_margin_cycles = (t_hold - t_searched)/period
echo "search_margin_cycles = $&search_margin_cycles"

* TEG pin excursion from the first trial to the end of the hold
meas tran vin_min_v min v(vin) from=$&t_trial to=$&t_test
meas tran vin_max_v max v(vin) from=$&t_trial to=$&t_test

* average the power into the cell over whole clock cycles
let window = 12*period
meas tran i_hold avg i(vcell) from=$&t_hold to=$&t_test
let p_hold = vdd*i_hold
let best = -1
let m = 1
while m le 4
  let t_end = t_test + m*t_step + t_latency
  let t_begin = t_end - window
  meas tran i_fixed avg i(vcell) from=$&t_begin to=$&t_end
  let p_fixed = vdd*i_fixed
  let p_uw = p_fixed*1e6
  echo "p_uw_m$&m = $&p_uw"
  if p_fixed gt best
    let best = p_fixed
  end
  let m = m + 1
end
let p_hold_uw = p_hold*1e6
echo "p_hold_uw = $&p_hold_uw"
let power_pct = 100*p_hold/best
echo "power_pct = $&power_pct"
.endc
