* divtap sequencer bench around the analog model

* The runner copies the typical card and the macro here, with the macro's $ROOT filled in.
.include model_card.mod
.include divtap_macro.sp

* Analog top as the Verilog-A model
.subckt divtap VDD VSS VREFH VREFL IBIAS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 BIAS_EN CLAMP OUT
nmodel VDD VSS VREFH VREFL IBIAS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 BIAS_EN CLAMP OUT divtap_card
.ends

* Supply and references through their source impedance
vdd vdd 0 {vdd}
vrefh vrefh_src 0 {vrefh}
rrefh vrefh_src vrefh 100
vrefl vrefl_src 0 {vrefl}
rrefl vrefl_src vrefl 100

* Bias sink with 1 pF of routing
* The sink's current fades below about 100 mV, as a mirror's would, so that the pin rests at VSS in power-down.
bsink ibias 0 i={ibias}*tanh(v(ibias)/50m)
cpin ibias 0 1p

* Levels of the typical corner, and CLK, EN, RST_N and the code bits through 200 ohm
.include stimulus.sp

xdut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 en rst_n clk ready out divtap_macro
cload out 0 2p

.include record.sp
.end
