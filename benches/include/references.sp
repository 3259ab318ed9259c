* divtap bench references and bias

* References through their source impedance
vrefh vrefh_src 0 {vrefh}
rrefh vrefh_src vrefh 100
vrefl vrefl_src 0 {vrefl}
rrefl vrefl_src vrefl 100

* Bias sink: kit NMOS cascode mirror with 1 pF of routing
* The pin sits near 0.3 V at ss, so the mirror runs in weak inversion and its cascodes hold both
* mirror drains near 0.12 V, set by 24 kohm under the cascode's replica diode.
* The lv NMOS output conductance alone moves the pin current by 5% over the pin's range, so a
* bench-side regulation loop holds the output drain at the reference drain.
ibref 0 nbref {ibias}
ibcas 0 nbcas {ibias}
xbcas nbcas nbcas nbrep 0 sg13_lv_nmos w=16u l=1u
rbrep nbrep 0 24k
xbc1 nbref nbcas nbs1 0 sg13_lv_nmos w=16u l=1u
xbm1 nbs1 nbref 0 0 sg13_lv_nmos w=8u l=4u
xbc2 nbout nbreg nbs2 0 sg13_lv_nmos w=16u l=1u
ereg nbreg 0 value={v(nbcas) + 30 * (v(nbs1) - v(nbs2))}
xbm2 nbs2 nbref 0 0 sg13_lv_nmos w=8u l=4u
vibias ibias nbout 0
cbroute ibias 0 1p
