# divtap

divtap is a 6-bit buffered resistor-string DAC hard macro for IHP SG13G2. It sets the trip threshold of a processor's supply-droop detectors from 0.300 V to 0.891 V in steps of 9.375 mV (1 LSB), untrimmed, while it shares a noisy 1.2 V core supply with logic. A string of 64 rppd units between VREFL (0.15 V) and VREFH (0.45 V) gives the taps, a binary NMOS pass-gate tree selects one, and a two-stage Miller amplifier with a gain of 2 drives the 2 pF load of the detector comparators:

    OUT(k) = 2 VREFL + k (VREFH - VREFL) / 32,   k = CODE[5:0]

Every PMOS current source takes its gate from the bias line PB, a diode from VDD that is tied to VDD by a cap_cmim. VDD ripple moves each PMOS gate with its source, so the current sources inject almost no ripple into the amplifier. An rppd resistor and an NMOS switch keep the IBIAS pin's capacitance off PB. A small sequencer wakes the macro in a fixed number of clock cycles and raises READY once OUT has settled. In power-down the string, bias and amplifier draw no current and a clamp holds OUT at ground.

```
 VREFH ── divtap_string (64 rppd, foot switch) ── VREFL           IBIAS (5 uA drawn out)
               │ 64 taps                                             │
          divtap_tree (126 NMOS pass gates) ── SEL ──(+) divtap_core ─┴── OUT ── 2 pF
               │                                      amp, divider, bias, clamp
 CODE[5:0] ── divtap_decode ── B, BN                   ▲ bias_en, clamp
 CLK, EN, RST_N ── divtap_seq ─────────────────────────┘ ── READY
```

The divtap datasheet gives the ports, the operating conditions and the curves.

## Results

Every figure below comes from `signoff run signoff/divtap.toml` on 2026-12-25, on the schematic netlists with estimated wire loads (the core is not drawn yet, so nothing is extracted and no figure comes from a model). The worst corner is given.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| Whole chain with the sequencer, worst error at the check points (typical) | at most 0.5 LSB | 0.136 LSB | tt | met, schematic |
| Whole chain with the sequencer, every corner | at most 0.5 LSB | 0.191 LSB | ff | met, schematic |
| Absolute error over all 64 codes | at most 0.4 LSB | 0.191 LSB | ff | met, schematic |
| Buffer input offset, mean and 3 sigma of 30 samples | within 2.8 mV | 2.27 mV | tt | met, schematic |
| PSRR at 100 kHz, code 32 | at least 40 dB | 44.8 dB | ff | met, schematic (the specification asks for the extracted core) |
| PSRR at 20 MHz, code 32 (stretch) | at least 20 dB | 21.5 dB | ff | met, schematic |
| Ripple transient at 1 MHz against the ac PSRR | within 3 dB | 0.0001 dB | ff | met, schematic |
| Phase margin into 2 pF, codes 0 and 63 | at least 55 deg | 69.4 deg | ff | met, schematic (the specification asks for the extracted core) |
| Code 0 to 63 step settled within 0.5 LSB | at most 1 us | 0.52 us | ff | met, schematic |
| Code-change glitch area, codes 31 to 32 and back (stretch) | at most 0.5 LSB ns | 33.7 LSB ns | ss | missed, schematic |
| EN to READY | at most 2 us | 1.905 us | all | met, schematic |
| OUT at code 63 when READY rises | at most 0.5 LSB | 0.191 LSB | ff | met, schematic |
| Active current from VDD and the references | at most 120 uA | 57.8 uA | tt | met, schematic |
| Power-down current, sequencer excluded | at most 200 nA | 80.3 nA | ff | met, schematic |
| Model against the transistors | within 0.25 LSB | | | not built |
| Sequencer testbench, reset test, routing and slack | 0 failures, 0 unknowns, 0 violations, no negative slack | | | not built |

The configuration adds rows of the project's own from the design review, met in the same run on the schematic: IBIAS pin current 4.999 to 5.011 uA (within 4.9 to 5.1 uA), PB settled within 10 mV in at most 249 ns (at most 300 ns), decode power-down current 46.1 nA at ff (at most 80 nA), and the offset, active and power-down rows repeated at every corner (worst offset 2.38 mV at ss).

The glitch row is a stretch row. A plain binary tree dumps the charge of its inner nodes on the output when the path changes, and no attempt has been spent on it.

## Sign-off

The project needs the `signoff` tool on the PATH. It runs every bench at the three corners of the specification, with a fixed-seed mismatch run for the offset, and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off. Today the run ends with SIGNOFF OPEN, because the rows and parts in `signoff/pending` are not built or not met yet. CI prints that list after each run.

## Getting started

These commands do all the set-up on a fresh machine with the EDA tools that the project expects (ngspice, Icarus Verilog, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`):

| Command | What it does |
|---|---|
| `make chain` | runs the whole chain (wake, code steps, power-down, with the sequencer in Icarus) at the typical corner and prints its results |
| `make test` | runs the unit tests of the measurement code (`python3 -m pytest -q tests`) |
| `make signoff` | runs `signoff run` on each configuration and prints `signoff/pending` |
| `make rules` | measures LU.b and the wide-metal spacing rules on the drawn core (`build/gds/divtap_core.gds`) and prints each violation with its place in um |

Longer runs stay outside CI, and their results are recorded in the datasheet: `make crossings` (corner crossings), `make offset300` (300 mismatch samples), `make blocks` (block checking decks) and `make plots` (the datasheet curves).

`.ci/run` installs the packages it uses, builds the sequencer, runs `make test` and then `make signoff`, which runs `signoff run` on each configuration in `signoff/` and prints the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block: `divtap_string`, `divtap_tree` (typed out by `gen_tree.py`), `divtap_decode`, `divtap_core` with `divtap_bias`, `divtap_amp`, `divtap_divider` and `divtap_clamp`; the analog top `divtap` and the mixed top `divtap_macro` |
| `rtl/` | `divtap_seq.sv`, the wake sequencer |
| `benches/` | one ngspice deck a row of the specification, and the shared bench sources in `benches/include/` |
| `benches/blocks/` | block-level checking decks for the string, tree, decode, device Early voltage and the bench bias sink (plain ngspice, `make blocks`, outside CI) |
| `benches/measure/` | the measurement code shared by the benches and their unit tests |
| `benches/crossings/` | the corner crossings run outside CI (`make crossings`) |
| `signoff/` | the configuration, the copy of the locked limits, and the pending list |
| `tests/` | unit tests of the measurement code; inputs written for them are in `tests/cases/` |
| `doc/` | the datasheet, the design review table and notes on design failures |
