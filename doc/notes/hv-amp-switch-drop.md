# hv amplifier power-down switches too narrow

With a 4u/0.4u tail switch and a 40u/0.4u output source switch, the op bench showed a 13.4 mV drop across the tail switch and 7.8 mV across the source switch at ss, against a budget of 10 mV.

**Cause.** The tail and output source run at a low inversion level, so a drop at the source is a large loss of current. The hv PMOS also has less drive per micron than the lv PMOS that set divtap's switch sizes.

**Fix.** The switches are now 12u/0.4u and 100u/0.4u. They drop 5.0 and 3.3 mV at ss (op bench). In power-down the amplifier draws 3.9 nA from VDDH at ff with both switches off (powerdown bench).
