# Offset margin missed at ss

The offset bench's 30 fixed-seed samples gave a mean plus 3 sigma of 2.38 mV at ss, 1.08 V, 0 C, with a sigma of 0.685 mV (`signoff sim`, offset bench, schematic). The design target is 2.3 mV at every corner, which leaves room for the error of a 30-sample estimate.

**Cause.** The divider's ratio mismatch was larger than its budget. Eight 1u by 43u rppd units give about 0.3 mV of offset sigma at code 32, against 0.39 mV from the pair and 0.37 mV from the mirror. The nominal offset of 0.15 mV at ss added to the sample mean.

**Fix.** The divider units became 2u by 95u, four times the area, and the pair grew to 128 um2 a side. The mirror grew to 81 um2 a side, which keeps its pole at 3.6 MHz against a 1.2 MHz crossover at ff. The nominal offset is now within 0.04 mV at code 32 (previous note). The 30-sample run now gives a sigma of 0.58, 0.59 and 0.54 mV and a mean plus 3 sigma of 1.93, 1.97 and 1.84 mV at tt, ss and ff.
