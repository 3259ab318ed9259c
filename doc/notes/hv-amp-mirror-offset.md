# hv amplifier offset set by its mirror

The first divtap_hv_amp had a 40u/3u input pair and a 48u/2u hv NMOS mirror. Its input offset over 30 mismatch samples at tt had a sigma of 2.3 mV, so the mean plus 3 sigma reached 7.1 mV against 5.6 mV (amp input_offset bench).

**Cause.** To keep the pair's headroom at code 0, the mirror runs deep in weak inversion, where its gm per unit of current is higher than the pair's. A 1 mV shift in the mirror's gate moved the input offset by 1.75 mV at tt, ss and ff, in a deck with a source in series with that gate run while designing and not kept. The hv NMOS threshold spread of 7 mV um, against 4.5 mV um for the hv PMOS, then made the mirror the larger term.

**Fix.** The mirror is now 60u/5u, with 300 um2 a side and a lower gm per unit of current. The sigma is 1.2 mV at tt, ss and ff, with a mean plus 3 sigma of 3.7 mV (input_offset). The longer mirror raises D1, but the pair keeps 42 mV over the 5 kT/q + 50 mV line at code 0 at sf, 100 C (op bench, run at sf and fs outside CI).
