# Pins beside the power strap

## Seen

The first run of the stock flow on the search logic sized the core by utilization alone (30%). Detailed
routing stopped improving at 9 violations, all metal spacing on met3 between the pins on the right edge
(`ser[1]`, `sns`, `run`, `tsense`) and VDD at x = 83.1 um, and it was still in its stubborn-tile
iterations after four minutes.

## Cause

A core sized by utilization starts 1.4 um inside the die. The platform's power grid placed a met4 strap
with its via stack down to met1 at the core's right edge, and the pin placer put the met3 pins within a
spacing of that stack's met3 landing.

## Fix

The floorplan in `flow/config.mk` now gives the die (100 x 100 um) and the core (80 x 80 um) explicitly,
so the pins sit 10 um from the core. The next run of `make flow` routed with no violation in four
iterations (62, 26, 45 and 0 violations), and every later run did the same.
