lahm_rx supply power of each block in one gain mode, lo running
.include spice/lahm_rx.spice
.include benches/fixture.spice

* -60 dbm available
.param gain_lo_v = 0
.param rf_amp = {2*sqrt(2*50*1e-9)}

vdd vdd 0 {vdd}
vgain gain_lo 0 {gain_lo_v * vdd}
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_drive
vrf rf_src 0 dc 0 sin(0 {rf_amp} 2.445g)
rrf rf_src rf 50
xdut rf gain_lo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn vdd 0 lahm_rx
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load

.save v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.gate0) v(vdd) i(vdd)

* every branch that leaves vdd outside the core: the lna, lo buffer loads, follower
* drains, the bias pmos sources and the top of the cm divider
.save @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xlna.xinv_p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xlna.xbuf_p.msky130_fd_pr__pfet_01v8[id]
.save @r.xdut.xlo0.xrlo.rhead[i] @r.xdut.xlo1.xrlo.rhead[i] @r.xdut.xlo2.xrlo.rhead[i]
.save @r.xdut.xlo3.xrlo.rhead[i] @r.xdut.xlo4.xrlo.rhead[i] @r.xdut.xlo5.xrlo.rhead[i]
.save @r.xdut.xlo6.xrlo.rhead[i] @r.xdut.xlo7.xrlo.rhead[i]
.save @m.xdut.xbb_ip.xsf.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbb_in.xsf.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xbb_qp.xsf.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbb_qn.xsf.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xp2.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xbias.xp3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xp4.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xbias.xp5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xp6.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xbias.xsu_pu.msky130_fd_pr__pfet_01v8[id] @r.xdut.xbias.xrtop.rhead[i]

.control
set wr_singlescale
set wr_vecnames
tran 5p 400n 199n 5p

* the input device carries the whole lna branch, both steering paths included
let supply_lna = @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xlna.xinv_p.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xlna.xbuf_p.msky130_fd_pr__pfet_01v8[id]
let supply_lo_buffers = @r.xdut.xlo0.xrlo.rhead[i] + @r.xdut.xlo1.xrlo.rhead[i]
+ + @r.xdut.xlo2.xrlo.rhead[i] + @r.xdut.xlo3.xrlo.rhead[i] + @r.xdut.xlo4.xrlo.rhead[i]
+ + @r.xdut.xlo5.xrlo.rhead[i] + @r.xdut.xlo6.xrlo.rhead[i] + @r.xdut.xlo7.xrlo.rhead[i]
let supply_bb_buffers = @m.xdut.xbb_ip.xsf.msky130_fd_pr__nfet_01v8_lvt[id]
+ + @m.xdut.xbb_in.xsf.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xbb_qp.xsf.msky130_fd_pr__nfet_01v8_lvt[id]
+ + @m.xdut.xbb_qn.xsf.msky130_fd_pr__nfet_01v8_lvt[id]
* a pmos [id] reads positive for current leaving its drain
let supply_bias = @r.xdut.xbias.xrtop.rhead[i] + @m.xdut.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xbias.xp2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xbias.xp3.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xbias.xp4.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xbias.xp5.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xdut.xbias.xp6.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xbias.xsu_pu.msky130_fd_pr__pfet_01v8[id]
wrdata rx_power.dat v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.gate0) v(vdd) i(vdd)
+ supply_lna supply_lo_buffers supply_bb_buffers supply_bias
.endc
.end
