# Wake of the two gate lines

With the output source on PO, PB carries only the tail and the cascode bias, and PA's current comes from POD through an NMOS mirror. The first cut missed the 300 ns line settle row at ff, 1.32 V, 100 C and at ss, 1.08 V, 0 C (`signoff sim signoff/divtap.toml wake --schematic`).

| Step | PB settle ss 0 C | PB settle ff 100 C | PO settle ss 0 C | PO settle ff 100 C |
|---|---|---|---|---|
| mirror PMOS on PO, PB cap 30 um | 406 ns | 1109 ns | 253 ns | 109 ns |
| mirror PMOS on POD, PB cap 36 um | 333 ns | 627 ns | 253 ns | 107 ns |
| detectors at 3 um, PMOS bypass dummies | 110 ns | 151 ns | 101 ns | 31 ns |
| NMOS bypass dummies, two-resistor PB filter, PB detector 4 um (kept) | 156 ns | 225 ns | 101 ns | 131 ns |

## Causes

With the mirror PMOS on the filtered line PO, PA's current followed PO's last 25 mV of settling, amplified by the mirror's gm. With PB's cap reduced to 1.35 pF, the bypass's charge at its opening kicked PB by 27 mV, which the filter then took microseconds to drain. The arrival detectors at 1.2 units tripped 50 mV early at ss, 0 C and left a slow diode tail. A PMOS dummy on the bypass's opposite phase cancelled the kick but left its channel from the line to a node at VSS, which raised PO's residual and cost 0.6 dB of band at ss, 1.08 V, 0 C.

## Fix

The mirror PMOS sits on POD, each bypass has an NMOS dummy on HOLD_B that turns off as the bypass opens, the detectors are smaller, and PB's filter is two rhigh units, which halves the offset that the pull-up's leakage puts across it at ff, 100 C. At ss, 1.08 V, 100 C with worst-case passives PB still takes 396 ns, since its last 40 mV follows POD's tail; that crossing row stays pending.

## Drawn

Extracted (`signoff sim signoff/divtap.toml wake`), the detectors' nodes carry their drawn wiring as well, and the same sizes let both sinks pull their lines 40 to 50 mV past their final values at ss and ff; PB then took 566 to 677 ns and PO 430 to 461 ns. Copies of the extracted wake decks with the detectors' widths edited gave PO's detector at 12 um and PB's at 4 um, and the pull-ups on the filtered side of each line, whose leakage offset PB from PA by 5 mV at ff, 100 C, were removed, since the closed bypasses hold the lines at their diodes in power-down. In the CI run of the revision PB settles in 160, 293 and 191 ns and PO in 125, 224 and 82 ns at tt, ss and ff.
