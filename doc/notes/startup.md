# startup

## Design

A diode-connected lvt PMOS (`xmp_charge`, w=10 l=0.5) charges the empty buffer from VIN. Its n-well sits on VBUF, so when VBUF is above VIN in operation the VIN junction is reverse-biased and the channel is off (VGS = 0). With Voc at 2.0 V behind 100 kOhm it charges an empty 10 nF cell at about 1 V/ms near the EN trip, and never faster than 2 V/ms.

The detector needs neither VREF nor the bias block. A 50 MOhm string of res_high_po_0p35 runs from VBUF to an lvt diode (`xmn_string`), whose current is copied into every tail and second-stage load. Each threshold comparator takes two taps on a pair of one standard and one lvt NMOS. The pair balances when the tap difference equals their threshold difference, which is 0.107 V at every corner, so the trip point is set by a resistor ratio and that difference rather than by an absolute threshold. The lvt side is made wider (8x for EN, 12x for RUN) to add a PTAT term, n Vt ln(K), that cancels the drift of the diode voltage at the foot of the string. Each comparator drives a PMOS second stage whose current is limited by its load, and then a pair of inverters. The PMOS that drives each output (and both PMOS of the OV gate) is a standard-Vt device, so EN, RUN and OV are held low by their NMOS from the first millivolts of buffer, before the detector is biased.

| Signal | Rises at (tt) | Falls at (tt) | Hysteresis by |
|---|---|---|---|
| EN | 0.89 V | 0.59 V | extra standard input device switched in by EN |
| RUN | 1.51 V | 1.44 V | extra standard input device switched in by RUN |
| OV | 1.85 V | 1.82 V | extra tap-side device switched in by the raw OV |

The OV comparator is an lvt pair that compares a tap with VREF. OV is gated with RUN through a NOR gate, so it stays low while RUN is low. VREF may still be at 0 V while the buffer charges, and an ungated OV would then stop the pump before RUN.

### Start-up from an empty cell

Every node of the detector starts at 0 V, and the comparators must be valid while the buffer rises at up to 2 V/ms with tail currents of a fraction of a nA. The sizes below follow from that.

| Device | Size | Reason |
|---|---|---|
| `xmp_en_diode`, `xmp_en_mirror` | lvt, w=2 l=4 | 8 um² of gate each, so that the EN tail can pull MIRROR_EN down to its diode voltage while the buffer rises. A w=4 l=8 pair stayed off and let EN trip at 0.69 V at ss_cold. |
| `xmn_tail_en` | lvt, w=0.42 l=1 | Roughly 4/19 of the string current, so the first stage slews with the ramp. |
| `xmn_tail_run` | lvt, w=0.42 l=2 | Roughly 2/19 of the string current, which keeps RUN low at the EN trip on a fast ramp. l=1 moved the RUN window up by about 30 mV. |
| `xc_en_speedup` | MIM, 32 x 32 um, 2 pF | From VBUF to TAP_EN_A, offsets the lag of the upper EN tap behind the lower one. It stays below full compensation, so a step on the buffer never lifts the tap past its DC value. |
| `xmn_en_hyst` | standard, w=32 l=4 | Sets the EN fall, which must stay at or below 0.7 V over mismatch at ss_cold. |

The RUN and OV mirrors stay w=4 l=8 for matching, because the RUN window (1.4 to 1.58 V) is narrow.

The detector draws 42.5 nA at tt and 1.8 V (the string takes 29 nA), against a budget of 60 nA. At ff_hot it draws 127 nA, and about 70 nA of that is leakage of the charge diode back into VIN held at 0 V by the testbench. At ss_cold OV trips inside the 1.78 to 1.82 V window in which the current is averaged, so that figure (71.0 nA nominal, 33.6 to 66.7 nA over the samples) includes OV's switching current.

### Charge switch for sleep

A standard PMOS (`xmp_charge_switch`, w=10 l=0.5) sits in series with the charge diode, with its source on VIN, its gate on SLP and its n-well on VBUF. With SLP low it conducts whenever VIN is a threshold above ground, also from an empty cell. With SLP at VBUF its gate is at or above both terminals, so it cuts the lvt diode's leakage back into VIN while the harvester sleeps. BIASN, the gate of the string's foot diode, is brought out so that the wake block can mirror its tails from it. Every bench that holds the detector alone ties SLP to ground.

`benches/charge_path.sp` holds the detector at VBUF 1.8 V with VIN forced to 0.5 V and SLP high, and reads the current into VIN. Two more copies, awake, see VIN behind 100 kOhm from Voc 1.2 V and 2.0 V while VBUF is swept, and give the path's drop (VIN minus VBUF) at 1 uA and 5 uA of net charge current and the stall, Voc less the buffer voltage at which the diode's current just meets the detector's own draw. "Before" is the same deck on the detector without the switch.

| Corner | Leakage into VIN, before | After | Drop at 1 uA, before / after | Drop at 5 uA, before / after | Stall below Voc 1.2 V, before / after | Stall below Voc 2.0 V, before / after |
|---|---|---|---|---|---|---|
| tt | 0.362 nA | 0.0013 nA | 0.299 / 0.302 V | 0.379 / 0.384 V | 0.157 / 0.157 V | 0.183 / 0.183 V |
| ss_cold | 0.0029 nA | 0.0011 nA | 0.405 / 0.409 V | 0.480 / 0.485 V | 0.260 / 0.260 V | 0.287 / 0.287 V |
| ff_hot | 55.3 nA | 0.0020 nA | 0.169 / 0.172 V | 0.254 / 0.260 V | 0.046 / 0.046 V | 0.069 / 0.069 V |

The switch adds 3 to 6 mV to the charge path and leaves the stall unchanged, so the minimum start-up Voc does not move measurably. The stall here is loaded by the detector alone, which is why it lies well below the 0.45 to 0.6 V of the whole circuit. The runs were `signoff sim tools/wake_blocks.toml charge_path --corner tt,ss_cold,ff_hot`, on the schematic, with the deck adapted to the old port order for the "before" column.

With the switch in place, `signoff sim signoff/foyerpump.toml enable_trip --corner C --samples 0` gave the nominal trips below, each within 1 mV of the table under Verification. The detector current at ff_hot fell from 127 nA to 100.6 nA, because the bench holds VIN at 0 V, where the switch is off and no longer passes the diode's leakage.

| Corner | enable_v | enable_fast_v | enable_fall_v | release_v | release_fall_v | ov_v | detector_na |
|---|---|---|---|---|---|---|---|
| tt | 0.893 | 0.898 | 0.586 | 1.510 | 1.438 | 1.846 | 42.3 |
| ss_cold | 0.926 | 0.948 | 0.647 | 1.521 | 1.449 | 1.819 | 71.0 |
| ff_hot | 0.850 | 0.848 | 0.518 | 1.496 | 1.425 | 1.886 | 100.6 |

The mismatch samples were not rerun.

## Verification

The testbench `benches/enable_trip.sp` holds two detectors. The first sees the storage cell ramp from 0 to 2.0 V over 10 ms (0.2 V/ms) through 10 Ohm and back down. The second sees a ramp from 0 to 2.0 V in 1 ms (2 V/ms), the fastest that Voc 2.0 V can charge an empty 10 nF cell through 100 kOhm. In both, VIN is held at 0 V through 100 kOhm, VREF is 1.2 V through 1 kOhm, and the outputs carry estimated gate loads of 20 to 40 fF. A trip is read where the output crosses VBUF/2, skipping the first 0.3 V, where every output only follows the buffer.

| Corner | enable_v | enable_fast_v | enable_fall_v | release_v | release_fall_v | ov_v | ov_fall_v | detector_na |
|---|---|---|---|---|---|---|---|---|
| tt, nominal | 0.893 | 0.898 | 0.586 | 1.510 | 1.438 | 1.846 | 1.820 | 42.5 |
| tt, 10 samples | 0.863 to 0.912 | 0.868 to 0.898 | 0.552 to 0.624 | 1.491 to 1.540 | 1.416 to 1.477 | 1.841 to 1.849 | 1.816 to 1.821 | 40.8 to 44.3 |
| ss_cold, nominal | 0.926 | 0.948 | 0.647 | 1.521 | 1.448 | 1.819 | 1.789 | 71.0 |
| ss_cold, 10 samples | 0.898 to 0.945 | 0.918 to 0.948 | 0.616 to 0.684 | 1.504 to 1.549 | 1.425 to 1.488 | 1.813 to 1.821 | 1.785 to 1.790 | 33.6 to 66.7 |
| ff_hot, nominal | 0.850 | 0.848 | 0.518 | 1.496 | 1.425 | 1.886 | 1.860 | 127 |
| ff_hot, 10 samples | 0.819 to 0.870 | 0.818 to 0.848 | 0.482 to 0.554 | 1.477 to 1.528 | 1.406 to 1.461 | 1.880 to 1.887 | 1.856 to 1.861 | 114 to 137 |

All figures are from `signoff sim signoff/foyerpump.toml enable_trip --corner C` on the schematic, with its 10 fixed-seed mismatch samples. EN stays within 0.75 to 1.05 V on both ramps, RUN within 1.4 to 1.58 V and EN falls below 0.7 V in every run. The crossings ss_cold_low_rc, ff_hot_low_vdd and ff_hot_high_rc of `crossings/crossings.toml` also trip on both ramps in every sample (EN 0.788 to 0.968 V, RUN on the slow ramp 1.452 to 1.570 V, EN falling at 0.463 to 0.698 V).

The whole-circuit testbench `benches/startup.sp` charges an empty 10 nF cell from Voc 2.0 V through 100 kOhm and the charge diode, with every block on transistors. It stops at 6.5 ms, after the first search and two OV cycles, and prints when RUN rose (`run_ms`), when the first search ended (`search_end_ms`), when OV fell the second time (`ov_second_fall_ms`) and how long the run went on after the later of the two (`end_margin_ms`). A run too short to reach them fails, because each of those measures feeds a later line. `make startup-frame` runs the same bench over 22 ms, a whole frame after RUN.

| Run | enable_v | release_v | run_ms | search_end_ms | ov_second_fall_ms | final_v | peak_v |
|---|---|---|---|---|---|---|---|
| tt | 0.896 | 1.515 | 2.26 | 3.96 | 4.38 | 1.838 | 1.849 |
| ss_cold | 0.933 | 1.529 | 2.37 | 4.96 | 4.42 | 1.816 | 1.826 |
| ff_hot | 0.850 | 1.498 | 2.19 | 3.94 | 4.68 | 1.863 | 1.885 |
| tt, 22 ms (`make startup-frame`) | 0.896 | 1.514 | 2.25 | 3.94 | 4.35 | 1.847 | 1.851 |

The first three rows come from `signoff sim signoff/foyerpump.toml startup --corner C` on the schematic
with the circuit as committed. EN trips within 0.75 to 1.05 V and the buffer passes 1.5 V at every
corner. The 22 ms run was made once, before the EN hysteresis device went from w=24 to w=32. That
device is switched out while the buffer rises, and on the detector alone it moved the rising trip by
at most 3 mV.

After the output PMOS became standard-Vt devices, the whole start-up bench was run again at tt and
ss_cold with the extracted pump_core (`signoff sim signoff/foyerpump.toml startup --corner C`). EN
rose at 0.897 V and 0.933 V, RUN at 1.516 V and 1.529 V, and the buffer reached 1.830 V and 1.808 V.

## Design failures met

- Inverters driven straight from the comparator output drew 2.7 uA at ss_cold. The low level of that node is the tail voltage (0.4 to 0.8 V), which half-opens an inverter. A current-limited PMOS second stage now sits in between.
- With a strong second stage, every output started high at ff_hot and the hysteresis then held it. The gain PMOS was reduced to w=0.42 l=4, so its tail-derived load wins while the buffer is below 0.3 V.
- With lvt output inverters, every output followed the buffer up to 0.3 to 0.45 V on a 2 V/ms ramp at ff_hot_high_rc, because an lvt PMOS there leaks more at VGS = 0 than its lvt NMOS carries below a 0.2 V supply. There one mismatch sample kept EN high until the detector biased up, and the EN hysteresis then held it for good. Standard-Vt output PMOS now keep every output low until its trip.
- With equal pair widths RUN spread from 1.48 V (ff_hot) to 1.56 V (ss_cold), because the diode at the foot of the string moves by 0.1 V over the corners. The wider lvt side removed most of that spread.
- OV still moves from 1.82 V (ss_cold) to 1.89 V (ff_hot) with the same diode, because its comparison is against VREF and has no PTAT term. OV has no limit of its own and stays above the 1.8 V buffer everywhere.
- EN tripped at 0.689 V at ss_cold in the whole start-up run, because the enable mirror stayed off while the cell charged at about 1 V/ms. The note "Enable trips early at ss_cold during start-up" gives the cause and the fix.
- With the enable comparator fixed, RUN pulsed high for about 40 us at the EN trip on the 2 V/ms ramp in two ss_cold samples. The note "RUN pulses at the EN trip on a fast ramp" gives the cause and the fix.
- The larger EN tail narrowed the EN hysteresis, and one ss_cold sample fell at 0.698 V. The hysteresis device went from w=24 to w=32.
