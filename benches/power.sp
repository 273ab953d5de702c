lahm supply power of each block, lo running
.include spice/lahm.spice
.include benches/fixture.spice

* -40 dbm available from 50 ohm
.param rf_amp = {2*sqrt(2*50*1e-7)}

vdd vdd 0 {vdd}
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_drive
vrf rf_src 0 dc 0 sin(0 {rf_amp} 2.445g)
rrf rf_src rf 50
xdut rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn vdd 0 lahm
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load

.save v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.xo.gate0) v(vdd) i(vdd)

* every branch that leaves vdd outside the core: lo buffer loads, follower drains,
* the bias pmos sources and the top of the cm divider
.save @r.xdut.xo.xlo0.xrlo.rhead[i] @r.xdut.xo.xlo1.xrlo.rhead[i] @r.xdut.xo.xlo2.xrlo.rhead[i]
.save @r.xdut.xo.xlo3.xrlo.rhead[i] @r.xdut.xo.xlo4.xrlo.rhead[i] @r.xdut.xo.xlo5.xrlo.rhead[i]
.save @r.xdut.xo.xlo6.xrlo.rhead[i] @r.xdut.xo.xlo7.xrlo.rhead[i]
.save @m.xdut.xo.xbb_ip.xsf.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xo.xbb_in.xsf.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xo.xbb_qp.xsf.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xo.xbb_qn.xsf.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xo.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xo.xbias.xp2.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xo.xbias.xp3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xo.xbias.xp4.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xo.xbias.xp5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xo.xbias.xsu_pu.msky130_fd_pr__pfet_01v8[id]
.save @r.xdut.xo.xbias.xrtop.rhead[i]

.control
set wr_singlescale
set wr_vecnames
tran 5p 400n 199n 5p
let supply_lo_buffers = @r.xdut.xo.xlo0.xrlo.rhead[i] + @r.xdut.xo.xlo1.xrlo.rhead[i]
+ + @r.xdut.xo.xlo2.xrlo.rhead[i] + @r.xdut.xo.xlo3.xrlo.rhead[i] + @r.xdut.xo.xlo4.xrlo.rhead[i]
+ + @r.xdut.xo.xlo5.xrlo.rhead[i] + @r.xdut.xo.xlo6.xrlo.rhead[i] + @r.xdut.xo.xlo7.xrlo.rhead[i]
let supply_bb_buffers = @m.xdut.xo.xbb_ip.xsf.msky130_fd_pr__nfet_01v8_lvt[id]
+ + @m.xdut.xo.xbb_in.xsf.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xo.xbb_qp.xsf.msky130_fd_pr__nfet_01v8_lvt[id]
+ + @m.xdut.xo.xbb_qn.xsf.msky130_fd_pr__nfet_01v8_lvt[id]
* a pmos [id] reads positive for current leaving its drain
let supply_bias = @r.xdut.xo.xbias.xrtop.rhead[i] + @m.xdut.xo.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xo.xbias.xp2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xo.xbias.xp3.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xo.xbias.xp4.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xo.xbias.xp5.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xo.xbias.xsu_pu.msky130_fd_pr__pfet_01v8[id]
wrdata power.dat v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.xo.gate0) v(vdd) i(vdd)
+ supply_lo_buffers supply_bb_buffers supply_bias
.endc
.end
