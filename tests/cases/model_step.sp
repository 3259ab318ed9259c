* divtap model: a static code, then code steps with a known response

.model divtap_card divtap gain_error=0.004 vos=-1m tau_rise=60n tau_fall=30n slew_rise=1.5e6 slew_fall=2.5e6
+ inl5=0.25 inl63=-0.5

vdd vdd 0 1.2
vrefh vrefh 0 0.45
vrefl vrefl 0 0.15
rpin ibias 0 100k
ven bias_en 0 1.2
vclamp clamp 0 0

* Hold code 5, step to 63 at 1 us and to 0 at 4 us
vcode0 code0 0 pwl(0 1.2 4u 1.2 4.001u 0)
vcode1 code1 0 pwl(0 0 1u 0 1.001u 1.2 4u 1.2 4.001u 0)
vcode2 code2 0 pwl(0 1.2 4u 1.2 4.001u 0)
vcode3 code3 0 pwl(0 0 1u 0 1.001u 1.2 4u 1.2 4.001u 0)
vcode4 code4 0 pwl(0 0 1u 0 1.001u 1.2 4u 1.2 4.001u 0)
vcode5 code5 0 pwl(0 0 1u 0 1.001u 1.2 4u 1.2 4.001u 0)

ndut vdd 0 vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap_card
cload out 0 2p

.control
pre_osdi $OSDI
save v(out)
tran 1n 7u 0 2n
wrdata model_step.txt v(out)
.endc
.end
