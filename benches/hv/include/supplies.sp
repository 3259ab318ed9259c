* divtap_hv bench supplies

* Feed both supplies through the package's half ohm
* The sources carry the ac stimulus; the measurements refer OUT to the pin nodes vdd and vddh.
vddsrc vdd_src 0 dc {vdd}
rvdd vdd_src vdd 0.5
vddhsrc vddh_src 0 dc {vddh}
rvddh vddh_src vddh 0.5
