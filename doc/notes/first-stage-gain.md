# First-stage gain held down by the NMOS mirror

With a simple NMOS mirror (8 um by 8 um) the first stage gave only 30 to 35 dB, and the loop gain was 46 to 54 dB, short of the plan's open-loop budget. These figures came from a loop-gain deck of the buffer alone at the three corners, run while designing and not kept.

**Cause.** The lv NMOS has an Early voltage of only 1.1 to 2.7 V for lengths of 0.5 to 8 um at 2.5 uA and 0.4 V (tt, 25 C, `make blocks`, early_voltage deck). The mirror's output conductance, not the pair's, set the first-stage gain. The lv PMOS reaches 5 to 32 V at the same lengths.

**Fix.** The mirror is cascoded. The bottom devices take their gate from the diode-side drain, and the cascodes take a bias VCN from half a unit of PB current into a 1 um by 1 um diode, which holds the mirror drains near 0.11 to 0.13 V. The open-loop gain is now 54 to 67 dB over corners and codes (stability bench, `signoff run`). It still falls short of the 66 dB budget at ff, and the transfer bench shows what that costs.

The gain budget was later set at 60 dB and met at every corner by a longer pair, wider cascodes and a longer second stage (note: Open-loop gain short of 60 dB at ff).
