sleep measurement on known signals
* Stand-ins for the top's nets: SLP, RUNL, the logic outputs and the cell current.
* Placeholders in braces are filled by tests/test_sleep_measure.py.

.param vdd=1.8
.param period={1/60k}
.param t_voc_step={340*period}
.param t_test={580.25*period}
.csparam vdd={vdd}
.csparam period={period}
.csparam t_test={t_test}
.csparam t_voc_step={t_voc_step}
.csparam t_asleep_until={t_voc_step}
.csparam sleep_window_cycles=64

.subckt known_logic
vser1 raw_ser1 0 0
vser2 raw_ser2 0 1.4
vser3 raw_ser3 0 0
vsns raw_sns 0 pwl(0 0 7m 0 7.001m 1.4 8m 1.4 8.001m 0)
vrst raw_rst 0 1.4
vtst raw_tst 0 @TST@
vstop raw_stop 0 0
.ends

.subckt known_control
vslp slp 0 pwl(@SLP@)
vrunl runl 0 pwl(@RUNL@)
xlogic known_logic
.ends

.subckt known_top
xcontrol known_control
.ends

xtop known_top

* cell current: charging, drawn asleep, charging again
vcell cell 0 0
icell 0 cell pwl(@CELL@)

.tran 2u {t_test}
.control
run
.endc
.include @CURRENT@
.include @WAKE@
.end
