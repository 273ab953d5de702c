.subckt lna in src out ibias gain_lo vdd vss

* bias
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of the input device, 1:30 mirror of 4 x iref
xcdiode ibias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf, quiets the diode's noise ahead of rbias
xrbias ibias gate vss sky130_fd_pr__res_high_po w=0.35 l=30 $ about 30 kohm, far above the gate's impedance in the match
xcdc in gate sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pf dc block, 16 ohm of the series resonance

* input device
xm1 mid gate src vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=22.475 as=22.475 pd=163.99 ps=163.99 $ about 2.4 ma; narrower raises the input q and the gain until the gate coil's loss takes over the match and the noise

* cascode and steering
* the width switched on at mid is the same in both modes, so mid's impedance, and
* with it the miller part of the input, moves little: the match holds in low gain
xm2 out vdd mid vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ always on, 1/9 of the width for about 19 db less in low gain
xm_high out sel_high mid vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=16 ad=12.325 as=12.325 pd=89.93 ps=89.93 $ on in high gain; l = 0.25 for the output resistance that keeps rf_gate's swing off mid
xm_low dump sel_low mid vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=16 ad=12.325 as=12.325 pd=89.93 ps=89.93 $ on in low gain, takes its share to the dump node

* supply
* the steered rf current closes through cdump and the load coil's through cvdd, on
* chip, since through the package's inductance it would return to rf_gate as gain
xrdump vdd dump sky130_fd_pr__res_generic_po w=10 l=20 $ about 100 ohm, 0.2 v at the steered 2.2 ma, far above cdump at 2.44 ghz
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 m=2 $ 8 pf, 8 ohm at 2.44 ghz
xcvdd vdd vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 m=10 $ 40 pf, 1.6 ohm at 2.44 ghz against the package's 15 ohm

* gain pin
xinv_n sel_high gain_lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, its load is a decoupled gate
xinv_p sel_high gain_lo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos for a midway threshold
xbuf_n sel_low sel_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinv_n
xbuf_p sel_low sel_high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xinv_p
xchigh sel_high vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf, holds the steering gates at rf ground
xclow sel_low vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ as xchigh

.ends lna
