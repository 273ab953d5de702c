lahm_rx response, compression and reflection in both gain modes, lo running
.include spice/lahm_rx.spice
.include benches/fixture.spice

* high gain first (gain_lo_v is the pin in units of vdd); each tone of the small run at tone_amp, the large tone alone after it
.param gain_lo_v = 0
.param tone_amp = {2*sqrt(2*50*10^(-9.5))}
.param large_amp = 0

vdd vdd 0 {vdd}
vgain gain_lo 0 {gain_lo_v * vdd}
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_drive

* tones on the 2.5 mhz grid of the 400 ns window: the band edges for s11, odd
* multiples of 2.5 mhz above twice the lo for the baseband response
vrf1 rf_src n1 dc 0 sin(0 {tone_amp} 2.400g)
vrf2 n1 n2 dc 0 sin(0 {tone_amp} 2.420g)
vrf3 n2 n3 dc 0 sin(0 {tone_amp} 2.4425g)
vrf4 n3 n4 dc 0 sin(0 {tone_amp} 2.445g)
vrf5 n4 n5 dc 0 sin(0 {tone_amp} 2.4475g)
vrf6 n5 n6 dc 0 sin(0 {tone_amp} 2.4525g)
vrf7 n6 n7 dc 0 sin(0 {tone_amp} 2.460g)
vrf8 n7 n8 dc 0 sin(0 {tone_amp} 2.4625g)
vrf9 n8 n9 dc 0 sin(0 {tone_amp} 2.480g)
vrf10 n9 n10 dc 0 sin(0 {tone_amp} 2.4825g)
vrf11 n10 n11 dc 0 sin(0 {tone_amp} 2.5225g)
vlarge n11 0 dc 0 sin(0 {large_amp} 2.445g)
rrf rf_src rf 50
xdut rf gain_lo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn vdd 0 lahm_rx
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load

.save v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vdd) i(vdd) v(xdut.gate0) v(xdut.rf_gate)

.control
set wr_singlescale
set wr_vecnames
tran 5p 600n 199n 5p
wrdata rx_small_high.dat v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vdd) i(vdd) v(xdut.gate0) v(xdut.rf_gate)

* -45 dbm available
alterparam tone_amp = 0
alterparam large_amp = 3.55655882e-3
reset
tran 5p 400n 199n 5p
wrdata rx_large_high.dat v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vdd) i(vdd) v(xdut.gate0) v(xdut.rf_gate)

* low gain, small tones at -50 dbm
alterparam gain_lo_v = 1
alterparam tone_amp = 2e-3
alterparam large_amp = 0
reset
tran 5p 600n 199n 5p
wrdata rx_small_low.dat v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vdd) i(vdd) v(xdut.gate0) v(xdut.rf_gate)

* -25 dbm available
alterparam tone_amp = 0
alterparam large_amp = 3.55655882e-2
reset
tran 5p 400n 199n 5p
wrdata rx_large_low.dat v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vdd) i(vdd) v(xdut.gate0) v(xdut.rf_gate)
.endc
.end
