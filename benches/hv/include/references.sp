* divtap_hv bench references and bias

* References through their source impedance
vrefh vrefh_src 0 {vrefh}
rrefh vrefh_src vrefh 100
vrefl vrefl_src 0 {vrefl}
rrefl vrefl_src vrefl 100

* Bias sink: hv NMOS mirror with 1 pF of routing
* The pin sits near 2.3 V, one hv PMOS diode below VDDH, while the reference diode sits near 0.7 V.
* A bench-side loop holds the output device's drain at its gate through a regulated hv cascode, so
* that the mirror's own drain conductance does not move the pin current.
* The loop's drive saturates smoothly between 0 and 3 V, as an amplifier's output would. Unbounded,
* it charged the cascode's gate to tens of volts with the pin at VSS in power-down, which then pulled
* over 100 uA from the pin at the wake; a hard min() clip left some operating points unsolved.
ibref 0 nbref {ibias}
xbm1 nbref nbref 0 0 sg13_hv_nmos w=8u l=4u
xbm2 nbs2 nbref 0 0 sg13_hv_nmos w=8u l=4u
ereg nbreg 0 value={1.5 + 1.5 * tanh((v(nbref) - 0.5 + 100 * (v(nbref) - v(nbs2))) / 1.5)}
xbc2 nbout nbreg nbs2 0 sg13_hv_nmos w=16u l=1u
vibias ibias nbout 0
cbroute ibias 0 1p
