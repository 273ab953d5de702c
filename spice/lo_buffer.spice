.subckt lo_buffer lo gate vbias_lo vdd vss

* input coupling and bias
xcin lo in sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ 95 ff, about 1.6 times the device input with its miller part, as the 53 ff was for the 0.15 um device
xrbias vbias_lo in vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm, tau about 10 ns at ss_cold, inside the gates' 20 ns

* keep the input swing small: with the device driven hard into cut-off its
* average current leaves the quiescent value, and the drain dc step at lo start
* reaches the mixer gate through clo and decays only through rb

* gain stage
xm drain in vss vss sky130_fd_pr__nfet_01v8 w=20.3 l=0.25 nf=29 ad=3.045 as=3.045 pd=29.7 ps=29.7 $ 29 fingers of 0.7 um, same finger and l as the vbias_lo diode, 1.2 ma quiescent, l = 0.25 for swing matching
xrlo vdd drain vss sky130_fd_pr__res_high_po w=8.1 l=14.92 $ 650 ohm, 120 um2 for swing matching, pole near 1.6 ghz with the load

* output coupling
xclo drain gate sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 ff against 150 ff rf coupling and the mixing gate

.ends lo_buffer
