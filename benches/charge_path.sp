start-up charge path, leakage asleep and diode stall

* leakage point: buffer full, TEG pin low, asleep
vbuf buf 0 {vdd}
vvin vin 0 0.5
vsleep slp 0 {vdd}

* bandgap reference
vref refsource 0 1.2
rref refsource vref 1k

* stall: TEG behind 100 kOhm, buffer swept, awake
vbuf_low buf_low 0 1.0
vbuf_high buf_high 0 1.0
vteg_low teg_low 0 1.2
vteg_high teg_high 0 2.0
rteg_low teg_low vin_low 100k
rteg_high teg_high vin_high 100k

* detectors under test
xleak vin vref slp en run ov biasn buf 0 startup
xlow vin_low vref 0 en_low run_low ov_low biasn_low buf_low 0 startup
xhigh vin_high vref 0 en_high run_high ov_high biasn_high buf_high 0 startup

.save i(vvin) i(vbuf_low) i(vbuf_high) v(buf_low) v(buf_high) v(vin_low) v(vin_high)

.control
op
let leak = 1e9 * i(vvin)
echo "charge_leak_na = $&leak"

* net current into each buffer source, the diode current less the detector's own draw
dc vbuf_low 0.4 1.2 0.002
meas dc stall_low find v(buf_low) when i(vbuf_low)=0 cross=last
let drop = 1.2 - stall_low
echo "stall_voc12_v = $&drop"
meas dc pin_low_1u find v(vin_low) when i(vbuf_low)=1u
meas dc charge_low_1u find v(buf_low) when i(vbuf_low)=1u
let drop = pin_low_1u - charge_low_1u
echo "drop_1ua_v = $&drop"

dc vbuf_high 0.8 2.0 0.002
meas dc stall_high find v(buf_high) when i(vbuf_high)=0 cross=last
let drop = 2.0 - stall_high
echo "stall_voc20_v = $&drop"
meas dc pin_high_5u find v(vin_high) when i(vbuf_high)=5u
meas dc charge_high_5u find v(buf_high) when i(vbuf_high)=5u
let drop = pin_high_5u - charge_high_5u
echo "drop_5ua_v = $&drop"
.endc

.end
