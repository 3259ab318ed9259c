* divtap_hv chain from its leaf cells

* Feed the decode and the core from their own supply pins, so a bench sees each current apart
.subckt hv_leaf_chain VDDCORE VDDHCORE VDDDEC VDDHDEC VREFH VREFL IBIAS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ BIAS_EN CLAMP FBI FBO OUT
xstring VREFH VREFL PU 0
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 divtap_string
xtree SEL
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ B0 B1 B2 B3 B4 B5 BN0 BN1 BN2 BN3 BN4 BN5 0 divtap_hv_tree
xdecode CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 B0 B1 B2 B3 B4 B5 BN0 BN1 BN2 BN3 BN4 BN5 CLHB VDDDEC VDDHDEC 0 divtap_hv_decode
xcore SEL FBI FBO OUT IBIAS BIAS_EN CLAMP PU CLHB VDDCORE VDDHCORE 0 divtap_hv_core
.ends hv_leaf_chain
