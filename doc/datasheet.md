# divtap datasheet

divtap is a 6-bit buffered resistor-string DAC for IHP SG13G2 on sg13_lv devices. It sets the trip threshold of supply-droop detectors from 0.300 V to 0.891 V with an untrimmed absolute error within 1 LSB (9.375 mV), from a shared 1.08 to 1.32 V supply. The output is

    OUT(k) = 2 VREFL + k (VREFH - VREFL) / 32,   k = CODE[5:0]

so with VREFL = 0.15 V and VREFH = 0.45 V, code 0 gives 0.300 V and code 63 gives 0.890625 V.

A string of 64 rppd units between VREFL and VREFH gives the taps, a binary tree of NMOS pass gates selects one, and a two-stage Miller amplifier with a gain of 2 drives OUT. Every PMOS current source takes its gate from the bias line PB, which is tied to VDD by a cap_cmim and fed from the IBIAS pin's diode through a filter that carries no DC current, so VDD ripple moves each gate with its source. The code-bit inverters run from VDDQ, a low-pass of VDD inside the decode, which a PMOS ties to VDD while the clamp holds OUT. A small sequencer wakes the macro in a fixed number of clock cycles.

Each figure below is marked with its source:

| Mark | Source |
|---|---|
| E | transistors, with the string, tree, decode and core each extracted from its layout with Magic's wiring capacitance, joined by the top's schematic |
| W | transistors, the whole macro extracted from the top's GDS, the wires between the leaves included |
| M | the Verilog-A model, with the card fitted at that corner |
| L | the sequencer in Icarus |
| R | the sequencer routed through the kit's OpenROAD flow |

Unless a section names another run, the figures come from the `signoff run` of each configuration in `.ci/run` on a clean clone on 2026-12-26 (the CI run).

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
| Source resistance of VREFL and of VREFH | | | 100 | ohm |
| IBIAS | | 5 | | uA |
| CLK frequency | | 50 | | MHz |
| Load on OUT | | 2 | | pF |
| Capacitance on the IBIAS pin | | 1 | 5 | pF |

The three corners of sign-off are tt at 1.20 V and 25 C, ss at 1.08 V and 0 C (resistors and capacitors at their worst case), and ff at 1.32 V and 100 C (resistors and capacitors at their best case).

The figures hold with IBIAS at 5 uA. A current 10% lower slows the code 0 to 63 step past 1 us at ss, 1.08 V, 100 C with worst-case passives: 1.047 us at 4.5 uA against 0.966 us at 5 uA (settling bench, leaves extracted, `signoff sim benches/crossings/divtap_crossings.toml settling --corner ss_1p08V_100C_rwcs --at ibias=4.5e-6`, 2026-12-26, outside CI).

## Electrical characteristics

Nominal devices unless the condition says otherwise.

| Parameter | Condition | Source | tt | ss | ff | Limit | Unit |
|---|---|---|---|---|---|---|---|
| Absolute error, worst of 64 codes | | E | 0.096 | 0.097 | 0.159 | 0.4 | LSB |
| Absolute error, worst of 64 codes | | W | 0.096 | 0.097 | 0.159 | | LSB |
| Error at code 63 | | E | -0.066 | -0.057 | -0.108 | | LSB |
| Largest DNL | | E | 0.003 | 0.003 | 0.007 | | LSB |
| Absolute error, worst of 64 codes | | M | 0.093 | 0.094 | 0.158 | | LSB |
| Model less transistors, worst code | | M, E | 0.003 | 0.003 | 0.004 | 0.25 | LSB |
| Input offset, nominal devices | code 32 | E | 0.001 | 0.018 | -0.012 | | mV |
| Input offset, mean and 3 sigma | 30 fixed-seed mismatch samples, code 32 | E | 1.57 | 1.62 | 1.48 | 2.8 | mV |
| PSRR at 100 kHz | code 32 | E | 49.3 | 48.4 | 48.6 | 40 | dB |
| PSRR at 100 kHz | code 63 | E | 52.9 | 46.6 | 53.1 | | dB |
| PSRR at 1 MHz | code 32 | E | 37.5 | 34.9 | 36.5 | | dB |
| PSRR at 20 MHz | code 32 | E | 23.4 | 23.0 | 23.4 | 20 (stretch) | dB |
| Worst PSRR from 100 kHz to 20 MHz | codes 32 and 63 | E | 22.8 | 20.9 | 23.1 | | dB |
| Worst residual of PB, PO against VDD | 100 kHz to 20 MHz, codes 32 and 63 | E | -34.1, -38.9 | -35.0, -39.2 | -31.3, -37.7 | | dB |
| Ripple transient against ac PSRR | 5 mV at 1 MHz on VDD | E | 0.006 | 0.005 | 0.003 | 3 | dB |
| Phase margin | code 0 / 32 / 40 / 63 | E | 82.7 / 77.8 / 77.8 / 79.9 | 85.9 / 80.4 / 80.1 / 80.4 | 77.5 / 73.3 / 73.2 / 75.4 | 55 | deg |
| Loop crossover | code 40 | E | 1.08 | 1.00 | 1.01 | | MHz |
| Open-loop gain | code 0 / 32 / 40 / 63 | E | 70.6 / 75.9 / 76.5 / 77.3 | 72.0 / 76.9 / 77.5 / 77.1 | 60.0 / 62.4 / 62.1 / 60.3 | | dB |
| Settling, code 0 to 63 | within 0.5 LSB | E | 0.774 | 0.853 | 0.694 | 1.0 | us |
| Settling, code 0 to 63 | within 0.5 LSB | M | 0.780 | 0.875 | 0.699 | | us |
| Slew, 20 to 80% | code 0 to 63 | E | 1.30 | 1.15 | 1.41 | | V/us |
| Glitch area | codes 31 to 32 and back | E | 0.516 | 0.139 | 0.393 | 0.5 (stretch) | LSB ns |
| Glitch area | codes 31 to 32 and back | W | 0.641 | 0.190 | 1.320 | 0.5 (stretch) | LSB ns |
| Glitch area, loop term | VDDQ held | E | 0.009 | 0.009 | 0.177 | | LSB ns |
| Glitch area, VDDQ droop term | normal run less held run | E | 0.507 | 0.130 | 0.304 | | LSB ns |
| Overshoot past the new level, 1 LSB step | VDDQ held, worse edge | E | 0.0001 | 0.0008 | 0.085 | 0.4 | % |
| VDDQ droop at the 31 to 32 change | | E | 30.7 | 23.7 | 39.5 | | mV |
| Output noise density at 10 kHz | code 32 | E, .noise | 125 | 124 | 139 | | nV/rtHz |
| Output noise, 100 Hz to 100 MHz | code 32 | E, .noise | 165 | 158 | 185 | | uV rms |
| Active current | VDD and references, code 63 | E | 80.6 | 77.4 | 83.5 | 120 (tt) | uA |
| Power-down current | VDD and references, sequencer excluded | E | 8.9 | 5.3 | 164.0 | 200 (ff) | nA |
| PB settled within 10 mV after EN | | E | 160 | 293 | 191 | | ns |
| PO settled within 10 mV after EN | | E | 125 | 224 | 82 | | ns |

The absolute error includes the drop of the string current in these source resistances. The absolute error is largest at code 0 at ff, where the buffer's systematic offset and the reference drops add. The specification's offset row runs 30 samples at tt, and the project runs the same 30 samples at ss and ff as well. The fixed seed draws each device's mismatch in netlist order, so a device added ahead of the core gives the core a new draw, and a 30-sample figure can move by about half a mV without any change to the core. The model figures come from the model bench at each corner, which fits the model from block runs and runs it on the same transfer and settling benches as the transistors (see Using the Verilog-A model). Every E, M and W figure comes from the CI run of 2026-12-26, after the decode's VDDQ bypass was added, except the W glitch row. That row comes from the glitch bench run on the whole macro extracted flat from the top's GDS, outside CI (`signoff sim` with the glitch bench added to a copy of `signoff/divtap_top.toml`, 2026-12-26).

The loop is compensated for a code step without overshoot. A feed-forward cap of 1.2 pF across the divider's upper half and the Miller cap's nulling resistor hold the phase margin at 73 degrees or more at every code, and a 1 LSB step overshoots its new level by at most 0.085% of the step. The same cap slows the last approach of a large step, so the code 0 to 63 step takes 0.85 us at ss against 0.71 us before the revision.

The glitch bench runs each 1 LSB step twice, once as it is and once with the decode's supply VDDQ held by an ideal source. The held run gives the loop's term, and the difference gives the droop's term. With the loop no longer overshooting, the area is almost all VDDQ's droop at the major carry, which moves the gates of the conducting pass gates while it recovers.

The noise figures are estimates. ngspice has no periodic noise analysis, so the noise bench runs .noise on the static chain at codes 32 and 63 with the sequencer left out. The input pair's flicker noise dominates at 10 kHz. The largest total, 185 uV at code 32 at ff, is 0.020 LSB rms.

VDD reaches OUT by two paths. The pass-gate drive couples VDD ripple through the conducting pass gates into the string, and the output current source turns PO's residual against VDD into a current at OUT. PO carries only the output source, filtered by four 100 um rhigh units and held to VDD by 7.8 pF, and its residual stays under -37.7 dB over the band. The PSRR at 20 MHz, code 63, at ss is set mostly by the output stage itself: with PO held ideal in a copy of the extracted netlist it rose by only 1 to 2 dB.

The power-down current at ff is 51.8 nA in the decode, which stays powered from VDD through its bypass and drives the tree's gates, 108.2 nA in the core and 4.0 nA from the references. Of the core's share, the output source leaks 21.0 nA through its power-down switch, the tail 1.2 nA and the cascode bias 0.7 nA; the rest is the two lines' diodes, sinks and switches and the logic (supply bench, schematic copies of the bias and amplifier held in power-down). The reference currents are counted at both pins, so the string current of about 3 uA is counted twice in the active current.

### Curves

The curves are drawn by `scripts/plot_datasheet.py` (`make plots`, 2026-12-25, before the string, tree and decode were drawn) from `signoff sim` runs of the model, psrr and wake benches. The model bench runs the transfer and the code step on the transistors (E, solid) and on the model (M, dashed) at each corner.

![Absolute error of every code](plots/transfer_error.png)

![PSRR from VDD to OUT at code 32](plots/psrr.png)

![Code 0 to 63 step](plots/step.png)

## Wake and power-down

EN rising turns on the bias, the amplifier and the string at once, through logic only. The sequencer synchronises EN in two stages, releases the clamp on the 32nd rising CLK edge after EN and raises READY on the 96th. At 50 MHz READY rises 1.90 to 1.92 us after EN.

During the wake both bias filters are bypassed, so that PO follows its diode POD and PB follows PA without the filters' time constants. A sink on each diode pulls it down until a detector on its line finds the line near its final value. The bypasses open about 0.55 us after the clamp release, once OUT's rise has passed through the output source into PO and POD has absorbed it, and an NMOS dummy on each line takes back the bypass's charge as it opens.

| Parameter | Source | tt | ss | ff | Limit | Unit |
|---|---|---|---|---|---|---|
| EN to READY | E | 1.905 | 1.905 | 1.905 | 2.0 | us |
| OUT error at READY, code 63 | E | 0.087 | 0.080 | 0.141 | 0.5 | LSB |
| OUT error at READY, first wake after VDD is ramped from 0 V in 100 ns, RST_N released 1 us later, code 63 | E | 0.087 | 0.080 | 0.141 | 0.5 | LSB |
| Same, whole macro extracted | W | 0.087 | 0.079 | 0.141 | 0.5 | LSB |
| PB settling after EN | E | 160 | 293 | 191 | | ns |
| PO settling after EN | E | 125 | 224 | 82 | | ns |
| IBIAS pin current once awake | E | 5.005 | 5.001 | 5.013 | | uA |
| Whole chain, worst error at its check points (wake, code steps, power-down) | E | 0.207 | 0.402 | 0.176 | 0.5 | LSB |

The whole chain's worst point at ss is its second check, a code step read at a fixed time after the change; the revised loop's slower large-step approach (0.85 us at ss) leaves it at 0.40 LSB.

![Wake at code 63](plots/wake.png)

EN low or RST_N low clears the sequencer at once: bias_en falls, the clamp closes and READY falls. In power-down the IBIAS switch opens, POD and PA are pulled to VDD and PO and PB follow them through the closed bypasses, the switches in series with the output source and the tail open, the first-stage output is pulled to VSS, the string's foot switch opens, the clamp holds OUT at VSS and the decode's VDDQ is tied to VDD. Hold RST_N or EN low while VDD comes up, so that the sequencer starts from a known state. No further wait is needed. VDDQ stays tied to VDD until the clamp releases, so the pass-gate drive is fully charged then, even when RST_N is released as soon as VDD is up (0.080 LSB at READY at ss with RST_N released at the end of the 100 ns ramp, `signoff sim signoff/divtap.toml power_up --corner ss_1p08V_0C --at release=100n`, leaves extracted, outside CI).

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

The model bench fits each card at its corner (`make model-cards`, 2026-12-25, after the amplifier revision, with all four leaves extracted, before the decode's VDDQ bypass). In the CI run the model agrees with the transistors within 0.0041 LSB. It reads the 64 taps at SEL from the string, tree and decode, and the tree's path resistance at codes 0 and 63. It fits the buffer's gain error and offset as a least-squares line through five SEL levels on the core alone. It takes the slew rates from the 20 to 80% slope of a step between the end taps, and fits each time constant so that the model settles its edge within 0.5 LSB when the core does. Each edge drives SEL through the path resistance of the tap it ends on, since the input pair's kick returns through that path while the amplifier slews.

| Parameter | tt | ss | ff | Unit |
|---|---|---|---|---|
| gain_error | -0.036 | -0.033 | -0.164 | % |
| vos | 0.118 | 0.128 | 0.489 | mV |
| Worst residual of the buffer's line | 0.003 | 0.003 | 0.004 | LSB |
| tau_rise / tau_fall | 127 / 126 | 141 / 150 | 112 / 92 | ns |
| slew_rise / slew_fall | 1.30 / 1.32 | 1.15 / 1.16 | 1.41 / 1.39 | V/us |
| r_string | 102.2 | 111.9 | 92.8 | kohm |
| i_active / i_pd | 70.7 uA / 5.4 nA | 68.6 uA / 0.6 nA | 72.7 uA / 174 nA | |

The bench then runs the transfer and settling benches of the specification twice, once on the whole chain of transistors and once with the model in its place.

| Figure | tt | ss | ff | Limit | Unit |
|---|---|---|---|---|---|
| Model less transistors, worst of 64 codes | 0.0028 | 0.0025 | 0.0041 | 0.25 | LSB |
| Model's absolute error, worst of 64 codes | 0.093 | 0.094 | 0.158 | 0.3 (project) | LSB |
| Code 0 to 63 settling, transistors | 0.774 | 0.853 | 0.694 | | us |
| Code 0 to 63 settling, model | 0.780 | 0.875 | 0.699 | | us |
| Model less transistors, settling | +0.006 | +0.022 | +0.005 | within 0.1 (project) | us |

Two records too long for CI use the model (`make model-records`, 2026-12-25, outside CI, on the cards above, after the amplifier revision). The first settles every step from one code to another, 4032 in all, with the model of each corner. The second draws 300 fixed-seed mismatch samples of the string, tree, decode and core at each corner, one operating point each, and moves the card's tap errors, gain error and offset by each sample's change from the nominal run. The model then gives all 64 codes of each sample.

| Record | tt | ss | ff | Unit |
|---|---|---|---|---|
| Worst settling over every code step | 0.780 (0 to 63) | 0.902 (63 to 0) | 0.699 (0 to 63) | us |
| Mean settling over every code step | 0.454 | 0.522 | 0.374 | us |
| Worst absolute error of a sample, mean over 300 samples | 0.181 | 0.179 | 0.233 | LSB |
| Same, sigma | 0.076 | 0.078 | 0.074 | LSB |
| Same, worst sample | 0.545 | 0.544 | 0.555 | LSB |
| Samples within 0.4 LSB | 98.7 | 98.7 | 97.3 | % |
| Samples within 1 LSB | 100 | 100 | 100 | % |
| Offset sigma of the samples | 0.570 | 0.579 | 0.539 | mV |

Every code step settles within the specification's 1 us with the revised loop, the slowest being the falling end-to-end step at ss. The specification holds the absolute error to 0.4 LSB with nominal devices, and the 1 LSB of the opening paragraph holds in every sample.

## Layout

The macro is 230.00 by 267.59 um (0.062 mm2) with its origin at the lower-left corner and its ports on Metal3 to Metal5 at its edges. `make layout` draws it into `build/gds/divtap.gds` and `make lef` writes its LEF abstract into `build/lef/divtap.lef` with Magic. Neither is committed. In the LEF, CODE0 to CODE5, BIAS_EN and CLAMP are INPUT SIGNAL pins, OUT is OUTPUT ANALOG, VREFH, VREFL and IBIAS are INPUT ANALOG, and VDD and VSS are POWER and GROUND. VDD and VSS run as two pairs of 3 um stripes on TopMetal2 across the whole width, one pair over the string and the tree and one over the channel above the core, so that the flow's TopMetal1 and TopMetal2 grid (2.2 um at a 75.6 um pitch) can drop vias onto them wherever the macro is placed. TopMetal1 under the upper pair is free except where the decode's two upper capacitors lie, from x = 14.6 to 100.6 um.

![The macro](plots/macro_layout.png)

Each leaf is drawn by its own script under `scripts/layout/` from the kit's PCells (library SG13_dev), and `scripts/layout/divtap.py` places the four leaves' GDS and draws the wires between them.

| Leaf | Size (um) | Drawing |
|---|---|---|
| divtap_string | 218.25 by 16.42 | 68 rppd units in one row at a 3 um pitch and one orientation, two dummies at each end, joined head to tail at alternating ends; each tap leaves on its own Metal2 line at the unit pitch; the foot switch in its own part of the tie ring at the VREFL end |
| divtap_tree | 195.0 by 37.0 | level 1 at the tap pitch under the string, each higher level in its own row below, a VSS line between the B and BN lines of each level, SEL leaving the root under a VSS line |
| divtap_decode | 173.44 by 85.20 | one strip: the 18 inverters in one NMOS row in a tie ring under one PMOS row in a VDDQ well, the six VDDQ resistors stacked beside them at one pitch, the VDDQ bypass and its inverter right of the resistors in a well at VDD, and the six capacitors in two rows on one VSS Metal5 plate over the inverters and the tree |
| divtap_core | 205.74 by 170.39 | see below |

The string lies on the tree, so that every tap line runs straight down to its level-1 pass gate and all 64 tap wires have the same length. The decode lies under the tree, and every B and BN line rises through a riser column at the tree's left edge, with the routes of each pair of equal length; a VSS plate on Metal5 covers the tree. The core lies at the bottom under a channel of Metal5 tracks, into which its port trunks rise.

The core holds the matching and is drawn in two columns. The resistors (the divider's eight units alternating between its upper and lower halves with a dummy at each end, Rz, and both bias filters in n-wells on VDD) form the left column, with the capacitors on MIM over them: PO's and PB's with VDD on the bottom plate, then Cc, the divider's feed-forward cap, the hold cap and the two detector caps. The device rows are stacked in the right column: the NMOS mirror, interdigitated with dummies; the cascodes and the NMOS mirror that feeds PA, each ABBA with dummies; the logic row with one half of the input pair; PB's row with the other half of the pair, so that the pair is a two-by-two common-centroid array of 8u/4u units (ABBA over BAAB) in an n-well tied to the common source; and PO's row, in which POD, the output source and its switch use one finger width and one orientation. The NMOS devices are in substrate-tie rings and each PMOS group has its own n-well with a tie strip. PO and PB run beside VDD shield tracks in every channel and beside VDD trunks, which halved PO's drawn coupling to other nets. Metal4 trunks between the columns join the channels and carry the port labels to the top edge.

![The drawn core](plots/core_layout.png)

Every leaf and the top pass the kit's DRC and match their schematics in LVS (`signoff run` on each leaf's configuration and on `signoff/divtap_top.toml`), and the top's LEF passes its check. The project's rule script finds no LU.b violation and no wide-metal spacing violation on any of the five GDS (`make rules`).

## Records outside CI

Longer runs are make targets outside CI. Their results on 2026-12-25 are given here, each with the circuit it ran on.

### Offset over 300 samples

Over 300 fixed-seed mismatch samples (`make offset300 CORNER=...`, 2026-12-25, on the core before the amplifier revision, extracted, with the string, tree and decode as schematics; not rerun since) the offset's mean plus 3 sigma is 1.84 mV at tt, 1.87 mV at ss and 1.83 mV at ff, with a sigma of 0.60, 0.61 and 0.56 mV.

### Corner crossings

The shortest benches also run at the crossings of the ranges that the three sign-off corners do not cover, outside CI (`make crossings`, 2026-12-25, after the amplifier revision and before the decode's VDDQ bypass, with all four leaves extracted). The crossings at 1.08 V and 100 C at ss with worst-case passives and at ff are also rows of the CI run, through `at`.

| Crossing | Absolute error (LSB) | Open-loop gain, worst code (dB) | Phase margin (deg) | Settling (us) | PSRR 100 kHz, code 32 / 63 (dB) | Worst PSRR in band (dB) | PB, PO residual (dB) | Error at READY (LSB) | PB, PO settling (ns) |
|---|---|---|---|---|---|---|---|---|---|
| ff, 1.08 V, 100 C | 0.162 | 55.8 (code 63) | 72.4 | 0.68 | 47.3 / 41.4 | 20.1 | -31.2, -35.3 | 0.127 | 414, 296 |
| ss, 1.32 V, 0 C | 0.087 | 72.0 | 81.7 | 0.88 | 50.5 / 56.9 | 23.0 | -35.6, -39.8 | 0.091 | 389, 233 |
| ss, 1.08 V, 100 C, passives bcs | 0.140 | 66.3 | 72.5 | 0.66 | 45.7 / 39.8 | 19.5 | -30.7, -35.2 | 0.081 | 546, 422 |
| ss, 1.08 V, 100 C, passives wcs | 0.125 | 66.9 | 78.2 | 0.97 | 46.4 / 39.7 | 19.1 | -34.1, -36.8 | 0.111 | 660, 529 |
| ff, 1.32 V, 0 C, passives wcs | 0.086 | 70.8 | 81.1 | 0.84 | 51.0 / 59.4 | 23.2 | -35.8, -39.7 | 0.095 | 460, 244 |
| ss, 1.08 V, 0 C, passives bcs | 0.113 | 71.5 | 73.8 | 0.59 | 47.6 / 46.1 | 21.4 | -32.2, -37.6 | 0.081 | 175, 176 |

Every row of the specification holds at the six crossings; the code 0 to 63 step at ss, 1.08 V, 100 C with worst-case passives comes closest, at 0.97 us against 1 us. Several of the project's own rows are missed. At 1.08 V and 100 C the output source still has only 0.19 V across it at code 63, so there the PSRR at 100 kHz, code 63, is 39.7 to 39.8 dB at ss and the worst PSRR over the band 19.1 to 19.5 dB, and the open-loop gain at code 63 falls to 55.8 dB at ff. The gate lines' settling after EN misses 300 ns at four crossings, at worst 660 ns for PB and 529 ns for PO, although OUT is within 0.13 LSB at READY everywhere. The revision raised every one of these figures from before (36.2 dB, 13.9 to 15.4 dB and 53.8 dB) except the line settling, which was 331 ns at its worst crossing. The misses stand in the signoff pending list with their figures and attempts.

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
| power_up | the sequencer in the run; VDD ramped from 0 V in 100 ns with the code bits, EN and CLK rising with it, RST_N low until 1 us after VDD is up, code 63; OUT's error when READY first rises after the release |
| chain | the sequencer in the run; wake at code 63, steps to codes 0, 32 and 21, power-down at 5.6 us; the worst error at check points 10 ns before each change (OUT at 0 V in power-down), EN to READY and the pin current |
| supply | the chain from its leaves with the decode and the core on separate VDD sources, code 63, powered down at 3 us; active current and power-down current of each group, with the reference currents counted at both pins (the string current counts twice) |
| noise | .noise on the static chain at codes 32 and 63, with the sequencer left out, since ngspice has no periodic noise analysis; an estimate |
| string_taps, tree_path, decode_skew | the leaves alone in their own configurations: the worst tap against the ideal ladder, the path from tap 63 to SEL at code 63, and the B to BN skew of every bit and edge with the extracted tree as the load |

## Not met or not characterised

- The glitch area is a stretch row and is missed at tt, 0.516 LSB ns against 0.5. The glitch figures are from the E run. On the whole macro extracted (W) the area is larger and the stretch row is missed at ff too: 0.641, 0.190 and 1.320 LSB ns at tt, ss and ff, the last on the falling edge, of which 1.176 LSB ns is the droop term. The loop's term is under 0.2 LSB ns at every corner; the rest is VDDQ's droop at the major carry (see Electrical characteristics). Two more VDDQ capacitors cut the droop on the schematic but not on the extracted decode, for a reason not yet found.
- At the 1.08 V, 100 C crossings the PSRR at 100 kHz, code 63 (39.7 dB at ss with worst-case passives), the worst PSRR over the band (19.1 dB there) and the open-loop gain at code 63 (55.8 dB at ff) miss the project's own rows, and the settling of the two gate lines after EN misses 300 ns at four crossings (PB up to 660 ns, PO up to 529 ns; see Corner crossings).
- The code 0 to 63 step settles in 0.85 us at ss, within the specification's 1 us but over the plan's 0.8 us design target.
- The model's mismatch record (Using the Verilog-A model) reads each sample's taps on the string, with the tree and decode attached and drawn as well. The drop from a tap to SEL through the selected path keeps its nominal value from the card.
- signoff does not accept the rule script as a command bench, so the LU.b and wide-metal rows of the core's configuration are open. `make rules` checks the same rules in CI.
