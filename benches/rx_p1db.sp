lahm_rx input 1 db compression in one gain mode, one tone swept in power
.include spice/lahm_rx.spice
.include benches/fixture.spice

* steps are offsets from the mode's 1 db estimate of -37 dbm in high gain and -25 dbm in low gain
.param gain_lo_v = 0
.param center_dbm = {gain_lo_v > 0.5 ? -25 : -37}
.param offset_db = -23
.param rf_amp = {2*sqrt(2*50*1e-3*10^((center_dbm + offset_db)/10))}

vdd vdd 0 {vdd}
vgain gain_lo 0 {gain_lo_v * vdd}
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_drive

vrf rf_src 0 dc 0 sin(0 {rf_amp} 2.445g)
rrf rf_src rf 50
xdut rf gain_lo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn vdd 0 lahm_rx
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load

.save v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.gate0)

.control
set wr_singlescale
set wr_vecnames
* the first step in the small-signal range, the others 3 db apart across the 1 db point.
* compose needs each negative value in parentheses.
compose offsets_db values (-23) (-3) 0 3 6
let index = 0
foreach record rx_p1db_1.dat rx_p1db_2.dat rx_p1db_3.dat rx_p1db_4.dat rx_p1db_5.dat
  let offset = offsets_db[index]
  let index = index + 1
  alterparam offset_db = $&offset
  reset
  tran 5p 400n 199n 5p
  wrdata $record v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.gate0)
end
echo "steps = $&index" > rx_p1db_steps.txt
.endc
.end
