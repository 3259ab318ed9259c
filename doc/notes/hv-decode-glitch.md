# hv decode: MSB ahead of the lower bits

The first hv decode took B and BN of each bit from the shifter's OUTB alone. On the 31 to 32 change and back the glitch bench gave 13.0 LSB ns at tt, 15.2 at ss and 12.6 at ff, and with VDDQH held the loop alone still gave 18.7 to 19.6 LSB ns and an overshoot of 4.7% at tt, 5.7% at ss and 7.3% at ff (`signoff sim signoff/divtap_hv.toml glitch`).

**Cause.** The shifter's falling output is pulled down by its NMOS, but its rising output waits for the weak load PMOS. A rising code bit therefore reached its lines 1.1 to 1.5 ns before a falling one (decode_timing bench in `benches/hv/blocks/glitch.toml`, 889 ps for B5 against 2.2 to 2.4 ns for bits 0 to 4 at tt). At the major carry B5 closed onto LEVEL5_1 while it still held tap 63, and SEL rose by 96 mV before bits 0 to 4 moved (glitch_probe bench), and the amplifier's tail node took about 100 ns to settle afterwards.

**Fix.** Each bit now waits for both shifter outputs in a C-element, so its lines change on the shifter's late rising edge in either direction. The lines of all six bits now cross half of VDDQH within 130 to 190 ps of each other at tt, ss and ff, bit 0 last, and the held run's loop term fell to 0.05 LSB ns with no overshoot. SEL now rises 1.8 mV above its level at the change, against 96 mV before (glitch_probe bench at tt).

## VDDQH droop

With the timing fixed, the droop set the rest of the area. A code change draws about 1.6 pC from VDDQH at tt, of which the tree's lines take 1.0 pC (line_charge bench). Most of the line charge is the estimated wiring on each line. The C-element first raised it from 1.8 to 2.1 pC. Dropping its keeper, a weak pull-up on U, smaller C-element devices and line drivers scaled to their loads brought it to 1.6 pC. Ten cmim of 2.5 pF, in place of four, then hold the droop at 64 mV at tt and 51 mV at ss.

| Caps on VDDQH | Droop at tt | Area at tt | Area at ss | Area at ff |
|---|---|---|---|---|
| 4 (first cut, old timing) | 169 mV | 13.0 LSB ns | 15.2 LSB ns | 12.6 LSB ns |
| 8 | 80 mV | 0.33 LSB ns | 0.13 LSB ns | 0.71 LSB ns |
| 10 | 64 mV | 0.18 LSB ns | 0.08 LSB ns | 0.38 LSB ns |

Note that the area falls faster than the droop. The recovery of VDDQH runs with the filter's time constant, 2.5 us with ten caps (pole 63 kHz at tt in the vddh_sel bench), so part of the slow drift lies past the bench's 1.5 us window and goes into the level that the area is measured against. The area between the normal and the held run (droop_shift_lsb_ns) follows the droop. It was 23.5 LSB ns at tt with four caps and is 9.4 LSB ns with ten.
