.subckt gate_feed rf_gate vrep gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7 vss

* rf coupling
* 150 fF each, rf ratio near 0.5 against the lo coupling
xcrf0 rf_gate gate0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcrf1 rf_gate gate1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcrf2 rf_gate gate2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcrf3 rf_gate gate3 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcrf4 rf_gate gate4 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcrf5 rf_gate gate5 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcrf6 rf_gate gate6 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcrf7 rf_gate gate7 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* gate bias from vrep
* the lo buffers' drain steps when the lo starts and clo passes about half of
* it to each gate, which recovers only through rb
xrb0 vrep gate0 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm to lower the gate's baseband noise, wide poly for matching
xrb1 vrep gate1 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm to lower the gate's baseband noise, wide poly for matching
xrb2 vrep gate2 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm to lower the gate's baseband noise, wide poly for matching
xrb3 vrep gate3 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm to lower the gate's baseband noise, wide poly for matching
xrb4 vrep gate4 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm to lower the gate's baseband noise, wide poly for matching
xrb5 vrep gate5 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm to lower the gate's baseband noise, wide poly for matching
xrb6 vrep gate6 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm to lower the gate's baseband noise, wide poly for matching
xrb7 vrep gate7 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm to lower the gate's baseband noise, wide poly for matching

.ends gate_feed
