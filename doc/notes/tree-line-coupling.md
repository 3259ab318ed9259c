# Tree layout: B and BN coupled to each other

The decode's inverters were sized for 25 fF of wiring on each B and BN line of bits 0 to 4 and 5 fF on bit 5. Magic's extraction of the first drawn tree (`signoff extract signoff/divtap_tree.toml`, then `build/extracted/divtap_tree.spice`) gave each line 21 to 47 fF, and on bits 0 to 4 half to three quarters of it was the capacitance between a bit's own B and BN lines. They ran side by side on Metal3 at 0.7 um pitch across the whole tree and swing in opposite directions, so each driver saw that part about twice. SEL ran between BN5 and B5 with about 10 fF to each.

With the decode's bench loaded by the extracted tree (`signoff sim signoff/divtap_decode.toml decode_skew --corner CORNER`, with `divtap_tree` listed as a second cell and the bench's wire-load capacitors removed), the skew row read 830 ps at ss, 462 ps at tt and 311 ps at ff, bit 5 falling worst, against 50 ps.

**Fix.** A VSS line on Metal3 now lies between the BN and B lines of every level, taken down to the tie ring at the left, so that the pair's mutual capacitance goes to VSS. The lines of each bit end 0.5 um past the level's last gate strap instead of at the right side of the ring. SEL leaves the root on its own track below B5, under a second VSS line that runs the whole width of the block, so that its Metal2 crosses BN5 and B5 once each. Without that line past the end of B5, SEL coupled to B4 alone (0.27 fF), since nothing stood between them. The gate straps still run down to the lower line of their level. The block grew from 195 x 32.1 um to 195 x 37.0 um.

The same extraction before and after:

| Line | Total before | To its partner before | Total after | To its partner after |
|---|---|---|---|---|
| B0, BN0 | 46.8, 47.1 fF | 24.4 fF | 49.2, 49.4 fF | 4.4 fF |
| B1, BN1 | 37.1, 36.4 fF | 22.0 fF | 37.8, 37.0 fF | 1.7 fF |
| B2, BN2 | 32.5, 31.8 fF | 21.2 fF | 31.7, 30.9 fF | 0.9 fF |
| B3, BN3 | 29.8, 29.2 fF | 20.7 fF | 27.1, 26.3 fF | 0.5 fF |
| B4, BN4 | 28.5, 27.9 fF | 20.5 fF | 22.1, 21.5 fF | 0.2 fF |
| B5, BN5 | 22.8, 21.0 fF | 3.5 fF | 22.3, 14.2 fF | 0.1 fF |

The partner coupling that remains comes from each gate strap crossing the other line of its pair. SEL now has 15.2 fF in all, 14.8 fF of it to VSS, and 0.15 fF to each of B5 and BN5 (before: 22.1 fF, with 10.4 and 10.5 fF). B5 has a VSS line on both sides and BN5 on one, which the decode's sizes take up. BN1 to BN5 each keep 0.9 to 2.1 fF to the B line of the level above, which switches against them in the bench.

The coupling of the tree's nodes to their own B and BN keeps the differences recorded in the note "Tree layout: unequal coupling of B and BN to the nodes":

| Node | To B | To BN | Worst difference in the level |
|---|---|---|---|
| level1_10 | 0.149 fF | 0.142 fF | 0.007 fF |
| level2_10 | 0.155 fF | 0.141 fF | 0.013 fF |
| level3_0 | 0.176 fF | 0.153 fF | 0.023 fF |
| level4_0 | 0.199 fF | 0.153 fF | 0.046 fF |
| level5_0 | 0.244 fF | 0.153 fF | 0.091 fF |

With the new tree and the old decode the skew row read 203 ps at ss (bit 5 falling), 142 ps at tt and 109 ps at ff (bit 0 falling). The decode's line drivers were then resized for these loads (note "Decode skew bench: the tree's wiring on B and BN"), and the row reads 21.0 ps at ss, 19.2 ps at tt and 21.3 ps at ff. `signoff run signoff/divtap_tree.toml -j 2` and `signoff run signoff/divtap_decode.toml -j 2` both end with SIGNOFF PASS, and the tree's path resistance is unchanged (53.9 kohm at ss).
