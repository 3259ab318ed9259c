# IBIAS pin current off by 4.6% at ff

The wake and chain benches printed 5.23 uA at the IBIAS pin at ff, 1.32 V, 100 C, against the 5 uA reference (`signoff sim`).

**Cause.** The bench's own NMOS mirror was at fault, not the macro. Its reference cascode first ran in triode. Once the cascode bias was lowered, the lv NMOS output conductance still moved the output current by about 5% over the pin's range of 0.3 to 0.7 V, even with 4 um cascodes, in a sweep of the sink alone run while designing and not kept.

**Fix.** The bench sink keeps its kit mirror and cascodes. The mirror runs in weak inversion with its drains near 0.12 V, because the pin sits near 0.3 V at ss. A bench-side regulation loop holds the output drain at the reference drain. Alone, the sink now stays within 0.3% of 5 uA from 0.2 to 1.0 V at ff, 100 C (`make blocks`, bias_sink_ff deck). The benches print 5.00 to 5.01 uA at the pin at every corner.
