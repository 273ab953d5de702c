lahm conversion at 2.445 ghz
.include spice/lahm.spice
.include benches/fixture.spice

* -40 dbm available from 50 ohm
.param rf_amp = {2*sqrt(2*50*1e-7)}
.param lo_amp = 0.4

vdd vdd 0 {vdd}
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_drive amp={lo_amp}
vrf rf_src 0 dc 0 sin(0 {rf_amp} 2.445g)
rrf rf_src rf 50
xdut rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn vdd 0 lahm
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load

.save v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vdd) i(vdd)
.save v(xdut.xo.gate0) v(xdut.xo.gate1) v(xdut.xo.gate2) v(xdut.xo.gate3)
.save v(xdut.xo.gate4) v(xdut.xo.gate5) v(xdut.xo.gate6) v(xdut.xo.gate7)
.save v(xdut.xo.mix_ip) v(xdut.xo.mix_in) v(xdut.xo.mix_qp) v(xdut.xo.mix_qn)
.save v(xdut.cmfb_i) v(xdut.cmfb_q) v(xdut.xo.vcm_ref) v(xdut.xo.vbn)

* threshold probes for the headroom margins, at the lo-stopped point
* the extraction renumbers the core's devices, so each threshold comes from a copy of the
* device on its terminal voltages. the cmfb input copy runs as a follower from vcm_ref at
* half a tail's current, which is 1.5 x one pair's current at balance (3/16 of the four)
xprobe_load load_d load_g load_s load_s sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16
+ ad=12.325 as=12.325 pd=89.93 ps=89.93
eload_s load_s 0 vdd 0 1
eload_d load_d 0 xdut.xo.mix_ip 0 1
eload_g load_g 0 xdut.cmfb_i 0 1
xprobe_mixer mixer_d mixer_g mixer_s 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=8
+ ad=3.915 as=3.915 pd=29.61 ps=29.61
emixer_d mixer_d 0 xdut.xo.mix_ip 0 1
emixer_g mixer_g 0 xdut.xo.gate0 0 1
emixer_s mixer_s 0 xdut.xo.src 0 1
xprobe_amplifier amplifier_d amplifier_g amplifier_s 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6
+ ad=4.06 as=4.06 pd=30.03 ps=30.03
eamplifier_d amplifier_d 0 xdut.cmfb_i 0 1
eamplifier_g amplifier_g 0 xdut.xo.vcm_ref 0 1
iamplifier amplifier_s 0 dc 0
.save @m.xprobe_load.msky130_fd_pr__pfet_01v8_lvt[vth]
.save @m.xprobe_mixer.msky130_fd_pr__nfet_01v8[vth]
.save @m.xprobe_amplifier.msky130_fd_pr__nfet_01v8[vth]
.save @m.xdut.xo.xbb_ip.xsink.msky130_fd_pr__nfet_01v8[vth]

.control
set wr_singlescale
set wr_vecnames
op
let half_tail = @l.xdut.xo.xsource_coil.ls[i] * 3 / 16
alter iamplifier dc = $&half_tail
op
let load = @m.xprobe_load.msky130_fd_pr__pfet_01v8_lvt[vth]
let mixer = @m.xprobe_mixer.msky130_fd_pr__nfet_01v8[vth]
let amplifier = @m.xprobe_amplifier.msky130_fd_pr__nfet_01v8[vth]
let sink = @m.xdut.xo.xbb_ip.xsink.msky130_fd_pr__nfet_01v8[vth]
echo "vth_load = $&load" > conversion_op.txt
echo "vth_mixer = $&mixer" >> conversion_op.txt
echo "vth_amplifier = $&amplifier" >> conversion_op.txt
echo "vth_sink = $&sink" >> conversion_op.txt
tran 5p 400n 199n 5p
wrdata conversion.dat v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vdd) i(vdd)
+ v(xdut.xo.gate0) v(xdut.xo.gate1) v(xdut.xo.gate2) v(xdut.xo.gate3)
+ v(xdut.xo.gate4) v(xdut.xo.gate5) v(xdut.xo.gate6) v(xdut.xo.gate7)
+ v(xdut.xo.mix_ip) v(xdut.xo.mix_in) v(xdut.xo.mix_qp) v(xdut.xo.mix_qn)
+ v(xdut.cmfb_i) v(xdut.cmfb_q) v(xdut.xo.vcm_ref) v(xdut.xo.vbn)
.endc
.end
