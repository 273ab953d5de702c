.subckt cmfb out_p out_n vcm_ref amp_out tail_bias vdd vss
* sense network
xsense_p out_p sense vss sky130_fd_pr__res_high_po w=1.41 l=85.6 $ 20 kohm at 325 ohm/sq
xsense_n out_n sense vss sky130_fd_pr__res_high_po w=1.41 l=85.6 $ as xsense_p
* the bypass caps cancel the sense node pole, which otherwise costs margin near crossover
xbypass_p out_p sense sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pf
xbypass_n out_n sense sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as xbypass_p

* input pair
xin_sense mirror sense tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=4.06 as=4.06 pd=30.03 ps=30.03 $ moderate inversion, loop gain against phase margin
xin_ref amp_out vcm_ref tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=4.06 as=4.06 pd=30.03 ps=30.03 $ as xin_sense

* tail follows the pairs
xtail tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=14.5 as=14.5 pd=107.2 ps=107.2 $ 3 x the tail diode, 1.5 x the lo-averaged pair current

* diode loads
* xdiode_ref is the mirror master of the output loads (80/60), so at balance each load
* carries 4/3 of half the tail, the pair current that the replicas set
xdiode_sense mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12 ad=9.425 as=9.425 pd=68.77 ps=68.77 $ 3/4 of a load, a fast load-gate pole for phase margin
xdiode_ref amp_out amp_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12 ad=9.425 as=9.425 pd=68.77 ps=68.77 $ as xdiode_sense
.ends cmfb
