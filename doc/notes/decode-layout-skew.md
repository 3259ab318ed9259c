# Decode layout: B to BN skew after extraction

The decode holds B and BN of each code bit within 50 ps of each other (row decode_skew). The first two drawings passed DRC and LVS at once but missed the row on the extracted layout. The third meets it at every corner.

| Drawing | Skew at tt, extracted | Skew at ss, extracted |
|---|---|---|
| one row of 18 NMOS and 18 PMOS, one shared channel | 781 ps (bench without the tree's wiring) | not run |
| a slice for each bit, two B inverters joined by a Metal2 jog | 126 ps (without the tree's wiring), 44 ps (with it) | 56 ps |
| a slice for each bit, BSTAGE on Metal1 jumpers, narrow gate bars | 39.8 ps | 48.7 ps |

Each figure is `skew_ps` from `signoff sim signoff/divtap_decode.toml decode_skew --corner CORNER`. The third drawing gives 26.5 ps at ff, and `signoff run signoff/divtap_decode.toml` ends with SIGNOFF PASS on it.

**Cause.** The first inverter of each B path is tiny (NMOS 0.15 um, PMOS 0.4 um at L 0.25 um) for leakage, so its output BSTAGE slows by about 30 to 50 ps for each fF it carries at ss, where the schematic gives it only the gates of the second inverter. In the single row every net ran on a Metal3 track from the NMOS half to the PMOS half and on to the left edge, and BSTAGE had about 5 fF of wiring, much of it coupled to CODE, which switches against it. BN of bit 5, driven by a 0.18 um PMOS, is as sensitive: at ss, 1.9 fF on it moved the falling-edge skew by about 110 ps.

**Fix.** Each bit is a slice of three inverter columns (BN, first B, second B) at the left edge, NMOS below in a tie ring and PMOS above in a VDDQ well, so that every port stub is a few um long. The first B inverter's drains go to the second inverter's gate contacts on Metal1 jumpers, which keep clear of the first inverter's own gate bar, and one Metal2 line joins the two gate contacts. BN's Metal3 track lies two pitches from CODE and B, which switch against it. The gate bars are 0.3 um wide, the size of the contact's poly pad. BSTAGE now carries about 1.4 fF of wiring.

The worst remaining figure is bit 2's rising edge at ss (48.7 ps, B late), where the schematic gives 23 ps. Without its wiring capacitors the extracted netlist gives 7 ps on that edge and -62 ps on the falling one, because the kit's device models drop their own wiring estimate once a device is extracted. The drawn wiring then moves both edges of B about 45 ps later. Bit 5 has the widest spread between its edges (+42 and -33 ps at ss), so moving load between B and BN cannot bring every bit much below 40 ps at ss with the schematic's sizes.
