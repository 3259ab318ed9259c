* divtap ripple: 5 mV, 1 MHz on VDD in a transient, against the ac PSRR at 1 MHz
* The ripple starts at 1 us, once the buffer has settled at mid-code. The output's 1 MHz
* component is taken over four whole cycles from 2 to 6 us.

.include $ROOT/netlist/divtap.sp
.include $ROOT/benches/include/references.sp
.param code=32
.include $ROOT/benches/include/code.sp
.include $ROOT/benches/include/control.sp

vdd vdd 0 dc {vdd} sin({vdd} 5m 1meg 1u)

xdut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap
cload out 0 2p

.control
save v(out) v(vdd)
tran 1n 6u 0 2n

* Fourier component at 1 MHz over four cycles
let in_phase = v(out) * sin(2 * pi * 1e6 * (time - 1e-6))
let quadrature = v(out) * cos(2 * pi * 1e6 * (time - 1e-6))
let supply_in_phase = v(vdd) * sin(2 * pi * 1e6 * (time - 1e-6))
meas tran out_sin integ in_phase from=2u to=6u
meas tran out_cos integ quadrature from=2u to=6u
meas tran vdd_sin integ supply_in_phase from=2u to=6u
let out_amplitude = 2 / 4e-6 * sqrt(out_sin * out_sin + out_cos * out_cos)
let vdd_amplitude = 2 / 4e-6 * abs(vdd_sin)
let psrr_tran_db = 20 * log10(vdd_amplitude / out_amplitude)
echo "psrr_tran_1m_db = $&psrr_tran_db"
set psrr_tran = "$&psrr_tran_db"

* Small-signal PSRR at the same point
alter @vdd[acmag] = 1
ac lin 1 1meg 1meg
let psrr_ac_db = -db(v(out))
let psrr_delta_db = $psrr_tran - psrr_ac_db
echo "psrr_ac_1m_db = $&psrr_ac_db"
echo "psrr_delta_db = $&psrr_delta_db"
.endc
.end
