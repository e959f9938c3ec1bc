# bias

## Design

The reference is a beta multiplier in weak inversion. A unit diode (`xmn_diode`, nfet_01v8 w=1 l=4) and an 8-wide copy with 10 MOhm of res_high_po_0p35 in its source share VBN, and an lvt PMOS mirror closes the loop. The branch current is n Vt ln(8) / R, about 10 nA, and it rises with temperature as Vt / R does. The NMOS diode is exactly the unit device of the interface, so VBN sinks 10 nA in any unit nfet w=1 l=4. A third branch (`xmn_out` into `xmp_out`) forces the same current through a unit pfet_01v8 w=1 l=4 diode, which gives VBP.

The mirror uses lvt devices because a standard pfet w=1 l=4 needs 0.89 V (tt) to 0.96 V (ss_cold) of VSG at 10 nA, which leaves no room in a 1.0 V supply. The VBP branch still uses the standard unit device, so VBP works wherever a unit pfet in another block can.

| Port | Direction | Level | Description |
|---|---|---|---|
| VBN | out | about 0.47 V | Gate bias for unit nfet_01v8 w=1 l=4 sinks, 10 nA each |
| VBP | out | VBUF − 0.9 V | Gate bias for unit pfet_01v8 w=1 l=4 sources, 10 nA each |
| VBUF | supply | 1.0 to 1.8 V | |
| VSS | ground | | |

## Start-up

An off lvt PMOS (`xmp_leak`) leaks into node KICK, which drives `xmn_kick` on the mirror gate. While the core is dead, VBN is near 0 V and nothing discharges KICK, so the kick device pulls the mirror on. Once VBN rises, the unit sink `xmn_sense` holds KICK at ground and the start-up path draws only leakage.

The path is needed. With it removed, a 1 ms ramp to 1.6 V left the core at 0.57 nA (6% of its started value) 2 ms after the ramp at ss_cold, while tt started by itself.

Asleep, SLP pulls VBN to ground and GATEP to VBUF, and a standard PMOS on SLPB (`xmp_kick_charge`, w=0.42 l=1) holds KICK at VBUF, while the kick's foot switch on SLPB keeps the kick off GATEP. On a wake the kick pulls GATEP down at once. Left to the leak device alone, KICK rose so slowly at ss_cold that after a 12-cycle sleep the reference, and with it VLOG, took about 1 ms to return, twice the 32-cycle ready delay, and the logic left reset with VLOG at 1.24 V (the release note). The same PMOS, with its gate still low while the cell rises through its threshold, also charges KICK on a fast cell ramp, so on a 20 us ramp at ss_cold VLOG was in its window and the logic released 0.135 ms after the ramp began (release note).

## Verification

The testbench `benches/bias_start.sp` ramps the storage cell from 0 V to `{vdd}` over 1 ms through 10 Ohm and loads two copies of the cell with a unit nfet and a unit pfet each. One copy is left alone. The other gets a 50 nA, 20 us kick into VBN at 1.2 ms, which places it in the started state whatever its own start-up did. `on_pct` is the lower of the two unit-device currents of the first copy, averaged from 2.5 to 3 ms, as a share of the same current in the kicked copy. A copy stuck in the zero-current state reads near 0%.

| Corner | on_pct | Started sink current | Source |
|---|---|---|---|
| tt, 1.8 V | 100 | 10.7 nA | `signoff sim`, schematic |
| ss_cold, 1.6 V | 100 | 8.9 nA | `signoff sim`, schematic |
| ff_hot, 1.8 V | 100 | 13.1 nA | `signoff sim`, schematic |

The unit pfet on VBP sources 6% less than the unit nfet sinks (10.0 against 10.7 nA at tt), because the two diodes see different drain voltages. The cell draws 27.5 nA at tt and 1.8 V (three branches), against a budget of 40 nA. From a 1.0 V supply it starts and gives 8.6 nA (tt) and 7.3 nA (ss_cold), from private runs of the same testbench.
