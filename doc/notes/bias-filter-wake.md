# PB filter: wake kick and residual floor

The rebuilt bias feeds PB from the gate of the pin diode PA through about a megohm of rhigh, with a cap_cmim from PB to VDD and a PMOS bypass across the resistor. Its first cut missed two rows, and its bypass was undersized.

## PB kicked after the clamp release

With the bypass opened at the clamp release and 1 pF on PB, the wake bench at ss_1p08V_0C (schematic) printed `pb_settle_ns = 625.4` against the 300 ns row. PB was within 1 mV of PA 50 ns after EN, but as OUT rose from 0 to 0.89 V after the release, PB climbed 14 mV above PA and was still 11 mV high at 2.59 us, where the bench takes PB's final value. The last crossing of the 10 mV band therefore fell at the release.

**Cause.** OUT's rise pushes about 40 fC into PB through the output source, whose drain nears triode at code 63. With the bypass open, that charge drains only through the filter, whose time constant is several microseconds at ss. A larger PB capacitor alone (4 pF) cut the kick to about 6 mV but slowed the wake to 452 ns.

**Fix.** The bypass now stays closed after the clamp release until a hold runs out. A 1u/2u PMOS on PB (a tenth of a bias unit) charges 0.6 pF of cmim, which an NMOS driven by the clamp holds at VSS. Two inverters then open the bypass, about 0.55 us after the release at ss. PA absorbs OUT's kick while the bypass is still closed. The wake bench at ss_1p08V_0C now prints 291 ns, with PB within 0.2 mV of PA before the bypass opens. Opening the bypass itself still lifts PB by about 2 mV. The plan's other choice, opening the bypass at READY, needs READY in the core, which it does not have.

## Residual floor above the filter pole

With 1 pF on PB, the psrr bench at ff_1p32V_100C (schematic) printed `pb_residual_db = -27.6` against the -30 dB row, worst near 100 kHz.

**Cause.** Above the filter pole PB is held to VDD only by the ratio of its capacitance to VSS and to VDD. About 0.1 pF goes to VSS (the output source's gate-drain overlap, the wire, and the rhigh's own capacitance to the substrate), and about 2 pF of gates plus the 1 pF cmim go to VDD. That gives a floor near -29 dB, which the filter cannot lower.

**Fix.** PB's cmim is 2.5 pF. The psrr bench at ff_1p32V_100C now prints -31.3 dB as the worst residual over the band. A larger capacitor lowers the floor further but slows the wake, whose settling is set by PB's capacitance against PA's gm at ss. The two rows leave little margin between them (291 ns of 300, and 1.3 dB).

## Bypass too weak at ss

A first bypass of 8u/0.5u gave an on-resistance of 0.37 times PA's 1/gm at ss, 0 C, 1.08 V (bias_ss block deck), against a third. At 12u/0.5u it gives 0.25. Its n-well is tied to PA, so it has no back bias and its well capacitance lands on the pin side.
