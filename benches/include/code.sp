* divtap static code drive

* Drive each code bit from {code} through 200 ohm
vcode0 code0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 code5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
rcode0 code0_src code0 200
rcode1 code1_src code1 200
rcode2 code2_src code2 200
rcode3 code3_src code3 200
rcode4 code4_src code4 200
rcode5 code5_src code5 200
