lahm pmos load, gate swept at the running drain level
vsupply supply 0 dc {vdd}
vgate gate 0 dc 0
vdrain drain 0 dc {drain_v}
xload drain gate supply supply sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=12.325 as=12.325 pd=89.93 ps=89.93

* the same device 10 mv lower, for its output conductance
vdrain_low drain_low 0 dc {drain_v - 0.01}
xload_low drain_low gate supply supply sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=12.325 as=12.325 pd=89.93 ps=89.93

.control
set wr_singlescale
set wr_vecnames
dc vgate 0.2 1.6 1m
wrdata load_sweep.dat i(vdrain) i(vdrain_low)
.endc
.end
