lahm lo leakage at the rf port, no rf tone
.include spice/lahm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_drive

vrf rf_src 0 dc 0
rrf rf_src rf 50
xdut rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn vdd 0 lahm
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load

.save v(rf) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.xo.gate0)

.control
set wr_singlescale
set wr_vecnames
tran 5p 400n 199n 5p
wrdata lo_leakage.dat v(rf) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.xo.gate0)
.endc
.end
