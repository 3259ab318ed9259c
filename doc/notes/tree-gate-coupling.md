# Tree layout: unequal coupling of B and BN to the nodes

B and BN of a level move in opposite directions at a code change, so their charge into a tree node cancels only if both couple to it alike. In the first drawing they did not. Each gate strap stopped at its own Metal3 line, so the strap of the ODD gate (B) ran 0.7 um further beside the node's Metal2 than that of the EVEN gate (BN), and SEL ran under B5 alone. Magic's extraction (`signoff extract signoff/divtap_tree.toml`) gave level1_0 0.125 fF to B0 against 0.090 fF to BN0.

**Fix.** Both gate straps of a pair now run down to the lower line of the level, so that each crosses the other's line once, and SEL runs between BN5 and B5 from left of the root's gate straps to the right edge. The same extraction then gave these couplings, the worst node of each level against its own B and BN:

| Node | To B | To BN | Worst difference in the level |
|---|---|---|---|
| level1_0 | 0.122 fF | 0.116 fF | 0.007 fF |
| level2_0 | 0.129 fF | 0.115 fF | 0.013 fF |
| level3_0 | 0.150 fF | 0.127 fF | 0.024 fF |
| level4_0 | 0.173 fF | 0.127 fF | 0.046 fF |
| level5_0 | 0.218 fF | 0.127 fF | 0.091 fF |
| SEL | 10.44 fF | 10.46 fF | 0.023 fF |

The difference that remains grows with the length of the node's Metal1 jog in the next level, which lies nearer the lower line (B) across the tie strip. Doubling the space from B to the strip cut the level 5 difference only to 0.074 fF, so the block was kept short instead. At 0.09 fF and a 1.2 V swing the rest is about 0.1 fC, against several fC of channel charge from each switching gate.
