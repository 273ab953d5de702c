lahm mixing device, gate swept at the running drain and source levels
vgate gate 0 dc 0
vdrain drain 0 dc {drain_v}
vsource source 0 dc {source_v}
xdevice drain gate source 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=8
+ ad=3.915 as=3.915 pd=29.61 ps=29.61

* the same device 10 mv higher, for its output conductance
vdrain_high drain_high 0 dc {drain_v + 0.01}
xdevice_high drain_high gate source 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=8
+ ad=3.915 as=3.915 pd=29.61 ps=29.61

.control
set wr_singlescale
set wr_vecnames
dc vgate 0 1.3 1m
wrdata device_sweep.dat i(vdrain) i(vdrain_high)
.endc
.end
