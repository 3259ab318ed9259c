* divtap feedback divider
.subckt divtap_divider OUT FB VSS

* Upper and lower halves, four 12.4 kohm units each
* 99 kohm in all: at most 9 uA at code 63, interdigitated in layout
* w 2u: four times the area of a 1u unit halves the ratio mismatch, a large share of the offset at code 32
xru1 OUT nu1 VSS rppd w=2u l=95u
xru2 nu1 nu2 VSS rppd w=2u l=95u
xru3 nu2 nu3 VSS rppd w=2u l=95u
xru4 nu3 FB VSS rppd w=2u l=95u
xrl1 FB nl1 VSS rppd w=2u l=95u
xrl2 nl1 nl2 VSS rppd w=2u l=95u
xrl3 nl2 nl3 VSS rppd w=2u l=95u
xrl4 nl3 VSS VSS rppd w=2u l=95u

* Dummies at both ends
xrd1 OUT OUT VSS rppd w=2u l=95u
xrd2 VSS VSS VSS rppd w=2u l=95u

.ends divtap_divider
