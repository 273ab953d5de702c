# LAHM

LAHM is a 2.44 GHz direct-conversion I/Q downconverter on SKY130 (sky130A, 1.8 V devices) for the radio of a wireless microcontroller. It is pumped at the second harmonic: a 1.22 GHz LO in eight phases drives four antiphase pairs of NMOS mixing devices, so no LO tone at the RF frequency exists on chip to self-mix into a DC offset. It converts a 50 ohm RF input to differential I and Q baseband outputs, with at least 10 dB of voltage gain over a 10 MHz baseband as its main requirement.

```
                    Lg          rf_gate      Crf x8          gate0..gate7
  rf  o---+---[ coil ]---+---------||------------+-------------------+
          |              |                       |                   |
         pad             |                 Rb x8 to vrep             |     mix_ip mix_in
                         |                       |              +----+----+  mix_qp mix_qn   +-----------+
  lo0..lo7 o---[ lo_buffer x8 ]-------||---------+              | lahm_core|----------------->| bb_buffer |---o out_ip out_in
                                     Clo                        | 4 pairs  |                  |    x4     |   o out_qp out_qn
                                                                | loads    |                  +-----------+
                                                        src ----| 2 cmfb   |
                                                         |      +----------+
                                                     Ls coil           ^
                                                         |             | vrep vbias_lo vbn vcm_ref
                                                        vss        [ bias ]
```

Each pair has tied drains and takes two LO phases 180 degrees apart, so its transconductance has no component at the LO fundamental and converts the RF with twice the LO. The I outputs come from the pairs on lo0/lo4 and lo2/lo6, the Q outputs from lo1/lo5 and lo3/lo7. For an RF tone above 2.44 GHz, Q leads I by 90 degrees.

## Results

<!-- results: written by doc/results.py from the whole signoff runs -->

From the whole run `signoff run signoff/lahm.toml` of 2026-12-23, every block simulated from its schematic (no layout is extracted yet). The rejection rows hold over 10 mismatch samples at each corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage conversion gain, RF port at 2.445 GHz to differential baseband at 5 MHz, worse of I and Q | at least 10 | 14.257 | dB | ss_hot | 14.257 | 15.986 | met on the schematic |
| Baseband -3 dB bandwidth of the conversion gain, worse of I and Q | at least 10 | 17.076 | MHz | ss_hot | 17.076 | 33.586 | met on the schematic |
| Rejection of a 1.225 GHz tone brought to 5 MHz by the LO fundamental, against the 2.445 GHz product, untrimmed, worse of I and Q | at least 30 | 32.428 | dB | ss_cold sample 2 | 32.428 | 45.498 | met on the schematic |
| Input reflection at the RF port from 2.40 to 2.48 GHz with the LO running, worst frequency | at most -7 | -11.135 | dB | ss_hot | -12.988 | -11.135 | met on the schematic |
| Gain compression at -25 dBm available input power, against the small-signal gain | at most 1 | 0.086613 | dB | ss_hot | 0.024286 | 0.086613 | met on the schematic |
| Supply power with the LO running | at most 28 | 24.451 | mW | tt | 24.451 | 24.451 | met on the schematic |
| Conversion gain of the SystemVerilog model against the transistors, magnitude of the difference | at most 1 |  | dB |  |  |  | not measured |
| Whole circuit downconverts a 2.445 GHz tone to 5 MHz I and Q at typical | at least 10 | 14.486 | dB | tt | 14.486 | 14.486 | met on the schematic |
| Phase of Q against I at 5 MHz, distance from +90 degrees (Q leads for RF above twice the LO) | at most 5 | 0.10645 | deg | ss_cold | 0.012946 | 0.10645 | met on the schematic |
| Phase margin of each common-mode feedback loop, worse of I and Q | at least 45 | 56.11 | deg | ff_cold | 56.11 | 65.413 | met on the schematic |
| Time from the end of a 10 us supply ramp until the bias reference current is within 5% of its final value | at most 5 | 0 | us | tt | 0 | 0 | met on the schematic |
| DSB noise figure, an estimate from .noise on the circuit linearised at its LO bias | at most 12 | 45.563 | dB | ff_cold | 43.025 | 45.563 | missed on the schematic (stretch) |
| Fundamental rejection against the stretch goal | at least 40 | 32.428 | dB | ss_cold sample 2 | 32.428 | 45.498 | missed on the schematic (stretch) |
| Rejection of the 1.225 GHz tone at typical with no mismatch | at least 30 | 65.633 | dB | tt | 65.633 | 65.633 | met on the schematic |

<!-- end of results -->

The stretch noise row is an estimate from `.noise` on the circuit linearised at its running-equivalent bias, and it stays far from its goal in this topology (the gate-bias resistors and the LO buffers' input bias resistors dominate, see doc/design_review.rst). Parts not built yet, such as the real-number model and the drawn core, are listed in `signoff/pending`.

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
| spice/ | one hand-written subcircuit per block; `lahm.spice` only wires them |
| benches/ | ngspice decks for every row of the specification, their shared LO drive and ADC load, and `measure.py`, which turns the waveform records into figures |
| signoff/ | the locked limits, the project configuration `lahm.toml` and the pending list |
| tests/ | tests of the measurement code (inputs written under tests/cases/ by the tests) and the planted faults |
| doc/ | design review, design notes and the results script |

## Use

Two commands do all the set-up on a fresh machine (they install the Python packages of `requirements.txt`):

```
make sim     # the whole circuit at typical: conversion gain, I/Q phase error, supply power
make test    # tests of the measurement code
```

`make bench BENCH=bandwidth CORNER=ss_hot` runs any bench at one corner, and `make signoff` the whole sign-off (548 s of wall time on 8 cores in the run recorded in doc/design_review.rst).

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice and the sky130A kit under `$PDK_ROOT`. `signoff run signoff/lahm.toml` runs every bench at every corner of the locked limits, with 10 fixed-seed mismatch samples for rejection, plants the faults of `signoff/lahm.toml`, and ends with its verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`.
