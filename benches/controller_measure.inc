* Controller current over a frame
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
  let current = -1e6*q_frame/t_frame
  let hold_ua = -1e6*i_hold
  echo "current_ua = $&current"
  echo "hold_ua = $&hold_ua"
end

* the direct average, where the run spans the whole frame
let t_to = t_from + t_frame
if t_last ge t_to
  meas tran i_frame avg i(vcell) from=$&t_from to=$&t_to
  let frame = -1e6*i_frame
  echo "current_frame_ua = $&frame"
end
echo "note: the logic share is an estimate, 1.4 pF switched on VLOG each cycle, until the post-route power report"
.endc
