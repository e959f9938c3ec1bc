* Sleep current measurement
.control
let half = vdd/2
let window = sleep_window_cycles*period

* find the entry, which must leave a whole window before the TEG steps up
meas tran t_entry when v(xtop.xcontrol.slp)=$&half rise=1
let t_from = t_entry + 8*period
let t_to = t_from + window
let room_cycles = (t_asleep_until - t_to)/period
echo "sleep_room_cycles = $&room_cycles"

* average the cell's current asleep; printed only when the window fits
meas tran i_asleep avg i(vcell) from=$&t_from to=$&t_to
if room_cycles ge 0
  let sleep_ua = -1e6*i_asleep
  echo "sleep_current_ua = $&sleep_ua"
end

.endc
