# Open-loop gain short of 60 dB at ff

With the loop gain taken by Tian's method, the stability bench gave an open-loop gain of 54.0 dB at code 0 and 55.9 dB at code 63 at ff, 1.32 V, 100 C (`signoff sim`, stability bench, schematic). The absolute-error budget holds 60 dB at every corner. The offset bench's nominal run gave -0.27 mV at ff, and the operating point of the stability run gave +0.10 mV at code 0 and -0.63 mV at code 63, so the ff transfer relied on that offset to cut its gain error.

**Cause.** At 100 C the whole NMOS stack had to fit under X, which sat only 0.22 to 0.26 V above ground. The mirror's bottom devices (8u/8u) ran at 0.12 V with 8.5 uS of output conductance, and the cascodes at 0.10 to 0.13 V, so the mirror gave 0.8 to 1.8 Mohm and the first stage about 31 dB. At code 0 the input pair had only 0.17 V across it and added 0.69 uS. The second stage gave 23 to 24 dB, held down by its own output conductance at OUT = 0.3 V and by the divider. Because X fell 40 mV from code 0 to code 63 as the divider took more of the 40 uA, and the first stage had so little gain, the offset moved by 0.7 mV across the codes.

**Fix.** The pair became 32u/4u (w/l 8), which lifts the tail at ff, code 0, from 0.42 to 0.46 V. The cascodes became 32u/2u, so that both devices of the stack run near 4 Ut at ff with the mirror drains at 0.17 V. The second stage became 80u/4u on an 80 uA source (32 bias units), and the divider 99 kohm. The second stage's width was chosen so that X sits within 2 mV of D1 at code 32 at every corner. The same runs, repeated on the new circuit, give the figures below (schematic, `signoff sim` of each bench at the three corners).

| Figure | tt | ss | ff |
|---|---|---|---|
| Open-loop gain, code 0 / code 63 (dB) | 71.9 / 78.6 | 73.2 / 76.7 | 61.5 / 62.9 |
| Phase margin, worst code (deg) | 68.3 | 67.6 | 66.1 |
| Nominal offset at code 32 (mV) | -0.004 | 0.003 | 0.038 |
| Absolute error (LSB) | 0.092 | 0.090 | 0.163 |
| Active current (uA) | 97.3 | 94.4 | 99.4 |

Two other mirrors were tried first and dropped. Bottom devices of 16u/4u in weak inversion raised the gain by 2 to 3 dB, but D1 fell to 0.16 V at ff, the diode-side cascode went into triode and the nominal offset reached 2 mV. A self-biased cascode (cascode gates on D1) gave 61 to 62 dB at ff, but its diode-side cascode ran at 0.06 V and the nominal offset was 1.5 mV.

The larger output source doubles the current that PB's residual against VDD injects at OUT. With the present bias, the PSRR at 1 MHz falls from 22.6 to 14.2 dB and at 20 MHz from 21.3 to 18.1 dB at ff (psrr bench, code 32). With PB tied ideally to VDD in a diagnostic copy of the same deck, the ff figures are 26.4 dB at 1 MHz and 30.7 dB at 20 MHz, so the PB path sets them.
