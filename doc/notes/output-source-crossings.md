# Output source at 1.08 V and 100 C, code 63

At code 63 OUT sits at 0.89 V, so with VDD at 1.08 V the output source has 0.19 V across it. The crossing benches (`signoff sim benches/crossings/divtap_crossings.toml`, extracted core) miss two project rows there, and the three attempts below did not recover them. The circuit is left as it was.

| Figure | Crossing | Present circuit |
|---|---|---|
| gain_ol_db, code 63 (stability) | ff_1p08V_100C | 53.8 |
| psrr_band_min_db, code 63 near 2.2 MHz (psrr) | ff_1p08V_100C | 14.5 |
| psrr_band_min_db, code 63 near 2.0 MHz (psrr) | ss_1p08V_100C_rbcs | 13.9 |

## Cause

The operating point of the stability run at ff_1p08V_100C, code 63, gives each 5u/2u finger of the output source 2.4 uA at 0.15 V of overdrive, with a saturation voltage of 0.195 V against 0.190 V across it. Its output conductance is 1.39 uS a finger, against 0.13 uS at code 32, so the 22 fingers load OUT with about 31 uS. The second stage's gm is about 440 uS, and the divider adds 10 uS and the second stage 7 uS, which leaves the second stage near 19 dB.

## Attempts

**1. Every device on PB twice as wide (drawn).** The diode became 20u/2u, the tail 20u/2u, the cascode bias source 10u/2u, the hold and detector sources 2u/2u and 24u/2u, and the output source 220u/2u in 22 fingers. That halves the current density of the whole bias line and keeps every mirror ratio. The layout was redrawn and the crossings run on the extracted core. DRC and LVS were not run, since the crossings were still missed.

| Figure | ff_1p08V_100C | ss_1p08V_100C_rbcs |
|---|---|---|
| gain_ol_db, code 0 / code 63 | 60.3 / 57.0 | not run |
| phase margin (deg) | 63.1 | not run |
| psrr_band_min_db | 17.0 | 16.7 |
| psrr_20m_db, code 32 | 22.3 (26.1 before) | 22.3 (26.0 before) |
| pb_residual_db | -31.9 | -31.7 |

The saturation voltage fell to 0.168 V and the output conductance to 0.76 uS a finger.

**2. Four and eight times as wide (diagnostic copies of the extracted decks of attempt 1, device widths scaled, junctions and wiring not).** The gain at code 63, ff_1p08V_100C, rose only to 58.5 dB at four times and 58.8 dB at eight times. The output source is then in weak inversion, where its roll-off below about 4 Ut (0.13 V at 100 C) sets the conductance whatever the width. At four times, psrr_band_min_db stayed at 17.1 dB (ff_1p08V_100C), while psrr_100k_db at code 32 fell to 43.0 dB and the 20 MHz figure at code 63 to 18.1 dB, because the wider source's larger gm injects more of PB's residual.

**3. Four times as wide, with the divider at twice its resistance (diagnostic, rppd units 190 um long).** The gain reached 62.8 dB at code 63, but the phase margin fell to 56.1 deg (limit 55), since the feedback node's pole moves toward the crossover. psrr_band_min_db stayed at 17.1 dB (ff_1p08V_100C) and 17.0 dB (ss_1p08V_100C_rbcs). A second stage of 110u/8u on attempt 1 instead gave 52.2 dB at code 63, lower than 4u, and was dropped.

## What sets the band

With PB tied to VDD by an ideal 1 uF in a diagnostic copy of the psrr deck of attempt 1 at ff_1p08V_100C, the band at code 63 rose from 17.0 to 21.7 dB, and its worst point moved from 2.3 MHz to 20 MHz. The dip near 2 MHz therefore comes from the output source's gm times PB's residual against VDD, not from its output conductance. More headroom alone cannot recover it. A fix must lower PB's residual near 2 MHz at code 63, and a fix of the gain must do it without adding width to the output source. Both rows stay listed as missed at these crossings. The best drawn figures are those of attempt 1 (57.0 dB, and 17.0 and 16.7 dB), which was not kept, since it missed the rows as well and cost about 4 dB of PSRR at 20 MHz, code 32.
