# PB settling at ss, 1.08 V, 100 C with worst-case passives

At ss with worst-case resistors and capacitors, 1.08 V and 100 C, the wake bench prints `pb_settle_ns = 331.3` against the project's 300 ns (`signoff sim benches/crossings/divtap_crossings.toml wake --corner ss_1p08V_100C_rwcs`, extracted core). OUT is within 0.051 LSB at READY. The crossing now runs with the others in `make crossings`. Three attempts on the arrival detector did not bring every corner under 300 ns, so the circuit is left as it was and the row is listed as missed.

## Cause

The arrival detector integrates the current of a 12u/2u PMOS on PB into 14 fF, so it trips once PB has fallen to a level where that current charges the node to the inverter threshold within the fall. Hot and slow, the sink is weak and PB falls slowly, so the integrator trips early. In a copy of the wake deck with PA, ARRIVED and the sink's source saved (schematic core, same crossing), the sink stopped 70 ns after EN with PB still 110 mV above its final value. The PA diode alone then carries PB down from there at 5 uA against about 7 pF, and the last 30 mV are its small-signal tail. The trip level depends on how fast PB falls, so it moves with process, supply and temperature.

## Attempts

Every figure is `pb_settle_ns` from `signoff sim ... wake` on the extracted core, with the core's layout redrawn to match. The first column is the signed-off circuit.

| Corner | Present | 1: detector cap 12 um square | 1b: 14 um square | 2: 55 um rhigh leak | 3: 37 um rhigh leak |
|---|---|---|---|---|---|
| tt_1p20V_25C | 87 | 336 | 365 | 302 | 341 |
| ss_1p08V_0C | 112 | 296 | 349 | 187 | 282 |
| ff_1p32V_100C | 157 | 385 | 413 | 402 | 202 |
| ss_1p08V_100C_rwcs | 331 | 134 | 201 | 134 | 296 |
| ff_1p08V_100C | 148 | 163 | 253 | not run | not run |
| ss_1p32V_0C | 241 | 384 | 406 | 331 | 355 |
| ss_1p08V_100C_rbcs | 254 | 107 | 181 | not run | not run |
| ff_1p32V_0C_rwcs | 277 | 394 | 413 | 341 | 359 |
| ss_1p08V_0C_rbcs | 89 | 264 | 305 | not run | not run |

**1. A larger integrating capacitor.** A 12 um and a 14 um cap_cmim in place of the 3 um one make the detector trip nearer PB's final value when PB falls slowly. Where PB falls fast (high VDD), the sink then runs past the final value, and the diode's recovery from below takes 200 ns or more. The 14 um cap left PB 36 mV under its final value at ff, 1.32 V, 100 C (schematic core).

**2 and 3. A resistor from ARRIVED to VSS.** An rhigh of 55 or 37 um (about 140 and 95 kohm at tt) turns the integrator into a level detector that trips once the detector's current exceeds the inverter threshold over the resistor. The trip current then follows the resistor's spread and the inverter threshold, both of which move with the corner, and where it nears the detector's final current the sink again runs past the final value.

The first column stays the best for the worst corner (331 ns). A detector that compares PB with its own final value, or a wake written as a charge budget with a precharge (the plan's Amplifier revision), is left to the amplifier revision, which redesigns the bias lines.
