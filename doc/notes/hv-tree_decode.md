# hv decode: B late by one inverter

The first hv decode took B and BN from one node S (the shifter's OUTB inverted), BN through one inverter and B through two, with a minimum first B inverter (0.3 um NMOS, 0.6 um PMOS) and equal line drivers (1 um NMOS, 2 um PMOS) on every bit. On the tree's schematic with its estimated wiring, B crossed half of VDDQH 120 to 150 ps after BN at tt and 150 to 190 ps at ss, bit 5 worst (`signoff sim benches/hv/blocks/tree_decode.toml decode_skew`), against 50 ps.

**Cause.** The minimum first B inverter drove the 3 um of gate of the B driver, so B's extra stage cost more than the BN driver's whole delay. Bit 5, whose lines carry one gate and the least wiring, had the shortest BN delay and so the largest skew.

**Fix.** The first B inverter now has the line driver's size (1 um NMOS, 2 um PMOS), the B driver's PMOS is 2.5 um and the BN driver's PMOS 2.2 times its NMOS, and the BN NMOS narrows with the line load (1 um on bits 0 to 2, 0.9, 0.85 and 0.55 um on bits 3, 4 and 5). The bench then gives 16.5 ps at tt, 25.4 ps at ss and 21.2 ps at ff.

This S chain was later replaced: each bit now takes its lines from a C-element on both shifter outputs, so that they change on the shifter's late rising edge, which the glitch at the major carry required (note 'hv decode: MSB ahead of the lower bits').
