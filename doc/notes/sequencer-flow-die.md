# Sequencer core too small for the platform's power grid

The first flow run of divtap_seq (`make -f $FLOW_HOME/Makefile` with the sequencer's config, a core 40 um square) stopped in the floorplan's grid step with PDN-0185: the platform's grid could not fit its TopMetal1 straps in 39.84 um.

**Cause.** The stock ihp-sg13g2 grid places one VDD and one VSS strap on TopMetal1 and TopMetal2 at a pitch of 75.6 um, 13.6 um in from the core's edge. One pair spans 40 um, so the core must be at least 53.6 um wide and high, whatever the cells need. The sequencer's 38 cells take 820 um2.

**Fix.** The core is now 57.6 by 57.96 um inside a die of 93.12 by 93.24 um, and the margin of 17.6 um on each side holds the platform's power ring. The stock grid is kept rather than a grid of our own, since the die is small either way. The flow then routes with no violation, and the script times the routed block at a worst slack of 0.376 ns at the slow corner and 0.129 ns at the fast one (`signoff sim signoff/divtap.toml seq_flow`, routed divtap_seq with OpenRCX parasitics).

**Clear timing.** OpenSTA times the gated clear as a data path from EN and RST_N through the AND gate to each flip-flop's RESET_B, in its asynchronous path group. Only the release (RESET_B rising) has recovery and removal arcs in the Liberty, and the clear's assertion is not carried through RESET_B to Q, because OpenSTA leaves preset and clear arcs off. So the input delays on EN and RST_N bound the release against CLK, and the assertion stays untimed, as an asynchronous clear should. The worst removal slack is 0.251 ns at the fast corner, and the flow has put one buffer on the clear net for Liberty's fanout of 8.
