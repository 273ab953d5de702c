* lumped coil, series r = 2 pi f l / 10 for q = 10 at 2.44 ghz
.subckt source_coil src vss
* shared degeneration coil, small against the gate branches
ls src ls_loss 1n
rls ls_loss vss 1.53
.ends source_coil
