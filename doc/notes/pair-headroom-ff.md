# Input pair out of saturation at code 0, ff, 100 C

With the second stage at 12 um by 1 um, the transfer bench gave 0.38 LSB at code 0 at ff, 1.32 V, 100 C (`signoff sim`). The limit is 0.4 LSB.

**Cause.** At a 0.15 V input and 100 C the pair's source sits only about 0.28 V above its gate. The first-stage output, held at the second stage's Vgs, stood 0.30 V above ground, which left the output-side pair device about 0.13 V across it (operating point of the same run). That is barely above its saturation voltage at 100 C, so the first-stage gain fell and the offset rose.

**Fix.** The second stage was widened to 16 um, so its Vgs and the first-stage output are about 30 mV lower. The cascode bias was kept, because a higher VCN pushed the output-side cascode into triode at ff. Code 0 at ff is now 0.13 LSB, and the worst code over the corners is 0.19 LSB (`signoff run`).
