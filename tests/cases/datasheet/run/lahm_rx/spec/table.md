| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain in high gain, RF pin at 2.445 GHz to differential baseband at 5 MHz, worse of I and Q, LO running | at least 30 | 38 | dB | ss_hot | 38 | 38 | met on the schematic |
| Conversion gain of high gain above that of low gain, worse of I and Q | at least 15 | 18 | dB | ss_hot | 18 | 18 | met on the schematic |
| Input reflection at the RF pin from 2.40 to 2.48 GHz in high gain with the LO running, worst frequency | at most -10 | -15 | dB | ss_hot | -15 | -15 | met on the schematic |
| Input reflection at the RF pin from 2.40 to 2.48 GHz in low gain with the LO running, worst frequency | at most -10 | -13 | dB | ss_hot | -13 | -13 | met on the schematic |
| Baseband -3 dB bandwidth in high gain, worse of I and Q | at least 10 | 15 | MHz | ss_hot | 15 | 15 | met on the schematic |
| Baseband -3 dB bandwidth in low gain, worse of I and Q | at least 10 | 16 | MHz | ss_hot | 16 | 16 | met on the schematic |
| Gain change at -45 dBm available input power in high gain against the small-signal gain, magnitude | at most 1 | 0.1 | dB | ss_hot | 0.1 | 0.1 | met on the schematic |
| Gain change at -25 dBm available input power in low gain against the small-signal gain, magnitude | at most 1 | 0.5 | dB | ss_hot | 0.5 | 0.5 | met on the schematic |
| DSB noise figure in high gain with the LO running, from periodic transfers of each noise class injected as tones | at most 12 | 10 | dB | tt | 10 | 10 | met on the schematic |
| DSB noise figure in low gain with the LO running, from periodic transfers of each noise class injected as tones | no limit | 27 | dB | tt gain_lo_v=1 | 27 | 27 | measured on the schematic |
| Supply power of the receiver with the LO running, high gain | at most 28 | 30 | mW | tt | 30 | 30 | missed on the schematic (stretch) |
| Smallest stability factor mu of the LNA two-port, RF pin to rf_gate, from 0.1 to 10 GHz in both gain modes, supply through 1 nH | at least 1 | 1.01 |  | ss_hot | 1.01 | 1.02 | met on the schematic |
| Gain of the LNA two-port at 2.44 GHz in high gain above low gain, 50 ohm ports, LO stopped, supply through 1 nH | at least 15 | 18 | dB | ss_hot | 18 | 19 | met on the schematic |
| Supply current of the LNA in high gain | at least 2, at most 3 | 2.4 | mA | tt | 2.4 | 2.4 | met on the schematic |
| Time from the end of a 10 us supply ramp until the bias reference current is within 5% of its final value, LNA on the bias block's mirror | at most 5 | 0 | us | tt | 0 | 0 | met on the schematic |
