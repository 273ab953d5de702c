* lumped coil, series r = 2 pi f l / 10 for q = 10 at 2.44 ghz
.subckt gate_coil rf rf_gate
* series gate coil, resonates the eight gate branches (about 30 - j100 ohm) near 2.44 ghz
lg rf lg_loss 7n
rlg lg_loss rf_gate 10.7
.ends gate_coil
