* Start-up detector

.subckt startup VIN VREF SLP EN RUN OV BIASN VBUF VSS

* charge diode
* Bulk on VBUF, so no junction conducts from the buffer back into a sagging VIN.
xmp_charge VBUF VBUF CHARGE VBUF sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* charge switch, open while asleep
* A standard PMOS with its source on VIN conducts with SLP low even from an empty cell, and with SLP
* at VBUF it cuts the lvt diode's leakage back into VIN, which is tens of nA at ff_hot.
xmp_charge_switch CHARGE SLP VIN VBUF sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as wide as the diode, a few mV at 5 uA

* divider string, 50 MOhm
* The string current also biases every tail through the lvt diode at its foot.
xr_1 VBUF STRING_1 VSS sky130_fd_pr__res_high_po_0p35 l=4270
xr_2 STRING_1 STRING_2 VSS sky130_fd_pr__res_high_po_0p35 l=4270
xr_3 STRING_2 STRING_3 VSS sky130_fd_pr__res_high_po_0p35 l=4270
xr_4 STRING_3 STRING_4 VSS sky130_fd_pr__res_high_po_0p35 l=4270
xr_5 STRING_4 TAP_OV VSS sky130_fd_pr__res_high_po_0p35 l=4270
xr_6 TAP_OV STRING_5 VSS sky130_fd_pr__res_high_po_0p35 l=2925.0
xr_7 STRING_5 TAP_EN_A VSS sky130_fd_pr__res_high_po_0p35 l=2925.0
xr_8 TAP_EN_A STRING_6 VSS sky130_fd_pr__res_high_po_0p35 l=3475.0
xr_9 STRING_6 TAP_RUN_A VSS sky130_fd_pr__res_high_po_0p35 l=3475.0
xr_10 TAP_RUN_A STRING_7 VSS sky130_fd_pr__res_high_po_0p35 l=3925.0
xr_11 STRING_7 TAP_EN_B VSS sky130_fd_pr__res_high_po_0p35 l=3925.0
xr_12 TAP_EN_B TAP_RUN_B VSS sky130_fd_pr__res_high_po_0p35 l=200.0
xr_13 TAP_RUN_B STRING_8 VSS sky130_fd_pr__res_high_po_0p35 l=3900.0
xr_14 STRING_8 BIASN VSS sky130_fd_pr__res_high_po_0p35 l=3900.0
xmn_string BIASN BIASN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* speed-up capacitor on the upper EN tap, 2 pF
* Without it the upper tap lags its lower partner on a fast ramp and EN trips late. It stays below
* full compensation of the tap, so a step on the buffer never lifts the tap past its DC value.
xc_en_speedup TAP_EN_A VBUF sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* tails and second-stage loads, about 1/19 of the string
* The EN tail runs at about four times that (l=1) and the RUN tail at twice (l=2), so that each first
* stage can pull its mirror down and slew while an empty cell charges at up to 2 V/ms.
xmn_tail_en TAIL_EN BIASN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_tail_run TAIL_RUN BIASN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_tail_ov TAIL_OV BIASN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable comparator
* A standard and an lvt input compare two taps, so the trip rests on their threshold
* difference (about 0.107 V at every corner) rather than on an absolute threshold.
* The 8x wider lvt side adds n Vt ln(8), a PTAT term that cancels the drift of the diode at the foot.
xmn_en_a SENSE_EN TAP_EN_A TAIL_EN VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_en_b MIRROR_EN TAP_EN_B TAIL_EN VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* hysteresis, EN falls near 0.59 V; sized so that EN falls below 0.7 V over mismatch at ss_cold
xmn_en_hyst HYST_EN TAP_EN_A TAIL_EN VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn_en_switch SENSE_EN EN HYST_EN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt mirror load
* Kept small (8 um2 a gate): its gates ride up with an empty buffer, and only the tail can pull them
* down, so a larger pair leaves the mirror off on a fast ramp and EN trips early.
xmp_en_diode MIRROR_EN MIRROR_EN VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_en_mirror SENSE_EN MIRROR_EN VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* current-limited second stage
xmp_en_gain OUT_EN SENSE_EN VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_en_load OUT_EN BIASN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output buffer
* The output PMOS is a standard-Vt device, so EN stays low while the buffer is too low to bias the
* detector. An lvt PMOS leaks about 0.6 nA at VGS = 0 at ff_hot, more than the lvt NMOS carries
* below a 0.2 V buffer, and EN then followed the buffer up and held itself through the hysteresis.
xmp_en_low EN_LOW OUT_EN VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_en_low EN_LOW OUT_EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_en_out EN EN_LOW VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_en_out EN EN_LOW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release comparator
* Same scheme with a 12x lvt side and larger devices for a narrower trip window.
xmn_run_a SENSE_RUN TAP_RUN_A TAIL_RUN VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_run_b MIRROR_RUN TAP_RUN_B TAIL_RUN VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
* hysteresis, about 70 mV
xmn_run_hyst HYST_RUN TAP_RUN_A TAIL_RUN VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_run_switch SENSE_RUN RUN HYST_RUN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt mirror load, large for matching
xmp_run_diode MIRROR_RUN MIRROR_RUN VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_run_mirror SENSE_RUN MIRROR_RUN VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* current-limited second stage
xmp_run_gain OUT_RUN SENSE_RUN VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_run_load OUT_RUN BIASN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output buffer, standard-Vt output PMOS as for EN
xmp_run_low RUN_LOW OUT_RUN VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_run_low RUN_LOW OUT_RUN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_run_out RUN RUN_LOW VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_run_out RUN RUN_LOW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* overvoltage comparator against VREF
xmn_ov_a SENSE_OV TAP_OV TAIL_OV VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_ov_b MIRROR_OV VREF TAIL_OV VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hysteresis, about 30 mV
xmn_ov_hyst HYST_OV TAP_OV TAIL_OV VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmn_ov_switch SENSE_OV OV_HIGH HYST_OV VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt mirror load, large for matching
xmp_ov_diode MIRROR_OV MIRROR_OV VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_ov_mirror SENSE_OV MIRROR_OV VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* current-limited second stage
xmp_ov_gain OUT_OV SENSE_OV VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_ov_load OUT_OV BIASN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output buffer
xmp_ov_low OV_LOW OUT_OV VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_ov_low OV_LOW OUT_OV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_ov_high OV_HIGH OV_LOW VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_ov_high OV_HIGH OV_LOW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate OV with RUN
* VREF may still be at 0 V while the buffer charges, so OV is held low until RUN. The NOR has
* standard-Vt PMOS for the same reason as the EN output.
xmp_ov_nor1 OV_NOR OV_LOW VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_ov_nor2 OV RUN_LOW OV_NOR VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_ov_nor1 OV OV_LOW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_ov_nor2 OV RUN_LOW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends startup
