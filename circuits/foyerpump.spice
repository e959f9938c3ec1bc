* foyerpump top
* The decks include the logic's view (circuits/mppt.spice, or a bench's stand-in) and the wake
* counters' view (circuits/wake_count.spice, or its event-driven view circuits/wake_count_digital.spice)
* beside this file.

.subckt foyerpump VIN VBUF VSS VREF CLK TEST TSENSE MSEL1 MSEL0 IPAD
xpump VIN REP SGATE CLK EN HALT STOP SER1 SER2 SER3 SNS PH1 PH2 VBUF VSS pump_core
xcontrol VIN REP SGATE PH1 PH2 EN HALT STOP SER1 SER2 SER3 SNS VBUF VSS VREF CLK TEST TSENSE MSEL1 MSEL0 IPAD foyerpump_control
.ends

* Everything but the pump
* HALT goes to pump_core's OV input, so the pump's own run gate stops every switch above OV and
* while asleep.
.subckt foyerpump_control VIN REP SGATE PH1 PH2 EN HALT STOP SER1 SER2 SER3 SNS VBUF VSS VREF CLK TEST TSENSE MSEL1 MSEL0 IPAD

* references and supplies
xbias SLP SLPB VBN VBP VBUF VSS bias
xstartup VIN VREF SLP EN RUN OV BIASN VBUF VSS startup
xldo VREF VBN VBP SLP VLOG VSENSE VBUF VSS ldo

* sleep latch, wake comparator and periodic wake
* The logic and the shifters see RUNL, which rises only with VLOG in its window (from the regulator's
* divider tap VSENSE), and after a wake only once READY has counted its cycles too.
xwake VIN VREF VSENSE BIASN SLEEP EN RUN TEST CLK OV PERIOD READY SLP SLPB HALT RUNL CLKL VBUF VSS wake
xcount CLK SLP SLPB EN PERIOD READY VBUF VSS wake_count

* search logic on VLOG
xlogic CLKL RUNL CMP OV TEST TSENSE MSEL1 MSEL0 ser1_log ser2_log ser3_log sns_log rst_log tst_log stop_log sleep_log VLOG VSS mppt

* shift to VBUF; the forced values hold M = 2 with the sensor off and no sleep request until RUNL
xshift_ser1 ser1_log RUNL VSS SER1 VLOG VBUF VSS lvlshift
xshift_ser2 ser2_log RUNL VBUF SER2 VLOG VBUF VSS lvlshift
xshift_ser3 ser3_log RUNL VSS SER3 VLOG VBUF VSS lvlshift
xshift_sns sns_log RUNL VSS SNS VLOG VBUF VSS lvlshift
xshift_rst rst_log RUNL VBUF RST VLOG VBUF VSS lvlshift
xshift_tst tst_log RUNL VSS TST VLOG VBUF VSS lvlshift
xshift_stop stop_log RUNL VSS STOP VLOG VBUF VSS lvlshift
xshift_sleep sleep_log RUNL VSS SLEEP VLOG VBUF VSS lvlshift

* sense path
xsensor REP SGATE PH1 PH2 SNS RST TST VINT IPAD SENSE_HOLD SENSE_HOLD VBN VBP VBUF VSS sensor
xcomparator VINT VREF CMP VBN VBP VBUF VSS comparator
.ends
