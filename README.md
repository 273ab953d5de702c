# LAHM

LAHM is a 2.44 GHz direct-conversion I/Q downconverter on SKY130 (sky130A, 1.8 V devices) for the radio of a wireless microcontroller. It is pumped at the second harmonic: a 1.22 GHz LO in eight phases drives four antiphase pairs of NMOS mixing devices, so no LO tone at the RF frequency exists on chip to self-mix into a DC offset. It converts a 50 ohm RF input to differential I and Q baseband outputs, with at least 10 dB of voltage gain over a 10 MHz baseband as its main requirement.

```
                    Lg          rf_gate      Crf x8          gate0..gate7
  rf  o---+---[ coil ]---+---------||------------+-------------------+
          |              |                       |                   |
         pad             |                 Rb x8 to vrep             |     mix_ip mix_in
                         |                       |              +----+-----+  mix_qp mix_qn  +-----------+
  lo0..lo7 o---[ lo_buffer x8 ]-------||---------+              | lahm_core |---------------->| bb_buffer |---o out_ip out_in
                                     Clo                        | 4 pairs   |                 |    x4     |   o out_qp out_qn
                                                                | replicas  |                 +-----------+
                                                        src ----| loads     |                       ^ vbn
                                                         |      | 2 cmfb    |                       |
                                                     Ls coil    +-----------+                       |
                                                         |             ^ vcm_ref                    |
                                                        vss        [ bias ]--- vrep, vbias_lo ------+
```

Each pair has tied drains and takes two LO phases 180 degrees apart, so its transconductance has no component at the LO fundamental and converts the RF with twice the LO. The I outputs come from the pairs on lo0/lo4 and lo2/lo6, the Q outputs from lo1/lo5 and lo3/lo7. For an RF tone above 2.44 GHz, Q leads I by 90 degrees.

The gate bias comes from a replica of the mixing device (vrep), so the conduction angle tracks the threshold across corners. PMOS loads with common-mode feedback set the mixer outputs near 0.65 VDD. A one-finger replica of a mixing device on each of the eight gates carries the LO-averaged current of one mixing device, which is copied into the CMFB tails, so each load is biased at the pair current and the loop corrects only a residue.

## Results

<!-- results: written by doc/results.py from the whole signoff runs -->

From `signoff run signoff/lahm.toml` of 2026-12-24:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Voltage conversion gain, RF port at 2.445 GHz to differential baseband at 5 MHz, worse of I and Q | at least 10 | 14.106 | dB | ss_hot_low | 14.106 | 16.597 | met on the schematic | extracted lahm_core, other blocks schematic |
| Baseband -3 dB bandwidth of the conversion gain, worse of I and Q | at least 10 | 14.395 | MHz | ss_hot | 14.395 | 32.458 | met on the schematic | extracted lahm_core, other blocks schematic |
| Rejection of a 1.225 GHz tone brought to 5 MHz by the LO fundamental, against the 2.445 GHz product, untrimmed, worse of I and Q | at least 30 | 35.8 | dB | ss_hot_low sample 5 | 35.8 | 48.959 | met on the schematic | extracted lahm_core, other blocks schematic |
| Input reflection at the RF port from 2.40 to 2.48 GHz with the LO running, worst frequency | at most -7 | -7.6356 | dB | ss_hot | -9.8219 | -7.6356 | met on the schematic | extracted lahm_core, other blocks schematic |
| Gain compression at -25 dBm available input power, against the small-signal gain | at most 1 | 0.046359 | dB | ss_hot | 0.025595 | 0.046359 | met on the schematic | extracted lahm_core, other blocks schematic |
| Supply power with the LO running | at most 28 | 26.204 | mW | tt | 26.204 | 26.204 | met on the schematic | extracted lahm_core, other blocks schematic |
| Conversion gain of the SystemVerilog model against the transistors, magnitude of the difference | at most 1 | 0.014174 | dB | tt | 0.014174 | 0.014174 | met on the schematic | model, fitted to extracted lahm_core, other blocks schematic |
| Whole circuit downconverts a 2.445 GHz tone to 5 MHz I and Q at typical | at least 10 | 15.772 | dB | tt | 15.772 | 15.772 | met on the schematic | extracted lahm_core, other blocks schematic |
| Phase of Q against I at 5 MHz, distance from +90 degrees (Q leads for RF above twice the LO) | at most 5 | 0.084584 | deg | ss_hot_low | 0.055239 | 0.084584 | met on the schematic | extracted lahm_core, other blocks schematic |
| Phase margin of each common-mode feedback loop, worse of I and Q | at least 45 | 60.314 | deg | ff_cold | 60.314 | 72.791 | met on the schematic | extracted lahm_core, other blocks schematic |
| Time from the end of a 10 us supply ramp until the bias reference current is within 5% of its final value | at most 5 | 0 | us | tt | 0 | 0 | met on the schematic | extracted lahm_core, other blocks schematic |
| DSB noise figure, an estimate from .noise on the circuit linearised at its LO bias | at most 12 | 37.57 | dB | ff_cold | 34.099 | 37.57 | missed on the schematic (stretch) | extracted lahm_core, other blocks schematic |
| Fundamental rejection against the stretch goal | at least 40 | 35.8 | dB | ss_hot_low sample 5 | 35.8 | 48.959 | missed on the schematic (stretch) | extracted lahm_core, other blocks schematic |
| DSB noise figure with the LO running, from periodic transfers of each noise class injected as tones (flicker scaled by the baseband transfer) | at most 33 | 34.06 | dB | tt | 34.06 | 34.06 | missed on the schematic | extracted lahm_core, other blocks schematic |
| Smallest VSD - VSDsat of the PMOS loads over the window with the LO running, VSDsat taken as VSG - \|VTP\| | at least 0.1 | 0.37985 | V | tt | 0.37985 | 0.41114 | met on the schematic | extracted lahm_core, other blocks schematic |
| Phase margin of the local loop that sets the CMFB tails from the pair-current replicas, worse of the LO stopped and running | at least 45 | 80.347 | deg | ss_hot_low | 80.347 | 81.22 | met on the schematic | extracted lahm_core, other blocks schematic |
| Rejection of the 1.225 GHz tone at typical with no mismatch | at least 30 | 73.804 | dB | tt | 73.804 | 73.804 | met on the schematic | extracted lahm_core, other blocks schematic |
| Conversion gain of the SystemVerilog model at typical, fitted to the block simulations | at least 14 | 15.787 | dB | tt | 15.787 | 15.787 | met on the schematic | model, fitted to extracted lahm_core, other blocks schematic |

From `signoff run signoff/lahm_core.toml` of 2026-12-24:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Largest difference between the two gates of a mixing pair in extracted capacitance, each coupling weighted by the LO phase between its nets | at most 1 | 0.1367 | fF | tt | 0.1367 | 0.1367 | met | extracted layout |
| Largest distance between the centroids of the members of any matched group in the drawn core | at most 0.5 | 0 | um | tt | 0 | 0 | met | extracted layout |

From `signoff run signoff/lahm_rx.toml` of 2026-12-24:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Conversion gain in high gain, RF pin at 2.445 GHz to differential baseband at 5 MHz, worse of I and Q, LO running | at least 30 | 37.684 | dB | ss_hot_low | 37.684 | 40.043 | met on the schematic | extracted lahm_core, other blocks schematic |
| Conversion gain of high gain above that of low gain, worse of I and Q | at least 15 | 17.682 | dB | ss_hot | 17.682 | 17.982 | met on the schematic | extracted lahm_core, other blocks schematic |
| Input reflection at the RF pin from 2.40 to 2.48 GHz in high gain with the LO running, worst frequency | at most -10 | -15.374 | dB | ff_cold | -18.203 | -15.374 | met on the schematic | extracted lahm_core, other blocks schematic |
| Input reflection at the RF pin from 2.40 to 2.48 GHz in low gain with the LO running, worst frequency | at most -10 | -13.705 | dB | ss_hot | -15.976 | -13.705 | met on the schematic | extracted lahm_core, other blocks schematic |
| Baseband -3 dB bandwidth in high gain, worse of I and Q | at least 10 | 14.64 | MHz | ss_hot | 14.64 | 31.76 | met on the schematic | extracted lahm_core, other blocks schematic |
| Baseband -3 dB bandwidth in low gain, worse of I and Q | at least 10 | 14.998 | MHz | ss_hot | 14.998 | 36.392 | met on the schematic | extracted lahm_core, other blocks schematic |
| Gain change at -45 dBm available input power in high gain against the small-signal gain, magnitude | at most 1 | 0.13991 | dB | ss_hot_low | 0.1086 | 0.13991 | met on the schematic | extracted lahm_core, other blocks schematic |
| Gain change at -25 dBm available input power in low gain against the small-signal gain, magnitude | at most 1 | 0.69093 | dB | ff_cold | 0.40586 | 0.69093 | met on the schematic | extracted lahm_core, other blocks schematic |
| DSB noise figure in high gain with the LO running, from periodic transfers of each noise class injected as tones | at most 12 | 9.777 | dB | tt | 9.777 | 9.777 | met on the schematic | extracted lahm_core, other blocks schematic |
| DSB noise figure in low gain with the LO running, from periodic transfers of each noise class injected as tones | no limit | 26.662 | dB | tt gain_lo_v=1 | 26.662 | 26.662 | measured on the schematic (stretch) | extracted lahm_core, other blocks schematic |
| Supply power of the receiver with the LO running, high gain | at most 28 | 30.689 | mW | tt | 30.689 | 30.689 | missed on the schematic (stretch) | extracted lahm_core, other blocks schematic |
| Smallest stability factor mu of the LNA two-port, RF pin to rf_gate, from 0.1 to 10 GHz in both gain modes, supply through 1 nH | at least 1 | 1.0161 |  | ff_cold | 1.0161 | 1.0186 | met on the schematic | schematic |
| Gain of the LNA two-port at 2.44 GHz in high gain above low gain, 50 ohm ports, LO stopped, supply through 1 nH | at least 15 | 18.065 | dB | ff_cold | 18.065 | 18.252 | met on the schematic | schematic |
| Supply current of the LNA in high gain | at least 2, at most 3 | 2.408 | mA | tt | 2.408 | 2.408 | met on the schematic | schematic |
| Time from the end of a 10 us supply ramp until the bias reference current is within 5% of its final value, LNA on the bias block's mirror | at most 5 | 0 | us | tt | 0 | 0 | met on the schematic | extracted lahm_core, other blocks schematic |

<!-- end of results -->

In the whole-circuit run lahm_core is simulated from its drawn layout, extracted by Magic with capacitance only and with each set of parallel fingers joined into one multi-finger device. Every other block is simulated from its schematic, with estimated pad and wire loads. The Status column is signoff's own wording, which calls a figure schematic while any block of its netlist is, and the Source column names the netlist that each figure came from. The rejection rows hold over 10 fixed-seed mismatch samples at each corner. The stretch noise row is an estimate from `.noise` on the circuit linearised at its running-equivalent bias. The project row noise_lo_running gives the DSB noise figure with the LO running, from periodic transfers of each class of noise source injected as tones, with flicker scaled from `.noise` by the baseband transfer. It misses its 33 dB by about 1 dB and is on `signoff/pending` with three recorded attempts (doc/design_notes.rst, Rows still missed). The mixing devices' flicker is now its largest share, ahead of the 5 kohm gate-bias resistors. The model rows come from the model bench, which fits the real-number model to block simulations at typical and compares it with the transistors' conversion bench in the same run.

The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) holds every row and main figure of the whole run over the corners, the baseband response and S11 curves, the output offset over the mismatch samples and the model's figures, each with its source.

## Receiver

LAHM with its own input match is the signed-off IP. The receiver lahm_rx (`spice/lahm_rx.spice`) puts a low-noise amplifier ahead of the same blocks for a radio that needs a lower noise figure. The LNA (`spice/lna.spice`) is a cascode common-source stage with inductive source degeneration, biased from its own mirror output of the bias block (4 x Iref into a 1:30 mirror, 2.41 mA at tt in the whole run's rx_stability bench, on the schematic). Its gate, source and load coils are lumped with Q = 10 in `spice/lna_coils.spice`. The load coil runs from vdd to rf_gate and resonates the eight gate branches there, so the mixer's gate coil (`spice/gate_coil.spice`) is left out, while its source coil (`spice/source_coil.spice`) stays.

```
                                        vdd          vdd
                                         |            |
                                       [ Ld ]         |
                                         |            |
                                         +-- rf_gate --> gate feed, LO buffers, core,
                                         |               baseband buffers (as in LAHM)
                              [ always on, high gain ]  [ low gain ]
                                         |            |
  rf o--[ Lg ]--||--+ gate               +---- mid ---+
                Cdc |                    |
                    +------------------[ M1 ]
                                         |
                                       [ Ls ]
                                         |
                                        vss
```

One pin selects the gain. The cascode is three devices, one always on and two that take the rest of the current either to rf_gate (high gain) or to a decoupled node fed from vdd (low gain, 1/9 of the current reaches the load). The width switched on at the input device's drain is the same in both modes, so the input match holds in both. An inverter and a buffer in the LNA drive the two steering gates. The steered current and the load coil's current close through MIM decoupling in the LNA (8 pF and 40 pF), so the gain step does not depend on the package's supply inductance.

| Pin | Direction | Description |
|---|---|---|
| gain_lo | input | 1.8 V CMOS: low for high gain, high for low gain (about 18 dB less) |
| rf, lo0 ... lo7, out_ip ... out_qn, vdd, vss | | as LAHM |

`signoff run signoff/lahm_rx.toml` runs the receiver's own rows (results above): gain, the step between the modes, S11, bandwidth and compression in both modes at ss_hot, ss_hot_low and ff_cold, the three corners where LAHM's own rows are worst, and the noise figure with the LO running in each mode (high gain's against 12 dB, low gain's printed), the supply power and the LNA's current at tt. The LNA two-port's stability factor and its gain step with the LO stopped, and the bias start-up with the LNA on its mirror, run at those corners and tt. LAHM's own rows also cover tt and ss_cold for gain, bandwidth, S11 and compression, and the rejection over mismatch samples, which the receiver's rows do not. The planted fault gain_sense_inverted swaps the two steering gates and is caught by the LNA's gain step. The receiver draws 30.69 mW at tt in the whole run (extracted lahm_core, other blocks schematic), above the 28 mW that the aim sets (a stretch row, with three attempts in the design notes), because the lock bounds LAHM's power with its own match, not the receiver's.

`make characterise-rx` characterises the receiver in both gain modes beside LAHM (datasheet, Linearity, leakage and balance), with lahm_core extracted and every other block from its schematic. At tt, high gain has an input IP3 of -26.3 dBm and a 1 dB compression point of -35.9 dBm, and low gain -12.1 dBm and -21.2 dBm. Behind the LNA, the 2 f_LO leakage at the RF pin is at most -102.1 dBm over 10 mismatch samples in high gain, against -61.3 dBm for LAHM alone. The LNA's gain also brings LAHM's mismatch-driven even-order products to the input, so high gain's IP2 is only +0.1 dBm at its worst sample at tt (+24.8 dBm for LAHM alone).

## Layout

![lahm_core](doc/lahm_core.png)

The drawn core (`layout/lahm_core.py`) is common-centroid in every matched group. Each mixing device is split into two halves placed as a cross-quad about a gate channel, with the I pairs at the ends and the Q pairs between them, so that all eight devices, each pair's two devices and the pairs of each channel share one centroid. Every gate has a full-width track in the channel with grounded shields between the tracks. The PMOS loads and the output filter capacitors are split in halves about the axis, the CMFB input pairs and diode loads are drawn ABBA, and the sense resistors are interleaved. Every array has dummies at its ends and a guard ring. The source strap and the loads' supply strap are fed on the axis, where the replica PMOS pair, the tail stack and the tail diode also sit, so the static drop differs by at most 59 uV between mixing devices and 50 uV between loads (`layout/ir_drop.py`, drawn widths and lengths at the typical current). The core measures 311.4 x 112.1 um (34,908 um²). Its KLayout and Magic DRC, LVS and extraction pass in `signoff run signoff/lahm_core.toml`, which also reads the phase-weighted gate balance of each pair from the extraction and the centroid of each matched group from the drawn devices (results above). Over the gate contacts of every transistor the core draws NPC 0.1 um beyond each contact, as the kit's rule licon.15 asks and the PCells alone do not; signoff's DRC does not report that rule, so `tests/test_layout.py` reads the enclosure on the drawn core, beside a planted case that keeps only the PCells' NPC.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf | input | 50 ohm single-ended RF, 2.40 to 2.48 GHz |
| lo0 ... lo7 | input | 1.22 GHz LO, phase k delayed by k/8 of a period, each from 50 ohm |
| out_ip, out_in | output | I baseband, differential, for 2 pF per side and 10 kohm differential |
| out_qp, out_qn | output | Q baseband, as I |
| vdd | supply | 1.7 to 1.9 V |
| vss | ground | |

## Tree

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block; `lahm.spice` and `lahm_rx.spice` only wire them |
| benches/ | ngspice decks for every row of the specification, their shared LO drive and ADC load, `measure.py`, which turns the waveform records into figures, `gate_balance.py` and `centroid.py`, which read the extracted and the drawn core, `outside_ci.toml` with the crossings and the longer decks, and `characterise.toml` and `characterise_rx.toml` with the characterisation decks of LAHM and of the receiver |
| layout/ | `lahm_core.py`, which draws the core, `merge_fingers.py`, which joins the extraction's parallel fingers for the whole-circuit benches, and `ir_drop.py`, which computes the static drop along the drawn supply straps |
| signoff/ | the locked limits, the configurations `lahm.toml` (whole circuit), `lahm_core.toml` (drawn core) and `lahm_rx.toml` (receiver) and the pending list |
| tests/ | tests of the measurement, layout, model, fit, records and datasheet scripts (inputs written under tests/cases/ by the tests, and a made-up run and model records in tests/cases/datasheet/) and the planted faults |
| model/ | `lahm_model.sv`, the real-number SystemVerilog model, `run.py`, which runs it in Icarus, the model bench `bench.py` with its block decks and `fit.py`, and `records.py`, which makes the long records |
| doc/ | datasheet with its generator, plot script, plots and records (doc/records/), `characterisation.py`, which collects the characterisation run into its record, design review, design notes, the results script, and the core plot with its script |

## Use

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice, Icarus Verilog (`.ci/run` installs it when it is missing), KLayout, Magic, Netgen, Python 3 with pip, and the sky130A kit under `$PDK_ROOT`. `signoff run signoff/lahm.toml` runs every bench at every corner of the locked limits, with 10 fixed-seed mismatch samples for rejection, plants the faults, and ends with its verdict. `signoff run signoff/lahm_core.toml` checks the drawn core (DRC, LVS, extraction, gate balance and centroids), and `signoff run signoff/lahm_rx.toml` the receiver. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`.

Two commands do all the set-up on a fresh machine. They install the Python packages of `requirements.txt`, and `make sim` also builds a venv in build/venv with gdsfactory 8.0 for the kit's PCells, draws the core and extracts it. Each long step prints a line that starts with `==`. Durations are for an unloaded 8-core machine.

```
make sim     # the whole circuit at typical: conversion gain, I/Q phase error, supply power (about 2 min the first time, 80 s after)
make test    # tests of the measurement, layout, model and datasheet scripts (about 2 min)
```

While the venv is built, pip prints `WARNING: typer ... does not provide the extra 'all'`. It concerns a dependency of gdsfactory that asks for an optional extra which its current release no longer has, and it does not affect the drawing.

The layout, the extraction and the installed packages are files under build/ that are made again only when their sources change, so a second `make sim` goes straight to the simulation.

| Target | Does | Usual duration |
|---|---|---|
| `make bench BENCH=bandwidth CORNER=ss_hot` | one bench at one corner | 1 to 4 min |
| `make layout` | draws build/layout/lahm_core.gds, always | 5 s |
| `make extracted` | extracts the core and joins its fingers, when the layout or the core's schematic changed | 15 s |
| `make signoff` | `signoff run` on every configuration in signoff/, side by side, each log in build/ | about 24 to 26 min |
| `make crossings` | outside CI: each block's shortest bench at the crossings, the 1 ms supply ramp and the probe-short comparison | about 7 min |
| `make sensitivity` | outside CI: rejection against each device's one-sigma mismatch alone, on the schematic | over 10 min (not timed whole) |
| `make layout-plot` | doc/lahm_core.png | 5 s |
| `make ir-drop` | the static drop from the src and vdd pins to each device's tap, at the kit's nominal, high and low metal resistance | 1 s |
| `make records` | outside CI: the model bench at three LO drives, then the model's multitone spectrum, LO sweep and comparison with the transistors (doc/records/) | about 8 min |
| `make characterise` | outside CI: `make characterise-lahm`, then `make characterise-rx` | about 80 min |
| `make characterise-lahm` | outside CI: LAHM's input IP3, IP2 and 1 dB compression, LO leakage at the RF port, I/Q imbalance over 20 mismatch samples, gain across the band and the power of each block, at tt and each figure's worst corner, into doc/records/characterisation.csv | about 35 min |
| `make characterise-rx` | outside CI: the same figures of the receiver in each gain mode, over 10 mismatch samples and with the LNA's power, into the same record beside LAHM's rows | about 45 min |
| `make results` | the results table above, from the last `make signoff` | 1 s |
| `make datasheet` | doc/datasheet.rst from the last `make signoff` and the records in doc/records/, then the plots whose records exist | 10 s |

CI (`.ci/run`) runs `make test`, then `make signoff`, which runs the three configurations side by side, and prints `signoff/pending`. On a clean clone on 8 cores with an empty HOME it took 2108 s of wall time on 2026-12-25, and ended SIGNOFF OPEN for lahm, with only the row noise_lo_running open and on the pending list, and SIGNOFF PASS for lahm_core and lahm_rx. Its simulations held 260 run-minutes (the sum of each run folder's span of file times: lahm 207, of which the rejection samples 124, lahm_rx 50 and lahm_core 2); its CPU-minutes were not measured. CI is over its budget of 150 run-minutes and 2 minutes of tests (the tests took 263 s), and over the 30 minutes of wall time it is kept within on 8 cores; at two simulations at a time, 260 run-minutes is about 130 minutes on a 2-core machine, over the 120 minutes that CI must finish within there, which was not run. The run of 2026-12-24, on the same circuits and the same extracted netlist, took 1792 s and gave every figure of the results above alike; the results above and the datasheet come from that run.
