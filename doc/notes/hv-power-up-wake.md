# First wake of the 3.3 V variant after a fast power-up

The first wake after VDD and VDDH came up from 0 V raised READY at ss with OUT at the VDDH rail. The variant's power_up bench ramps both supplies from 0 V in 100 ns with no initial condition, releases RST_N at 0.5 us, raises EN at 1 us at code 63 with the sequencer in the run, and reads OUT when READY rises. On the circuit before the fix (`signoff sim signoff/divtap_hv.toml power_up --corner C`, string extracted, the rest schematics) OUT was 77.13 LSB off at ss (2.93 V at READY), against 0.5 LSB. At tt and ff it read 0.030 and 0.072 LSB. The wake and chain benches had not seen it, because they start from an operating point with VDDH at its full value, so VDDQH starts charged. This is the fault that divtap's decode had before it took its VDDQ bypass (note First wake after a fast power-up).

## Cause

VDDQH, the supply of the decode's hv shifters and line drivers, is VDDH through four rppd of about 25 kohm with ten cmim of 2.5 pF, a time constant of about 2.5 us. It starts to charge only when VDDH arrives, and the sequencer counts its 96 clocks without regard to it. A copy of the bench that also wrote VDDQH, SEL and OUT (build folder, not committed) gave, at ss:

| Time | VDDQH | SEL | OUT |
|---|---|---|---|
| 1.0 us, EN rises | 0.80 V | 0.08 V | 0 V |
| 1.6 us, just before the clamp releases | 1.19 V | 0.94 V | 0.04 V |
| 2.0 us | 1.41 V | 2.25 V | 2.61 V |
| 2.9 us, READY | 1.81 V | 1.64 V | 2.93 V |

With VDDQH near 1.2 V, the hv pass gates cannot hold SEL at the 0.74 V tap of code 63. SEL floated up as the amplifier started, and the loop drove OUT to the rail. At tt and ff VDDQH charged faster, and OUT had come down near its level by READY.

## Fix

The decode takes CLHB, the inverted output of the core's clamp shifter, which is at VDDH levels and already existed. CLHB gates a 2u/0.45u hv PMOS from VDDH to VDDQH. CLHB is low while the clamp is applied: in power-down, through the wake's 32-clock clamp phase, and whenever VDD is lost, since the shifter's input then falls to its power-down state. It rises to VDDH when the clamp releases. No new shifter and no new bias current were needed. In the same copy of the bench at ss, VDDQH came within 10 mV of VDDH 0.6 us after the end of the ramp, against 1.15 us with a 1u/0.45u device. The earliest clamp release is 0.64 us after EN, and EN may rise as soon as the ramp ends. With RST_N and EN both at the end of the ramp (`signoff sim signoff/divtap_hv.toml power_up --corner ss_1p08V_2p97V_0C --at release=100n --at en_on=100n`), OUT was 0.069 LSB off at READY.

After the fix the power_up bench reads 0.076, 0.069 and 0.089 LSB at tt, ss and ff (`signoff sim signoff/divtap_hv.toml power_up --corner C`). These equal the wake row's figures at each corner, so the first wake after a power-up now ends where a wake from charged supplies ends.

Once the clamp releases, the bypass's gate and source both sit at VDDH. The psrr bench at ss and ff (`signoff sim signoff/divtap_hv.toml psrr --corner C`) gave the worst figures of the run before the fix again to within 0.05 dB: 57.7 dB from VDDH and 64.6 dB from VDD at 100 kHz, 33.0 dB from VDDH and 91.2 dB from VDD at 20 MHz.

## Power-down current

The supply bench reads the power-down current 2 to 3 us after power-down. At ff, the decode's VDDH pin read 2.19 nA there on the old circuit and 5.05 nA with the bypass. The old figure was not settled. At power-down, VDDQH rose 0.67 mV above its DC level and decayed through the filter. A 20 us copy of the supply bench on the old circuit read 5.04 nA before power-down, 2.19 nA at 5 to 6 us and 5.03 nA at 19 to 20 us. The bypass ties VDDQH to VDDH at once, so the bench now reads the settled value. The bypass itself draws under 1 fA at ff, 100 C, on or off (a deck of the device alone, outside the project). The power-down total at ff is 43.6 nA, against 40.8 nA read before and a limit of 200 nA.

The VDDH current 2 us after VDD is lost moved from 10.4 to 12.7 nA at ff for the same reason. With the check taken 15 us after the loss instead of 2 us, the old and new circuits read 12.47 and 12.50 nA.

## Side effect on the mismatch samples

The new device comes before the core in the netlist, so every fixed-seed mismatch sample draws different values for the core's devices. The offset's mean plus and minus 3 sigma over the 30 samples at tt moved from 3.52 to 3.29 mV for that reason.
