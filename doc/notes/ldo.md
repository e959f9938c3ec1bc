# ldo

## Design

The regulator is a PMOS pass device (`xmp_pass`, lvt w=8 l=0.5) driven by a single-stage OTA of low gain, with 111 pF of MIM capacitance on VLOG (four 118 x 118 um cap_mim_m3_1) and a 42 MOhm poly divider with 1 pF of feed-forward across its upper leg. The output pole is dominant. The OTA output, the pass gate, must then stay at least a few times above the crossover, which is why the gain is held low.

The OTA is an NMOS pair at 15 nA a side, with a tail of three unit sinks on VBN. The GATE side is loaded by an lvt diode in parallel with a bleed source that carries 13 of its 15 nA. The bleed is a ratio copy of one unit sink (`xmn_replica` into `xmp_replica`), so the gain, the branch current over the diode current, is set by device ratios at about 7. The OTHER side has a plain diode. The pass device works in weak inversion over the whole load range, so its VSG tracks the GATE diode over the corners.

The upper leg of the divider is 6.35 MOhm against 36 MOhm below, 6% above the 1/6 ratio, so VLOG idles at 1.416 V and falls to about 1.38 V under 240 nA and the logic's droop. The upper leg is split at 1.65 MOhm above FB, and that tap, VSENSE (0.889 of VLOG), goes out to the wake block's supply detector, which then trips at VLOG = 1.35 V; it loads the tap with a gate only. The 15 to 20 mV of droop after each clock edge is the logic charge (2 pC) over C_out.

| Port | Direction | Level | Description |
|---|---|---|---|
| VREF | in | 1.20 V | Reference, gate load only |
| VBN | in | | Bias for three tail units and one replica unit (40 nA) |
| VBP | in | | Not used |
| VLOG | out | 1.40 V | Logic supply |
| VBUF | supply | 1.6 to 1.8 V | |
| VSS | ground | | |

The block draws 72.6 nA at tt and 1.8 V with no load (divider 33 nA, OTA 30 nA, replica 10 nA), against a budget of 80 nA.

## Verification

The testbench `benches/regulation.sp` runs ldo and bias from `{vdd}` behind 10 Ohm. The logic is an inverter on VLOG, driven by CLK (60 kHz, 10 ns edges, 1 kOhm), that charges 1.4 pF standing for the logic's switched capacitance, about 118 nA on average. Two 1.2 ms transients run with DC loads of 0 and 240 nA, and `vout_v` is the extreme of VLOG from 0.6 to 1.2 ms in either run that is farther from 1.40 V.

The OTA's feedback input is inside the block, so the loop is not broken. The loop gain is taken from the closed loop instead. With AC on VREF, the transfer H to the divider tap FB is L/(1+L), because VREF enters the loop only at the pair, so L = H/(1−H). `pm_deg` is the lowest of 180° plus the phase of L at |L| = 1, at DC loads of 0, 120 and 240 nA.

| Corner | vout_v at 1.6 V | vout_v at 1.8 V | pm_deg at 1.6 V | pm_deg at 1.8 V | vout_v, 10 samples |
|---|---|---|---|---|---|
| tt | 1.377 | 1.383 | 73.1 | 67.6 | 1.357 to 1.419 |
| ss_cold | 1.371 | 1.379 | 76.0 | 71.2 | 1.344 to 1.417 |
| ff_hot | 1.421 | 1.423 | 81.4 | 80.2 | 1.365 to 1.427 |

All figures are from `signoff sim` on the schematic. The crossover lies between 10 and 25 kHz under load and falls to about 1 kHz at ff_hot without load.

## Design failures met

- With a bleed source on both sides, a mismatch sample could push the OTHER bleed above its branch current. The OTHER diode then turned off and VLOG moved by 20 to 30 mV. The OTHER side now has a plain diode.
- The first sizing left VLOG 35 mV low under 240 nA and the logic load, and one ss_cold mismatch sample reached 1.319 V. Raising the bleed share (gain 6 to about 7), enlarging the bleed mirror (w=10 l=8) and the input pair (w=8 l=4), and moving the divider ratio up by 6% brought the lowest sample to 1.344 V.
