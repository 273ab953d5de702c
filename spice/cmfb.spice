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
xtail tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.86 as=9.86 pd=72.93 ps=72.93 $ 2 x the tail diode, one pair's lo-averaged current

* diode loads
* xdiode_ref is the mirror master of the output loads (80/40), so at balance each load carries
* the tail current, which the replicas set to the lo-averaged pair current
xdiode_sense mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 $ half the load, 5 um fingers as the load
xdiode_ref amp_out amp_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 $ as xdiode_sense
.ends cmfb
