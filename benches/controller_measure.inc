* Controller's analog current over a frame
.control
run

* find the first search from SNS
let sns_half = vdd/2
meas tran t_search when v(sns)=$&sns_half rise=1
meas tran t_search_end when v(sns)=$&sns_half fall=1
let t_last = time[length(time)-1]
let t_end = t_from + 256*period
let t_hold = t_end - 48*period
let t_settle = t_from + 2*period

* The run must reach the end of the sums, the search must start before the frame does, the
* settle window must lie inside the first trial's 16 settling cycles and the hold window wholly
* after the search, or the frame is not what the sums below assume.
let run_long_enough = t_last - t_end + period/100
let search_before_frame = t_from - t_search
let settle_in_trial = t_search + 16*period - t_settle
let hold_after_search = t_hold - t_search_end
if run_long_enough lt 0 or search_before_frame lt 0 or settle_in_trial lt 0 or hold_after_search lt 0
  echo "error: the run is too short for the frame sums, or the first search started late"
else
  * charge over the run, then the hold and the settling of the next search to the frame's end
  meas tran q_run integ i(vcell) from=$&t_from to=$&t_end
  meas tran i_hold avg i(vcell) from=$&t_hold to=$&t_end
  meas tran i_settle avg i(vcell) from=$&t_from to=$&t_settle
  let q_frame = q_run + i_hold*(t_search + t_frame - t_end) + i_settle*(t_from - t_search)

  * the same sums for the estimated logic load, which the cell feeds through the regulator
  meas tran q_load_run integ i(v.xcontrol.xlogic.vload_probe) from=$&t_from to=$&t_end
  meas tran i_load_hold avg i(v.xcontrol.xlogic.vload_probe) from=$&t_hold to=$&t_end
  meas tran i_load_settle avg i(v.xcontrol.xlogic.vload_probe) from=$&t_from to=$&t_settle
  let q_load_frame = q_load_run + i_load_hold*(t_search + t_frame - t_end) + i_load_settle*(t_from - t_search)

  * print the total less the estimated load
  let analog = -1e6*(q_frame + q_load_frame)/t_frame
  let load = 1e6*q_load_frame/t_frame
  let analog_hold = -1e6*(i_hold + i_load_hold)
  echo "analog_ua = $&analog"
  echo "estimated_load_ua = $&load"
  echo "analog_hold_ua = $&analog_hold"
end

* the direct average, where the run spans the whole frame
let t_to = t_from + t_frame
if t_last ge t_to
  meas tran i_frame avg i(vcell) from=$&t_from to=$&t_to
  meas tran i_load_frame avg i(v.xcontrol.xlogic.vload_probe) from=$&t_from to=$&t_to
  let frame = -1e6*(i_frame + i_load_frame)
  echo "analog_frame_ua = $&frame"
end
.endc
