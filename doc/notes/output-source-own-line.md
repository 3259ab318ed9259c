# Output source on its own line

The revision moves the output source off PB onto a line of its own, PO, fed by the diode POD from the IBIAS pin, with its own rhigh filter and cap_cmim to VDD. The first cut followed the plan and ran the source at a low inversion coefficient. That lost more PSRR than the headroom gained, so the source now runs at half its old current density. The figures below come from `signoff sim` with `--schematic` (crossings from `benches/crossings/divtap_crossings.toml`, corners from `signoff/divtap.toml`).

| Output source | PSRR 100 kHz code 63, ss 1.08 V 100 C wcs | band min there | gain_ol code 63, ff 1.08 V 100 C | band min, ss 1.08 V 0 C |
|---|---|---|---|---|
| old, 110u/2u on PB (extracted) | 36.2 dB | 15.4 dB | 53.8 dB | above 20 dB |
| 750 squares (500u/1u to 750u/1u), 68 uA | 32.1 to 33.2 dB | 12.7 dB | 59.7 to 61.8 dB | 15.6 dB |
| 330u/2u, 55 uA | 38.3 dB | 18.4 dB | 57.4 dB | 19.3 dB |
| 220u/2u, 55 uA (kept) | 37.8 dB | 18.7 dB | 56.2 dB | 20.5 dB |

## Cause

A source at a low inversion coefficient has twice the gm per ampere of the old one, so the same residual on its gate line injects twice the current into OUT. Its width also raises the gate-drain capacitance to OUT, which is a quiet node, so above the filter pole the line's residual is that capacitance over the line's total. At 750 squares PO's residual sat at -26 to -30 dB over the band, and a 60 pF test cap on PO still left 40 dB at 100 kHz, code 63, because the source's drain conductance at l 0.5u and l 1u then dominated. A second path came from feeding POD through a PMOS on the unfiltered diode, whose drain conductance sees VDD's ripple; the pin now feeds POD directly and PA gets its current through an NMOS mirror instead.

## Fix

The output source is 220u/2u in 44 fingers at 55 uA, on PO with four 100 um rhigh units and 4 pF, giving a PO residual of -35 to -38 dB over the band. It keeps the spec rows at every corner and gains 1.6 dB at 100 kHz, 3.3 dB of band and 2.4 dB of gain at the crossings. The crossing rows stay pending with these attempts.

## Mirror

The plan reshaped the NMOS mirror at the same gate area (18u/4.5u at 7.5 uA a side) to raise its pole. The mirror's gate is its cascode's drain, so its Vgs must hold both devices of the stack. At ff, 100 C every 81 um2 shape above 2.5 uA leaves 16 to 70 mV for the cascode, and with 18u/4.5u or 12u/6.75u the open-loop gain fell to 52 to 58 dB at code 32. The mirror stays 9u/9u at 2.5 uA, and the phase margin comes from the loop's passives instead (next section).

## Loop on the extracted core

On the schematic, a 0.38 pF feed-forward cap across the divider's upper half with Rz at 25 um gave a worst-code phase margin of 71 degrees at ff, 1.08 V, 100 C and a 1 LSB overshoot under 0.01% at tt. Extracted (`signoff run signoff/divtap.toml`), the same loop overshot by 2.2% at ff, 1.32 V, 100 C and 0.59% at tt, with 69.3 degrees at ff. Copies of the extracted glitch, settling and psrr decks with Rz, the feed-forward cap and Cc edited gave the trade:

| Rz, feed-forward cap, Cc (um) | Overshoot at ff | Settling at ss, 0 C | Worst band PSRR at ss, 0 C |
|---|---|---|---|
| 25, 16, 44 | 2.24% | 0.70 us | 20.2 dB |
| 35, 16, 44 | 1.13% | 0.74 us | 18.9 dB |
| 35, 24, 44 | 0.10% | 0.83 us | 18.8 dB |
| 25, 16, 52 | 0.0003% | 1.11 us | 20.1 dB |
| 20, 26, 44 | 0.41% | 0.81 us | 20.9 dB |
| 20, 28, 44 (kept) | 0.087% | 0.85 us | 20.9 dB |

A longer Rz lets VDD ripple through Cc into X above 10 MHz, a larger Cc is slew-limited by the 5 uA tail, and the feed-forward cap slows the large step's last approach. The kept values meet the 0.4% overshoot row and the 20 dB band row, and miss the plan's 0.8 us settling target (0.853 us at ss in the CI run), which stands in the pending list. In the CI run of the revision the worst-code phase margin is 73.2 degrees at ff and the overshoot 0.085%.
