# divtap_hv bias: wake of PB and PO

divtap_hv_bias wakes its two gate lines by landing them on extra diode units. From the enable until the hold runs out, sixteen PO units and eight PB units are tied to the lines as diodes. For the first 95 to 120 ns a fixed sink draws about 5 uA a unit from them, with POD tied to PO and PA tied to PB. The ties then open and the sinks copy POD's current, so each line follows POD's gate voltage at many times a diode's gm while POD settles on the pin alone. The first cut, which followed divtap_bias, missed the 300 ns settling at every corner it was run at, and two later steps missed at ss. Every figure below comes from `signoff sim benches/hv/blocks/bias_ctrl.toml` with the deck named.

| Wake | PB settle (ss, tt, ff) | PO settle (ss, tt, ff) | Deck |
|---|---|---|---|
| divtap's sinks and integrating detectors | 986 ns at tt | 806 ns at tt | bias_wake |
| sinks stopped by level detectors | 440, 140, 619 ns | 276, 52, 412 ns | bias_wake_bounded |
| fixed sink on the landing units | 29 mV off PA's level at ss | 17 mV off POD's level at ss | bias_wake_bounded |
| copy of POD's current alone | 359, 285, 297 ns | 403, 320, 326 ns | bias_wake_bounded |
| rough phase, then the copy (kept) | 200, 134, 159 ns | 189, 95, 153 ns | bias_wake_bounded |

The deck took each line's final value at 2.99 us for the first three rows, from an operating point for the fourth and at 14.99 us for the last, since the filters drift for microseconds after the landing.

## Detectors

With hv devices the sinks' gates swing the whole of VDDH. In the first cut, which kept divtap's sinks and integrating detectors, the lines ran 220 to 250 mV past their final values at tt, part of it from the bench sink's fault below. Level detectors (a unit on the line against a fixed 2.3 uA) stopped PO 26 mV short at ss and let it run 87 mV past at ff. The hv diodes sit close to strong inversion at ss, 0 C (gm/Id near 7 for a PB unit and 9 for a PO unit), so PO, left 30 mV short, needs about 150 ns more on its own diode.

The fix replaces the detectors with the landing described above, which settles each line at nine to seventeen times a diode's gm.

## Fixed sink

A long hv NMOS with its gate at VDDH carries within 15% of the same current at the three corners, but it does not track the PMOS units' current density. At ss, 0 C the lines landed 29 mV (PB) and 17 mV (PO) away from where their diodes settle, and then drifted through the filters for microseconds.

The fix makes the sink a copy of POD's current (two units into an NMOS mirror), so the lines land 2 to 5 mV low at every corner.

## Copy alone

With POD split from PO from the enable, POD alone had to charge the IBIAS pin's 1 pF from VSS to 2 V. It dipped to 1.91 V at ss and took about 250 ns to recover, and the lines followed it.

The fix adds a rough phase of about 100 ns, timed by 1 uA into 55 fF. In that phase POD and PA are tied to the lines and a fixed sink pulls the units, so the pin's charge comes from the lines, which must fall anyway. The fixed sinks stop on the edge of ROUGH and the copies start on the edge of FINE, so both inverters drive sharp edges.

## Operating point of the residual bench

The first hold had no DC path once awake. The .op of the residual bench then found HOLD at the inverter's threshold with PB and PO near VDDH, and printed positive residuals at tt and ff. A PMOS on HOLD_B now latches HOLD at VDDH once it trips, and the bench checks that the landing has ended and that the pin carries 5 uA before it runs the .ac.

## Bench sink

The IBIAS sink in `benches/hv/include/references.sp` regulated its output cascode with an unbounded VCVS, since replaced by a drive that saturates between 0 and 3 V (note 'The 3.3 V variant's bias sink charged its cascode to 83 V'). While the pin sat at VSS in power-down, the regulator drove the cascode's gate to about 83 V. The charge stored under that gate then drew about 115 uA out of the pin for 120 ns at the wake. With that sink the bias_wake deck printed PB settling in 638, 378 and 322 ns and PO in 621, 365 and 315 ns at ss, tt and ff. bias_wake_bounded limits the regulator to 3 V and is otherwise the same deck, and every row above but the first comes from it.
