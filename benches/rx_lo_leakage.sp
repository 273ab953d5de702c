lahm_rx lo leakage at the rf pin in one gain mode, no rf tone
.include spice/lahm_rx.spice
.include benches/fixture.spice

.param gain_lo_v = 0

vdd vdd 0 {vdd}
vgain gain_lo 0 {gain_lo_v * vdd}
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_drive

vrf rf_src 0 dc 0
rrf rf_src rf 50
xdut rf gain_lo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn vdd 0 lahm_rx
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load

.save v(rf) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.gate0)

.control
set wr_singlescale
set wr_vecnames
* 100 ns after the gates settle holds whole periods of f_lo and 2 f_lo, and there is no other tone
tran 5p 300n 199n 5p
wrdata rx_lo_leakage.dat v(rf) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.gate0)
.endc
.end
