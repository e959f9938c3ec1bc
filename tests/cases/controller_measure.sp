controller measurement on known signals
* Stand-ins for the bench's SNS, cell current and logic load. Placeholders in braces are filled by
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

* estimated logic load behind its probe, as in the whole circuit, 2 uA for a twentieth of each cycle
.subckt load_stand_in VLOG
@PROBE@ VLOG load_supply 0
iload load_supply 0 pulse(0 2u {period/2} 10n 10n {period/20-10n} {period})
.ends
.subckt control_stand_in VBUF
xlogic VBUF load_stand_in
.ends
xcontrol cell control_stand_in

.save i(vcell) v.xcontrol.xlogic.vload_probe#branch v(@SNS_NODE@)
.tran 0.5u {t_run}
.include @MEASURE@
.end
