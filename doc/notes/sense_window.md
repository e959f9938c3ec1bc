# No trip at Voc 1.0 V

## Seen

At Voc 1.0 V (tt, schematic) no trial tripped within the cap of 32 cycles, so STOP halted the pump and
the cell lost 0.51 uW, where a fixed M = 2 delivered 1.27 uW (power_pct -40%, `signoff sim
signoff/foyerpump.toml tracking --corner tt --at vdd=1.8 --at voc=1.0`, from the design review of the
first whole circuit).

## Cause

With C_int = 4.5 pF, N I = C_int VREF K / T = 32.7 uA, so a trial needs more than 32.7 / 30 = 1.09 uA
to trip within the cap once the synchroniser's two cycles are counted. The best trial at Voc 1.0 V
delivers less than 1 uA, and with the array's gate at VBUF it lost more to the 0.3 V drop.

## Fix

C_int is now 3.0 pF (MIM 38.7 x 38.7 um), and the array's drop is smaller (see the note on the trial
bias). The sensor note gives the counts from the measured trial currents.

## Run that shows the fix

`signoff sim signoff/foyerpump.toml tracking --corner tt --at vdd=1.8 --at voc=1.0,1.5 -j 2`
(schematic): at Voc 1.0 V the search settles on M = 2 without STOP, and the hold delivers 1.34 uW
against 1.34 uW for a fixed M = 2 and 1.18 uW for M = 3 (power_pct 100.19%). The row
tracking_bottom_voc holds this case at tt. The note on tracking at the bottom of the window records
ss_cold and ff_hot.
