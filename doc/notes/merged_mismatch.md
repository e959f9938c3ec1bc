# Mismatch of merged and multiplied devices

## Seen

With the extracted pump_core, tester_copy_mismatch read up to 16.68% (tt, Voc 2.0 V, sample 6)
against 15%, where the schematic core had given up to 11.1% with the same 10 seeds. The nominal copy
error was 0.4 to 0.5%, so the spread came from mismatch alone, and it was the same for every M and both
Voc values in each sample, as a threshold offset between replica and array gives.

## Cause

The kit draws each device's threshold mismatch with a spread of 1/sqrt(w l mult), where mult is a
parameter of the device's subcircuit that defaults to 1. `m` only multiplies the device, so copies made
with `m` alone share one draw with the spread of a single unit. tools/merge_parallel.py wrote the 400
sense units as one device with m = 400 and the four replica units as one with m = 4, so in simulation
the array spread like one unit and the replica like one unit, about 2.8 times the copy spread of 404
separate units. The schematic's 20 instances of m = 20 overstated the array less.

A plain ngspice run of a w = 2, l = 2 lvt PMOS at VSG 0.3 V over 12 seeds showed it: with m = 4 the
current spread as much as a single unit (31 to 42 nA for four units), and with m = 4 and mult = 4 it
spread half as much (33.8 to 40.9 nA).

## Fix

The merge now writes mult = N beside m = N for every merged group, and every kit device with m in the
schematics (pump_core and the sensor's bias units) carries the same mult. Nominal figures do not move:
the tester bench's nominal errors stayed 0.476% (Voc 1.2 V) and 0.421% (Voc 2.0 V). The drawn core's
configuration still passes with the schematic's new parameter (`signoff run signoff/pump_core.toml`:
LVS match, zero DRC errors).

## Run

`signoff sim signoff/foyerpump.toml tester --corner tt --samples 10 --at voc=1.2,2.0` with the
extracted core gave copy errors from 0.87 to 5.51% over the 20 samples (worst tt, Voc 1.2 V, sample 3),
against 15%.
