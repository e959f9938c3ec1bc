* Wake measurement
.control
let half = vdd/2

* count wakes before the step
* Each edge is looked for only once a level shows that it happened, since a measure that finds
* nothing stops the run's figures.
let wakes = 0
let t_set = t_entry + period
meas tran slp_low min v(xtop.xcontrol.slp) from=$&t_set to=$&t_voc_step
if slp_low lt half
  let wakes = 1
  meas tran t_fall when v(xtop.xcontrol.slp)=$&half fall=1 from=$&t_entry to=$&t_voc_step
  * Each window opens 0.1 us after the crossing it follows, since $& passes the crossing time with
  * seven digits and a window that opens at the crossing itself can take in a sample of the edge.
  let t_fall_after = t_fall + 100n
  meas tran slp_back max v(xtop.xcontrol.slp) from=$&t_fall_after to=$&t_voc_step
  if slp_back gt half
    meas tran t_back when v(xtop.xcontrol.slp)=$&half rise=1 from=$&t_fall to=$&t_voc_step
    let t_back_after = t_back + 100n
    meas tran slp_low_again min v(xtop.xcontrol.slp) from=$&t_back_after to=$&t_voc_step
    if slp_low_again lt half
      let wakes = 2
    end
  end
end
echo "sleep_wakes = $&wakes"

* time the wake and the logic's release after the step
meas tran t_wake when v(xtop.xcontrol.slp)=$&half fall=1 from=$&t_voc_step
meas tran t_release when v(xtop.xcontrol.runl)=$&half rise=1 from=$&t_wake
let wake_cycles = (t_wake - t_voc_step)/period
let release_cycles = (t_release - t_voc_step)/period
echo "wake_cycles = $&wake_cycles"
echo "wake_release_cycles = $&release_cycles"

* count logic outputs at neither rail when the woken search's first trial starts
let t_first = t_release + 3*period
let unknown_woken = 0
foreach out raw_ser1 raw_ser2 raw_ser3 raw_sns raw_rst raw_tst raw_stop
  meas tran level find v(xtop.xcontrol.xlogic.$out) at=$&t_first
  if level gt 0.2 and level lt 1.2
    let unknown_woken = unknown_woken + 1
  end
end
echo "unknown_outputs_woken = $&unknown_woken"

* the woken search must end before the hold window
meas tran t_searched when v(xtop.xcontrol.xlogic.raw_sns)=0.7 fall=1 from=$&t_first
let hold_margin_cycles = (t_test - 0.4m - t_searched)/period
echo "hold_margin_cycles = $&hold_margin_cycles"
.endc
