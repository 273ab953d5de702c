* lumped coils, each with series r = 2 pi f l / 10 for q = 10 at 2.44 ghz
.subckt lna_coils rf in src out vdd vss
* gate coil, series resonance with the input device and the dc block
lg rf lg_loss 17.4n
rlg lg_loss in 26.7
* degeneration, small: the gate coil's loss already gives half the 50 ohm
ls src ls_loss 0.1n
rls ls_loss vss 0.153
* load, resonates rf_gate with the eight gate branches
ld vdd ld_loss 5.2n
rld ld_loss out 7.97
.ends lna_coils
