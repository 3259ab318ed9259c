# Operating points of the 3.3 V variant

Every operating point of divtap_hv needs ngspice's dynamic gmin stepping, since plain Newton from zero returns NaN on its first iterations. With the decode of early 26 December (four 2.5 pF cmim on VDDQH, no C-element), 3 of the 30 mismatch samples of the offset bench at tt had no operating point, and 11 more took the transient operating point, which is not a DC solution.

**Cause.** In the four failing samples that were traced (ngspice with `set ngdebug`), dynamic gmin stepping stalled at a diagonal gmin of 1.3e-7 to 1.4e-6 S. At that gmin the decode's VDDQH sat at 0.8 to 1.9 V instead of VDDH. The stepped gmin loads every node of the decode, including each hv device's internal nodes, and all of that current flows through the 100 kohm VDDQH filter. With VDDQH that low, the shifters and line drivers are half switched, and the nodes that moved fastest near the stall were the decode's S, BSTAGE, B and BN nodes. Shorting the filter, or clamping VDDQH to a PMOS threshold below VDDH, let the first stalled sample converge by gmin stepping. Source stepping is no fallback. It failed at 0.5 to 1.5 % of the supplies, where Newton iterations on the bias's HOLD node and the bench sink's reference diode did not settle.

**Counts.** The table gives the offset bench at tt with 30 samples. Each row counts operating points without a solution and those that took the transient operating point.

| Decode | VDDQH clamp | Options | Failed | Transient |
|---|---|---|---|---|
| four cmim, no C-element | none | configuration | 3 | 11 |
| four cmim, no C-element | 1u/0.4u | configuration | 2 | 3 |
| four cmim, no C-element | 10u/0.4u, ng 2 | configuration | 1 | 3 |
| C-element, four cmim | none | with nodedamping | 6 | 7 |
| C-element, four cmim | 10u/0.4u, ng 2 | with nodedamping | 7 | 4 |
| C-element, four cmim | 40u/0.4u, ng 8 | configuration | 11 | 11 |
| C-element, ten cmim | none | configuration | 0 | 0 |
| C-element, ten cmim | 10u/0.4u, ng 2 | configuration | 0 | 0 |

**Status.** With the decode as it stands (C-element, ten cmim), every operating point of the transfer bench (both ranges), the psrr, stability and supply benches at tt, ss and ff, and the offset bench at tt with 30 samples was solved by dynamic gmin stepping. None needed source stepping or the transient operating point. No change is applied. The clamp left PSRR within 0.003 dB and the power-down current within 0.02 nA in those runs, but it did not help in every decode version, so it is not a fix. Note that any change to a block still reorders which samples stall. After a change, run these benches and pass their run folders to `benches/hv/blocks/count_oppoints.py`, which prints the failed and transient counts. `.option nodedamping` made the counts worse.
