Design review
=============

The plan was read by reviewers who had only the specification and the plan. Each
finding below was worked through a concrete case, accepted, and fixed in the plan
before design. The last column names the bench, and where it prints its figure,
that covers the case. Figures quoted in this table come from ``signoff run
signoff/divtap.toml`` on the schematic with estimated wire loads; the core is not
drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A PMOS series switch between PB and the IBIAS pin barely conducts at ss,
       0 C, 1.08 V, so the bias settles at 1 to 2.5 uA; widened to pass 5 uA it
       leaks 65 nA or more in power-down at ff, 1.32 V, 100 C.
     - blocking
     - The switch is a short-channel NMOS with its gate at VDD when on
       (divtap_bias).
     - chain and wake print ``ibias_pin_ua``; supply at ff prints ``pd_na``
   * - R2
     - VDD ripple on the gates of the 63 conducting pass gates couples into the
       string and reaches OUT at about -42 dB at 100 kHz.
     - major
     - Level 1 and 2 gates at W L of 0.25 um2 or less, wider gates only at
       levels 3 to 6; the pair's n-well on its common source. The tap ripple is
       still -50.7 dB at 100 kHz, code 32, ff, against a budget of -56 dB at the
       tap, and this path sets the PSRR (44.8 dB). Listed as an unmet budget.
     - psrr at codes 32 and 63 prints ``tap_ripple_100k_db``
   * - R3
     - Open-loop gain is lowest at ff, 100 C, code 63, and the finite-gain error
       there breaks the 0.4 LSB row.
     - major
     - Gain budget at OUT = 0.891 V at every corner. The lv NMOS Early voltage
       of 1 to 3 V held the simple mirror to about 35 dB in the first stage, so
       the mirror is cascoded. The budget of 66 dB is not reached at ff (54.0 dB
       at code 0, 55.9 dB at code 63); the error it leaves, 0.19 LSB at code 63,
       is within the abs_error row. Listed as an unmet budget.
     - stability prints ``gain_ol_code0_db`` and ``gain_ol_code63_db``;
       transfer prints ``err_code63_lsb``
   * - R4
     - With the nulling resistor at 1/gm the divider pole and the mirror pole
       leave 41 to 54 degrees at a 4 to 6 MHz crossover.
     - major
     - Loop crossover near 1.8 MHz, nulling resistor about 2.3/gm6, output
       source of 42 uA, four times the largest divider current (10 uA).
     - stability at codes 0 and 63, every corner (``pm_deg``)
   * - R5
     - Code-bit and control inverters leak 42 to 150 nA at ff, 1.32 V, 100 C,
       so power-down current can reach 240 nA.
     - major
     - A leakage budget by device group; short-channel devices wherever a
       device is off in power-down, because the long-channel lv NMOS leaks
       more (about 14 nA/um at ff, 100 C, against 2 nA/um at the minimum
       length, from a device sweep of the kit's models run while designing).
     - supply at ff prints ``pd_core_na``, ``pd_decode_na`` and ``pd_refs_na``
   * - R6
     - PB starts at VDD and only the bench's 5 uA pulls it down, so with a large
       bootstrap capacitor PB takes 0.9 to 1.6 us to settle at ss.
     - major
     - 40 kohm of rppd between the switch and PB and a 1 pF bootstrap
       capacitor.
     - wake prints ``pb_settle_ns`` and ``ready_error_lsb``
   * - R7
     - A 30-sample estimate of 3 sigma has about 13% error, so a design at
       2.56 mV prints above 2.8 mV in about one draw in five.
     - major
     - Pair 64 um2 a side; mirror 64 um2 a side in strong inversion.
     - offset (30 samples at each corner); ``make offset300`` gives 2.08 mV
       for mean plus 3 sigma over 300 samples at tt
   * - R8
     - Slew was computed from the second-stage current, not I_tail/Cc.
     - minor
     - Slew taken as I_tail/Cc, about 2.5 V/us.
     - settling prints ``slope_v_per_us``
   * - R9
     - CI time was taken at the minimum of each run.
     - minor
     - One operating point an offset sample, short transients, faults aimed at
       short rows.
     - the CI log of each landing
   * - R10
     - When the tree's path changes, the inner nodes dump their charge on the
       output node, giving 5 to 34 LSB ns for a code 31 to 32 step.
     - minor (stretch)
     - None inside a plain binary tree; the stretch row is printed as a miss.
     - glitch at codes 31 to 32 and back (``area_lsb_ns``)
   * - C1
     - Rows that the specification sets on the extracted core (PSRR at 100 kHz,
       phase margin) are judged in a configuration of kind models, which
       simulates schematics, so layout capacitance at FB and the first-stage
       output, or an LVS mismatch, would pass unseen.
     - major
     - A second configuration of kind analog for divtap_core, with the same
       corners and limits, runs the psrr and stability benches on the
       extracted core with DRC and LVS required. It waits for the core layout.
     - listed in signoff/pending (``core_analog_config``)
