# divtap datasheet

divtap is a 6-bit buffered resistor-string DAC for IHP SG13G2 on sg13_lv devices. It sets the trip threshold of supply-droop detectors from 0.300 V to 0.891 V with an untrimmed absolute error within 1 LSB (9.375 mV), from a shared 1.08 to 1.32 V supply. The output is

    OUT(k) = 2 VREFL + k (VREFH - VREFL) / 32,   k = CODE[5:0]

so with VREFL = 0.15 V and VREFH = 0.45 V, code 0 gives 0.300 V and code 63 gives 0.890625 V.

A string of 64 rppd units between VREFL and VREFH gives the taps, a binary tree of NMOS pass gates selects one, and a two-stage Miller amplifier with a gain of 2 drives OUT. Every PMOS current source takes its gate from the bias line PB, which is tied to VDD by a cap_cmim and fed from the IBIAS pin's diode through a filter that carries no DC current, so VDD ripple moves each gate with its source. The code-bit inverters run from VDDQ, a low-pass of VDD inside the decode. A small sequencer wakes the macro in a fixed number of clock cycles.

Each figure below is marked with its source:

| Mark | Source |
|---|---|
| E | transistors, with the string, tree, decode and core each extracted from its layout with Magic's wiring capacitance, joined by the top's schematic |
| W | transistors, the whole macro extracted from the top's GDS, the wires between the leaves included |
| M | the Verilog-A model, with the card fitted at that corner |
| L | the sequencer in Icarus |
| R | the sequencer routed through the kit's OpenROAD flow |

Unless a section names another run, the figures come from the `signoff run` of each configuration in `.ci/run` on a clean clone on 2026-12-25 (the CI run).

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | shared core supply |
| VREFL | analog in | 0.15 V | bottom of the string; draws about 3 uA |
| VREFH | analog in | 0.45 V | top of the string; supplies about 3 uA |
| IBIAS | analog in | 5 uA drawn out | the macro sources the current from VDD through a PMOS diode and an NMOS switch |
| CODE[5:0] | digital in | VDD levels | static between updates |
| EN | digital in | VDD levels | asynchronous; high wakes the macro, low powers it down at once |
| RST_N | digital in | VDD levels | asynchronous reset of the sequencer; must be low at power-up |
| CLK | digital in | 50 MHz | sequencer clock |
| READY | digital out | VDD levels | high once OUT has settled after a wake |
| OUT | analog out | 0.300 to 0.891 V | drives 2 pF; held at VSS in power-down |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.20 | 1.32 | V |
| Temperature | 0 | 25 | 100 | C |
| VREFL | | 0.15 | | V |
| VREFH | | 0.45 | | V |
| IBIAS | | 5 | | uA |
| CLK frequency | | 50 | | MHz |
| Load on OUT | | 2 | | pF |
| Capacitance on the IBIAS pin | | 1 | 5 | pF |

The three corners of sign-off are tt at 1.20 V and 25 C, ss at 1.08 V and 0 C (resistors and capacitors at their worst case), and ff at 1.32 V and 100 C (resistors and capacitors at their best case).

## Electrical characteristics

Nominal devices unless the condition says otherwise.

| Parameter | Condition | Source | tt | ss | ff | Limit | Unit |
|---|---|---|---|---|---|---|---|
| Absolute error, worst of 64 codes | | E | 0.103 | 0.101 | 0.189 | 0.4 | LSB |
| Absolute error, worst of 64 codes | | W | 0.103 | 0.101 | 0.189 | | LSB |
| Error at code 0 | | E | 0.103 | 0.101 | 0.189 | | LSB |
| Error at code 63 | | E | -0.063 | -0.056 | -0.076 | | LSB |
| Largest DNL | | E | 0.003 | 0.003 | 0.007 | | LSB |
| Absolute error, worst of 64 codes | | M | 0.100 | 0.098 | 0.186 | | LSB |
| Model less transistors, worst code | | M, E | 0.003 | 0.003 | 0.007 | 0.25 | LSB |
| Input offset, nominal devices | code 32 | E | 0.02 | 0.03 | 0.11 | | mV |
| Input offset, mean and 3 sigma | 30 fixed-seed mismatch samples, code 32 | E | 1.59 | 1.61 | 1.61 | 2.8 | mV |
| PSRR at 100 kHz | code 32 | E | 48.1 | 48.4 | 47.0 | 40 | dB |
| PSRR at 100 kHz | code 63 | E | 52.8 | 45.5 | 51.8 | | dB |
| PSRR at 1 MHz | code 32 | E | 37.7 | 37.6 | 34.0 | | dB |
| PSRR at 20 MHz | code 32 | E | 26.1 | 25.7 | 26.6 | 20 (stretch) | dB |
| Worst PSRR from 100 kHz to 20 MHz | codes 32 and 63 | E | 24.7 | 20.6 | 25.4 | | dB |
| Ripple transient against ac PSRR | 5 mV at 1 MHz on VDD | E | 0.009 | 0.009 | 0.003 | 3 | dB |
| Phase margin | code 0 / 32 / 40 / 63 | E | 68.7 / 63.6 / 63.5 / 65.8 | 70.4 / 64.7 / 64.3 / 65.4 | 65.9 / 61.5 / 61.5 / 63.6 | 55 | deg |
| Loop crossover | code 40 | E | 1.22 | 1.16 | 1.13 | | MHz |
| Open-loop gain | code 0 / 32 / 40 / 63 | E | 70.5 / 76.0 / 76.7 / 77.4 | 71.9 / 77.0 / 77.6 / 75.7 | 60.4 / 63.7 / 63.4 / 61.7 | | dB |
| Settling, code 0 to 63 | within 0.5 LSB | E | 0.471 | 0.711 | 0.660 | 1.0 | us |
| Settling, code 0 to 63 | within 0.5 LSB | M | 0.478 | 0.665 | 0.653 | | us |
| Worst settling of any code step | within 0.5 LSB, 4032 steps | M | 0.585 | 0.665 | 0.678 | | us |
| Slew, 20 to 80% | code 0 to 63 | E | 1.63 | 1.51 | 1.72 | | V/us |
| Glitch area | codes 31 to 32 and back | E | 17.0 | 14.9 | 27.6 | 0.5 (stretch) | LSB ns |
| Overshoot past the new level, 1 LSB step | 31 to 32 / 32 to 31 | E | 0.066 / 0.106 | 0.069 / 0.070 | 0.076 / 0.154 | | LSB |
| VDDQ droop at the 31 to 32 change | | E | 43.5 | 33.6 | 56.0 | | mV |
| Output noise density at 10 kHz | code 32 | E, .noise | 125 | 123 | 140 | | nV/rtHz |
| Output noise, 100 Hz to 100 MHz | code 32 | E, .noise | 191 | 184 | 212 | | uV rms |
| Active current | VDD and references, code 63 | E | 72.4 | 70.3 | 73.9 | 120 (tt) | uA |
| Power-down current | VDD and references, sequencer excluded | E | 9.4 | 9.6 | 112.3 | 200 (ff) | nA |

The absolute error is largest at code 0 at ff, where the buffer's systematic offset and the reference drops add. The specification's offset row runs 30 samples at tt, and the project runs the same 30 samples at ss and ff as well. The model figures come from the model bench at each corner, which fits the model from block runs and runs it on the same transfer and settling benches as the transistors (see Using the Verilog-A model). The worst settling of any code step is the model's record over every step from one code to another (`make model-records`, 2026-12-25, outside CI).

The glitch area is not the tree's charge. In the glitch bench's waveforms of the CI run, OUT moves by at most 0.04 LSB in the first 10 ns after either change at any corner. The area is the loop's overshoot of the new level, which peaks 230 to 350 ns after the edge and decays over several hundred ns, so a 1 LSB step leaves 15 to 28 LSB ns. VDDQ's droop at the major carry recovers over about 1.5 us and moves area between the two edges.

The noise figures are estimates. ngspice has no periodic noise analysis, so the noise bench runs .noise on the static chain at codes 32 and 63 with the sequencer left out. They come from the noise bench of the CI run. The input pair's flicker noise dominates at 10 kHz. At code 63 the total is 184, 180 and 204 uV at tt, ss and ff. The largest, 212 uV at code 32 at ff, is 0.023 LSB rms.

VDD reaches OUT by two paths. The pass-gate drive couples VDD ripple through the conducting pass gates into the string, and the output current source turns PB's residual against VDD into a current at OUT. With each path rippled alone (`make psrr-extra`, 2026-12-25, run before the string, tree and decode were drawn, so with those three as schematics), the decode's path gives 49.4 dB at 100 kHz at tt and stays above 45 dB over the band, so it sets the PSRR at 100 kHz. The core's path gives 57.4 dB at 100 kHz, and its worst over the band, 24.7 dB at tt and 20.6 dB at ss at code 63, 20 MHz, sets the PSRR at high frequency. A 5 mV ripple at 20 MHz therefore moves OUT by at most about 0.5 mV (0.05 LSB). With 5 pF on the IBIAS pin instead of 1 pF, the worst PSRR over the band is 24.8, 20.6 and 24.1 dB and PB's worst residual -33.2, -33.0 and -30.2 dB at tt, ss and ff (same run).

The power-down current at ff is 45.5 nA in the decode, which stays powered and drives the tree's gates, 63.5 nA in the core and 3.3 nA from the references. The reference currents are counted at both pins, so the string current of about 3 uA is counted twice in the active current.

### Curves

The curves are drawn by `scripts/plot_datasheet.py` (`make plots`, 2026-12-25, before the string, tree and decode were drawn) from `signoff sim` runs of the model, psrr and wake benches. The model bench runs the transfer and the code step on the transistors (E, solid) and on the model (M, dashed) at each corner.

![Absolute error of every code](plots/transfer_error.png)

![PSRR from VDD to OUT at code 32](plots/psrr.png)

![Code 0 to 63 step](plots/step.png)

## Wake and power-down

EN rising turns on the bias, the amplifier and the string at once, through logic only. The sequencer synchronises EN in two stages, releases the clamp on the 32nd rising CLK edge after EN and raises READY on the 96th. At 50 MHz READY rises 1.90 to 1.92 us after EN.

During the wake the bias filter is bypassed, so that PB follows PA without the filter's time constant, and a sink of 15 to 20 uA pulls PA down until a detector on PB finds it near its final value. The bypass opens about 0.55 us after the clamp release, once OUT's rise has passed through the output source into PB and PA has absorbed it.

| Parameter | Source | tt | ss | ff | Limit | Unit |
|---|---|---|---|---|---|---|
| EN to READY | E | 1.905 | 1.905 | 1.905 | 2.0 | us |
| OUT error at READY, code 63 | E | 0.060 | 0.052 | 0.061 | 0.5 | LSB |
| PB settling after EN | E | 87 | 112 | 157 | | ns |
| IBIAS pin current once awake | E | 5.004 | 5.001 | 5.013 | | uA |
| Whole chain, worst error at its check points (wake, code steps, power-down) | E | 0.106 | 0.101 | 0.222 | 0.5 | LSB |

![Wake at code 63](plots/wake.png)

EN low or RST_N low clears the sequencer at once: bias_en falls, the clamp closes and READY falls. In power-down the IBIAS switch opens, PA and PB are pulled to VDD, the first-stage output is pulled to VSS, the string's foot switch opens and the clamp holds OUT at VSS. Hold RST_N or EN low at power-up, so that the sequencer starts from a known state.

### Sequencer

divtap_seq (`rtl/divtap_seq.sv`) has 11 flip-flops: two for the synchroniser, a 7-bit counter, the clamp and READY. Its testbench (`benches/seq/seq_bench.py`) runs it in Icarus through d_cosim around the Verilog-A model with the typical card, and counts the CLK edges itself from the waveform. The reset test (`benches/seq/seq_reset.sv`) holds RST_N low while CLK runs, with EN low and then high, and then reads every output and every flip-flop bit. The flow script (`scripts/flow/seq_flow.py`) takes the sequencer through the kit's stock OpenROAD flow and times the routed block with its OpenRCX parasitics, once with the slow Liberty (1.08 V, 125 C) and once with the fast one (1.32 V, -40 C), with a 5% derate on cells and nets.

| Check | Source | Result | Limit |
|---|---|---|---|
| Testbench: clamp release on edge 32 and READY on edge 96 after EN, OUT within 0.5 LSB at READY, OUT at VSS in power-down, EN falling before and after the clamp release, RST_N pulsed during the wake, a code change during the wake, CLK stopped for 2 and 3 us and resumed | L, M | 0 of 42 checks failed | 0 |
| Reset test, unknown bits among the 3 outputs and 11 flip-flops | L | 0 of 14 | 0 |
| Routing violations | R | 0 | 0 |
| Worst slack at the slow corner (setup 4.205, hold 0.376, recovery 9.084, removal 0.408 ns) | R | 0.376 ns | at least 0 |
| Worst slack at the fast corner (setup 4.545, hold 0.129, recovery 9.501, removal 0.251 ns) | R | 0.129 ns | at least 0 |

The SDC times EN and RST_N as if registers on CLK launch them (10 ns at most, 0.2 ns at least), so the release of the gated clear is checked for recovery and removal. The assertion of the clear is asynchronous and is not timed. The routed block is 93.12 by 93.24 um, set by the platform's power grid rather than by its 820 um2 of cells.

## Using the Verilog-A model


`model/divtap.va` is a Verilog-A model of the analog top for OpenVAF, with the ports of the subcircuit `divtap`. It gives

    OUT = 2 (1 + gain_error) (VREFL + (k + inl_k) (VREFH - VREFL) / 64 + vos)

at the pins, where inl_k is the error of tap k in LSB. OUT moves toward this value at first order, with a time constant and a slew limit for each direction, and the clamp holds it at VSS in power-down. The model also draws the string current through r_string, sources the IBIAS pin through a square-law PMOS diode, and draws the supply current of the active or power-down state. It has no events.

You load the compiled model with `pre_osdi build/model/divtap.osdi` (`make model`), include the card of your corner from `model/cards/`, and instantiate it with an N line:

    ndut vdd vss vrefh vrefl ibias code0 code1 code2 code3 code4 code5 bias_en clamp out divtap_card

The model bench fits each card at its corner (`make model-cards`, 2026-12-25, before the string, tree and decode were drawn, so with the core extracted and those three as schematics). In the CI run, with all four leaves extracted, the model still agrees with the transistors within 0.0072 LSB. It reads the 64 taps at SEL from the string, tree and decode, and the tree's path resistance at codes 0 and 63. It fits the buffer's gain error and offset as a least-squares line through five SEL levels on the core alone. It takes the slew rates from the 20 to 80% slope of a step between the end taps, and fits each time constant so that the model settles its edge within 0.5 LSB when the core does. Each edge drives SEL through the path resistance of the tap it ends on, since the input pair's kick returns through that path while the amplifier slews.

| Parameter | tt | ss | ff | Unit |
|---|---|---|---|---|
| gain_error | -0.041 | -0.037 | -0.160 | % |
| vos | 0.156 | 0.151 | 0.610 | mV |
| Worst residual of the buffer's line | 0.003 | 0.003 | 0.007 | LSB |
| tau_rise / tau_fall | 58 / 89 | 107 / 49 | 114 / 116 | ns |
| slew_rise / slew_fall | 1.63 / 1.58 | 1.50 / 1.47 | 1.72 / 1.62 | V/us |
| r_string | 102.2 | 111.9 | 92.8 | kohm |
| i_active / i_pd | 62.5 uA / 4.1 nA | 61.8 uA / 0.4 nA | 63.2 uA / 125 nA | |

The bench then runs the transfer and settling benches of the specification twice, once on the whole chain of transistors and once with the model in its place.

| Figure | tt | ss | ff | Limit | Unit |
|---|---|---|---|---|---|
| Model less transistors, worst of 64 codes | 0.0033 | 0.0028 | 0.0073 | 0.25 | LSB |
| Model's absolute error, worst of 64 codes | 0.100 | 0.098 | 0.186 | 0.3 (project) | LSB |
| Code 0 to 63 settling, transistors | 0.472 | 0.712 | 0.660 | | us |
| Code 0 to 63 settling, model | 0.478 | 0.665 | 0.653 | | us |
| Model less transistors, settling | +0.006 | -0.047 | -0.007 | within 0.1 (project) | us |

The model settles 0.047 us early at ss, because the core's step does not see the decode's delay and the tree's slower ramp of SEL.

Two records too long for CI use the model (`make model-records`, 2026-12-25, outside CI, on the cards above). The first settles every step from one code to another, 4032 in all, with the model of each corner. The second draws 300 fixed-seed mismatch samples of the string, tree, decode and core at each corner, one operating point each, and moves the card's tap errors, gain error and offset by each sample's change from the nominal run. The model then gives all 64 codes of each sample.

| Record | tt | ss | ff | Unit |
|---|---|---|---|---|
| Worst settling over every code step | 0.585 (63 to 0) | 0.665 (0 to 63) | 0.678 (63 to 0) | us |
| Mean settling over every code step | 0.280 | 0.302 | 0.405 | us |
| Worst absolute error of a sample, mean over 300 samples | 0.185 | 0.183 | 0.240 | LSB |
| Same, sigma | 0.080 | 0.081 | 0.084 | LSB |
| Same, worst sample | 0.566 | 0.572 | 0.622 | LSB |
| Samples within 0.4 LSB | 98 | 98 | 94 | % |
| Samples within 1 LSB | 100 | 100 | 100 | % |
| Offset sigma of the samples | 0.585 | 0.594 | 0.553 | mV |

The offset sigma agrees with the offset bench's 300-sample runs (0.60, 0.61 and 0.56 mV). The specification holds the absolute error to 0.4 LSB with nominal devices, and the 1 LSB of the opening paragraph holds in every sample.

## Layout

The macro is 247.15 by 565.40 um (0.140 mm2), with its ports on Metal3, Metal4 and Metal5 at its left and top edges. `make layout` draws it into `build/gds/divtap.gds` and `make lef` writes its LEF abstract (CLASS BLOCK, pins and obstructions) into `build/lef/divtap.lef` with Magic. Neither is committed.

| Port | Layer | Edge |
|---|---|---|
| VREFL, CODE0 to CODE5 | Metal3 | left |
| VDD, VSS, OUT, IBIAS, BIAS_EN, CLAMP | Metal5 | left |
| VREFH | Metal4 | top |

![The macro](plots/macro_layout.png)

Each leaf is drawn by its own script under `scripts/layout/` from the kit's PCells (library SG13_dev), and `scripts/layout/divtap.py` places the four leaves' GDS and draws the wires between them.

| Leaf | Size (um) | Drawing |
|---|---|---|
| divtap_string | 218.25 by 16.42 | 68 rppd units in one row at a 3 um pitch and one orientation, two dummies at each end, joined head to tail at alternating ends; each tap leaves on its own Metal2 line at the unit pitch; the foot switch in its own part of the tie ring at the VREFL end |
| divtap_tree | 195.0 by 37.0 | level 1 at the tap pitch under the string, each higher level in its own row below, a VSS line between the B and BN lines of each level, SEL leaving the root under a VSS line |
| divtap_decode | 112.61 by 100.81 | one slice a code bit at the left edge (BN inverter, first and second B inverter, NMOS in a tie ring, PMOS in a VDDQ well), then the six VDDQ resistors at one pitch and the four capacitors two by two |
| divtap_core | 194.41 by 386.77 | see below |

The string lies on the tree, so that every tap line runs straight down to its level-1 pass gate and all 64 tap wires have the same length. The decode lies under the tree, and B and BN rise from its left edge to the tree's left edge on Metal4 columns. The core lies under a channel of Metal5 tracks, into which its port trunks rise. The channel joins FBI to FBO, brings SEL from the tree's root down the right side of the decode, brings PU from the string's foot switch down the left side, and carries the supplies and the core's ports to the left edge.

The core holds the matching. The input pair is a two-by-two common-centroid array of 8u/4u units (ABBA over BAAB) with dummies at both ends of each row, in an n-well tied to the common source. The NMOS mirror and its cascodes are interdigitated (ABBA) with dummies. The divider's eight units alternate between the upper and the lower half, with a dummy at each end. PA, the tail, the cascode bias, the output source and the other units on PB sit in one row with one orientation. The NMOS devices are in a substrate-tie ring, and each PMOS group has its own n-well with a tie strip. PB's capacitor has VDD on its bottom plate, and it and the filter's rhigh resistors lie in an n-well on VDD. Each row of devices has a channel of Metal3 tracks above it, and Metal4 trunks on the left join the channels and carry the port labels.

![The drawn core](plots/core_layout.png)

Every leaf and the top pass the kit's DRC and match their schematics in LVS (`signoff run` on each leaf's configuration and on `signoff/divtap_top.toml`), and the top's LEF passes its check. The project's rule script finds no LU.b violation and no wide-metal spacing violation on any of the five GDS (`make rules`).

## Records outside CI

Longer runs are make targets outside CI. Their results on 2026-12-25 are given here.

### Offset over 300 samples

Over 300 fixed-seed mismatch samples (`make offset300 CORNER=...`, 2026-12-25, with the core extracted and the string, tree and decode as schematics) the offset's mean plus 3 sigma is 1.84 mV at tt, 1.87 mV at ss and 1.83 mV at ff, with a sigma of 0.60, 0.61 and 0.56 mV.

### Corner crossings

The shortest benches were also run once at the crossings of the ranges that the three sign-off corners do not cover, outside CI (`make crossings`, 2026-12-25, before the string, tree and decode were drawn, so with the core extracted and those three as schematics).

| Crossing | Absolute error (LSB) | Open-loop gain, worse code (dB) | Phase margin (deg) | Settling (us) | PSRR 100 kHz (dB) | Worst PSRR in band (dB) | PB residual (dB) | Error at READY (LSB) | PB settling (ns) |
|---|---|---|---|---|---|---|---|---|---|
| ff, 1.08 V, 100 C | 0.184 | 53.8 (code 63) | 64.4 | 0.71 | 46.1 | 14.5 (code 63) | -30.6 | 0.094 | 148 |
| ss, 1.32 V, 0 C | 0.093 | 72.0 | 68.8 | 0.53 | 48.8 | 25.3 | -36.6 | 0.051 | 241 |
| ss, 1.08 V, 100 C, passives bcs | 0.148 | 64.4 | 63.5 | 0.76 | 45.7 | 13.9 (code 63) | -30.0 | 0.054 | 254 |
| ff, 1.32 V, 0 C, passives wcs | 0.094 | 71.0 | 68.7 | 0.53 | 48.5 | 25.2 | -36.7 | 0.053 | 277 |
| ss, 1.08 V, 0 C, passives bcs | 0.114 | 71.3 | 60.8 | 0.63 | 47.5 | 20.4 | -33.7 | 0.073 | 89 |
| ss, 1.08 V, 100 C, passives wcs | not run | not run | not run | not run | not run | not run | not run | 0.051 | 331 |

The crossing at ss, 1.08 V and 100 C with worst-case passives was added later and has run the wake bench only (`signoff sim benches/crossings/divtap_crossings.toml wake`, 2026-12-25, core extracted, string, tree and decode as schematics). There PB settles in 331 ns, against the project's 300 ns, and three attempts on the arrival detector did not bring every corner under 300 ns (note: PB settling at ss, 1.08 V, 100 C with worst-case passives). OUT is still within 0.051 LSB at READY. Every row of the specification holds at the five crossings that ran every bench. Two of the project's own rows are missed at 1.08 V and 100 C, both at code 63. There the output source has only 0.19 V across it and leaves saturation when hot, so the open-loop gain at code 63 falls to 53.8 dB at ff and the worst PSRR over the band to 14.5 dB at ff and 13.9 dB at ss near 2 MHz. The absolute error at those crossings is still 0.184 and 0.148 LSB, within the 0.3 LSB design target. Three attempts on the output source and the bias units recovered at best 57.0 dB and 17.0 dB, so the misses are listed in the signoff pending list with their figures.

## Simulation conditions

The string, tree, decode and core are each simulated as Magic's extraction of their drawn layout, with wiring capacitance and no wiring resistance, in every row of `signoff/divtap.toml`. There the analog top joins the four extractions as a schematic, so the wires that the top draws between the leaves are not in those runs. Those wires are in the whole-macro run of `signoff/divtap_top.toml`, which extracts the top's GDS flat. The top's wiring adds about 20 fF to SEL (112 fF in the whole macro against 92 fF in the core and tree alone), 16 fF to PU, and 17 to 19 fF to B0 and BN0 (the CI run of 2026-12-25). The loop gain is measured by Tian's method with the loop closed at FB.

Each bench is a plain ngspice deck under `benches/`, and its measurement is in `benches/measure/`.

| Bench | Stimulus and measurement |
|---|---|
| transfer | one operating point for each of the 64 codes, buffer enabled; the error of OUT against 2 VREFL + k (VREFH - VREFL) / 32 from the bench's own references |
| offset | one operating point for each mismatch sample at code 32; the offset is OUT/2 less the selected tap, so it holds the pair, the mirror, the second stage and the divider ratio |
| psrr | ac ripple on VDD alone (references and bias reference quiet) at codes 32 and 63; PSRR at 100 kHz, 1 MHz and 20 MHz, the worst PSRR from 100 kHz to 20 MHz with its frequency, the ripple reaching the selected tap through the pass-gate drive, and PB's worst residual against VDD over the band |
| ripple | a 5 mV, 1 MHz ripple on VDD from 1 us at code 32; the 1 MHz part of OUT over four whole cycles from 2 to 6 us, against the ac PSRR at 1 MHz |
| stability | the chain from its leaves with FBI and FBO apart, loop gain by Tian's method at codes 0, 32, 40 and 63; phase margin, crossover and open-loop gain (the loop gain plus the divider's 6 dB) at each code |
| settling | code 0 to 63 at 1 us, every bit at once; the time after which OUT stays within 0.5 LSB of its value 3 us after the step, and the 20 to 80% slope |
| glitch | code 31 to 32 at 1 us and back at 3 us; the area of OUT outside the band between its old and new levels over 1.5 us after each edge, the peak overshoot past the new level at each edge, and VDDQ's droop over the microsecond after the first change |
| wake | the sequencer in Icarus, EN rising at code 63; EN to READY, OUT's error when READY rises, the time at which PB comes within 10 mV of its final value, and the IBIAS pin current once awake |
| chain | the sequencer in the run; wake at code 63, steps to codes 0, 32 and 21, power-down at 5.6 us; the worst error at check points 10 ns before each change (OUT at 0 V in power-down), EN to READY and the pin current |
| supply | the chain from its leaves with the decode and the core on separate VDD sources, code 63, powered down at 3 us; active current and power-down current of each group, with the reference currents counted at both pins (the string current counts twice) |
| noise | .noise on the static chain at codes 32 and 63, with the sequencer left out, since ngspice has no periodic noise analysis; an estimate |
| string_taps, tree_path, decode_skew | the leaves alone in their own configurations: the worst tap against the ideal ladder, the path from tap 63 to SEL at code 63, and the B to BN skew of every bit and edge with the extracted tree as the load |

## Not met or not characterised

- The glitch area is a stretch row and is missed. The area is the loop's overshoot of the new level after a 1 LSB step, not the tree's charge (see Electrical characteristics).
- At 1.08 V and 100 C the open-loop gain at code 63 (53.8 dB at ff) and the worst PSRR over the band (13.9 to 14.5 dB at code 63) miss the project's own rows, because the output source leaves saturation (see Corner crossings).
- At ss, 1.08 V and 100 C with worst-case passives, PB settles in 331 ns against the project's 300 ns (see Corner crossings).
- The model's mismatch record (Using the Verilog-A model) reads each sample's taps on the string, with the tree and decode attached and drawn as well. The drop from a tap to SEL through the selected path keeps its nominal value from the card.
- signoff does not accept the rule script as a command bench, so the LU.b and wide-metal rows of the core's configuration are open. `make rules` checks the same rules in CI.
