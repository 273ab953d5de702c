lahm rf path, gate waveforms and drain load, drains free
.include spice/lahm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
.param lo_amp = 0.4
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_drive amp={lo_amp}

* -40 dbm available at each tone
.param rf_amp = {2*sqrt(2*50*1e-7)}
vrf_wanted rf_src rf_mid dc 0 sin(0 {rf_amp} 2.445g)
vrf_image rf_mid 0 dc 0 sin(0 {rf_amp} 1.225g)
rrf rf_src rf 50
xdut rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn vdd 0 lahm
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load

* steps of the offset run, zero in the free run
* a threshold step on lo buffer 0 and a resistance step on lo buffer 2's load, as a fraction
* of its whole resistance
.param device_step = 0
.param load_step = 0
.csparam device_step_cs = {device_step}
.csparam load_step_cs = {load_step}

* differential drain probes
* about 1 ua, a few mv on the drains, so the load is measured where the pairs
* and loads sit with the lo alone. 15 mhz and up keeps them off the rf tones'
* second-order products at 10 mhz; each loop floats, so its current is differential
.param probe_amp = 2
vdrive_i_low drive_ip drive_i1 dc 0 sin(0 {probe_amp} 15meg)
vdrive_i_mid drive_i1 drive_i2 dc 0 sin(0 {probe_amp} 25meg)
vdrive_i_high drive_i2 drive_in dc 0 sin(0 {probe_amp} 50meg)
rdrive_ip drive_ip xdut.xo.mix_ip 1meg
rdrive_in drive_in xdut.xo.mix_in 1meg
vdrive_q_low drive_qp drive_q1 dc 0 sin(0 {probe_amp} 15meg)
vdrive_q_mid drive_q1 drive_q2 dc 0 sin(0 {probe_amp} 25meg)
vdrive_q_high drive_q2 drive_qn dc 0 sin(0 {probe_amp} 50meg)
rdrive_qp drive_qp xdut.xo.mix_qp 1meg
rdrive_qn drive_qn xdut.xo.mix_qn 1meg

.save v(rf) v(out_ip) v(out_in) v(out_qp) v(out_qn) @l.xdut.xo.xsource_coil.ls[i] v(xdut.xo.rf_gate)
.save v(xdut.xo.gate0) v(xdut.xo.gate1) v(xdut.xo.gate2) v(xdut.xo.gate3)
.save v(xdut.xo.gate4) v(xdut.xo.gate5) v(xdut.xo.gate6) v(xdut.xo.gate7)
.save v(xdut.xo.xlo0.drain) v(xdut.xo.xlo1.drain) v(xdut.xo.xlo2.drain) v(xdut.xo.xlo3.drain)
.save v(xdut.xo.xlo4.drain) v(xdut.xo.xlo5.drain) v(xdut.xo.xlo6.drain) v(xdut.xo.xlo7.drain)
.save v(xdut.xo.mix_ip) v(xdut.xo.mix_in) v(xdut.xo.mix_qp) v(xdut.xo.mix_qn) v(xdut.xo.src)
.save v(drive_ip) v(drive_in) v(drive_qp) v(drive_qn)

.control
set wr_singlescale
set wr_vecnames
* eight digits print the short steps of a timestep cut as equal times
set numdgt=15
let base = @m.xdut.xo.xlo0.xm.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xdut.xo.xlo0.xm.msky130_fd_pr__nfet_01v8[delvto] = base + device_step_cs
let body = @r.xdut.xo.xlo2.xrlo.rbody[resistance]
let head = @r.xdut.xo.xlo2.xrlo.rhead[resistance]
alter @r.xdut.xo.xlo2.xrlo.rbody[resistance] = body + load_step_cs * (body + head)
tran 5p 400n 199n 5p
wrdata core_free.dat v(rf) v(out_ip) v(out_in) v(out_qp) v(out_qn) @l.xdut.xo.xsource_coil.ls[i] v(xdut.xo.rf_gate)
+ v(xdut.xo.gate0) v(xdut.xo.gate1) v(xdut.xo.gate2) v(xdut.xo.gate3)
+ v(xdut.xo.gate4) v(xdut.xo.gate5) v(xdut.xo.gate6) v(xdut.xo.gate7)
+ v(xdut.xo.xlo0.drain) v(xdut.xo.xlo1.drain) v(xdut.xo.xlo2.drain) v(xdut.xo.xlo3.drain)
+ v(xdut.xo.xlo4.drain) v(xdut.xo.xlo5.drain) v(xdut.xo.xlo6.drain) v(xdut.xo.xlo7.drain)
+ v(xdut.xo.mix_ip) v(xdut.xo.mix_in) v(xdut.xo.mix_qp) v(xdut.xo.mix_qn) v(xdut.xo.src)
+ v(drive_ip) v(drive_in) v(drive_qp) v(drive_qn)
.endc
.end
