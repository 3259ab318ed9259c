# Kit DRC against the own LU.b and wide-metal script

The kit's KLayout DRC deck passes two kinds of layout that break the rules as the kit's layout rules state them (section 7.2 Latch-up, LU.b, and section 5.17 Metaln, M2.e). You must therefore read `make rules` for these rules and not rely on a clean kit DRC alone.

Both were seen on a small layout of kit PCells (`tests/cases/draw_kit_cases.py`, cell kit_cases), checked with `scripts/rules.py` and with the kit's deck (`run_drc.py`, tables latchup and metaln, deep and flat modes gave the same result).

| Case | Own script | Kit deck |
|---|---|---|
| NMOS (w 2 um) 5 um from a ptap1 | clean | clean |
| NMOS (w 2 um) 25 um from a ptap1 | LU.b, 25.20 um | LU.b |
| NMOS (w 30 um) that starts 2 um from a ptap1 and runs away from it | LU.b, 29.18 um, the part beyond 20 um flagged | clean |
| Metal2 0.4 um line, 0.2 um line at 0.23 um, 2 um run | M2.e | M2.e |
| Two Metal2 0.4 um lines at 0.23 um, 2 um run | M2.e | clean |
| Metal2 0.4 um line, 0.2 um line at 0.25 um | clean | clean |

The kit's LU.b keeps an N+ area if any part of it lies within 20 um of a tie, so the far end of a long device is never flagged, although the rule asks for every portion. Its wide-space rules measure the whole metal against the metal's own wide part with shielding on. The edges of the wide part lie on the metal's edges, so when the other line is wide as well its own edges shield it and the pair is lost. The script measures every point of N+ and turns shielding off.
