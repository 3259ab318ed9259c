* divtap resistor string

.subckt divtap_string VREFH VREFL PU VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12
+ T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32
+ T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52
+ T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63

* Unit rppd w 2 um l 12.1 um: 1.60 kohm at res_typ (260 ohm/sq and two
* 35 ohm um contacts), 102 kohm and 2.9 uA for the string at 0.3 V.

* Top dummies
XDTOP0 VREFH VREFH VSS rppd w=2u l=12.1u
XDTOP1 VREFH VREFH VSS rppd w=2u l=12.1u

* Units, top down
XR63 VREFH T63 VSS rppd w=2u l=12.1u
XR62 T63 T62 VSS rppd w=2u l=12.1u
XR61 T62 T61 VSS rppd w=2u l=12.1u
XR60 T61 T60 VSS rppd w=2u l=12.1u
XR59 T60 T59 VSS rppd w=2u l=12.1u
XR58 T59 T58 VSS rppd w=2u l=12.1u
XR57 T58 T57 VSS rppd w=2u l=12.1u
XR56 T57 T56 VSS rppd w=2u l=12.1u
XR55 T56 T55 VSS rppd w=2u l=12.1u
XR54 T55 T54 VSS rppd w=2u l=12.1u
XR53 T54 T53 VSS rppd w=2u l=12.1u
XR52 T53 T52 VSS rppd w=2u l=12.1u
XR51 T52 T51 VSS rppd w=2u l=12.1u
XR50 T51 T50 VSS rppd w=2u l=12.1u
XR49 T50 T49 VSS rppd w=2u l=12.1u
XR48 T49 T48 VSS rppd w=2u l=12.1u
XR47 T48 T47 VSS rppd w=2u l=12.1u
XR46 T47 T46 VSS rppd w=2u l=12.1u
XR45 T46 T45 VSS rppd w=2u l=12.1u
XR44 T45 T44 VSS rppd w=2u l=12.1u
XR43 T44 T43 VSS rppd w=2u l=12.1u
XR42 T43 T42 VSS rppd w=2u l=12.1u
XR41 T42 T41 VSS rppd w=2u l=12.1u
XR40 T41 T40 VSS rppd w=2u l=12.1u
XR39 T40 T39 VSS rppd w=2u l=12.1u
XR38 T39 T38 VSS rppd w=2u l=12.1u
XR37 T38 T37 VSS rppd w=2u l=12.1u
XR36 T37 T36 VSS rppd w=2u l=12.1u
XR35 T36 T35 VSS rppd w=2u l=12.1u
XR34 T35 T34 VSS rppd w=2u l=12.1u
XR33 T34 T33 VSS rppd w=2u l=12.1u
XR32 T33 T32 VSS rppd w=2u l=12.1u
XR31 T32 T31 VSS rppd w=2u l=12.1u
XR30 T31 T30 VSS rppd w=2u l=12.1u
XR29 T30 T29 VSS rppd w=2u l=12.1u
XR28 T29 T28 VSS rppd w=2u l=12.1u
XR27 T28 T27 VSS rppd w=2u l=12.1u
XR26 T27 T26 VSS rppd w=2u l=12.1u
XR25 T26 T25 VSS rppd w=2u l=12.1u
XR24 T25 T24 VSS rppd w=2u l=12.1u
XR23 T24 T23 VSS rppd w=2u l=12.1u
XR22 T23 T22 VSS rppd w=2u l=12.1u
XR21 T22 T21 VSS rppd w=2u l=12.1u
XR20 T21 T20 VSS rppd w=2u l=12.1u
XR19 T20 T19 VSS rppd w=2u l=12.1u
XR18 T19 T18 VSS rppd w=2u l=12.1u
XR17 T18 T17 VSS rppd w=2u l=12.1u
XR16 T17 T16 VSS rppd w=2u l=12.1u
XR15 T16 T15 VSS rppd w=2u l=12.1u
XR14 T15 T14 VSS rppd w=2u l=12.1u
XR13 T14 T13 VSS rppd w=2u l=12.1u
XR12 T13 T12 VSS rppd w=2u l=12.1u
XR11 T12 T11 VSS rppd w=2u l=12.1u
XR10 T11 T10 VSS rppd w=2u l=12.1u
XR9 T10 T9 VSS rppd w=2u l=12.1u
XR8 T9 T8 VSS rppd w=2u l=12.1u
XR7 T8 T7 VSS rppd w=2u l=12.1u
XR6 T7 T6 VSS rppd w=2u l=12.1u
XR5 T6 T5 VSS rppd w=2u l=12.1u
XR4 T5 T4 VSS rppd w=2u l=12.1u
XR3 T4 T3 VSS rppd w=2u l=12.1u
XR2 T3 T2 VSS rppd w=2u l=12.1u
XR1 T2 T1 VSS rppd w=2u l=12.1u
XR0 T1 T0 VSS rppd w=2u l=12.1u

* Bottom dummies
XDBOT0 T0 T0 VSS rppd w=2u l=12.1u
XDBOT1 T0 T0 VSS rppd w=2u l=12.1u

* Foot switch
* Minimum L keeps the halo threshold near 0.5 V, so the switch leaks less
* when off than a longer device would. W 32 um in 8 fingers gives about
* 36 ohm at ss, 0 C, 1.08 V on the gate, against 50 ohm allowed.
XFOOT T0 PU VREFL VSS sg13_lv_nmos w=32u l=0.13u ng=8

.ends divtap_string
