# Buffer inputs swapped

The first operating point of the buffer latched: OUT sat at a rail and the first-stage output at the other.

**Cause.** The tap was wired to the pair device on the mirror's diode side. With an NMOS mirror load that input is the inverting one, so the loop closed with positive feedback.

**Fix.** The tap (INP) drives the pair device whose drain is the first-stage output, and the divider (INN) drives the diode side. An operating-point deck of the buffer alone, run while designing and not kept, then gave OUT within 2 mV of twice the input at all three corners.
