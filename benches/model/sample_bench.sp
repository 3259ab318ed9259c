.subckt bench_$INDEX vdd code0 code1 code2 code3 code4 code5 bias_en clamp out
vrefh vrefh_src 0 {vrefh}
rrefh vrefh_src vrefh 100
vrefl vrefl_src 0 {vrefl}
rrefl vrefl_src vrefl 100
ipin ibias 0 {ibias}
ndut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out card_$INDEX
cload out 0 2p
.ends bench_$INDEX
