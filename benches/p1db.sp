lahm input 1 db compression, one tone swept in power
.include spice/lahm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_drive

.param rf_amp = {2*sqrt(2*50*1e-7)}
vrf rf_src 0 dc 0 sin(0 {rf_amp} 2.445g)
rrf rf_src rf 50
xdut rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn vdd 0 lahm
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load

.save v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.xo.gate0)

.control
set wr_singlescale
set wr_vecnames
* available power of each step in dbm, the first in the small-signal range.
* compose reads -40 -20 as one difference, so every level has its parentheses.
compose levels_dbm values (-40) (-20) (-16) (-13) (-10) (-7) (-4) (-1)
let index = 0
foreach record p1db_1.dat p1db_2.dat p1db_3.dat p1db_4.dat p1db_5.dat p1db_6.dat p1db_7.dat p1db_8.dat
  let amp = 2 * sqrt(2 * 50 * 1e-3 * 10 ^ (levels_dbm[index] / 10))
  let index = index + 1
  alterparam rf_amp = $&amp
  reset
  tran 5p 400n 199n 5p
  wrdata $record v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.xo.gate0)
end
echo "steps = $&index" > p1db_steps.txt
.endc
.end
