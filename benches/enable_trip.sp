start-up detector trips on a slow and a fast buffer ramp

* storage cell, ramped up to 2.0 V and back over 20 ms
vcell cell 0 pwl(0 0 10m 2.0 20m 0)
rcell cell buf 10

* second cell at 2 V/ms, the fastest that Voc 2.0 V can charge an empty 10 nF through 100 kOhm
vfast fastcell 0 pwl(0 0 1m 2.0)
rfast fastcell fastbuf 10

* TEG at zero, so the charge diode stays off
rteg vin 0 100k
rtegfast vinfast 0 100k

* bandgap reference
vref refsource 0 1.2
rref refsource vref 1k

* detectors under test
xdut vin vref 0 en run ov biasn buf 0 startup
xfast vinfast vref 0 enfast runfast ovfast biasnfast fastbuf 0 startup

* gate loads of pump_core and the level shifters, estimated
cen en 0 20f
crun run 0 40f
cov ov 0 20f
cenfast enfast 0 20f
crunfast runfast 0 40f
covfast ovfast 0 20f

.save v(buf) v(en) v(run) v(ov) i(vcell) v(fastbuf) v(enfast) v(runfast)

.control
tran 5u 20m

* skip the first 0.3 V, where every output simply follows the buffer
meas tran enable_v find v(buf) when v(en)=v(buf)/2 rise=1 td=1.5m
meas tran release_v find v(buf) when v(run)=v(buf)/2 rise=1 td=1.5m
meas tran ov_v find v(buf) when v(ov)=v(buf)/2 rise=1 td=1.5m
meas tran ov_fall_v find v(buf) when v(ov)=v(buf)/2 fall=1 td=10m
meas tran release_fall_v find v(buf) when v(run)=v(buf)/2 fall=1 td=10m
meas tran enable_fall_v find v(buf) when v(en)=v(buf)/2 fall=1 td=10m

* trips on the fast ramp, again past its first 0.3 V
meas tran enable_fast_v find v(fastbuf) when v(enfast)=v(fastbuf)/2 rise=1 td=0.15m
meas tran release_fast_v find v(fastbuf) when v(runfast)=v(fastbuf)/2 rise=1 td=0.15m

* detector current with the buffer near 1.8 V
meas tran supply avg i(vcell) from=8.9m to=9.1m
let detector = -1e9 * supply
echo "detector_na = $&detector"
.endc

.end
