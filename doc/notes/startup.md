# startup

## Design

A diode-connected lvt PMOS (`xmp_charge`, w=10 l=0.5) charges the empty buffer from VIN. Its n-well sits on VBUF, so when VBUF is above VIN in operation the VIN junction is reverse-biased and the channel is off (VGS = 0). With Voc at 2.0 V behind 100 kOhm it alone brings a 10 nF buffer to 1.72 V (ss_cold) to 1.88 V (ff_hot) in 20 ms.

The detector needs neither VREF nor the bias block. A 50 MOhm string of res_high_po_0p35 runs from VBUF to an lvt diode (`xmn_string`), whose current is copied into every tail and second-stage load at about 1/19. Each threshold comparator takes two taps on a pair of one standard and one lvt NMOS. The pair balances when the tap difference equals their threshold difference, which is 0.107 V at every corner, so the trip point is set by a resistor ratio and that difference rather than by an absolute threshold. The lvt side is made wider (8x for EN, 12x for RUN) to add a PTAT term, n Vt ln(K), that cancels the drift of the diode voltage at the foot of the string. Each comparator drives a PMOS second stage whose current is limited by its load, and then a pair of inverters. The PMOS that drives each output (and both PMOS of the OV gate) is a standard-Vt device, so EN, RUN and OV are held low by their NMOS from the first millivolts of buffer, before the detector is biased.

| Signal | Rises at | Falls at | Hysteresis by |
|---|---|---|---|
| EN | 0.89 V | 0.59 V | extra standard input device switched in by EN |
| RUN | 1.51 V | 1.44 V | extra standard input device switched in by RUN |
| OV | 1.85 V | 1.82 V | extra tap-side device switched in by the raw OV |

The OV comparator is an lvt pair that compares a tap with VREF. OV is gated with RUN through a NOR gate, so it stays low while RUN is low. VREF may still be at 0 V while the buffer charges, and an ungated OV would then stop the pump before RUN. All figures are at tt.

The detector draws 42.5 nA at tt and 1.8 V (the string takes 29 nA), against a budget of 60 nA. At ff_hot it draws 127 nA, and about 70 nA of that is leakage of the charge diode back into VIN held at 0 V by the testbench. At ss_cold OV trips inside the 1.78 to 1.82 V window in which the current is averaged, so that figure (71.0 nA nominal, 33.6 to 66.7 nA over the samples) includes OV's switching current.

## Verification

The testbench `benches/enable_trip.sp` ramps the storage cell from 0 to 2.0 V over 10 ms through 10 Ohm and back down, with VIN held at 0 V through 100 kOhm and VREF at 1.2 V through 1 kOhm. A second detector sees a 2 V/ms ramp from 0 V, the fastest that Voc 2.0 V can charge an empty 10 nF cell, and gives enable_fast_v and release_fast_v. A trip is read where the output crosses VBUF/2, skipping the first 0.3 V of each ramp. The outputs carry estimated gate loads of 20 to 40 fF.

| Corner | enable_v | enable_fast_v | enable_fall_v | release_v | release_fall_v | ov_v | ov_fall_v | detector_na |
|---|---|---|---|---|---|---|---|---|
| tt, nominal | 0.893 | 0.898 | 0.586 | 1.510 | 1.438 | 1.846 | 1.820 | 42.5 |
| tt, 10 samples | 0.863 to 0.912 | 0.868 to 0.898 | 0.552 to 0.624 | 1.491 to 1.540 | 1.416 to 1.477 | 1.841 to 1.849 | 1.816 to 1.821 | 40.8 to 44.3 |
| ss_cold, nominal | 0.926 | 0.948 | 0.647 | 1.521 | 1.448 | 1.819 | 1.789 | 71.0 |
| ss_cold, 10 samples | 0.898 to 0.945 | 0.918 to 0.948 | 0.616 to 0.684 | 1.504 to 1.549 | 1.425 to 1.488 | 1.813 to 1.821 | 1.785 to 1.790 | 33.6 to 66.7 |
| ff_hot, nominal | 0.850 | 0.848 | 0.518 | 1.496 | 1.425 | 1.886 | 1.860 | 127 |
| ff_hot, 10 samples | 0.819 to 0.870 | 0.818 to 0.848 | 0.482 to 0.554 | 1.477 to 1.528 | 1.406 to 1.461 | 1.880 to 1.887 | 1.856 to 1.861 | 114 to 137 |

All figures are from `signoff sim signoff/foyerpump.toml enable_trip --corner C` on the schematic, with its 10 fixed-seed mismatch samples. EN stays within 0.75 to 1.05 V on both ramps, RUN within 1.4 to 1.58 V and EN falls below 0.7 V in every run. The crossings ss_cold_low_rc, ff_hot_low_vdd and ff_hot_high_rc of `crossings/crossings.toml` also trip on both ramps in every sample (EN 0.788 to 0.968 V, RUN on the slow ramp 1.452 to 1.570 V, EN falling at 0.463 to 0.698 V).

## Design failures met

- Inverters driven straight from the comparator output drew 2.7 uA at ss_cold. The low level of that node is the tail voltage (0.4 to 0.8 V), which half-opens an inverter. A current-limited PMOS second stage now sits in between.
- With a strong second stage, every output started high at ff_hot and the hysteresis then held it. The gain PMOS was reduced to w=0.42 l=4, so its tail-derived load wins while the buffer is below 0.3 V.
- With lvt output inverters, every output followed the buffer up to 0.3 to 0.45 V on a 2 V/ms ramp at ff_hot_high_rc, because an lvt PMOS there leaks more at VGS = 0 than its lvt NMOS carries below a 0.2 V supply. There one mismatch sample kept EN high until the detector biased up, and the EN hysteresis then held it for good. Standard-Vt output PMOS now keep every output low until its trip.
- With equal pair widths RUN spread from 1.48 V (ff_hot) to 1.56 V (ss_cold), because the diode at the foot of the string moves by 0.1 V over the corners. The wider lvt side removed most of that spread.
- OV still moves from 1.82 V (ss_cold) to 1.89 V (ff_hot) with the same diode, because its comparison is against VREF and has no PTAT term. OV has no limit of its own and stays above the 1.8 V buffer everywhere.
