lahm_rx two-tone intermodulation at two levels, one gain mode
.include spice/lahm_rx.spice
.include benches/fixture.spice

* gain_lo_v is the pin in units of vdd (0 high gain, 1 low gain). each tone starts about
* 28 db under the mode's intercept and is then raised by 6 db. the outputs carry a floor
* near 10 uv at the im3 frequencies whatever the tone level, so low gain starts at -39 dbm
* to keep its products 20 db clear of it.
.param gain_lo_v = 0
.param tone_dbm = {gain_lo_v > 0.5 ? -39 : -55}
.param step_db = 0
.param tone_amp = {2*sqrt(2*50*1e-3*10^((tone_dbm + step_db)/10))}

vdd vdd 0 {vdd}
vgain gain_lo 0 {gain_lo_v * vdd}
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_drive

* tones 5 mhz apart, 7.5 and 12.5 mhz above twice the lo
vrf1 rf_src rf_mid dc 0 sin(0 {tone_amp} 2.4475g)
vrf2 rf_mid 0 dc 0 sin(0 {tone_amp} 2.4525g)
rrf rf_src rf 50
xdut rf gain_lo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn vdd 0 lahm_rx
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load

.save v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.gate0)

.control
set wr_singlescale
set wr_vecnames
tran 5p 600n 199n 5p
wrdata rx_two_tone_lower.dat v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.gate0)
alterparam step_db = 6
reset
tran 5p 600n 199n 5p
wrdata rx_two_tone_upper.dat v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.gate0)
.endc
.end
