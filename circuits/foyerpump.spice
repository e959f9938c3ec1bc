* foyerpump top
* The decks include the logic's view (circuits/mppt.spice) beside this file.

.subckt foyerpump VIN VBUF VSS VREF CLK TEST TSENSE MSEL1 MSEL0 IPAD
xpump VIN REP SGATE CLK EN OV STOP SER1 SER2 SER3 SNS PH1 PH2 VBUF VSS pump_core
xcontrol VIN REP SGATE PH1 PH2 EN OV STOP SER1 SER2 SER3 SNS VBUF VSS VREF CLK TEST TSENSE MSEL1 MSEL0 IPAD foyerpump_control
.ends

* Everything but the pump
.subckt foyerpump_control VIN REP SGATE PH1 PH2 EN OV STOP SER1 SER2 SER3 SNS VBUF VSS VREF CLK TEST TSENSE MSEL1 MSEL0 IPAD

* references and supplies
* The wake block is not wired in yet, so the sleep inputs hold every block awake.
xbias VSS VBUF VBN VBP VBUF VSS bias
xstartup VIN VREF VSS EN RUN OV BIASN VBUF VSS startup
xldo VREF VBN VBP VSS VLOG VBUF VSS ldo

* search logic on VLOG
xlogic CLK RUN CMP OV TEST TSENSE MSEL1 MSEL0 ser1_log ser2_log ser3_log sns_log rst_log tst_log stop_log sleep_log VLOG VSS mppt

* shift to VBUF; the forced values hold M = 2 with the sensor off until RUN
xshift_ser1 ser1_log RUN VSS SER1 VLOG VBUF VSS lvlshift
xshift_ser2 ser2_log RUN VBUF SER2 VLOG VBUF VSS lvlshift
xshift_ser3 ser3_log RUN VSS SER3 VLOG VBUF VSS lvlshift
xshift_sns sns_log RUN VSS SNS VLOG VBUF VSS lvlshift
xshift_rst rst_log RUN VBUF RST VLOG VBUF VSS lvlshift
xshift_tst tst_log RUN VSS TST VLOG VBUF VSS lvlshift
xshift_stop stop_log RUN VSS STOP VLOG VBUF VSS lvlshift

* sense path
xsensor REP SGATE PH1 PH2 SNS RST TST VINT IPAD SENSE_HOLD SENSE_HOLD VBN VBP VBUF VSS sensor
xcomparator VINT VREF CMP VBN VBP VBUF VSS comparator
.ends
