* divtap_hv output clamp
.subckt divtap_hv_clamp OUT CLH VSS

* Short channel with its gate at VDDH, so that it holds OUT at 38 to 44 mV against the output
* source during the wake, and leaks 0.05 nA at code 63 at ff (powerdown bench)
xclamp OUT CLH VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends divtap_hv_clamp
