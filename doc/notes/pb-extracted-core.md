# PB on the extracted core: wake, residual and PSRR band

The bias feeds PB from the pin diode PA through about a megohm of rhigh, with a cap_cmim from PB to VDD and a PMOS bypass that is closed during the clamp phase. Once the core was simulated extracted, with the output source at 32 units (80 uA), three project rows were missed. Every figure below comes from `signoff sim signoff/divtap.toml BENCH --corner C` on the extracted core, or from a diagnostic copy of that run's deck where this says so.

| Figure | tt | ss | ff |
|---|---|---|---|
| pb_settle_ns (wake) | 291 | 416 | 202 |
| pb_residual_db (psrr) | -30.6 | -29.3 | -29.8 |
| psrr_band_min_db (psrr) | 21.2 | 17.2 at 20 MHz, code 63 | 19.7 near 2.5 MHz |

## Causes

**PSRR at 20 MHz, code 63, ss.** With PB tied to VDD by an ideal 1 uF in a diagnostic copy of the psrr deck, the figure rose only from 17.2 to 22.0 dB, and with PB held as well and an ideal 60 uA current source in place of a 24-unit output source it reached 39.7 dB. The output source has only 0.19 V across it at code 63 and 1.08 V, so it runs at the edge of saturation. Its output conductance there was 0.83 uS a finger against 0.16 uS at code 32, and that current adds in phase to its gm times PB's residual. A 5 pF bootstrap capacitor alone gave 18.6 dB. Longer output-source fingers did worse, because their lower threshold moves the mirror ratio.

**PB residual.** Above the filter pole PB divides VDD between its capacitance to VDD (about 5.7 pF at ss) and about 0.15 pF to nodes that do not follow VDD. Of that, the extraction showed 31 fF of PB wiring to VSS and 9.5 fF to OUT, mostly a long PB track across the output source and a PB trunk past the filter's 100 um resistors. The rhigh bodies added their capacitance to the substrate, and the rest is the output source's gate-drain capacitance.

**Wake.** A larger capacitor lowers the residual but adds charge that only the pin's 5 uA removes. Kicking PA with a capacitor whose bottom plate falls from VDD to VSS did not help (724 ns at ss with a 2.5 pF kick on a 6.3 pF bootstrap capacitor), because the needed drop is 50% of VDD at ss but 30% at ff, so any kick that suits ss undershoots ff. An undershoot does not recover fast at ff. PA runs in moderate inversion there, so with 6.3 pF on PB the last 50 mV took about 200 ns. PB also settles 5 to 6 mV above PA once the bypass opens at ff, because the gate current of the PMOS devices on PB flows through the filter. Below PA, PB therefore has only about 4 mV of the 10 mV band at ff.

## Fix

- The output source is 22 units (55 uA) and the second stage 55u/4u, which keeps its current density and the nominal offset.
- PB's capacitor is 4 pF. The filter's rhigh resistors sit in an n-well on VDD, so their body capacitance goes to VDD.
- The filter row moved below the current sources, its capacitor comes first, and every PB device sits left of the output source, so PB's track ends at that source's gate contact. PB's wiring is now about 15 fF to VSS and 4.7 fF to OUT.
- A sink of 15 to 20 uA (a 1u/7u NMOS gated by the enable, in series with a short switch) pulls PA down from the enable. A detector of 1.2 bias units with its gate on PB charges 14 fF once PB nears its final value, and an inverter then opens the switch until the next power-down. The sink stops with PB within 8 to 17 mV of its final value (above it at ss, below at tt and ff), and the diode settles the rest.

The first cut of the sink had the long device's gate on the detector. In power-down that gate sat at VDD and the supply bench at ff gave 144 nA instead of 108 nA, mostly gate current through the 7 um2 gate. A long inverter NMOS added 9 nA more. The long device now takes the enable on its gate, and the inverter's NMOS is short.

Two earlier layouts stopped the wake and chain transients with "Timestep too small" at the BIAS_EN edge (ss on one, tt on the other). Small changes of unrelated devices, such as 0.1% on the hold capacitor, let both run. The drawn circuit runs all three corners of both benches.

## Results

Every project and locked row of the benches below is met at the three corners (extracted core).

| Figure | tt | ss | ff |
|---|---|---|---|
| pb_settle_ns (wake) | 87 | 112 | 157 |
| pb_residual_db (psrr) | -36.0 | -34.6 | -35.4 |
| psrr_band_min_db (psrr) | 24.7 | 20.6 | 25.4 |
| psrr_100k_db (psrr) | 47.9 | 48.2 | 46.8 |
| gain_ol_db (stability) | 70.5 | 71.9 | 60.4 |
| phase margin, worst code (stability) | 65.8 | 65.5 | 63.7 |
| abs_error_lsb (transfer) | 0.103 | 0.101 | 0.189 |
| settling_us (settling) | 0.47 | 0.71 | 0.66 |
| ready_error_lsb (wake) | 0.060 | 0.052 | 0.061 |
| chain error (chain) | 0.106 | 0.101 | 0.222 |
| active current (supply, uA) | 72.4 | 70.3 | 73.9 |
| power-down current (supply, nA) | 9.6 | 9.7 | 107.7 |

The PSRR band at ss keeps only 0.6 dB of margin, and the open-loop gain at ff only 0.4 dB, since fewer output-source units trade one against the other. With 5 pF on the pin (psrr_pin5p) the band is at least 20.6 dB and the residual at most -30.2 dB.

At the crossings, the wake settles PB within 89 to 277 ns. The band is missed at code 63 near 2 MHz at ff, 1.08 V, 100 C (14.5 dB) and at ss, 1.08 V, 100 C with best-case resistors (13.9 dB), where the output source leaves saturation. The previous circuit gave 11.8 and 11.3 dB there in a diagnostic copy of the same decks.
