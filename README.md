# divtap

divtap is a 6-bit buffered resistor-string DAC hard macro for IHP SG13G2. It sets the trip threshold of a processor's supply-droop detectors from 0.300 V to 0.891 V in steps of 9.375 mV (1 LSB), untrimmed, while it shares a noisy 1.2 V core supply with logic. A string of 64 rppd units between VREFL (0.15 V) and VREFH (0.45 V) gives the taps, a binary NMOS pass-gate tree selects one, and a two-stage Miller amplifier with a gain of 2 drives the 2 pF load of the detector comparators:

    OUT(k) = 2 VREFL + k (VREFH - VREFL) / 32,   k = CODE[5:0]

The PMOS current sources take their gates from two bias lines, each tied to VDD by a cap_cmim and fed from its own diode through a few hundred kilohms to a megohm of rhigh that carries no DC current. PO, from the pin diode POD, drives only the amplifier's output source, at half the current density of the tail, so that the source keeps its headroom at code 63 and a step at OUT does not disturb the tail. PB, from the diode PA, drives the tail and the cascode bias. VDD ripple moves each PMOS gate with its source, so the current sources inject almost no ripple into the amplifier, and the filters keep the IBIAS pin's capacitance off the lines. In power-down PMOS switches in series with the output source and the tail cut their leakage. The code-bit inverters run from VDDQ, a low-pass of VDD, so that VDD ripple stays off the pass-gate drive. While the clamp holds OUT, a PMOS ties VDDQ to VDD, so that the first wake after power-up finds the pass-gate drive charged. A small sequencer wakes the macro in a fixed number of clock cycles and raises READY once OUT has settled. In power-down the string, bias and amplifier draw no current and a clamp holds OUT at ground.

```
 VREFH ── divtap_string (64 rppd, foot switch) ── VREFL           IBIAS (5 uA drawn out)
               │ 64 taps                                             │
          divtap_tree (126 NMOS pass gates) ── SEL ──(+) divtap_core ─┴── OUT ── 2 pF
               │                                      amp, divider, bias, clamp
 CODE[5:0] ── divtap_decode ── B, BN                   ▲ bias_en, clamp
 CLK, EN, RST_N ── divtap_seq ─────────────────────────┘ ── READY
```

The divtap datasheet is the user guide: ports, operating conditions, the figures at each corner, the wake and power-down timing, how to use the Verilog-A model, the layout, and what is not met.

## Results

Every figure below comes from the `signoff run` of each configuration in `.ci/run` on a clean clone on 2026-12-26 (the CI run, 1398 s on 8 cores with the 3.3 V variant). The string, tree, decode and core are each drawn and simulated as Magic's extraction of their layout, with wiring capacitance, joined by the analog top's schematic. The whole macro, extracted flat from the top's GDS with the wires between the leaves, gives the same absolute error (0.159 LSB at ff, `signoff/divtap_top.toml`). The model row comes from the model bench at each corner, which runs the Verilog-A model and the transistors on the same transfer bench. The sequencer rows come from their own benches, which have no corner. The worst of the three corners is given.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| Whole chain with the sequencer, worst error at the check points (typical) | at most 0.5 LSB | 0.207 LSB | tt | met |
| Whole chain with the sequencer, every corner | at most 0.5 LSB | 0.402 LSB | ss | met |
| Absolute error over all 64 codes | at most 0.4 LSB | 0.159 LSB | ff | met, also on the whole macro extracted |
| Buffer input offset, mean and 3 sigma of 30 samples | within 2.8 mV | 1.57 mV | tt | met |
| PSRR at 100 kHz, code 32 | at least 40 dB | 48.4 dB | ss | met |
| PSRR at 20 MHz, code 32 (stretch) | at least 20 dB | 23.0 dB | ss | met |
| Ripple transient at 1 MHz against the ac PSRR | within 3 dB | 0.006 dB | tt | met |
| Phase margin into 2 pF, codes 0, 32, 40 and 63 | at least 55 deg | 73.2 deg (code 40) | ff | met |
| Code 0 to 63 step settled within 0.5 LSB | at most 1 us | 0.85 us | ss | met |
| Code-change glitch area, codes 31 to 32 and back (stretch) | at most 0.5 LSB ns | 0.516 LSB ns | tt | missed; on the whole macro extracted, outside CI, missed at ff too (1.320 LSB ns) |
| EN to READY | at most 2 us | 1.905 us | all | met |
| OUT at code 63 when READY rises | at most 0.5 LSB | 0.141 LSB | ff | met |
| Active current from VDD and the references | at most 120 uA | 80.6 uA | tt | met |
| Power-down current, sequencer excluded | at most 200 nA | 164.0 nA | ff | met |
| Model against the transistors, worst code | within 0.25 LSB | 0.0041 LSB | ff | met, model against the extracted leaves |
| Sequencer testbench around the model | 0 failures | 0 failures | tt | met, model (typical card) and Icarus |
| Sequencer reset test in Icarus | 0 unknown outputs | 0 | tt | met, Icarus |
| Sequencer routed through the kit's OpenROAD flow | 0 violations | 0 | | met, routed block |
| Sequencer slack with a 5% derate, slow and fast corners | at least 0 ns | 0.129 ns | fast | met, routed block |

The configuration adds rows of the project's own from the design review, all met on the extracted leaves at every corner:

| Row | Limit | Worst figure | Corner |
|---|---|---|---|
| IBIAS pin current | 4.9 to 5.1 uA | 5.013 uA | ff |
| PB settled within 10 mV after EN | at most 300 ns | 293 ns | ss |
| PO settled within 10 mV after EN | at most 300 ns | 224 ns | ss |
| Worst PSRR from 100 kHz to 20 MHz, codes 32 and 63 | at least 20 dB | 20.9 dB | ss |
| PSRR at 100 kHz, code 63 | at least 40 dB | 46.6 dB | ss |
| Worst residual of PB against VDD over the same band | at most -30 dB | -31.3 dB | ff |
| Worst residual of PO against VDD over the same band | at most -30 dB | -37.7 dB | ff |
| PSRR at 100 kHz with margin | at least 43 dB | 48.4 dB | ss |
| Open-loop gain at codes 0, 32, 40 and 63 | at least 60 dB | 60.0 dB | ff |
| Overshoot of a 1 LSB code step, VDDQ held | at most 0.4% | 0.085% | ff |
| Systematic input offset | within 0.3 mV | 0.018 mV | ss |
| Absolute error with margin | at most 0.3 LSB | 0.159 LSB | ff |
| Offset, 30 samples, with margin | within 2.3 mV | 1.62 mV | ss |
| Decode power-down current | at most 80 nA | 51.8 nA | ff |
| OUT at code 63 when READY first rises after VDD is ramped from 0 V in 100 ns and RST_N released 1 us later | at most 0.5 LSB | 0.141 LSB | ff |
| Output noise, 100 Hz to 100 MHz, code 32 (estimate from .noise) | at most 940 uV | 185 uV | ff |

Two more project rows hold the model itself, from the same model bench runs. The model's own absolute error is at most 0.158 LSB (ff) against 0.3 LSB, and its code 0 to 63 settling time is within 0.022 us of the transistors' (ss) against a limit of 0.1 us.

The active, power-down and offset rows are also run at every corner.

Each leaf has a configuration of its own (kind analog) that passes the kit's DRC and LVS and holds one row on the leaf alone, and the analog top has one that passes DRC, LVS and the LEF check on the whole macro:

| Configuration | Row | Limit | Worst figure | Corner |
|---|---|---|---|---|
| `signoff/divtap_string.toml` | worst tap against the ideal ladder, at OUT | at most 0.1 LSB | 0.085 LSB | ff |
| `signoff/divtap_tree.toml` | path from tap 63 to SEL at code 63 | at most 150 kohm | 53.9 kohm | ss |
| `signoff/divtap_decode.toml` | B to BN skew, every bit and edge, extracted tree as the load | at most 50 ps | 37.4 ps | ss |
| `signoff/divtap_core.toml` | phase margin of the core alone, SEL through an rppd stand-in for the tree | at least 55 deg | 71.8 deg | ff |
| `signoff/divtap_core.toml` | area of the drawn core | at most 40,000 um2 | 35,056 um2 | |
| `signoff/divtap_top.toml` | absolute error over all 64 codes, whole macro extracted | at most 0.4 LSB | 0.159 LSB | ff |
| `signoff/divtap_top.toml` | OUT at code 63 when READY first rises after a 100 ns power-up ramp, whole macro extracted | at most 0.5 LSB | 0.141 LSB | ff |
| `signoff/divtap_top.toml` | area of the assembled macro | at most 70,000 um2 | 61,546 um2 | |

The macro measures 230.00 by 267.59 um (0.062 mm2) with its origin at the lower-left corner, and the core 205.74 by 170.39 um (35,056 um2); both are rows of their configurations. `make layout` builds the GDS and `make lef` the LEF abstract, in which every pin has its direction and use and VDD and VSS run as two pairs of 3 um stripes on TopMetal2 across the macro for the flow's power grid; neither file is committed. The project's rule script finds no LU.b or wide-metal violation on any leaf or on the top (`make rules`).

The sequencer's routing and slack rows come from `scripts/flow/seq_flow.py`. The script takes divtap_seq through the kit's stock OpenROAD flow and times the routed block with its OpenRCX parasitics, once with the slow Liberty (1.08 V, 125 C) and once with the fast one (1.32 V, -40 C). The worst slack counts setup, hold, recovery and removal, and is 0.376 ns at the slow corner and 0.129 ns at the fast one.

The glitch row is a stretch row. The bench reruns each step with the decode's supply VDDQ held by an ideal source and prints the loop's term and the droop's term apart. The revised loop overshoots a 1 LSB step by at most 0.085% (ff), so its term is at most 0.18 LSB ns; what is left is the VDDQ droop at the major carry, 0.51 LSB ns at tt, where the whole area reads 0.516 LSB ns against 0.5. These figures are from the leaves extracted and joined by the top's schematic. The whole macro's figures, larger with the wires between the leaves, come from a run outside CI and are in the datasheet's Electrical characteristics.

## The 3.3 V variant divtap_hv

divtap_hv is divtap with its analog path on VDDH, a 3.3 V supply, and sg13_hv transistors, so that the threshold reaches above the 1.2 V core supply and a detector on the 3.3 V domain can compare the core supply with OUT directly. With VREFL at 0.15 V and VREFH at 0.75 V, OUT runs from 0.300 to 1.481 V in steps of 18.75 mV (1 LSB), and VREFH up to 1.35 V gives the extended range (1 LSB 37.5 mV, code 63 at 2.6625 V). The logic pins, the sequencer and the code-bit inputs stay on VDD. The string and divider are divtap's, the string placed from its own layout and simulated extracted. The hv blocks are schematics with estimated wire loads and are not drawn yet.

```
 VREFH ── divtap_string (reused, foot switch on PU at VDD) ── VREFL
               │ 64 taps
          divtap_hv_tree (126 hv NMOS) ── SEL ──(+) divtap_hv_core ── OUT ── 2 pF
               │ B, BN at VDDQH levels               amp, divider, bias, clamp on VDDH
 CODE[5:0] ── divtap_hv_decode (lv inverters on VDD, divtap_hv_shift, hv drivers on VDDQH)
 CLK, EN, RST_N ── divtap_seq (on VDD) ── bias_en, clamp ── divtap_hv_ctrl ── core controls
 READY ◄────────┘                                             IBIAS (5 uA drawn out, from VDDH)
```

Each code bit drives a cross-coupled hv level shifter from a pair of lv inverters on VDD, and hv drivers on VDDQH, a low-pass of VDDH, drive the tree's gates. bias_en and clamp cross into VDDH through divtap_hv_ctrl, a ratioed shifter whose hv NMOS conducts only while the macro is active, against a long hv PMOS load with its gate at VSS. Its output therefore falls back to the power-down state whenever VDD is lost, and the macro then draws no bias current and clamps OUT (review R32). While the clamp is applied, and whenever VDD is lost, an hv PMOS driven from the clamp's shifter ties VDDQH to VDDH, so the pass-gate drive is charged when the clamp releases, even on the first wake after a fast power-up. The amplifier's first stage has a simple hv NMOS mirror, so the input pair keeps its headroom at code 0, where its gates sit at 0.15 V (review R31).

EN must be low whenever VDDH is outside 2.97 to 3.63 V, not only at power-up. The sequencer runs on VDD and cannot see VDDH, so if VDDH drops and returns while EN is high, the clamp is never applied and READY stays high while OUT climbs back (review R34). No further wait is needed once both supplies are in range: EN may rise as soon as they are.

| Port | Direction | Range |
|---|---|---|
| VDDH | supply | 2.97 to 3.63 V |
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREFL, VREFH | analog in | 0.15 V, 0.75 V (extended range: VREFH up to 1.35 V) |
| IBIAS | analog in | 5 uA drawn out of the pin, from VDDH |
| CODE[5:0], EN, RST_N, CLK | digital in | VDD levels |
| READY | digital out | VDD levels |
| OUT | analog out | 0.300 to 1.481 V into 2 pF, at VSS in power-down |

### Results of divtap_hv

Every figure below comes from `signoff run signoff/divtap_hv.toml` on 2026-12-26 (7 min 13 s on 8 cores, the planted fault included), with the hv blocks as schematics and the string extracted. The worst of the three corners is given; VDD and VDDH move together (tt 1.2 and 3.3 V at 25 C, ss 1.08 and 2.97 V at 0 C, ff 1.32 and 3.63 V at 100 C). Every row is met except the model's agreement, whose model and bench are not built yet and which stands in `signoff/pending`, so the configuration ends with SIGNOFF OPEN.

| Row | Limit | Worst figure | Corner | Typical |
|---|---|---|---|---|
| Whole chain with the sequencer, worst error at the check points | at most 0.5 LSB | 0.100 LSB | ss | 0.076 LSB |
| Absolute error over all 64 codes | at most 0.4 LSB | 0.085 LSB | ff | 0.074 LSB |
| Buffer input offset, mean and 3 sigma of 30 samples | within 5.6 mV | 3.29 mV (mean -0.39, sigma 0.97 mV) | tt | |
| PSRR from VDDH at 100 kHz, code 32 | at least 40 dB | 57.7 dB | ff | 59.3 dB |
| PSRR from VDD at 100 kHz, code 32 | at least 40 dB | 64.6 dB | ss | 71.7 dB |
| Ripple transient on VDDH at 1 MHz against the ac PSRR | within 3 dB | 0.015 dB | ss | 0.013 dB |
| Open-loop gain at codes 0, 32, 40 and 63 | at least 60 dB | 77.8 dB (code 0) | ff | 80.5 dB |
| Phase margin into 2 pF, codes 0, 32, 40 and 63 | at least 55 deg | 82.1 deg | ff | 86.3 deg |
| Pair headroom at code 0 over 5 kT/q and 50 mV (review R31) | at least 0 mV | 88.4 mV | ff | 131.8 mV |
| Code 0 to 63 step settled within 0.5 LSB | at most 1 us | 0.66 us | ss | 0.58 us |
| Overshoot of a 1 LSB code step, VDDQH held | at most 0.4% | 0.0005% | ff | 0.00001% |
| EN to READY | at most 2 us | 1.905 us | all | 1.905 us |
| OUT at code 63 when READY rises | at most 0.5 LSB | 0.089 LSB | ff | 0.076 LSB |
| OUT at code 63 when READY first rises after a 100 ns ramp of both supplies from 0 V, EN raised at 1 us | at most 0.5 LSB | 0.089 LSB | ff | 0.076 LSB |
| PB and PO settled within 10 mV after EN | at most 300 ns | 208 and 198 ns | ss | 134 and 97 ns |
| IBIAS pin current once awake | 4.9 to 5.1 uA | 5.001 uA | ff | 5.000 uA |
| Active current from VDDH, VDD and the references, code 63 | at most 120 uA (tt) | | | 92.4 uA |
| Power-down current, sequencer excluded | at most 200 nA (ff) | 43.6 nA | ff | |
| VDDH current 2 us after VDD is lost with EN high (review R32) | at most 200 nA | 12.7 nA | ff | 2.56 nA |
| OUT 2 us after VDD is lost with EN high (review R32) | at most 1 mV | 0.0012 mV | ff | 0.0010 mV |
| PSRR from VDDH at 20 MHz, code 32 (stretch) | at least 20 dB | 33.0 dB | ss | 33.3 dB |
| PSRR from VDD at 20 MHz, code 32 (stretch) | at least 20 dB | 91.2 dB | ss | 94.0 dB |
| Code-change glitch area, 31 to 32 and back (stretch) | at most 0.5 LSB ns | 0.381 LSB ns | ff | 0.178 LSB ns |
| Absolute error, extended range, VREFH 1.35 V (stretch) | at most 0.4 LSB | 0.081 LSB | ff | 0.074 LSB |
| PSRR from VDDH and from VDD at 100 kHz, extended range (stretch) | at least 40 dB | 57.0 and 58.5 dB | ff, ss | |
| Model against the transistors | within 0.25 LSB | not built | | |

The supply bench feeds each group of the power-down budget from its own source (review R33). At ff the lv inverters on VDD draw 21.2 nA, the hv shifters and drivers 5.1 nA, and the rest of the macro with the references 17.4 nA. The planted fault `hv_ctrl_load_to_vddh` returns the control shifter's load gate to VDDH. Its shifter then keeps the macro active when VDD is lost, as in review R32 (78 uA from VDDH and OUT at 1.50 V at tt), and the loss_current row catches it.

The glitch row measures the area against OUT's level at the end of a 1.5 us window. VDDQH recovers from the 51 to 80 mV droop of the major carry with its filter's time constant, about 2.5 us, so part of the slow drift lies in that level. With VDDQH held, the area is 0.05 LSB ns or less. Every operating point of the run was solved with no transient fallback: by ngspice's gmin stepping, except two of the three power-up runs, which start with both supplies at 0 V and converged without it. This is fragile, and the note on the variant's operating points gives the counts to repeat after each change.

`make crossings-hv` runs the stability, transfer, supply-loss and power-up benches at the skewed processes sf (100 C) and fs (0 C) with VDDH at 2.97 V and at the two supplies apart (ss with VDDH at 3.63 V, ff with VDDH at 2.97 V), outside CI. In its run of 2026-12-26 every row there was met. The pair's headroom at code 0 was lowest at sf, 100 C, at 43.3 mV, and 194.8 mV at fs, 0 C. The open-loop gain was at least 76.7 dB, the absolute error at most 0.084 LSB (0.081 LSB in the extended range), the VDDH current after the loss of VDD at most 8.4 nA, and OUT's error at READY after a power-up ramp at most 0.087 LSB. None of the 20 runs took the transient operating point. All needed gmin stepping except three of the four power-up runs, which start with both supplies at 0 V.

## Sign-off

The project needs the `signoff` tool on the PATH. It runs every bench at the three corners of the specification, with a fixed-seed mismatch run for the offset, and holds each figure to its limit. `signoff/divtap.toml` holds every row of the specification and simulates the four drawn leaves extracted. `signoff/divtap_string.toml`, `signoff/divtap_tree.toml`, `signoff/divtap_decode.toml` and `signoff/divtap_core.toml` check each leaf alone (DRC, LVS and one row), and `signoff/divtap_top.toml` checks the assembled macro (DRC, LVS against `netlist/divtap.sp`, the LEF and one row on the whole macro extracted). `signoff/divtap_hv.toml` holds the 3.3 V variant's rows and its planted fault. Only a run whose last line is SIGNOFF PASS is signed off. In the CI run the string, tree, decode and top configurations end with SIGNOFF PASS and the planted faults are caught. `signoff/divtap_core.toml` ends with SIGNOFF OPEN because of the two rule rows below. CI prints `signoff/pending` after each run. Its other rows are the project's own: five rows of `signoff/divtap.toml` missed at the 1.08 V, 100 C crossings, which signoff runs through `at` on the psrr, stability and wake benches (PSRR at 100 kHz and over the band at code 63, the open-loop gain at code 63, and each gate line's settling), each with its figure and its attempts; the plan's 0.8 us design target for settling, missed at 0.85 us; and the one recorded attempt on the glitch area's VDDQ droop term. With those rows open, `signoff/divtap.toml` ends with SIGNOFF OPEN. `signoff/divtap_hv.toml` ends with SIGNOFF OPEN too, because the variant's model row has no model or bench yet; its unbuilt layout stands in the list as well.

Five planted faults, each a patch in `tests/faults/` that signoff applies to a copy of the project, show that the rows catch a designer's slip (the CI run):

| Fault | Slip | Caught by |
|---|---|---|
| `pb_cap_to_vss` | PB's capacitor returned to VSS, in the schematic and the layout | PB's residual against VDD |
| `divider_unit_length` | the divider's unit at the VSS end drawn 59 um long instead of 95 um | the model's absolute error |
| `ready_one_early` | READY raised on the 95th CLK edge | the sequencer testbench, 3 failures |
| `pair_well_to_vdd` | the input pair's n-well tied to VDD in the layout | LVS of the core |
| `hv_ctrl_load_to_vddh` | the load gate of divtap_hv's control shifter returned to VDDH instead of VSS | the VDDH current after VDD is lost (divtap_hv) |

signoff refuses the project's rule script as a command bench, because the script reads the GDS rather than a netlist. The two rule rows of `signoff/divtap_core.toml` therefore stand in `signoff/pending` with a reason that starts with 'tool:', and `make rules` gates CI in their place.

## Getting started

These commands do all the set-up on a fresh machine with the EDA tools that the project expects (ngspice, Icarus Verilog, OpenVAF, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`):

| Command | What it does |
|---|---|
| `make model` | compiles the Verilog-A model into `build/model/divtap.osdi` with OpenVAF |
| `make layout` | draws the string, tree, decode and core from the kit's PCells into `build/gds/` (`scripts/layout/divtap_<leaf>.py`), then places them into the analog top, `build/gds/divtap.gds` (`scripts/layout/divtap.py`) |
| `make lef` | writes the top's LEF abstract, `build/lef/divtap.lef`, with Magic from its GDS (`scripts/write_lef.py`) |
| `make chain` | runs the whole chain (wake, code steps, power-down, with the sequencer in Icarus) at the typical corner and prints its results |
| `make flow` | takes the sequencer through the OpenROAD flow into `build/flow/` and prints its routing violations and its worst slack at the slow and fast corners |
| `make test` | runs the unit tests of the measurement code (`python3 -m pytest -q tests`) |
| `make signoff` | runs `signoff run` on each configuration and prints `signoff/pending` |
| `make rules` | measures LU.b and the wide-metal spacing rules on every drawn leaf and on the top and prints each violation with its place in um |

Longer runs stay outside CI, and their results are recorded in the datasheet: `make model-cards` (the model fitted at the three corners into `model/cards/`), `make model-records` (every code step and the absolute error over 300 mismatch samples, by the model), `make crossings` (corner crossings), `make offset300 CORNER=...` (300 mismatch samples at one corner), `make psrr-extra` (PSRR with 5 pF on the IBIAS pin and with the core and decode supplies rippled apart), `make blocks` (block checking decks) and `make plots` (the datasheet curves and the layout picture).

`.ci/run` installs the packages it uses, builds the sequencer, the model, the layout and the LEF, runs `make test` and `make rules`, and then `make signoff`, which runs `signoff run` on each configuration in `signoff/` and prints the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block: `divtap_string`, `divtap_tree` (typed out by `gen_tree.py`), `divtap_decode`, `divtap_core` with `divtap_bias`, `divtap_amp`, `divtap_divider` and `divtap_clamp`; the analog top `divtap` and the mixed top `divtap_macro`; the 3.3 V variant's `divtap_hv_tree` (also typed out by `gen_tree.py`), `divtap_hv_shift`, `divtap_hv_decode`, `divtap_hv_core` with `divtap_hv_ctrl`, `divtap_hv_bias`, `divtap_hv_amp` and `divtap_hv_clamp`, and its tops `divtap_hv` and `divtap_hv_macro` |
| `scripts/layout/` | one layout script a leaf, the analog top's assembly script, and the script that draws the layout pictures |
| `scripts/` | the rule script (`rules.py`), the LEF writer (`write_lef.py`) and the datasheet plots |
| `rtl/` | `divtap_seq.sv`, the wake sequencer |
| `model/` | `divtap.va`, the Verilog-A model of the analog top, and its fitted cards, one a corner, in `cards/` |
| `benches/` | one ngspice deck a row of the specification, and the shared bench sources in `benches/include/` |
| `benches/blocks/` | block-level checking decks for the string, tree, decode, device Early voltage and the bench bias sink (plain ngspice, `make blocks`, outside CI) |
| `benches/seq/` | the sequencer's testbench around the Verilog-A model (a Python runner, its deck and its checks) and its reset test in Icarus |
| `benches/model/` | the model bench (`model_bench.py`), its fit code (`fit.py`) and block decks, and the model records (`records.py`) |
| `benches/measure/` | the measurement code shared by the benches and their unit tests |
| `benches/hv/` | the 3.3 V variant's benches, with their own supplies, references and measurements in `include/` and `measure/`, and its block checking decks in `blocks/` (outside CI) |
| `benches/crossings/` | the corner crossings run outside CI (`make crossings`, and `make crossings-hv` for the 3.3 V variant) |
| `benches/psrr_extra/` | the PSRR benches with 5 pF on the pin and with split supplies, outside CI (`make psrr-extra`) |
| `signoff/` | the configurations (the specification's rows, each leaf alone, the analog top), the copy of the locked limits, and the pending list |
| `tests/` | unit tests of the measurement code and the rule script; inputs written for them are in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table and notes on design failures |
