# Figures once the string, tree and decode were extracted

Until this release only the core was drawn, and `signoff/divtap.toml` simulated the string, tree and decode as schematics with estimated wire loads (15 fF on SEL at the top, 3 fF on each tap, 1 to 30 fF on the tree's nodes, 25 fF on B and BN of bits 0 to 4 and 5 fF on bit 5). Now every row simulates Magic's extraction of all four leaves. The table compares the last run before the leaves were drawn (`signoff run signoff/divtap.toml`, 2026-12-25, extracted core) with the CI run of this release (`.ci/run` on a clean clone, 2026-12-25, four extracted leaves). Each figure is the worst of the three corners.

| Figure | Schematic leaves | Extracted leaves | Corner |
|---|---|---|---|
| Absolute error, worst of 64 codes | 0.189 LSB | 0.189 LSB | ff |
| Whole chain, worst error at its check points | 0.222 LSB | 0.221 LSB | ff |
| PSRR at 100 kHz, code 32 | 46.8 dB | 47.0 dB | ff |
| Worst PSRR from 100 kHz to 20 MHz | 20.6 dB | 20.6 dB | ss |
| Phase margin at codes 0 and 63 | 63.7 deg | 63.6 deg | ff |
| Code 0 to 63 settling | 0.712 us | 0.711 us | ss |
| Glitch area, codes 31 to 32 and back | 24.7 LSB ns | 27.6 LSB ns | ff |
| VDDQ droop at the 31 to 32 change | 44.8 mV | 56.0 mV | ff |
| Power-down current | 107.7 nA | 112.3 nA | ff |
| Decode power-down current | 40.9 nA | 45.5 nA | ff |
| Offset, mean and 3 sigma of 30 samples | 1.96 mV | 1.61 mV | ss |

Only the decode's figures moved for a reason of the layout. The drawn tree put far more capacitance on B and BN than the estimates (21 to 47 fF a line, most of it between a bit's own B and BN lines, which switch against each other), and the decode's skew row read 311 to 830 ps once the tree's extraction loaded it (note: Tree layout: B and BN coupled to each other). The tree now has a VSS line between the two lines of each bit and under SEL, and the decode's line drivers are wider. The wider drivers switch more charge from VDDQ at the major carry, which deepens the droop from 44.8 to 56.0 mV at ff and moves glitch area onto the falling edge (24.7 to 27.6 LSB ns). They also leak 4.6 nA more in power-down.

The offset figure is a 30-sample estimate. The nominal offset did not move (0.11 mV at ff in both runs), and the 300-sample records give 1.83 to 1.87 mV, so the change from 1.96 to 1.61 mV is read as a different draw of the samples once the netlist's devices changed, not as a change of the circuit. It was not examined further.

The top's own wires (from the tree's root to the core, and the channel above the core) are in no leaf, so the rows of `signoff/divtap.toml` do not see them. The whole macro extracted from the top's GDS (`signoff/divtap_top.toml`, same CI run) gives SEL 112 fF against 92 fF in the core and tree alone, PU 16 fF more, and B0 and BN0 17 to 19 fF more on the channel between the decode and the tree, and the same absolute error, 0.189 LSB at ff.
