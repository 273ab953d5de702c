lahm baseband follower at the running drain level, threshold steps on its devices
vdd vdd 0 {vdd}
vin in 0 dc {drain_v}
xbias vrep vbias_lo vbn vcm_ref lna_bias vdd 0 bias
xbuffer in out vbn vdd 0 bb_buffer

.param step = 0.01
.csparam step_cs = {step}

.control
* each op makes a new current plot, so the saved values are kept in const
op
let out = v(out)
echo "out_v = $&out" > follower.txt
echo "step_v = $&step_cs" >> follower.txt
setplot const
let base = @m.xbuffer.xsf.msky130_fd_pr__nfet_01v8_lvt[delvto]
alter @m.xbuffer.xsf.msky130_fd_pr__nfet_01v8_lvt[delvto] = base + step_cs
op
let out = v(out)
echo "follower_out_v = $&out" >> follower.txt
setplot const
alter @m.xbuffer.xsf.msky130_fd_pr__nfet_01v8_lvt[delvto] = base
let base = @m.xbuffer.xsink.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xbuffer.xsink.msky130_fd_pr__nfet_01v8[delvto] = base + step_cs
op
let out = v(out)
echo "sink_out_v = $&out" >> follower.txt
.endc
.end
