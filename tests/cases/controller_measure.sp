controller measurement on known signals
* Stand-ins for the bench's SNS and cell current. Placeholders in braces are filled by
* tests/test_controller_measure.py.

.param vdd=1.8
.param period={1/60k}
.param t_frame={1024*period}
.param t_from={1.1m}
.param t_run={t_from+256*period}
.csparam vdd={vdd}
.csparam period={period}
.csparam t_from={t_from}
.csparam t_frame={t_frame}

* SNS high for the search
vsns @SNS_NODE@ 0 pwl(0 0 @T_SEARCH@ 0 {@T_SEARCH@+1u} {vdd} @T_END@ {vdd} {@T_END@+1u} 0)

* cell current: search and hold levels, and a logic pulse of 1 uA for a tenth of each cycle
vcell cell 0 0
isearch cell 0 pwl(0 @I_HOLD@ @T_SEARCH@ @I_HOLD@ {@T_SEARCH@+1u} @I_SEARCH@ @T_END@ @I_SEARCH@ {@T_END@+1u} @I_HOLD@)
ipulse cell 0 pulse(0 1u {period/4} 10n 10n {period/10-10n} {period})

.tran 0.5u {t_run}
.include @MEASURE@
.end
