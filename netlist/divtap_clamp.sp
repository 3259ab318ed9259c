* divtap output clamp
.subckt divtap_clamp OUT CLAMP_I VSS

* Short channel: low on-resistance and only a few nA of leakage at OUT in operation
xclamp OUT CLAMP_I VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends divtap_clamp
