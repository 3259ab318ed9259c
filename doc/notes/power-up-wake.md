# First wake after a fast power-up

The first wake after VDD came up from 0 V raised READY with OUT at the rail. The power_up bench ramps VDD from 0 V in 100 ns with the code bits, EN and CLK rising with it, holds RST_N low through the ramp, releases it 1 us after VDD is up and reads OUT at code 63 when READY rises. On the circuit before the fix (`signoff sim signoff/divtap.toml power_up`, leaves extracted) OUT was 31.36 LSB high at tt and 18.93 LSB high at ss, against 0.5 LSB. The wake and chain benches had not seen it, because they start from an operating point with VDD at its full value, so VDDQ starts charged.

## Cause

VDDQ, the code-bit inverters' supply, is VDD through 150 kohm of rppd with 15 pF, a time constant of about 2.2 us at tt and 2.7 us at ss. It starts to charge only when VDD arrives, and the sequencer counts its 96 clocks without regard to it. At READY a probe on VDDQ read 0.87 V at tt and 0.71 V at ss (the same bench with a VCVS on the decode's VDDQ node). At code 63 the tree's NMOS pass gates conduct from the 0.445 V tap only with their gates near 0.9 V, so SEL floated, the amplifier pulled it up as it started, and the loop drove OUT to the rail until VDDQ had charged.

## Fix

The decode takes CLAMP. An inverter on VDD drives a 1u/0.13u PMOS from VDD to VDDQ, which conducts while CLAMP is high, in power-down and through the wake's 32-clock clamp phase, and turns off when the clamp releases. With about 2.6 kohm on at ss it charges the 15 pF with a time constant of about 40 ns. Gating it by CLAMP rather than by PU keeps it on for at least 640 ns after the wake begins, so a release of RST_N at the very end of the ramp also works: with RST_N released as VDD reaches 1.08 V at ss, OUT was 0.080 LSB off at READY (`signoff sim signoff/divtap.toml power_up --corner ss_1p08V_0C --at release=100n`, leaves extracted). With RST_N released 1 us after the ramp, the extracted leaves gave 0.087 LSB at tt (`signoff sim signoff/divtap.toml power_up`), and the CI run of 2026-12-26 gives 0.087, 0.080 and 0.141 LSB at tt, ss and ff.

Once the clamp is released the bypass is off with its gate at VDD and almost no voltage across it. At ff it adds under 0.1 uS across the filter's 7 uS (a 2u/0.13u device measured 0.17 uS at ff, 100 C, 10 mV across it), and its channel charge at turn-off, about 1 fC, is under 0.1 mV on 15 pF.

## Power-down current

With the bypass on, the decode's power-down current settles at once, at 51.8 nA at ff (supply bench, leaves extracted, CI run of 2026-12-26). Before, the bench read 46.1 nA 2 to 3 us after power-down, while VDDQ was still settling through its filter. Written out over time, the same bench on the previous circuit (leaves extracted, `signoff sim signoff/divtap.toml supply --corner ff_1p32V_100C` with the decode's supply current saved) gave a decode current of 43.2 nA at 3.2 us, rising to 46.4 nA at 6 us. The clamp inverter's PMOS (0.3u/0.5u) adds 0.3 nA.

## Side effects on other figures

The three new devices come before the core in the netlist, so every fixed-seed mismatch sample now draws different values for the core's devices. The offset's mean plus 3 sigma over the 30 samples at tt moved from 2.12 to 1.57 mV for that reason alone: the same 30 runs with the three devices deleted from the extracted decode gave 2.117 mV again.

The first CI run after the change also showed a 0.066 LSB step at code 27 at tt in the transfer and in the model's agreement with the transistors. The operating point was not converged. At the project's reltol of 1e-4 Newton stopped with OUT 0.6 mV short of the solution, while FB was exact, and reltol 1e-6 gave the smooth value (0.028 LSB against -0.036 LSB). The transfer bench now converges its operating points at reltol 1e-6; at tt the run takes 145 s, and the largest DNL is 0.003 LSB again. Eight of the offset bench's 30 samples at tt, rerun at reltol 1e-6, agree with the CI run to 1 uV.
