.subckt lo_buffer lo gate vbias_lo vdd vss

* input coupling and bias
xcin lo in sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 ff, about twice the device input, so the gate swings near 0.3 v peak
xrbias vbias_lo in vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm, tau about 5 ns at ss_cold, well inside the gates' 20 ns

* keep the input swing small: with the device driven hard into cut-off its
* average current leaves the quiescent value, and the drain dc step at lo start
* reaches the mixer gate through clo and decays only through rb

* gain stage
xm drain in vss vss sky130_fd_pr__nfet_01v8 w=12.18 l=0.15 nf=29 ad=1.827 as=1.827 pd=21.3 ps=21.3 $ 29 fingers of 0.42 um, same finger as the vbias_lo diode, 1.2 ma quiescent
xrlo vdd drain vss sky130_fd_pr__res_high_po w=5.73 l=10.2 $ 650 ohm, wide for matching, pole near 1.6 ghz with the load

* output coupling
xclo drain gate sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 ff against 150 ff rf coupling and the mixing gate

.ends lo_buffer
