lahm rf path at the bandwidth tones, lo running
.include spice/lahm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
.param lo_amp = 0.4
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_drive amp={lo_amp}

* the bandwidth bench's six tones and one below 2 lo, -40 dbm available each
* 17.5 mhz below stays off the images of the tones above, which the drains put back on the gates
.param rf_amp = {2*sqrt(2*50*1e-7)}
vrf0 rf_src n0 dc 0 sin(0 {rf_amp} 2.4225g)
vrf1 n0 n1 dc 0 sin(0 {rf_amp} 2.4425g)
vrf2 n1 n2 dc 0 sin(0 {rf_amp} 2.4475g)
vrf3 n2 n3 dc 0 sin(0 {rf_amp} 2.4525g)
vrf4 n3 n4 dc 0 sin(0 {rf_amp} 2.4625g)
vrf5 n4 n5 dc 0 sin(0 {rf_amp} 2.4825g)
vrf6 n5 0 dc 0 sin(0 {rf_amp} 2.5225g)
rrf rf_src rf 50
xdut rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn vdd 0 lahm
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load

.save v(rf) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.xo.rf_gate) v(xdut.xo.src)
.save v(xdut.xo.gate0) v(xdut.xo.gate1) v(xdut.xo.gate2) v(xdut.xo.gate3)
.save v(xdut.xo.gate4) v(xdut.xo.gate5) v(xdut.xo.gate6) v(xdut.xo.gate7)

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 5p 600n 199n 5p
wrdata core_tones.dat v(rf) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.xo.rf_gate) v(xdut.xo.src)
+ v(xdut.xo.gate0) v(xdut.xo.gate1) v(xdut.xo.gate2) v(xdut.xo.gate3)
+ v(xdut.xo.gate4) v(xdut.xo.gate5) v(xdut.xo.gate6) v(xdut.xo.gate7)
.endc
.end
