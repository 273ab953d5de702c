.subckt lahm_core gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7 src mix_ip mix_in mix_qp mix_qn
+ vcm_ref tail_out tail_gate cmfb_out_i pgate_i cmfb_out_q pgate_q vdd vss
* mixing pairs
xpair_ip gate0 gate4 mix_ip src vss mixer_pair
xpair_in gate2 gate6 mix_in src vss mixer_pair
xpair_qp gate1 gate5 mix_qp src vss mixer_pair
xpair_qn gate3 gate7 mix_qn src vss mixer_pair

* loads
xload_ip mix_ip pgate_i vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=12.325 as=12.325 pd=89.93 ps=89.93 $ lvt for the cmfb floor at ss_cold, ro sets rl near 8 kohm
xload_in mix_in pgate_i vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=12.325 as=12.325 pd=89.93 ps=89.93 $ as xload_ip
xload_qp mix_qp pgate_q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=12.325 as=12.325 pd=89.93 ps=89.93 $ as xload_ip
xload_qn mix_qn pgate_q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=12.325 as=12.325 pd=89.93 ps=89.93 $ as xload_ip

* output filter caps
xcfilt_ip mix_ip vss sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3 $ 0.42 pf, output pole near 23 mhz at tt
xcfilt_in mix_in vss sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3 $ as xcfilt_ip
xcfilt_qp mix_qp vss sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3 $ as xcfilt_ip
xcfilt_qn mix_qn vss sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3 $ as xcfilt_ip

* pair current replicas
* one 3 um finger on every gate, so each pair keeps equal gate loads and the
* sum carries the lo-averaged current of one mixing device
xrep0 replica gate0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one mixing device finger
xrep1 replica gate1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xrep0
xrep2 replica gate2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xrep0
xrep3 replica gate3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xrep0
xrep4 replica gate4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xrep0
xrep5 replica gate5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xrep0
xrep6 replica gate6 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xrep0
xrep7 replica gate7 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xrep0

* replica current to the cmfb tails
* xtail_stack copies a cmfb input device, so the tail diode's drain sits at the
* level of the tails' drains and the tail ratio holds at ss_cold. the stack and
* the diode form a local loop, broken at tail_out and tail_gate for its bench
* and joined at the level above
xrep_diode replica replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=32 ad=23.93 as=23.93 pd=174.6 ps=174.6 $ the loads' current density, so the replica drains sit near the mixer outputs
xrep_copy tail_out replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=32 ad=23.93 as=23.93 pd=174.6 ps=174.6 $ 1 x, l = 2 um for its 0.8 v lower drain with the lo stopped
xtail_stack tail_out vcm_ref tail_level vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ a cmfb input device's current density
xtail_diode tail_level tail_gate vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61 $ 1/3 of each cmfb tail

* common-mode feedback
xcmfb_i mix_ip mix_in vcm_ref cmfb_out_i tail_gate vdd vss cmfb
xcmfb_q mix_qp mix_qn vcm_ref cmfb_out_q tail_gate vdd vss cmfb
.ends lahm_core
