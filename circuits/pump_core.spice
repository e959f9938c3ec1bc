* Pump core

.subckt pump_core VIN REP SGATE CLK EN OV STOP SER1 SER2 SER3 SNS PH1 PH2 VBUF VSS

* Flying capacitors, top plate first, as 100 drawn units each. The unit is 29.45 um
* rather than 29.6 because the perimeter term of 100 units adds 1.3 %.
xcap1 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=29.45 l=29.45 mult=100 m=100 ; 175.7 pF
xcap2 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=29.45 l=29.45 mult=100 m=100 ; 175.7 pF
xcap3 t3 b3 sky130_fd_pr__cap_mim_m3_1 w=29.45 l=29.45 mult=100 m=100 ; 175.7 pF
xcap4 t4 b4 sky130_fd_pr__cap_mim_m3_1 w=29.45 l=29.45 mult=100 m=100 ; 175.7 pF

* input reservoir, 12 units of 29.6 um (21 pF)
* It carries the bottom plates' charge at each phase-2 start, which otherwise pulls VIN below ground.
xcap_in VIN VSS sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6 mult=12 m=12

* Logic PMOS use L = 0.25 because L = 0.15 leaks about 20 nA/um at ff_hot.

* run enable
xen_inv_n en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_inv_p en_b EN VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrun_na run en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_nb run OV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_nc run STOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_pa run_m1 en_b VBUF VBUF sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xrun_pb run_m2 OV run_m1 VBUF sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xrun_pc run STOP run_m2 VBUF sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xhalt_n halt run VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalt_p halt run VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clock input
xclk_in_n clk_b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk_in_p clk_b CLK VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk_buf_n clk_t clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk_buf_p clk_t clk_b VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Non-overlapping phases. Each phase starts only after the other phase's
* switch gates have turned off, so the gap holds at any supply.
xphase1_na phase1 clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase1_nb phase1 halt VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase1_nc phase1 done2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase1_pa phase1_m1 clk_b VBUF VBUF sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xphase1_pb phase1_m2 halt phase1_m1 VBUF sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xphase1_pc phase1 done2 phase1_m2 VBUF sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xphase2_na phase2 clk_t VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase2_nb phase2 halt VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase2_nc phase2 done1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase2_pa phase2_m1 clk_t VBUF VBUF sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xphase2_pb phase2_m2 halt phase2_m1 VBUF sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xphase2_pc phase2 done1 phase2_m2 VBUF sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* phase 1 drivers
xdrive1_a_n phase1_b phase1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive1_a_p phase1_b phase1 VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive1_n_n g1n phase1_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives 26 um2 of gate
xdrive1_n_p g1n phase1_b VBUF VBUF sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive1_b_n PH1 phase1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive1_b_p PH1 phase1_b VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase 2 drivers
xdrive2_a_n phase2_b phase2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive2_a_p phase2_b phase2 VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive2_n_n g2n phase2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives 1.8 um2
xdrive2_n_p g2n phase2_b VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive2_b_n PH2 phase2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive2_b_p PH2 phase2_b VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive2_p_n g2p PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 30 um2 of gate
xdrive2_p_p g2p PH2 VBUF VBUF sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Phase-end detectors are skewed, so a phase counts as over only once its
* gate nets are near the off rail.
xdone1_sense_n done1_b g1n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low trip
xdone1_sense_p done1_b g1n VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdone1_delay_n done1 done1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gap delay
xdone1_delay_p done1 done1_b VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdone2_n done2_b g2p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; high trip
xdone2_p done2_b g2p VBUF VBUF sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone2_delay_n done2_x done2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gap delay
xdone2_delay_p done2_x done2_b VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdone2_out_n done2 done2_x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdone2_out_p done2 done2_x VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 1 switches
* Phase 1 holds VIN below 1 V, so the top switches are lvt NMOS alone. An lvt
* PMOS here would leak 0.15 uA/um from the tops at ff_hot in phase 2.
xtop_in1 t1 g1n VIN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 mult=8 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2.7 kOhm at VIN 0.9 V, ss_cold
xtop_in2 t2 g1n VIN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 mult=8 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2.7 kOhm at VIN 0.9 V, ss_cold
xtop_in3 t3 g1n VIN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 mult=8 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2.7 kOhm at VIN 0.9 V, ss_cold
xtop_in4 t4 g1n VIN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 mult=8 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2.7 kOhm at VIN 0.9 V, ss_cold
xbottom_gnd1 b1 g1n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 220 Ohm, ss_cold
xbottom_gnd2 b2 g1n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 220 Ohm, ss_cold
xbottom_gnd3 b3 g1n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 220 Ohm, ss_cold
xbottom_gnd4 b4 g1n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 220 Ohm, ss_cold

* phase 2 input switch
xbottom_in_n b1 g2n VIN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 mult=4 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 440 Ohm at 0.7 to 0.9 V, ss_cold
xbottom_in_p b1 g2p VIN VBUF sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=5 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Output switch. The main device is off while SNS is high.
xsns_inv_n sns_b SNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsns_inv_p sns_b SNS VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmain_gate_na gmain PH2 main_gate_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmain_gate_nb main_gate_mid sns_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmain_gate_pa gmain PH2 VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmain_gate_pb gmain sns_b VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_gate_na grep PH2 rep_gate_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_gate_nb rep_gate_mid SNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_gate_pa grep PH2 VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_gate_pb grep SNS VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_main t4 gmain VBUF VBUF sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 mult=4 m=4 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; 480 Ohm, ss_cold

* sense array and replica
* While SNS is high the output flows through 400 lvt units into VBUF, whose drains reach VBUF
* only in phase 2. The sensor holds their gate SGATE one unit's VSG at a small reference current
* below VBUF, so they drop about 0.1 V at the lowest trial current, and parks SGATE at VBUF while
* SNS is low. The replica is four more units with the same gate and source, so it carries 1/101
* of the output while the sensor holds REP near VBUF. Both are saturated, so REP's error moves
* the copy only through DIBL.
* Units of one width, because the kit bins lvt devices by width. The array is 20 instances of
* m = 20, since m shares one mismatch draw and one instance would overstate its spread.
xsense_array0 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_array1 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_array2 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_array3 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_array4 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_array5 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_array6 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_array7 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_array8 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_array9 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_array10 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_array11 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_array12 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_array13 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_array14 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_array15 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_array16 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_array17 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_array18 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_array19 sense_drain SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_connect VBUF grep sense_drain VBUF sky130_fd_pr__pfet_01v8 w=5 l=0.25 mult=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; closed in phase 2 while sensing
* four replica units, 3.5% sigma against 14% for one w=1 l=1 unit (tt_mm)
xreplica0 REP SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica1 REP SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica2 REP SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica3 REP SGATE t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Dummy units around and inside the array keep every active unit's neighbourhood alike. Their
* gates sit at VBUF, so they draw no gate charge from T4 (tied to T4, they cost 0.8 % of efficiency).
xsense_dummy t4 VBUF t4 VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=172 m=172 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the array's unit, so its edge units see the same neighbours

* Parallel links stay closed in both phases while the pump runs, so
* they cost no drive power.
* stage link 1
xseries1_gate_na s1p PH2 series1_gate_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 7.5 um2
xseries1_gate_nb series1_gate_mid SER1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseries1_gate_pa s1p PH2 VBUF VBUF sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseries1_gate_pb s1p SER1 VBUF VBUF sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseries1_inv_n s1n s1p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xseries1_inv_p s1n s1p VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseries1_n t1 s1n b2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, leaks 60 pA/um off
xseries1_p t1 s1p b2 VBUF sky130_fd_pr__pfet_01v8 w=10 l=0.25 mult=3 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; nodes above 0.9 V, 2.7 kOhm
xlink1_gate_na l1n halt VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlink1_gate_nb l1n SER1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlink1_gate_pa link1_gate_mid halt VBUF VBUF sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xlink1_gate_pb l1n SER1 link1_gate_mid VBUF sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xlink1_inv_n l1p l1n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlink1_inv_p l1p l1n VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtop_link1 t1 l1p t2 VBUF sky130_fd_pr__pfet_01v8 w=10 l=0.25 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 340 Ohm at VBUF, ss_cold
xbottom_link1_n b1 l1n b2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 550 Ohm at VIN, ss_cold
xbottom_link1_p b1 l1p b2 VBUF sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* stage link 2
xseries2_gate_na s2p PH2 series2_gate_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 7.5 um2
xseries2_gate_nb series2_gate_mid SER2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseries2_gate_pa s2p PH2 VBUF VBUF sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseries2_gate_pb s2p SER2 VBUF VBUF sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseries2_inv_n s2n s2p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xseries2_inv_p s2n s2p VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseries2_n t2 s2n b3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, leaks 60 pA/um off
xseries2_p t2 s2p b3 VBUF sky130_fd_pr__pfet_01v8 w=10 l=0.25 mult=3 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; nodes above 0.9 V, 2.7 kOhm
xlink2_gate_na l2n halt VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlink2_gate_nb l2n SER2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlink2_gate_pa link2_gate_mid halt VBUF VBUF sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xlink2_gate_pb l2n SER2 link2_gate_mid VBUF sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xlink2_inv_n l2p l2n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlink2_inv_p l2p l2n VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtop_link2 t2 l2p t3 VBUF sky130_fd_pr__pfet_01v8 w=10 l=0.25 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 340 Ohm at VBUF, ss_cold
xbottom_link2_n b2 l2n b3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 550 Ohm at VIN, ss_cold
xbottom_link2_p b2 l2p b3 VBUF sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* stage link 3
xseries3_gate_na s3p PH2 series3_gate_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 7.5 um2
xseries3_gate_nb series3_gate_mid SER3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseries3_gate_pa s3p PH2 VBUF VBUF sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseries3_gate_pb s3p SER3 VBUF VBUF sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseries3_inv_n s3n s3p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xseries3_inv_p s3n s3p VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseries3_n t3 s3n b4 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, leaks 60 pA/um off
xseries3_p t3 s3p b4 VBUF sky130_fd_pr__pfet_01v8 w=10 l=0.25 mult=3 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; nodes above 0.9 V, 2.7 kOhm
xlink3_gate_na l3n halt VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlink3_gate_nb l3n SER3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlink3_gate_pa link3_gate_mid halt VBUF VBUF sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xlink3_gate_pb l3n SER3 link3_gate_mid VBUF sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xlink3_inv_n l3p l3n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlink3_inv_p l3p l3n VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtop_link3 t3 l3p t4 VBUF sky130_fd_pr__pfet_01v8 w=10 l=0.25 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 340 Ohm at VBUF, ss_cold
xbottom_link3_n b3 l3n b4 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 550 Ohm at VIN, ss_cold
xbottom_link3_p b3 l3p b4 VBUF sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends pump_core
