* divtap_hv bench references and a bias sink with a bounded regulator

* References through their source impedance
vrefh vrefh_src 0 {vrefh}
rrefh vrefh_src vrefh 100
vrefl vrefl_src 0 {vrefl}
rrefl vrefl_src vrefl 100

* Bias sink as in benches/hv/include/references.sp, its regulator limited to 3 V
* Unbounded, the regulator drives the cascode's gate to about 83 V while the pin sits at VSS in
* power-down, and the charge stored in that channel draws about 115 uA from the pin for 120 ns at the wake.
ibref 0 nbref {ibias}
xbm1 nbref nbref 0 0 sg13_hv_nmos w=8u l=4u
xbm2 nbs2 nbref 0 0 sg13_hv_nmos w=8u l=4u
ereg nbreg 0 value={min(v(nbref) + 1.0 + 100 * (v(nbref) - v(nbs2)), 3)}
xbc2 nbout nbreg nbs2 0 sg13_hv_nmos w=16u l=1u
vibias ibias nbout 0
cbroute ibias 0 1p
