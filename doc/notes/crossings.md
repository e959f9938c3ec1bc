# Crossings of the operating ranges

The corners of the sign-off runs pair slow process with cold and a low buffer, and fast process with
hot and a high buffer. Each block's shortest bench was also run once, outside CI, at three crossings
that the specification's ranges allow. `make crossings` runs them from the configuration
crossings/crossings.toml, which adds these corners to signoff/foyerpump.toml.

| Crossing | Process | Temperature | Buffer | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low_rc | ss | 0 C | 1.6 V | low (passives against slow transistors) |
| ff_hot_low_vdd | ff | 70 C | 1.6 V | typical |
| ff_hot_high_rc | ff | 70 C | 1.8 V | high |

A row whose `at` fixes the buffer (pump_efficiency at 1.8 V, regulation at 1.6 and 1.8 V) is run at
that buffer. The first pass also ran pump_eff at the crossing's own 1.6 V buffer.

## Results

| Block and bench | Figure | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc | Limit |
|---|---|---|---|---|---|
| pump_core, pump_eff (extracted core, buffer 1.6 / 1.6 / 1.8 V) | efficiency_pct | 92.6% | 93.1% | 92.1% | at least 55% |
| pump_core, pump_eff | vin_min_v to vin_max_v | 0.69 to 0.93 V | 0.69 to 0.91 V | 0.78 to 0.99 V | |
| startup, enable_trip | enable_v, 10 samples | 0.914 to 0.960 V | 0.807 to 0.859 V | 0.798 to 0.850 V | 0.75 to 1.05 V |
| startup, enable_trip | enable_fast_v, nominal | 0.953 V | 0.829 V | 0.816 V | 0.75 to 1.05 V |
| startup, enable_trip | enable_fast_v, 10 samples (first pass) | 0.938 to 0.988 V | 0.798 to 0.859 V | no trip in sample 9 | 0.75 to 1.05 V |
| startup, enable_trip | enable_fast_v, 10 samples, standard-Vt output PMOS | 0.928 to 0.968 V | 0.798 to 0.838 V | 0.788 to 0.828 V | 0.75 to 1.05 V |
| startup, enable_trip | release_v, 10 samples | 1.516 to 1.568 V | 1.455 to 1.512 V | 1.443 to 1.500 V | 1.4 to 1.58 V |
| startup, enable_trip | enable_fall_v, 10 samples | 0.632 to 0.698 V | 0.471 to 0.544 V | 0.460 to 0.537 V | at or below 0.7 V |
| startup, enable_trip | ov_v, nominal | 1.811 V | 1.890 V | 1.895 V | |
| bias, bias_start | on_pct | 100% | 100% | 100% | at least 90% |
| ldo, regulation | vout_v, 10 samples at 1.6 and 1.8 V | 1.356 to 1.419 V | 1.363 to 1.423 V | 1.367 to 1.424 V | 1.33 to 1.47 V |
| ldo, regulation | pm_deg, worst | 73.8 deg | 81.5 deg | 81.0 deg | at least 50 deg |
| sensor, sensor_loop | pm_deg, worst | 86.4 deg | 92.7 deg | 92.8 deg | at least 50 deg |
| comparator, comparator_trip | offset_mv on a 1 mV/us ramp | -0.9 mV | -5.9 mV | -6.0 mV | |
| comparator, comparator_trip | delay_us on a trial's ramp | 1.00 us | 1.10 us | 1.40 us | |
| lvlshift, lvlshift_levels (logic at 1.33 V) | high_v, low_v | 1.599 V, 0.000 V | 1.600 V, 0.000 V | 1.800 V, 0.000 V | |
| lvlshift, lvlshift_levels | forced_v with RUN low | 1.6 V | 1.6 V | 1.8 V | |
| lvlshift, lvlshift_levels | delay_ns | 2.8 ns | 1.8 ns | 1.4 ns | |

The comparator and level shifter benches (benches/comparator_trip.sp, benches/lvlshift_levels.sp)
have no row, because no limit of the specification applies to those blocks alone. The comparator's
offset is a few mV against the 1.2 V reference and its delay about a tenth of a clock cycle, and the
level shifter reaches both rails from the lowest logic supply, so both keep working at every crossing.

One block stopped working at a crossing. At ff_hot_high_rc, mismatch sample 9 of the start-up
detector never showed an EN trip on the 2 V/ms ramp: EN followed the buffer from 0 V and its
hysteresis held it high, so the pump would have started far below the specification's 0.75 V. The
detector's lvt output PMOS leaked more at ff_hot than their lvt NMOS could sink below a 0.2 V supply.
They are now standard-Vt devices (see the note on the enable latch on a fast ramp), and every sample
at every corner and crossing trips on both ramps. The case is kept as the row
enable_fast_ramp_crossing of the crossing configuration (EN on the fast ramp over 10 samples at
ff_hot_high_rc), which `make crossings` judges, and which reads 0.788 to 0.828 V now.

## Runs

All figures come from one pass of `make crossings` on the schematic of every block but pump_core,
which is its merged extraction. That first pass set the buffer of every bench to the crossing's own,
which signoff refused for enable_trip (its deck ramps its own cell), and ran pump_eff at 1.6 V where
the row asks for 1.8 V. The enable_trip runs were then repeated without it, once before and once
after the detector's output stages changed (`signoff sim crossings/crossings.toml enable_trip
--corner X`, 10 fixed-seed samples each). The other blocks did not change after the first pass.
