Design review
=============

The plan was read by reviewers who had only the specification and the plan. Each
finding below was worked through a concrete case, accepted, and fixed in the plan.
Findings R1 to R10 came before design, R11 to R15 from the first circuit's
measurements, R16 to R20 from a review of the revised plan, R21 to R25 from the
signed-off core run as a new user would run it, R26 to R30 from a review of
the plan's amplifier revision, R31 to R34 from a review of the 3.3 V variant's plan, and R35 to R39
from a review of the drawn macro.
The last column
names the bench, and where it prints its figure, or the run that covers the case.

Figures quoted in R1 to R20 and C1 come from ``signoff run signoff/divtap.toml``
and ``signoff run signoff/divtap_core.toml`` on 2026-12-25, with the core drawn
and simulated extracted and the string, tree and decode as schematics with
estimated wire loads, unless the entry names another run. From R21 on, each
entry names the run that gave its figures. C2 records what moved when the string,
tree and decode were drawn and simulated extracted as well.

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
       (divtap_bias). The pin current is 5.001 to 5.013 uA.
     - chain and wake print ``ibias_pin_ua`` (project row ibias_pin); supply at
       ff prints ``pd_na``
   * - R2
     - VDD ripple on the gates of the 63 conducting pass gates couples into the
       string and reaches OUT at about -42 dB at 100 kHz.
     - major
     - Level 1 and 2 gates at W L of 0.25 um2 or less, wider gates only at
       levels 3 to 6, the pair's n-well on its common source, and the decode on
       the filtered VDDQ (R17). The separate tap budget was replaced by the
       total PSRR with margin (R14). The tap ripple is -53.1 dB at 100 kHz,
       code 32, ff.
     - psrr at codes 32 and 63 prints ``tap_ripple_100k_db``; project row
       psrr_100k_margin
   * - R3
     - Open-loop gain is lowest at ff, 100 C, code 63, and the finite-gain error
       there breaks the 0.4 LSB row.
     - major
     - The mirror is cascoded, the pair and second stage are long, and the
       budget is 60 dB at every corner (R18). The stability bench gives 60.4 dB
       at ff, code 0, the lowest of the three corners.
     - stability prints ``gain_ol_db`` at codes 0 and 63 (project row gain_ol);
       transfer prints ``err_code0_lsb`` and ``err_code63_lsb``
   * - R4
     - With the nulling resistor at 1/gm the divider pole and the mirror pole
       leave 41 to 54 degrees at a 4 to 6 MHz crossover.
     - major
     - Loop crossover of 1.1 to 1.2 MHz, a 2.4 pF Miller capacitor with an
       rppd nulling resistor, and an output source of 55 uA, six times the
       largest divider current (9 uA). The phase margin is 63.7 to 70.4 degrees.
     - stability at codes 0 and 63, every corner (``pm_deg``); core_stability
       in the core's own configuration
   * - R5
     - Code-bit and control inverters leak 42 to 150 nA at ff, 1.32 V, 100 C,
       so power-down current can reach 240 nA.
     - major
     - A leakage budget by device group; short-channel devices wherever a
       device is off with VDD across it in power-down, because the long-channel
       lv NMOS leaks more. The power-down current is 107.7 nA at ff, of which
       the decode draws 40.9 nA.
     - supply at ff prints ``pd_core_na``, ``pd_decode_na`` and ``pd_refs_na``
       (project row pd_decode)
   * - R6
     - PB starts at VDD and only the bench's 5 uA pulls it down, so with a large
       bootstrap capacitor PB takes 0.9 to 1.6 us to settle at ss.
     - major
     - The filter bypass closes during the clamp phase, and a wake sink of 15
       to 20 uA pulls PA down until a detector on PB stops it. PB settles in 87
       to 157 ns.
     - wake prints ``pb_settle_ns`` and ``ready_error_lsb`` (project row
       pb_settle)
   * - R7
     - A 30-sample estimate of 3 sigma has about 13% error, so a design at
       2.56 mV prints above 2.8 mV in about one draw in five.
     - major
     - Pair 128 um2 a side and mirror 81 um2 a side, held to 2.3 mV (R15).
     - offset (30 samples at each corner); ``make offset300`` at three corners
   * - R8
     - Slew was computed from the second-stage current, not I_tail/Cc.
     - minor
     - Slew taken as I_tail/Cc. The code 0 to 63 step rises at 1.5 to 1.7 V/us
       from 20 to 80%.
     - settling prints ``slope_v_per_us``
   * - R9
     - CI time was taken at the minimum of each run.
     - minor
     - One operating point an offset sample, short transients, faults aimed at
       short rows. The divider fault reruns the model bench, about 90 s of one
       thread a corner, because its row's figure comes from the model.
     - the CI log of each landing (fresh clone, 2026-12-25: 863 s on 8 cores
       with four drawn leaves and the top, faults 353 s, the longest run the
       model bench at ss, about 205 s)
   * - R10
     - When the tree's path changes, the inner nodes were expected to dump their
       charge on the output node, giving 5 to 34 LSB ns for a code 31 to 32
       step.
     - minor (stretch)
     - The diagnosis was wrong (R23): OUT hardly moves in the first 10 ns, and
       the area is the loop's overshoot of the new level. The stretch row is
       printed as a miss.
     - glitch at codes 31 to 32 and back (``area_lsb_ns``, ``overshoot_lsb``)
   * - R11
     - Above a few MHz PB followed the IBIAS pin's node, which the pin's 1 pF
       of routing pulls towards ground, so the PSRR fell to 11.1 dB near
       3.5 MHz at ff, between the specification's spot frequencies.
     - major
     - The pin diode PA feeds PB through a gate-only rhigh filter of about a
       megohm, with a 4 pF cap_cmim from PB to VDD and a bypass that is closed
       during the wake. PB's worst residual over 100 kHz to 20 MHz is -34.6 dB,
       and the worst PSRR over the band 20.6 dB (ss, code 63, 20 MHz).
     - psrr prints ``psrr_band_min_db`` and ``pb_residual_db`` (project rows
       psrr_band and pb_residual); ``make psrr-extra`` with 5 pF on the pin
   * - R12
     - Opening the loop at FB with a 1 GH inductor left the divider output
       without the input pair's gate capacitance and overstated the phase
       margin by 2.4 to 2.9 degrees.
     - minor
     - The loop gain is measured by Tian's method with the loop closed.
     - stability; its unit test has a loop whose break point carries a load
   * - R13
     - The datasheet blamed the pass-gate drive for the PSRR dip near 3 MHz,
       which the amplifier's path through PB set.
     - minor
     - The datasheet's PSRR text follows the split-supply measurement.
     - ``make psrr-extra`` (psrr_core and psrr_decode benches)
   * - R14
     - The budgets of 66 dB of open-loop gain and -56 dB of tap ripple were
       missed while the rows held.
     - minor
     - Totals with margin replace the allocation: absolute error at most
       0.3 LSB and PSRR at 100 kHz at least 43 dB at every corner. They read
       0.189 LSB and 46.8 dB at ff.
     - project rows abs_error_margin and psrr_100k_margin
   * - R15
     - Offset read 2.38 mV at ss for 30 samples, above the 2.3 mV design
       target.
     - minor
     - Larger pair, mirror and divider units; the 30-sample mean plus 3 sigma
       is 1.94 to 1.96 mV.
     - project row offset_margin; ``make offset300`` at tt, ss and ff
   * - R16
     - With PA at the pin, a filter pole of 300 kHz leaves PB's residual at
       -28 dB with 1 pF and about -15 dB with 5 pF on the pin.
     - major
     - Filter pole below 100 kHz from the rhigh resistors, VDD on the bottom
       plate of PB's capacitor, and the filter's resistors in an n-well on VDD.
     - psrr prints ``pb_residual_db``; ``make psrr-extra`` with 5 pF on the pin
   * - R17
     - The pass-gate path alone gave -22.7 dB at OUT at 3.5 MHz.
     - major
     - The decode runs from VDDQ, 150 kohm of rppd and 10 pF of cap_cmim. Its
       droop at the 31 to 32 change is 27.8 to 44.8 mV, and settling holds at
       0.71 us at ss.
     - glitch prints ``vddq_droop_mv``; settling at ss; psrr_decode in
       ``make psrr-extra``
   * - R18
     - The absolute error at ff rested on a systematic offset of about +0.6 mV
       cancelling a gain error of -0.30 LSB.
     - major
     - Open-loop gain at least 60 dB and systematic offset within 0.3 mV at
       every corner. The nominal offset is 0.02 to 0.11 mV.
     - project rows gain_ol, systematic_offset and abs_error_margin
   * - R19
     - A switch-sized PMOS bypass runs near threshold at ss, 1.08 V, 0 C, so
       PB's last 100 mV takes 0.4 to 0.7 us.
     - minor
     - A 12u/0.5u PMOS bypass with its n-well on PA, 0.25 times PA's 1/gm at
       that crossing, held closed for about 0.55 us after the clamp release.
     - wake at ss and at the crossings (``pb_settle_ns``); bias_ss block deck
   * - R20
     - A divider of 60 to 67 kohm draws up to 14.9 uA at code 63.
     - minor
     - The divider is 99 kohm.
     - stability at code 63
   * - R21
     - The faults pb_cap_to_vss and divider_unit_length rebuilt the layout side
       by side, and the kit's PCell library writes each preprocessed module to
       the temporary folder under a fixed name and deletes it after loading, so
       one KLayout run lost a file that the other was loading and CI ended
       SIGNOFF FAIL.
     - blocking
     - Every KLayout run of the project gets its own temporary folder
       (``KLAYOUT_RUN`` in the Makefile). Six ``make layout`` runs at once in
       separate clones, three rounds, twice: 0 failures in 36 with the fix, 3 in
       36 with a shared folder (note: KLayout runs at once lose the kit's
       PCells).
     - the faults in ``.ci/run``; six concurrent layout builds, recorded once
   * - R22
     - The stability bench measured codes 0 and 63 only, but the phase margin is
       lowest at mid-range, where the string's source impedance at SEL peaks.
     - minor
     - The stability bench measures codes 0, 32, 40 and 63. At ff it gives 65.9,
       61.5, 61.5 and 63.6 degrees (CI run of 2026-12-25, four leaves
       extracted); the row's worst is 61.5 degrees at code 40.
     - stability prints ``pm_deg`` and ``pm_codeK_deg`` at the four codes; its
       unit test has a loop whose worst code is in the middle
   * - R23
     - The glitch diagnosis of R10 was wrong. OUT moves by at most 0.04 LSB in
       the first 10 ns after either change at any corner; the area is the
       loop's overshoot of the new level, which peaks 230 to 350 ns after the
       edge (glitch waveforms of the CI run of 2026-12-25).
     - minor (stretch)
     - README, datasheet and R10 corrected. The glitch bench prints the peak
       overshoot past the new level at each edge, 0.076 LSB rising and 0.154 LSB
       falling for a 1 LSB step at ff. The amplifier revision aims at a step
       without overshoot.
     - glitch prints ``overshoot_up_lsb``, ``overshoot_down_lsb`` and
       ``overshoot_lsb``; unit tests with a known answer, both orders and
       garbled input
   * - R24
     - At ss with worst-case passives, 1.08 V and 100 C, a crossing that the
       ranges allow and the project did not run, PB settles in 331 ns against
       the project's 300 ns. OUT is within 0.051 LSB at READY.
     - minor
     - The crossing joins ``make crossings``. Three attempts on the arrival
       detector (a larger integrating capacitor, and a resistor leak of two
       values) recovered that crossing but pushed other corners to 300 to
       400 ns, so the circuit is unchanged and the row is listed as missed in
       signoff/pending (note: PB settling at ss, 1.08 V, 100 C with worst-case
       passives).
     - ``make crossings`` (wake, ``pb_settle_ns``)
   * - R25
     - At code 63 the PSRR collapses at low supply and high temperature,
       because the output source, with 0.19 V across it, leaves saturation
       (36.2 dB at 100 kHz and 15.4 dB at 1.9 MHz at ss, 1.08 V, 100 C).
     - major
     - The output source moved to its own line PO at half its old current
       density (220u/2u at 55 uA). PSRR at 100 kHz, code 63, is 46.5 dB or more
       at the three corners (project row psrr_100k_code63) and 39.7 dB at ss,
       1.08 V, 100 C with worst-case passives, where it stays in
       signoff/pending with the band (19.1 dB) and the open-loop gain at ff,
       1.08 V, 100 C (55.8 dB). A source at 750 squares lost more PSRR to its
       doubled gm and gate-drain capacitance than its headroom gained (note:
       Output source on its own line).
     - psrr prints ``psrr_100k_code63_db``; crossing rows of
       signoff/divtap.toml through ``at``; ``make crossings``
   * - R26
     - Raising the mirror pole by current alone lifts the mirror's overdrive and
       leaves the pair's output-side device out of saturation at ff, 100 C,
       code 63, and the tail with about 0.1 V at ss, 0 C.
     - major
     - Reshaping at the same area fails too: the mirror's gate is its cascode's
       drain, and 18u/4.5u at 7.5 uA leaves 16 mV for the cascode at ff, 100 C,
       with the open-loop gain at 52 to 58 dB. The mirror keeps 9u/9u at
       2.5 uA; the phase margin comes from a 1.2 pF feed-forward cap across the
       divider's upper half and Rz. Worst-code phase margin 73.2 degrees at ff
       (was 61.5), open-loop gain 60.0 dB at ff, offset within the margins.
     - stability (``pm_codeK_deg``, ``gain_ol_codeK_db``) and offset at every
       corner
   * - R27
     - A wider output source on PB couples OUT into PB through its gate-drain
       capacitance, so a code step lifts PB and cuts the tail's current.
     - major
     - The output source has its own line PO, from its own diode POD on the
       IBIAS pin, filtered by four rhigh units and tied to VDD by 7.8 pF; the
       tail and cascode bias keep PB, whose current is turned round from POD.
       PO's residual is -37.7 dB and PB's -31.3 dB at worst over the band.
     - psrr prints ``pb_residual_db`` and ``po_residual_db`` (project rows
       pb_residual and po_residual); settling at ss
   * - R28
     - Every device on PB runs at PA's inversion coefficient, so a low-inversion
       output source on PB makes the line's gate charge too large for the wake.
     - major
     - Each line has its own wake sink and arrival detector, and a bypass with
       an NMOS dummy on the opposite phase. PB settles in 293 ns and PO in
       224 ns at worst over the three corners; at the 1.08 V, 100 C crossings
       PB takes 414 to 660 ns and PO up to 529 ns, listed in signoff/pending
       (note: Wake of the two gate lines).
     - wake prints ``pb_settle_ns`` and ``po_settle_ns`` (project rows
       pb_settle and po_settle, crossing rows through ``at``)
   * - R29
     - A source at a low inversion coefficient leaks a large part of its on
       current with its gate at VDD.
     - major
     - A PMOS switch in series on the VDD side of the output source (40u/0.13u)
       and of the tail (4u/0.13u), off in power-down. At ff, 1.32 V, 100 C the
       output source group leaks 21.0 nA, the tail 1.2 nA, the cascode bias
       0.7 nA and the lines and logic 80.4 nA; the macro's power-down current is
       157.9 nA against 200 nA.
     - supply prints ``pd_output_source_na``, ``pd_tail_na``,
       ``pd_cascode_bias_na`` and ``pd_lines_logic_na``
   * - R30
     - A 2% overshoot still leaves 1.5 to 4 LSB ns of glitch area, and the VDDQ
       droop at the major carry adds a term that stays at any phase margin.
     - major for the revision's aim
     - A 1 LSB step overshoots by at most 0.085% (ff; project row overshoot).
       The glitch bench reruns the step with VDDQ held and prints the loop term
       (0.18 LSB ns at ff) and the droop term (0.51 LSB ns at tt) apart. Two more
       VDDQ caps were the one recorded attempt on the droop term; the glitch
       area is 0.14 to 0.52 LSB ns, a stretch row.
     - glitch prints ``overshoot_pct``, ``glitch_loop_lsb_ns`` and
       ``glitch_droop_lsb_ns``; unit tests with known answers
   * - R31
     - At code 0 the input pair's gates sit at 0.15 V. A pair at the gm/Id the
       settling needs has its source near 0.83 V at tt, below the 1 V at which
       a stacked hv cascode mirror holds its drains, so codes 0 to about 30
       would lose the first stage's gain.
     - major
     - divtap_hv_amp uses a simple hv NMOS mirror (60u/5u) whose diode node
       sits at one hv NMOS gate-source voltage, under a 40u/3u pair. The
       pair's source-drain voltage at code 0 less 5 kT/q and 50 mV is
       131.8 mV at tt, 150.7 mV at ss and 88.4 mV at ff
       (project row headroom_code0), and the open-loop gain at code 0 is
       77.8 dB or more (``signoff run signoff/divtap_hv.toml``, 2026-12-26).
       ``make crossings-hv`` on the same day gave 43.3 mV at sf, 100 C and
       194.8 mV at fs, 0 C, both with VDDH at 2.97 V.
     - stability prints ``headroom_code0_mv`` and ``gain_ol_code0_db``; unit
       tests with known answers (``tests/test_hv_measures.py``)
   * - R32
     - With EN high, VDD collapses while VDDH stays up. A cross-coupled
       shifter keeps its state on leakage, so the macro keeps drawing about
       80 uA from VDDH and OUT is driven to about 1.5 V at every code.
     - major
     - bias_en and clamp cross into VDDH through divtap_hv_ctrl, an hv NMOS
       against a 0.3u/25u hv PMOS load with its gate at VSS, whose output
       rests at the power-down state whenever the NMOS is off or VDD is
       absent. The supply_loss bench wakes the macro at code 63, ramps VDD to
       0 in 1 us with EN high and reads, 2 us later, at most 10.4 nA from
       VDDH (ff) and at most 1.2 uV at OUT (``signoff run
       signoff/divtap_hv.toml``, 2026-12-26). The planted fault
       hv_ctrl_load_to_vddh returns the load's gate to VDDH and shows the
       finding's case: 78 uA and 1.50 V at tt (``signoff sim``, supply_loss).
     - supply_loss (project rows loss_current and loss_out, every corner);
       fault ``hv_ctrl_load_to_vddh`` caught by loss_current
   * - R33
     - The variant keeps 17 lv inverters on VDD, which at 2 to 7 nA each at
       ff, 1.32 V, 100 C could take the power-down current past 200 nA.
     - minor
     - The supply bench feeds the lv inverters (VDD), the hv shifters and
       drivers (the decode's VDDH pin) and the rest (the core's VDDH pin and
       the references) from separate sources. At ff the groups draw
       21.2 nA, 2.2 nA and 17.4 nA, 40.8 nA in all (``signoff run
       signoff/divtap_hv.toml``, 2026-12-26).
     - supply prints ``pd_lv_inverters_na``, ``pd_hv_shifters_na`` and
       ``pd_rest_na``; unit tests with known answers
   * - R34
     - VDDH drops and returns while EN and READY are high. The control
       shifters come back active from their VDD inputs, the clamp is never
       applied, and READY stays high while OUT climbs back from VSS.
     - minor
     - The variant's section of the README states that EN must be low
       whenever VDDH is outside its range, not only at power-up. No bench
       covers the case; the sequencer cannot see VDDH.
     - none (a usage rule)
   * - R35
     - The macro was 247.15 by 565.40 um (0.140 mm2) with 15% of it covered by
       devices, the core 75,192 um2 at 17%.
     - major
     - The core is redrawn in two columns with its capacitors over the
       resistors and the routing channel: 205.74 by 170.39 um, 35,056 um2. The
       decode is a strip under the tree with its caps over it, and the macro is
       230.00 by 267.59 um, 61,546 um2.
     - project rows core_area (signoff/divtap_core.toml) and macro_area
       (signoff/divtap_top.toml)
   * - R36
     - At ss the wake bench's operating point failed at an rhigh node inside
       PB's filter and ngspice fell back to a transient operating point.
     - minor
     - The filters' inner nets (nf1, nfo1 to nfo3) are labelled in the layout,
       and each line follows its diode through its bypass, closed in
       power-down, so every filter node has a DC path. At every corner the
       wake's operating point converges by dynamic gmin stepping, with no
       transient fallback; at ss and ff ngspice first warns of a singular
       matrix at a divider node.
     - wake at every corner, its log
   * - R37
     - An empty file, run_sch_w.sp, sat at the project's root.
     - minor
     - Removed.
     - the tree
   * - R38
     - CI took 1340 s on a clean clone, most of the faults' time in the divider
       fault rerunning the model bench at every corner.
     - minor
     - The model bench runs the transistors' transfer beside the fit, 205.6 s
       to 117.0 s at ss with the same figures. With the revision's rows and the
       glitch bench's second run, CI took 807 s on a clean clone on 8 cores;
       the longest single run is the model bench at ss, about 190 s.
     - CI's wall time
   * - R39
     - The LEF's origin was not the lower-left corner, no pin had a direction
       or use, and VDD and VSS were stubs on Metal5.
     - minor
     - The top's origin is (0,0); every pin has its DIRECTION and USE; VDD and
       VSS are two pairs of 3 um stripes on TopMetal2 across the macro, with
       TopMetal1 free under the upper pair outside the decode's cap plates.
     - the top's configuration (LEF check); build/lef/divtap.lef
   * - R40
     - A wake 1 us after a 100 ns power-up ramp raised READY with OUT at the
       rail, since VDDQ was still charging.
     - major
     - VDDQ is tied to VDD while CLAMP is high.
     - power_up (project rows power_up_wake, macro_power_up_wake)
   * - R41
     - The variant's first wake after a 100 ns power-up ramp raised READY at
       ss with OUT at the VDDH rail, since VDDQH was still charging.
     - major
     - VDDQH is tied to VDDH while the clamp is applied.
     - power_up of divtap_hv (row power_up_wake)
   * - C1
     - Rows that the specification sets on the extracted core (PSRR at 100 kHz,
       phase margin) were judged on schematics, so layout capacitance or an LVS
       mismatch would pass unseen.
     - major
     - The core is drawn by scripts/layout/divtap_core.py. Every row of
       signoff/divtap.toml simulates it extracted, and signoff/divtap_core.toml
       (kind analog) requires zero DRC errors, an LVS match and its own phase
       margin row (60.0 degrees at ff).
     - ``signoff run signoff/divtap_core.toml``; a planted layout fault that
       LVS catches
   * - C2
     - The string, tree and decode were simulated as schematics with wire-load
       estimates. The drawn tree put 21 to 47 fF on each B and BN line, most of
       it between a bit's own two lines, against estimates of 5 to 25 fF, and
       the decode's skew row then read 311 to 830 ps.
     - major
     - Every leaf is drawn, checked alone (DRC, LVS and one row) and simulated
       extracted in every row; a VSS line between each bit's lines and beside
       SEL; wider line drivers (skew 19 to 21 ps). The analog top is assembled,
       with DRC, LVS, its LEF and the absolute error on the whole macro
       extracted (0.189 LSB at ff). The figures that moved are in the note
       Figures once the string, tree and decode were extracted.
     - ``signoff run`` on each leaf's configuration and on
       ``signoff/divtap_top.toml``; ``make rules`` on every GDS
