lahm bias start-up from a 1 ms supply ramp
.include spice/lahm.spice
.include benches/fixture.spice

vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_idle
vrf rf_src 0 dc 0
rrf rf_src rf 50
xdut rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn vdd 0 lahm
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load

.save v(vdd) @m.xdut.xo.xbias.xn3.msky130_fd_pr__nfet_01v8[id]

.control
set wr_singlescale
set wr_vecnames
op
let iref_op = @m.xdut.xo.xbias.xn3.msky130_fd_pr__nfet_01v8[id]
print iref_op > startup_slow_op.txt
tran 100n 1.03m 0 100n uic
let iref = @m.xdut.xo.xbias.xn3.msky130_fd_pr__nfet_01v8[id]
wrdata startup_slow.dat v(vdd) iref
.endc
.end
