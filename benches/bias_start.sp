bias start-up from a slow supply ramp

* storage cell ramped from empty
vcell cell 0 pwl(0 0 1m {vdd})
rcell cell buf 10

* reference under test
xramp 0 buf vbn_ramp vbp_ramp buf 0 bias

* started copy, kicked by 50 nA into VBN after the ramp
xkick 0 buf vbn_kick vbp_kick buf 0 bias
ikick 0 vbn_kick pulse(0 50n 1.2m 1u 1u 20u 1)

* unit mirror loads
vsn_ramp buf dn_ramp 0
xn_ramp dn_ramp vbn_ramp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsp_ramp dp_ramp 0 0
xp_ramp dp_ramp vbp_ramp buf buf sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsn_kick buf dn_kick 0
xn_kick dn_kick vbn_kick 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsp_kick dp_kick 0 0
xp_kick dp_kick vbp_kick buf buf sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save i(vsn_ramp) i(vsp_ramp) i(vsn_kick) i(vsp_kick)

.control
tran 2u 3m
meas tran in_ramp avg i(vsn_ramp) from=2.5m to=3m
meas tran ip_ramp avg i(vsp_ramp) from=2.5m to=3m
meas tran in_kick avg i(vsn_kick) from=2.5m to=3m
meas tran ip_kick avg i(vsp_kick) from=2.5m to=3m

* report the weaker of the two unit copies
let share_n = 100 * in_ramp / in_kick
let share_p = 100 * ip_ramp / ip_kick
let on = min(share_n, share_p)
let started = 1e9 * in_kick
echo "started_na = $&started"
echo "on_pct = $&on"
.endc

.end
