# Enable latched high on a fast ramp at ff_hot_high_rc

## Seen

At the crossing ff_hot_high_rc (ff, 70 C, resistors and capacitors at their high corner), mismatch sample 9 of the enable_trip testbench never showed an EN trip on the 2 V/ms ramp. EN followed the buffer from 0 V (0.197 V at a 0.2 V buffer, 1.0 V at 1.0 V) and stayed high, so enable_fast_v was not found. The pump would have started with an almost empty cell. The slow ramp of the same sample tripped at 0.815 V, and every ff_hot sample tripped on the fast ramp at 0.82 to 0.88 V.

## Cause

Every output stage of the detector used lvt devices. At ff_hot an lvt PMOS (w=0.42, l=1) leaks about 0.6 nA with VGS = 0, while the lvt NMOS of the same inverter carries only 0.2 nA with its gate at a 0.15 V supply. The inverters therefore resolved high below about 0.2 V of buffer, and EN, RUN and OV all followed the buffer. In the same range the gain PMOS of the second stage leaks more than its load, whose gate sits on the slow foot of the 50 MOhm string, so OUT_EN also stayed high until the buffer reached 0.32 to 0.41 V on the fast ramp.

While EN was high its switch enabled the EN hysteresis device. In sample 9 the first stage started to resolve (near 0.4 V) before OUT_EN was pulled down. With the hysteresis device on and the tap difference widened by the ramp, the first stage took the tripped state, which then held EN high for the rest of the ramp. At ff_hot_high_rc EN falls at 0.46 to 0.54 V, above the buffer at which the detector biases up, so nothing released the latch. In the other samples OUT_EN was pulled down first.

## Fix

The PMOS that drives EN, the PMOS that drives RUN and both series PMOS of the OV gate are now standard-Vt devices (pfet_01v8, same size). A standard PMOS of that size leaks less than 1 pA at ff_hot, so each output is held low by its NMOS from the first millivolts of buffer, whatever the internal nodes do, and the EN hysteresis cannot be enabled before the real trip. At the trip the output PMOS sees the whole buffer on its gate and carries 13 nA or more even at ss_cold with a 0.9 V buffer, so the edges stay fast next to the ramp. No device was added and the bias current is unchanged.

## Verification

The runs below are from `signoff sim ... enable_trip --corner C -j 2` on the schematic, each with the nominal run and 10 fixed-seed mismatch samples. Every run and sample tripped on both ramps.

| Corner | enable_v | enable_fast_v | enable_fall_v | release_v | ov_v |
|---|---|---|---|---|---|
| tt | 0.863 to 0.912 | 0.868 to 0.898 | 0.552 to 0.624 | 1.491 to 1.540 | 1.841 to 1.849 |
| ss_cold | 0.898 to 0.945 | 0.918 to 0.948 | 0.616 to 0.684 | 1.504 to 1.549 | 1.813 to 1.821 |
| ff_hot | 0.819 to 0.870 | 0.818 to 0.848 | 0.482 to 0.554 | 1.477 to 1.528 | 1.880 to 1.887 |
| ss_cold_low_rc | 0.914 to 0.960 | 0.928 to 0.968 | 0.632 to 0.698 | 1.524 to 1.570 | 1.805 to 1.813 |
| ff_hot_low_vdd | 0.808 to 0.859 | 0.798 to 0.838 | 0.471 to 0.544 | 1.463 to 1.513 | 1.885 to 1.893 |
| ff_hot_high_rc | 0.799 to 0.850 | 0.788 to 0.828 | 0.463 to 0.538 | 1.452 to 1.501 | 1.889 to 1.897 |

The samples of the first three corners come from `signoff/foyerpump.toml`, the crossings from `crossings/crossings.toml`. Sample 9 of ff_hot_high_rc now trips at 0.828 V on the fast ramp. The standard and lvt models each take one mismatch draw per device, so the other devices keep their random values, and the slow-ramp EN trip of every sample is unchanged to the millivolt. release_v of single samples moved by up to 17 mV either way (ff_hot_high_rc 1.443 to 1.500 V before, 1.452 to 1.501 V after), while the nominal runs moved by less than 1 mV. The new output PMOS carries its own mismatch, and the RUN edge is slow enough on the 0.2 V/ms ramp for the threshold of its output inverter to show, but this was not isolated.

To check the start-up range itself, the enable_trip deck of ff_hot_high_rc was rerun with plain ngspice (schematic, seeds 1 to 10) at 0.5, 1 and 2 V/ms, and the highest buffer at which each output stood above half the buffer before its trip was recorded. Before the change this was 0.32 to 0.41 V for EN (sample 9 never fell), 0.31 to 0.45 V for RUN and 0.31 to 0.36 V for OV on the 2 V/ms ramp, and up to 0.29 V on the 0.2 V/ms ramp. After it no output passed half the buffer before its trip on any ramp. On the 2 V/ms ramp EN stayed below 18 mV, RUN below 12 mV and OV below 5 mV until their trips, and at 0.5 and 1 V/ms every output stayed below 5 mV. The same check at tt, ss_cold, ff_hot, ss_cold_low_rc and ff_hot_low_vdd (seeds 1 to 10, 2 V/ms and 0.2 V/ms) gave the same result.

## Side effect on the current figure

detector_na averages the cell current from 8.9 to 9.1 ms, which is a 1.78 to 1.82 V buffer. At ss_cold OV trips inside that window (1.813 to 1.821 V), and its switching current is part of the average. After the change the nominal ss_cold run reads 71.0 nA and the samples 33.6 to 66.7 nA, against 52.8 nA and 33.7 to 41.9 nA before. In a plain ngspice rerun of ss_cold sample 1 the average from 8.5 to 8.9 ms (33.0 and 33.3 nA) and from 9.1 to 9.5 ms (37.3 nA both) did not change, so the static current is the same. The tt figure (42.5 nA, budget 60 nA) did not move.

## Whole circuit

The start-up testbench was run once at tt and once at ss_cold with `signoff sim signoff/foyerpump.toml startup --corner C`, nominal only, with every block from its schematic except pump_core, which comes from its extracted layout. From the empty 10 nF cell at Voc 2.0 V, EN rose at 0.897 V (tt) and 0.933 V (ss_cold), RUN at 1.516 V and 1.529 V, and the buffer reached 1.830 V and 1.808 V. Both startup_enable and startup_reach are met. The ff_hot run was not made.
