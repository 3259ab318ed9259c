# Model settling short at ss

The first fit of the model's step response settled the code 0 to 63 step in 0.533 us at ss, 1.08 V, 0 C, where the whole chain on transistors takes 0.712 us (model bench, ss, extracted core). The model was 0.18 us fast, while at tt it was 0.08 us slow.

**Cause.** Two simplifications of the fit. The core's step drove SEL through one resistor, the mean of the tree's path resistance at codes 0 and 63 (37 kohm at ss). While the amplifier slews, the input pair's gate charge kicks SEL up, and the kick returns through the path of the tap that the step ends on. At code 63 that path is 56 kohm at ss, so the chain's SEL overshoots by 20 mV and OUT by 1 LSB, against 11 mV in the core's step. The model also had one time constant for both edges, fitted to their mean settling time, while the core's falling edge undershoots and settles 0.1 us later than its rising edge at tt.

**Fix.** The bench now takes each edge of the core's step through the path of its end tap (code 63 for the rise, code 0 for the fall), and the model has a time constant for each direction, `tau_rise` and `tau_fall`, each fitted to its own edge's settling time. The model's code 0 to 63 step now settles within 0.05 us of the transistors at every corner. The rest at ss is the decode's delay and the tree's slower ramp of SEL, which the core's step does not see.
