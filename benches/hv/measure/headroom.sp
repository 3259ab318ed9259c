* divtap_hv pair headroom at code 0

.control
alterparam code = 0
reset
op

* Take the pair's source-drain voltage on its tighter side
* Start each checked result out of range, since a failed let leaves its vector as it was.
let vsd_diode = -1e9
let vsd_out = -1e9
let vsd_diode = v(tail) - v(d1)
let vsd_out = v(tail) - v(x)
let die_celsius = v(die_temp)
if vsd_diode < -1e8 | vsd_out < -1e8 | die_celsius < -100
  echo "Error: headroom: no operating point at the pair"
  quit 1
end
let vsd_min = vsd_diode
if vsd_out < vsd_min
  let vsd_min = vsd_out
end

* Take 5 kT/q and 50 mV off, at the corner's temperature
let thermal = 1.380649e-23 * (die_celsius + 273.15) / 1.602176634e-19
let headroom_code0_mv = (vsd_min - 5 * thermal - 0.05) * 1e3
let vsd_code0_mv = vsd_min * 1e3
echo "vsd_code0_mv = $&vsd_code0_mv"
echo "headroom_code0_mv = $&headroom_code0_mv"
.endc
