.subckt lna in src out ibias gain_lo vdd vss

* bias
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 $ one finger of the input device, 1:30 mirror of 4 x iref
xcdiode ibias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf, quiets the diode's noise ahead of rbias
xrbias ibias gate vss sky130_fd_pr__res_high_po w=0.35 l=30 $ about 30 kohm, far above the gate's impedance in the match
xcdc in gate sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pf dc block, 16 ohm of the series resonance

* input device
xm1 mid gate src vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 $ about 2.5 ma; narrower raises the input q and the gain until the gate coil's loss takes over the match and the noise

* cascode and steering
* the width switched on at mid is the same in both modes, so mid's impedance, and
* with it the miller part of the input, moves little: the match holds in low gain
xm2 out vdd mid vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 $ always on, 1/9 of the width for about 19 db less in low gain
xm_high out sel_high mid vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=16 $ on in high gain; l = 0.25 for the output resistance that keeps rf_gate's swing off mid
xm_low vdd sel_low mid vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=16 $ on in low gain, takes its share to vdd

* gain pin
xinv_n sel_high gain_lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xinv_p sel_high gain_lo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
xbuf_n sel_low sel_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xbuf_p sel_low sel_high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
xchigh sel_high vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf, holds the steering gates at rf ground
xclow sel_low vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ as xchigh

.ends lna
