lahm gate probes at 2 lo + fb and at baseband, drains shorted
.include spice/lahm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
.param lo_amp = 0.4
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_drive amp={lo_amp}
vrf rf_src 0 dc 0
rrf rf_src rf 50
xdut rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn vdd 0 lahm
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load

* differential shorts
* 1 nf takes each channel's baseband current and leaves the common mode to the cmfb
cshort_i xdut.xo.mix_ip short_i 1n
vshort_i short_i xdut.xo.mix_in 0
cshort_q xdut.xo.mix_qp short_q 1n
vshort_q short_q xdut.xo.mix_qn 0

* gate probes
* about 1 mv at each gate, so the conversion stays linear in the probe and
* its rectified part leaves the pairs' bias where the lo alone puts it
.param probe_rf = 0.22 probe_bb = 0.2
vprobe_ip_rf probe_ip mid_ip dc 0 sin(0 {probe_rf} 2.445g)
vprobe_ip_bb mid_ip 0 dc 0 sin(0 {probe_bb} 30meg)
vprobe_in_rf probe_in mid_in dc 0 sin(0 {probe_rf} 2.450g)
vprobe_in_bb mid_in 0 dc 0 sin(0 {probe_bb} 35meg)
vprobe_qp_rf probe_qp mid_qp dc 0 sin(0 {probe_rf} 2.455g)
vprobe_qp_bb mid_qp 0 dc 0 sin(0 {probe_bb} 40meg)
vprobe_qn_rf probe_qn mid_qn dc 0 sin(0 {probe_rf} 2.460g)
vprobe_qn_bb mid_qn 0 dc 0 sin(0 {probe_bb} 45meg)
cprobe0 probe_ip xdut.xo.gate0 2f
cprobe4 probe_ip xdut.xo.gate4 2f
cprobe2 probe_in xdut.xo.gate2 2f
cprobe6 probe_in xdut.xo.gate6 2f
cprobe1 probe_qp xdut.xo.gate1 2f
cprobe5 probe_qp xdut.xo.gate5 2f
cprobe3 probe_qn xdut.xo.gate3 2f
cprobe7 probe_qn xdut.xo.gate7 2f

.save v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vshort_i) i(vshort_q) @l.xdut.xo.xsource_coil.ls[i]
.save v(xdut.xo.gate0) v(xdut.xo.gate1) v(xdut.xo.gate2) v(xdut.xo.gate3)
.save v(xdut.xo.gate4) v(xdut.xo.gate5) v(xdut.xo.gate6) v(xdut.xo.gate7)
.save v(xdut.xo.mix_ip) v(xdut.xo.mix_in) v(xdut.xo.mix_qp) v(xdut.xo.mix_qn) v(xdut.xo.src)

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 5p 400n 199n 5p
wrdata core_probe.dat v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vshort_i) i(vshort_q) @l.xdut.xo.xsource_coil.ls[i]
+ v(xdut.xo.gate0) v(xdut.xo.gate1) v(xdut.xo.gate2) v(xdut.xo.gate3)
+ v(xdut.xo.gate4) v(xdut.xo.gate5) v(xdut.xo.gate6) v(xdut.xo.gate7)
+ v(xdut.xo.mix_ip) v(xdut.xo.mix_in) v(xdut.xo.mix_qp) v(xdut.xo.mix_qn) v(xdut.xo.src)
.endc
.end
