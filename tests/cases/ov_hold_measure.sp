ov hold measurement on known signals
* Stand-ins for the top's nets: RUN, OV, SLP and the logic's SNS and STOP.
* Placeholders in braces are filled by tests/test_sleep_measure.py.

.param vdd=1.9
.param period={1/60k}
.param t_stop={1m+240*period}
.csparam vdd={vdd}
.csparam period={period}
.csparam t_stop={t_stop}

.subckt known_logic
vsns raw_sns 0 pwl(0 0 0.85m 0 0.851m 1.4 @SEARCHED@ 1.4 @SEARCHED_END@ 0)
vstop raw_stop 0 @STOP@
.ends

.subckt known_control
vrun run 0 pwl(0 0 0.8m 0 0.801m 1.9)
vov ov 0 pwl(@OV@)
vslp slp 0 pwl(@SLP@)
xlogic known_logic
.ends

.subckt known_top
xcontrol known_control
.ends

xtop known_top

.tran 2u {t_stop}
.include @MEASURE@
.end
