lahm_rx bias start-up from a 10 us supply ramp, the lna on its own mirror output
.include spice/lahm_rx.spice
.include benches/fixture.spice

* the operating point takes the dc value, the transient the ramp
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_idle
vrf rf_src 0 dc 0
rrf rf_src rf 50
vgain gain_lo 0 dc 0
xdut rf gain_lo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn vdd 0 lahm_rx
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load

.save v(vdd) @m.xdut.xbias.xn3.msky130_fd_pr__nfet_01v8[id]

.control
set wr_singlescale
set wr_vecnames
op
let iref_op = @m.xdut.xbias.xn3.msky130_fd_pr__nfet_01v8[id]
print iref_op > startup_op.txt
tran 10n 30u 0 50n uic
let iref = @m.xdut.xbias.xn3.msky130_fd_pr__nfet_01v8[id]
wrdata startup.dat v(vdd) iref
.endc
.end
