* divtap bench references and bias

* References through their source impedance
vrefh vrefh_src 0 {vrefh}
rrefh vrefh_src vrefh 100
vrefl vrefl_src 0 {vrefl}
rrefl vrefl_src vrefl 100

* Bias sink: kit NMOS cascode mirror with 1 pF of routing
* The cascode holds both mirror devices at the same drain voltage, so the pin current stays within 1% of {ibias}.
ibref 0 nbref {ibias}
ibcas 0 nbcas {ibias}
xbcas nbcas nbcas 0 0 sg13_lv_nmos w=1u l=4u
xbc1 nbref nbcas nbs1 0 sg13_lv_nmos w=8u l=1u
xbm1 nbs1 nbref 0 0 sg13_lv_nmos w=8u l=4u
xbc2 nbout nbcas nbs2 0 sg13_lv_nmos w=8u l=1u
xbm2 nbs2 nbref 0 0 sg13_lv_nmos w=8u l=4u
vibias ibias nbout 0
cbroute ibias 0 1p
