| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest VSD - VSDsat of the PMOS loads over the window with the LO running, VSDsat taken as VSG - \|VTP\| | at least 0.1 | 0.36 | V | tt | 0.36 | 0.37 | met on the schematic |
| Phase margin of the local loop that sets the CMFB tails from the pair-current replicas, worse of the LO stopped and running | at least 45 | 80.5 | deg | ss_cold | 80.5 | 81 | met on the schematic |
| Rejection of the 1.225 GHz tone at typical with no mismatch | at least 30 | 84 | dB | tt | 84 | 84 | met on the schematic |
| Voltage conversion gain, RF port at 2.445 GHz to differential baseband at 5 MHz, worse of I and Q | at least 10 | 15 | dB | ss_cold | 15 | 16 | met on the schematic |
| Baseband -3 dB bandwidth of the conversion gain, worse of I and Q | at least 10 | 11.5 | MHz | ss_cold | 11.5 | 18 | met on the schematic |
| Rejection of a 1.225 GHz tone brought to 5 MHz by the LO fundamental, against the 2.445 GHz product, untrimmed, worse of I and Q | at least 30 | 36 | dB | ss_cold sample 1 | 36 | 45 | met on the schematic |
| Input reflection at the RF port from 2.40 to 2.48 GHz with the LO running, worst frequency | at most -7 | -8.5 | dB | ss_cold | -9 | -8.5 | met on the schematic |
| Gain compression at -25 dBm available input power, against the small-signal gain | at most 1 | 0.06 | dB | ss_cold | 0.04 | 0.06 | met on the schematic |
| Supply power with the LO running | at most 28 | 25 | mW | tt | 25 | 25 | met on the schematic |
| Conversion gain of the SystemVerilog model against the transistors, magnitude of the difference | at most 1 |  | dB |  |  |  | not measured |
| Whole circuit downconverts a 2.445 GHz tone to 5 MHz I and Q at typical | at least 10 | 16 | dB | tt | 16 | 16 | met on the schematic |
| Phase of Q against I at 5 MHz, distance from +90 degrees (Q leads for RF above twice the LO) | at most 5 | 0.02 | deg | ss_cold | 0.01 | 0.02 | met on the schematic |
| Phase margin of each common-mode feedback loop, worse of I and Q | at least 45 | 62 | deg | tt | 62 | 70 | met on the schematic |
| Time from the end of a 10 us supply ramp until the bias reference current is within 5% of its final value | at most 5 | 0 | us | tt | 0 | 0 | met on the schematic |
| DSB noise figure, an estimate from .noise on the circuit linearised at its LO bias | at most 12 | 41 | dB | tt | 40 | 41 | missed on the schematic (stretch) |
| Fundamental rejection against the stretch goal | at least 40 | 36 | dB | ss_cold sample 1 | 36 | 45 | missed on the schematic (stretch) |
| DSB noise figure with the LO running, from periodic transfers of each noise class injected as tones (flicker scaled by the baseband transfer) | at most 33 | 34 | dB | tt | 34 | 34 | missed on the schematic |
