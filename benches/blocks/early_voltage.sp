* lv device Early voltage against length, tt 25 C

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param length=1u

* Mirror 2.5 uA into each device at W/L 4 and Vds 0.4 V
inref 0 gn 2.5u
xnref gn gn 0 0 sg13_lv_nmos w={4*length} l={length}
vnd dn 0 0.4
xn dn gn 0 0 sg13_lv_nmos w={4*length} l={length}
ipref gp 0 2.5u
xpref gp gp 0 0 sg13_lv_pmos w={4*length} l={length}
vpd dp 0 -0.4
xp dp gp 0 0 sg13_lv_pmos w={4*length} l={length}

.control
set num_threads=1
foreach length 0.5u 1u 2u 4u 8u
  alterparam length = $length
  reset

  * Take Vds from 0.4 to 0.45 V on each device
  dc vnd 0.4 0.45 0.05
  let ids_n = -i(vnd)
  let va_n = ids_n[0] / (ids_n[1] - ids_n[0]) * 0.05
  set va_nmos = "$&va_n"
  dc vpd -0.4 -0.45 -0.05
  let ids_p = i(vpd)
  let va_p = ids_p[0] / (ids_p[1] - ids_p[0]) * 0.05
  echo "length = $length va_nmos_v = $va_nmos va_pmos_v = $&va_p"
end
.endc
.end
