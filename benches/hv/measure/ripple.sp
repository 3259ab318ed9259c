* divtap_hv ripple measurement

.control
save v(out) v(vddh)
tran 1n 6u 0 2n

* Take the 1 MHz component over four cycles
let in_phase = v(out) * sin(2 * pi * 1e6 * (time - 1e-6))
let quadrature = v(out) * cos(2 * pi * 1e6 * (time - 1e-6))
let supply_in_phase = v(vddh) * sin(2 * pi * 1e6 * (time - 1e-6))
* Start each checked result at 0, since a failed meas leaves its vector as it was.
let out_sin = 0
let out_cos = 0
let vddh_sin = 0
meas tran out_sin integ in_phase from=2u to=6u
meas tran out_cos integ quadrature from=2u to=6u
meas tran vddh_sin integ supply_in_phase from=2u to=6u
let out_amplitude = 2 / 4e-6 * sqrt(out_sin * out_sin + out_cos * out_cos)
let vddh_amplitude = 2 / 4e-6 * abs(vddh_sin)

* Refuse a run without ripple
* Require at least 1 mV in phase on VDDH: the deck drives 5 mV, so less means its source is missing
* or out of step with the 1 us start.
if vddh_amplitude < 1e-3 | out_amplitude <= 0
  echo "Error: ripple: no 1 MHz component on VDDH or at OUT"
  quit 1
end
let psrr_tran_db = 20 * log10(vddh_amplitude / out_amplitude)
set psrr_tran = "$&psrr_tran_db"

* Compare with the small-signal PSRR
alter @vddhsrc[acmag] = 1
ac lin 1 1meg 1meg
let out_ac = mag(v(out))
if out_ac <= 0
  echo "Error: ripple: no small-signal response at OUT"
  quit 1
end
let psrr_ac_db = db(v(vddh)) - db(v(out))
let psrr_delta_db = $psrr_tran - psrr_ac_db

echo "psrr_tran_1m_db = $psrr_tran"
echo "psrr_ac_1m_db = $&psrr_ac_db"
echo "psrr_delta_db = $&psrr_delta_db"
.endc
