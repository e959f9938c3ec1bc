# Trial bias toward higher M

## Seen

At Voc 1.5 V (tt, schematic) the search kept M = 2, which delivers 3.91 uW, where a fixed M = 1
delivers 4.45 uW (power_pct 87.9%, `signoff sim signoff/foyerpump.toml tracking --corner tt --at
vdd=1.8 --at voc=1.5`, from the design review of the first whole circuit).

## Cause

The sense array's gate was at VBUF, so during a trial the units dropped a whole VSG (about 0.3 V)
between T4 and VBUF. The ladder then drives VBUF + 0.3 V, which costs a low M more than a high one
against VBUF/(M + 1), so a trial ranked M = 2 above M = 1 between Voc 1.34 V (the hold crossover) and
about 1.57 V.

## Fix

The array's gate is now the port SGATE, which the sensor holds one unit's VSG at 0.25 nA below VBUF
while SNS is high, so the drop is n Vt ln(I_unit / 0.25 nA). The sensor_loop bench gives 0.10 V at
the lowest trial current and 0.16 V at M = 1 and Voc 2.0 V at tt (0.11 and 0.17 V at ss_cold).

## Run that shows the fix

`signoff sim signoff/foyerpump.toml tracking --corner tt --at vdd=1.8 --at voc=1.0,1.5 -j 2`
(schematic): at Voc 1.5 V the search settles on M = 1, which delivers 4.52 uW in hold against 4.51 uW for
a fixed M = 1 and 4.08 uW for M = 2 (power_pct 100.19%). The row tracking_mid_voc holds this case at tt.
