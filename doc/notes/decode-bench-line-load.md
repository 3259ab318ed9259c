# Decode skew bench: the tree's wiring on B and BN

The decode skew bench first loaded B and BN with the tree's schematic alone, that is with the gates of the pass transistors and no wiring. The decode's schematic, without its wire-load estimates, then gave 99 ps at tt (bit 3, falling edge, B late), against 33 ps with them (`signoff sim signoff/divtap_decode.toml decode_skew --corner tt_1p20V_25C --schematic`).

**Cause.** The inverters were sized with 25 fF of wiring on each line of bits 0 to 4 and 5 fF on bit 5 (about 250 um and 50 um of Metal2 across the tree). The BN inverter drives its line alone while the B path adds a second stage, so the balance holds only with that load. Once the decode is drawn the estimates leave its schematic, because the tree's extracted layout carries the lines in the whole macro, but the tree's schematic in the bench has no wiring.

**Fix.** The bench puts the same estimates (25 fF on lines 0 to 4, 5 fF on line 5) on each B and BN line, beside the tree's schematic. The schematic then gives 33, 36 and 32 ps at tt, ss and ff. The block checking deck for the decode carries the same capacitors.
