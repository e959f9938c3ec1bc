# Sensor

The sensor turns the pump's output current during a trial into a count. While SNS is high, pump_core
turns its wide output switch off and passes the output in phase 2 from T4 through 400 lvt PMOS units
(w = 2, l = 2, 20 instances of m = 20) into VBUF. Four more units of the same size (xreplica0 to 3)
share their gate SGATE and source T4 and drain into REP, so they carry 1/101 of the current that
leaves T4. The sensor holds REP at VBUF with a regulated cascode, biases SGATE, and integrates the copy
on C_int. The comparator trips VINT against VREF, and the count is N = C_int VREF K / (I_out T) with
K = 101 and T the 60 kHz clock period.

## Operation

**Gate bias.** While SNS is high, SGATE sits one array unit's VSG at a reference current of 0.25 nA
below VBUF. A unit at current I_unit then drops n Vt ln(I_unit / 0.25 nA) from T4 to VBUF, about 0.11 V
at the lowest trial current and 0.18 V at M = 1 and Voc 2.0 V, where a gate at VBUF would cost a whole
VSG (about 0.3 V). The drop is the extra voltage that the ladder drives during a trial, so keeping it
small against VBUF/(M + 1) keeps a trial's ranking of M close to the hold state's. Because the
reference is a unit of the same kind, the drop tracks process and temperature. At ff_hot a unit
leaks about 0.5 nA at VSG = 0, more than the reference, so SGATE stays near VBUF there and the units
drop their own VSG, which at ff_hot is only 0.09 to 0.16 V.

The reference is 40 units (xgate_ref) fed with one 10 nA bias unit through a level shift (xgate_shift)
that matches one unit of the PMOS follower (xgate_follow) at the same current, so the follower places
SGATE at the reference gate. SGATE carries the gate capacitance of 404 units, and phase 2 pulls it up
through that capacitance (about a quarter of T4's rise once the units conduct). The follower sinks
that charge at once, and its 30 nA load restores SGATE in phase 1. While SNS is low, xgate_park ties
SGATE to VBUF and xgate_park_low turns the follower off, so the array and replica have VSG = 0 and
the sensor draws only leakage.

**Copy loop.** A small OTA compares REP with VBUF and drives the cascode gate G through a hold switch
that is closed only in phase 2 while SNS is high. In phase 1 the replica is off, the switch opens and a
0.5 pF MIM holds G, so the loop never rails. The units and the replica see the same VSD, so the copy
ratio holds whether or not they are saturated, and REP's error moves the copy only through the
units' output conductance. COPY goes to VINT with TST low or to IPAD with TST high, and nowhere while
SNS is low. C_int is held at VSS while RST is high.

In phase 1 T4 falls to VIN while REP stays near VBUF, so the replica conducts backwards with
VSG = VBUF - SGATE and pulls REP down by about 0.2 V. The replica recharges REP at the start of the
next phase 2, which costs the copy a fixed charge of a few fC each cycle. That charge is the same for
every M, so it lengthens every count alike and never reorders the trials.

## Ports

| Port | Level | Function |
|---|---|---|
| REP | near VBUF | replica drain from pump_core |
| SGATE | VBUF - 0.15 V while SNS is high, VBUF otherwise | gate of the sense array and replica in pump_core |
| PH1, PH2 | 0/VBUF | pump phases (only PH2 is used) |
| SNS | 0/VBUF | turns the OTA and the gate bias on and enables the steering |
| RST | 0/VBUF | holds VINT at VSS |
| TST | 0/VBUF | steers the copy to IPAD |
| VINT | 0 to 1.2 V | integrator node, to the comparator |
| IPAD | 0.5 to 1.2 V | copy into the tester |
| VBN | | bias, 10 nA per unit nfet w = 1 l = 4 |
| VBP | | bias, 10 nA per unit pfet w = 1 l = 4 |

## Sizing

The unit figures come from an ID-VSG sweep of one pfet_01v8_lvt w = 2 l = 2 in plain ngspice at VSD
0.1 V (the kit's gm/ID table uses w = 5, and the kit bins lvt devices by width). The unit reaches
0.25 nA at VSG 0.16 V (tt), 0.31 V (ss_cold) and below 0 V (ff_hot, 0.5 nA at VSG = 0), with a
slope of about 36 mV per e-fold (n = 1.4) at tt.

| Device | Size (um) | Reason |
|---|---|---|
| xgate_ref | pfet_lvt 2/2, m = 40 | array unit at 10 nA / 40 = 0.25 nA, so the array drops about 0.1 V at 2.4 nA a unit (lowest trial) |
| xgate_shift | pfet 1/1 | matches one follower unit at 10 nA, so SGATE sits at the reference gate |
| xgate_sink | nfet 1/4 | one bias unit, 10 nA |
| xgate_follow | pfet 1/1, m = 3 | three follower units at 30 nA, about 1 V of VSD at ss_cold 1.6 V |
| xgate_load | pfet 1/4, m = 3 | three bias units, 30 nA, restores SGATE within a phase |
| xgate_park | pfet 1/0.5 | charges the 404 gates to VBUF within a cycle after SNS falls, pA while off |
| xtail | nfet 6/4 | six bias units, 60 nA while SNS is high |
| xin_ref, xin_rep | nfet 2/1 | weak inversion near 15 nA/um, small gate on REP |
| xload, xload_out | pfet_lvt 1/1 | leave the pair 0.3 V of drain voltage at ss_cold |
| xhold | MIM 16 x 16 | 0.5 pF, loop crossover near 200 kHz |
| xcascode | pfet_lvt 10/2 | fits the OTA's output range at ss_cold and leaks under 4 nA at ff_hot |
| xcint | MIM 38.7 x 38.7 | 3.0 pF, sense window below |
| switches and gates | 0.42 to 1 / 0.15 | minimum |
