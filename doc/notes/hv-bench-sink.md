# The 3.3 V variant's bias sink charged its cascode to 83 V

The bias helper's wake deck, run with the benches' own IBIAS sink, settled PB and PO in 315 to 638 ns against 300 ns at every corner (`signoff sim benches/hv/blocks/bias_ctrl.toml bias_wake`), while a corrected copy of the sink gave 95 to 200 ns.

**Cause.** The bench's hv sink holds its output drain at the reference diode's voltage through a regulated cascode whose gate is an ideal controlled source with a gain of 100. In power-down the pin is at VSS, the loop saturates, and the unbounded source drove the cascode's gate to about 83 V. At the wake the charge under that gate drew about 115 uA out of the pin for 120 ns, which is what delayed the lines. A hard min() clip at 3 V fixed the wake, but left some operating points of the transfer bench unsolved.

**Fix.** The loop's drive now saturates smoothly between 0 and 3 V through a tanh, as an amplifier's output would. The pin current reads 5.000 uA at tt and ss (wake bench), and the lines settle in the times above.
