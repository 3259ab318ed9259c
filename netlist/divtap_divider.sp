* divtap feedback divider
.subckt divtap_divider OUT FB VSS

* Upper and lower halves, four 11.25 kohm units each
* 90 kohm in all: at most 10 uA at code 63, interdigitated in layout
xru1 OUT nu1 VSS rppd w=1u l=43u
xru2 nu1 nu2 VSS rppd w=1u l=43u
xru3 nu2 nu3 VSS rppd w=1u l=43u
xru4 nu3 FB VSS rppd w=1u l=43u
xrl1 FB nl1 VSS rppd w=1u l=43u
xrl2 nl1 nl2 VSS rppd w=1u l=43u
xrl3 nl2 nl3 VSS rppd w=1u l=43u
xrl4 nl3 VSS VSS rppd w=1u l=43u

* Dummies at both ends
xrd1 OUT OUT VSS rppd w=1u l=43u
xrd2 VSS VSS VSS rppd w=1u l=43u

.ends divtap_divider
