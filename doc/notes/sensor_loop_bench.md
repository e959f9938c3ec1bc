# Sensor loop bench held the wrong replica

## Seen

benches/sensor_loop.sp drove one pfet_01v8_lvt w = 1 l = 1 as the replica, with T4 set by a controlled
source from a matched diode at 50 and 5 nA of copy. pump_core's replica had become four w = 2 l = 2
units with their gate on the array's gate, so the margins in the sensor note (86.3 to 93.0 degrees)
belonged to a device that was not in the design.

## Cause

The bench was written for the first sense section and was not changed when the array and the
replica were resized.

## Fix

The bench now holds the array and the replica exactly as pump_core has them (20 instances of m = 20
and four single units of pfet_01v8_lvt w = 2 l = 2, with their junction areas, drains to VBUF through
the closed sense_connect device, gates on the sensor's SGATE). A current source with the M = 4 stack's
capacitance (44 pF) stands for the ladder in phase 2 and sets T4 through the array. It runs at phase-2
currents of 1.93 uA and 9.72 uA, twice the measured trial averages of the lowest trial (Voc 1.0 V,
M = 2) and of M = 1 at Voc 2.0 V, and at 0.965 uA for the tail of a phase.

## Run that shows the fix

`signoff sim signoff/foyerpump.toml sensor_loop --corner tt,ss_cold,ff_hot` (schematic): the worst
margin is 88.52 degrees at tt, 88.46 at ss_cold and 92.47 at ff_hot. The sensor note has the table.
