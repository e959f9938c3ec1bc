tracking measurement on known signals
* Stand-ins for the top's nets: RUN, CMP, the logic outputs and the cell current.
* Placeholders in braces are filled by tests/test_measurements.py.

.param vdd=1.8
.param period={1/60k}
.param t_test={288.25*period}
.param t_step={24*period}
.param t_latency={2*period}
.csparam vdd={vdd}
.csparam t_test={t_test}
.csparam t_step={t_step}
.csparam t_latency={t_latency}
.csparam period={period}

.subckt known_logic
vser1 raw_ser1 0 @SER1@
vser2 raw_ser2 0 @SER2@
vser3 raw_ser3 0 @SER3@
vsns raw_sns 0 @SNS@
vrst raw_rst 0 @RST@
vtst raw_tst 0 @TST@
vstop raw_stop 0 0
.ends

.subckt known_control
vrun run 0 pwl(0 0 0.8m 0 0.81m 1.8)
vcmp cmp 0 @CMP@
xlogic known_logic
.ends

.subckt known_top
xcontrol known_control
.ends

xtop known_top

* cell current: hold, then M = 1 to 4 in turn
vcell cell 0 0
icell 0 cell pwl(0 @IHOLD@ {t_test+t_latency} @IHOLD@ {t_test+t_latency+10u} @I1@
+ {t_test+t_step+t_latency} @I1@ {t_test+t_step+t_latency+10u} @I2@
+ {t_test+2*t_step+t_latency} @I2@ {t_test+2*t_step+t_latency+10u} @I3@
+ {t_test+3*t_step+t_latency} @I3@ {t_test+3*t_step+t_latency+10u} @I4@ {t_test+4*t_step+t_latency} @I4@)

.tran 10u {t_test+4*t_step+t_latency}
.include @MEASURE@
.end
