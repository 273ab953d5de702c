lahm_rx conversion gain with the channel tuned across the band, one gain mode
.include spice/lahm_rx.spice
.include benches/fixture.spice

* -60 dbm available, 15 db under the level where high gain starts to compress; the rf
* 5 mhz above twice the lo
.param gain_lo_v = 0
.param rf_amp = {2*sqrt(2*50*1e-9)}
.param rf_hz = 2.445g lo_hz = 1.22g

vdd vdd 0 {vdd}
vgain gain_lo 0 {gain_lo_v * vdd}
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_drive freq={lo_hz}
vrf rf_src 0 dc 0 sin(0 {rf_amp} {rf_hz})
rrf rf_src rf 50
xdut rf gain_lo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn vdd 0 lahm_rx
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load

.save v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.gate0)

.control
set wr_singlescale
set wr_vecnames
compose channels_hz values 2.405e9 2.425e9 2.445e9 2.465e9 2.485e9
let index = 0
foreach record rx_band_1.dat rx_band_2.dat rx_band_3.dat rx_band_4.dat rx_band_5.dat
  let rf = channels_hz[index]
  let lo = (rf - 5e6) / 2
  let index = index + 1
  alterparam rf_hz = $&rf
  alterparam lo_hz = $&lo
  reset
  tran 5p 400n 199n 5p
  wrdata $record v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.gate0)
end
.endc
.end
