* Sleep entry above OV
.control
run
let half = vdd/2

* the whole search must lie inside the run, with OV up from its first trial on
meas tran t_run when v(xtop.xcontrol.run)=$&half rise=1
meas tran t_ov when v(xtop.xcontrol.ov)=$&half rise=1
meas tran t_searched when v(xtop.xcontrol.xlogic.raw_sns)=0.7 fall=1 from=$&t_run
* OV's lowest level from 0.1 us after its rise: $& passes t_ov with seven digits, so a window that
* opens at the crossing itself can take in a sample of the edge below half
let t_ov_after = t_ov + 100n
meas tran ov_low min v(xtop.xcontrol.ov) from=$&t_ov_after to=$&t_stop
let end_margin_cycles = (t_stop - t_searched)/period
let ov_rise_cycles = (t_ov - t_run)/period
echo "end_margin_cycles = $&end_margin_cycles"
echo "ov_rise_cycles = $&ov_rise_cycles"

* count sleep entries and read STOP after the search
let entries = 0
meas tran slp_peak max v(xtop.xcontrol.slp) from=$&t_run to=$&t_stop
if slp_peak gt half
  let entries = 1
end
meas tran stop_level find v(xtop.xcontrol.xlogic.raw_stop) at=$&t_stop
let stopped = stop_level gt 0.7
echo "stopped = $&stopped"
if end_margin_cycles gt 0 and ov_rise_cycles lt 18 and ov_low gt half
  echo "sleep_entries = $&entries"
end
.endc
