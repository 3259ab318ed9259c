# Decode skew bench: the tree's wiring on B and BN

The decode skew bench first loaded B and BN with the tree's schematic alone, that is with the gates of the pass transistors and no wiring. The decode's schematic, without its wire-load estimates, then gave 99 ps at tt (bit 3, falling edge, B late), against 33 ps with them (`signoff sim signoff/divtap_decode.toml decode_skew --corner tt_1p20V_25C --schematic`).

**Cause.** The inverters were sized with 25 fF of wiring on each line of bits 0 to 4 and 5 fF on bit 5 (about 250 um and 50 um of Metal2 across the tree). The BN inverter drives its line alone while the B path adds a second stage, so the balance holds only with that load. Once the decode is drawn the estimates leave its schematic, because the tree's extracted layout carries the lines in the whole macro, but the tree's schematic in the bench has no wiring.

**First fix.** The bench put the same estimates (25 fF on lines 0 to 4, 5 fF on line 5) on each B and BN line, beside the tree's schematic. The schematic then gave 33, 36 and 32 ps at tt, ss and ff.

**The drawn tree.** Magic's extraction of the drawn tree gave 21 to 47 fF on each line, on bits 0 to 4 more than half of it between a bit's own B and BN, and with it as the load the row read 830 ps at ss, 462 ps at tt and 311 ps at ff (note "Tree layout: B and BN coupled to each other"). The tree now has a VSS line between the two lines of each bit, and its lines carry 49 fF (bit 0) down to 22 fF (bit 4), B5 22 fF and BN5 14 fF, most of it to VSS.

**Fix.** `signoff/divtap_decode.toml` lists `divtap_tree` as a second cell, so that the bench's tree is the extracted layout with its wiring, and the estimates have left `benches/decode_skew.sp`. The line drivers were resized on that bench, the PMOS of both drivers widened so that the rising edges of B and BN keep up with the falling ones:

| Bit | Second B inverter (N, P) | BN inverter (N, P) | First B inverter (N, P) |
|---|---|---|---|
| 0 | 0.8, 1.04 um (was 0.8, 0.8) | 0.6, 0.94 um (was 0.6, 0.75) | 0.3, 0.75 um |
| 1 | 0.5, 0.56 um (was 0.5, 0.5) | 0.32, 0.61 um (was 0.32, 0.53) | 0.15, 0.4 um |
| 2 | 0.5, 0.58 um (was 0.5, 0.5) | 0.32, 0.59 um (was 0.32, 0.53) | 0.15, 0.4 um |
| 3 | 0.35, 0.54 um (was 0.35, 0.5) | 0.26, 0.44 um (was 0.26, 0.42) | 0.15, 0.4 um |
| 4 | 0.38, 0.54 um (was 0.35, 0.5) | 0.26, 0.41 um (was 0.26, 0.42) | 0.15, 0.4 um |
| 5 | 0.6, 0.9 um (was 0.35, 0.4) | 0.25, 0.45 um (was 0.15, 0.18) | 0.3, 0.75 um (was 0.15, 0.4) |

Bit 5 needed the first B inverter of bit 0. With the minimum first inverter, once its rising edge was matched, its falling edge read 0 ps at ff, 25 ps at tt and 71 ps at ss (BN late), since the first stage's PMOS at L 0.25 um and the BN inverter's at L 0.13 um slow differently with the corner. With bit 0's first inverter that edge read 33 to 38 ps at all three corners, and the second B inverter and the BN inverter were then set to bring both edges near zero. Lengths are unchanged.

`signoff run signoff/divtap_decode.toml -j 2` ends with SIGNOFF PASS with the row at 19.2 ps at tt (bit 4 rising), 21.0 ps at ss (bit 2 falling) and 21.3 ps at ff (bit 3 falling), B late in each. The decode's power-down current at ff rose from 40.9 nA to 45.5 nA against 80 nA (`signoff sim signoff/divtap.toml supply --corner ff_1p32V_100C`, figure pd_decode_na).

The block checking deck for the decode has no extraction, so it keeps capacitors to VSS as a stand-in for the tree's wiring, now the extracted totals of each line. The decode's schematic gives 39.7 ps at tt on it (bit 4, falling edge, BN late), where the extracted decode gives 19.2 ps, because the kit's device models add their own wiring estimate to a schematic device.
