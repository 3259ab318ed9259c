# divtap datasheet

divtap is a 6-bit buffered resistor-string DAC for IHP SG13G2 on sg13_lv devices. It sets the trip threshold of supply-droop detectors from 0.300 V to 0.891 V with an untrimmed absolute error within 1 LSB (9.375 mV), from a shared 1.08 to 1.32 V supply. The output is

    OUT(k) = 2 VREFL + k (VREFH - VREFL) / 32,   k = CODE[5:0]

so with VREFL = 0.15 V and VREFH = 0.45 V, code 0 gives 0.300 V and code 63 gives 0.890625 V.

All figures in this datasheet come from `signoff run signoff/divtap.toml` on 2026-12-25, on schematic netlists with estimated wire loads, unless a row says otherwise. The core is not drawn yet, so no figure is extracted, and no figure comes from a model.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | shared core supply |
| VREFL | analog in | 0.15 V | bottom of the string; draws about 3 uA |
| VREFH | analog in | 0.45 V | top of the string; supplies about 3 uA |
| IBIAS | analog in | 5 uA drawn out | the macro sources the current from VDD through a PMOS diode; the pin sits between 0.3 V (ss, 1.08 V) and 0.7 V (ff, 1.32 V) |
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

The three corners of sign-off are tt at 1.20 V and 25 C, ss at 1.08 V and 0 C (resistors and capacitors at their worst case), and ff at 1.32 V and 100 C (resistors and capacitors at their best case).

## Electrical characteristics

| Parameter | Condition | tt | ss | ff | Limit | Unit |
|---|---|---|---|---|---|---|
| Absolute error, worst of 64 codes | nominal devices | 0.136 | 0.160 | 0.191 | 0.4 | LSB |
| Error at code 0 | | 0.136 | 0.160 | 0.125 | | LSB |
| Error at code 63 | | -0.079 | -0.048 | -0.191 | | LSB |
| Largest DNL | | 0.004 | 0.005 | 0.009 | | LSB |
| Input offset, mean and 3 sigma | 30 fixed-seed mismatch samples, code 32 | 2.27 | 2.38 at the worst of ss and ff | | 2.8 | mV |
| PSRR at 100 kHz | code 32 | 46.2 | 45.6 | 44.8 | 40 | dB |
| PSRR at 1 MHz | code 32 | 23.2 | 22.6 | 22.8 | | dB |
| PSRR at 20 MHz | code 32 | 22.4 | 23.5 | 21.5 | 20 (stretch) | dB |
| Ripple transient against ac PSRR | 5 mV at 1 MHz on VDD | 0.000 | 0.000 | 0.000 | 3 | dB |
| Phase margin | codes 0 and 63, worse of the two | 72.6 | 73.4 | 69.4 | 55 | deg |
| Loop crossover | code 0 | 1.84 | 1.80 | 1.64 | | MHz |
| Open-loop gain | code 0 / code 63 | 61.4 / 67.0 | 63.0 / 66.8 | 54.0 / 55.9 | | dB |
| Settling, code 0 to 63 | within 0.5 LSB | 0.36 | 0.39 | 0.52 | 1.0 | us |
| Slew, 20 to 80% | code 0 to 63 | 2.04 | 1.89 | 2.11 | | V/us |
| Glitch area | codes 31 to 32 and back | 24.5 to 33.7 over corners | | | 0.5 (stretch) | LSB ns |
| Active current | VDD and references, code 63 | 57.8 | 56.1 | 59.3 | 120 (tt) | uA |
| Power-down current | VDD and references, sequencer excluded | 1.8 | 1.2 | 80.3 | 200 (ff) | nA |

The PSRR is set by VDD ripple on the gates of the conducting pass gates, which couples into the string. Below the loop's bandwidth the buffer passes that tap ripple to OUT with its gain of 2, so the PSRR falls to a minimum of about 12 dB near 3 MHz and recovers above it. A 5 mV ripple near 3 MHz therefore moves OUT by about 1.3 mV (0.13 LSB).

The two curves below are drawn by `scripts/plot_datasheet.py` from `signoff sim` runs of the psrr and transfer benches at each corner, on the schematic.

![PSRR from VDD to OUT at code 32](plots/psrr.png)

![Absolute error of every code](plots/transfer_error.png)

The power-down current at ff is 46 nA in the decode (which stays powered and drives the tree's gates), 33 nA in the core and 1.3 nA from the references. The reference currents are counted at both pins, so the string current of about 3 uA is counted twice in the active current.

The specification's offset row runs 30 samples at tt. The project's own row runs the same 30 samples at ss and ff as well, and the worst of the three corners is 2.38 mV at ss. Over 300 samples at tt (`make offset300`, 2026-12-25, schematic) the mean is 0.10 mV and sigma 0.66 mV, so the mean plus 3 sigma is 2.08 mV.

## Wake and power-down

EN rising turns on the bias, the amplifier and the string at once, through logic only. The sequencer synchronises EN in two stages, releases the clamp on the 32nd rising CLK edge after EN and raises READY on the 96th. At 50 MHz READY rises 1.90 to 1.92 us after EN. PB settles within 10 mV of its final value 212 to 249 ns after EN.

| Parameter | tt | ss | ff | Limit | Unit |
|---|---|---|---|---|---|
| EN to READY | 1.905 | 1.905 | 1.905 | 2.0 | us |
| OUT error at READY, code 63 | 0.079 | 0.048 | 0.191 | 0.5 | LSB |
| PB settling after EN | 237 | 212 | 249 | | ns |
| IBIAS pin current once awake | 5.003 | 4.999 | 5.011 | | uA |

EN low or RST_N low clears the sequencer at once: bias_en falls, the clamp closes and READY falls. In power-down the IBIAS switch opens, PB is pulled to VDD, the first-stage output is pulled to VSS, the string's foot switch opens and the clamp holds OUT at VSS. RST_N or EN must be low at power-up, so that the sequencer starts from a known state.

## Corner crossings

The shortest benches of each block were also run once at crossings of the ranges that the three sign-off corners do not cover, outside CI (`make crossings`, 2026-12-25, schematic). Every row held. The worst absolute error, 0.213 LSB, is at code 63 at ff, 1.08 V, 100 C.

| Crossing | Absolute error (LSB) | Phase margin (deg) | Settling (us) | PSRR 100 kHz (dB) | Error at READY (LSB) | PB settling (ns) |
|---|---|---|---|---|---|---|
| ff, 1.08 V, 100 C | 0.213 | 68.8 | 0.54 | 46.1 | 0.213 | 221 |
| ss, 1.32 V, 0 C | 0.152 | 76.3 | 0.41 | 45.9 | 0.047 | 239 |
| ss, 1.08 V, 100 C, passives bcs | 0.197 | 67.8 | 0.54 | 46.3 | 0.095 | 232 |
| ff, 1.32 V, 0 C, passives wcs | 0.108 | 75.8 | 0.40 | 45.0 | 0.079 | 246 |
| ss, 1.08 V, 0 C, passives bcs | 0.174 | 68.2 | 0.44 | 47.0 | 0.066 | 207 |

## Simulation conditions

Every block is simulated as its schematic on the kit's sg13_lv, rppd and cap_cmim models, with wire loads estimated by the kit's cparasitic beside each device group. Junction areas are left to the kit's subcircuit, which computes them when `as` and `ad` are 0. The operating-point output shows them non-zero for the buffer's pair, cascode, second stage, output source and tail, for a tree gate, the foot switch and a decode PMOS.

## Not yet characterised

The core layout, the extracted-core figures, the Verilog-A model, and the sequencer's own testbench, reset test and flow are not built yet. The signoff pending list names each of them. Once drawn, the core gets a configuration of kind analog of its own, with the same corners and limits, where DRC and LVS are required and the psrr and stability benches run on the extracted core at every corner.
