# First-stage gain held down by the NMOS mirror

With a simple NMOS mirror (8 um by 8 um) the first stage gave only 30 to 35 dB, and the loop gain was 46 to 54 dB, short of the plan's open-loop budget.

**Cause.** The lv NMOS has an Early voltage of only 1 to 3 V, even at a length of 8 um, measured from the kit's models at 2.5 uA (tt, 25 C). The mirror's output conductance, not the pair's, set the first-stage gain. The lv PMOS reaches 10 to 50 V at the same lengths.

**Fix.** The mirror is cascoded. The bottom devices take their gate from the diode-side drain, and the cascodes take a bias VCN from half a unit of PB current into a 1 um by 1 um diode, which holds the mirror drains near 0.11 to 0.13 V. The open-loop gain is now 54 to 67 dB over corners and codes. It still falls short of the 66 dB budget at ff, and the transfer bench shows what that costs.
