# String layout: the dummies' short and a lone Metal2 pad

The first drawing of the string failed LVS. Magic found the upper ends of the two bottom dummies on a net of their own (and the same at the top dummies), so each dummy pair stood as two resistors in series between T0 and a floating node instead of two shorted dummies (`signoff extract signoff/divtap_string.toml`). Once LVS matched, the kit's DRC in `signoff run signoff/divtap_string.toml -j 2` reported one Metal2 area under its least size (M2.d, 0.144 um2) at (-15.9, 12.32), where VSS leaves the tie ring.

**Cause.** The Metal1 bar that joins each dummy pair's upper pads to its vertical short was drawn to the unit's body edge. The rppd PCell insets its contact pads 0.02 um from that edge, so a 0.02 um gap was left between the bar and the pad. The VSS via stack from Metal1 to Metal3 on the ring leaves only its own Metal2 landing, 0.2 by 0.7 um (0.14 um2), which nothing else joins.

**Fix.** The script ends the bar on the pad's own edge, and pads the Metal2 at the VSS via stack to 0.5 by 0.6 um. The next `signoff run signoff/divtap_string.toml -j 2` ended SIGNOFF PASS, with DRC clean and LVS matched uniquely.
