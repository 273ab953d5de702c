lahm_rx dsb noise figure with the lo running, by periodic transfers
.include spice/lahm_rx.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
* gain_lo_v is the pin in units of vdd: 0 high gain, 1 low gain
.param gain_lo_v = 0
vgain gain_lo 0 {gain_lo_v * vdd}
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_drive

* the 50 ohm source, carrying no signal
rrf rf 0 50
* the receiver's own supply current, apart from the copies below
vdut vdd vdd_dut dc 0
xdut rf gain_lo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn vdd_dut 0 lahm_rx
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load

* injected tones
* tone node volts are injected microamps. each class has tones at |k flo + fo|
* for k = -4 ... 4, with fo on the 1 mhz grid of the 1 us window and its own per
* tone, except that a class read at i shares a k = 0 offset with one read at q.
* classes at gate0 and mix_ip are read at i, those at buffer 1 at q.
.param flo = 1.22g
.param m = 1meg
btone_source tone_source 0 v = 10 * (
+ sin(2*pi*(2*flo + 3*m)*time) + sin(2*pi*(2*flo - 7*m)*time)
+ + sin(2*pi*(4*flo - 14*m)*time) + sin(2*pi*(3*flo - 15*m)*time)
+ + sin(2*pi*(flo - 16*m)*time) + sin(2*pi*17*m*time)
+ + sin(2*pi*(flo + 18*m)*time) + sin(2*pi*(3*flo + 19*m)*time)
+ + sin(2*pi*(4*flo + 20*m)*time))
btone_rb tone_rb 0 v = 0.1 * sin(2*pi*5*m*time) + 10 * (
+ sin(2*pi*(4*flo - 21*m)*time) + sin(2*pi*(3*flo - 22*m)*time)
+ + sin(2*pi*(2*flo - 23*m)*time) + sin(2*pi*(flo - 24*m)*time)
+ + sin(2*pi*(flo + 25*m)*time) + sin(2*pi*(2*flo + 26*m)*time)
+ + sin(2*pi*(3*flo + 27*m)*time) + sin(2*pi*(4*flo + 28*m)*time))
btone_lo_input tone_lo_input 0 v = 0.02 * (sin(2*pi*4*m*time) + sin(2*pi*6*m*time)) + 10 * (
+ sin(2*pi*(4*flo - 29*m)*time) + sin(2*pi*(3*flo - 30*m)*time)
+ + sin(2*pi*(2*flo - 31*m)*time) + sin(2*pi*(flo - 32*m)*time)
+ + sin(2*pi*(flo + 33*m)*time) + sin(2*pi*(2*flo + 34*m)*time)
+ + sin(2*pi*(3*flo + 35*m)*time) + sin(2*pi*(4*flo + 36*m)*time))
btone_lo_drain tone_lo_drain 0 v = 2 * sin(2*pi*5*m*time) + 10 * (
+ sin(2*pi*(flo - 1*m)*time) + sin(2*pi*(flo + 2*m)*time)
+ + sin(2*pi*(2*flo + 8*m)*time) + sin(2*pi*(2*flo - 9*m)*time)
+ + sin(2*pi*(3*flo + 10*m)*time) + sin(2*pi*(3*flo - 11*m)*time)
+ + sin(2*pi*(4*flo + 12*m)*time) + sin(2*pi*(4*flo - 13*m)*time))
btone_drain tone_drain 0 v = 0.5 * (sin(2*pi*4*m*time) + sin(2*pi*6*m*time)) + 10 * (
+ sin(2*pi*(4*flo - 37*m)*time) + sin(2*pi*(3*flo - 38*m)*time)
+ + sin(2*pi*(2*flo - 39*m)*time) + sin(2*pi*(flo - 40*m)*time)
+ + sin(2*pi*(flo + 41*m)*time) + sin(2*pi*(2*flo + 42*m)*time)
+ + sin(2*pi*(3*flo + 43*m)*time) + sin(2*pi*(4*flo + 44*m)*time))

* lna classes, at k = +-2 alone, each read at rf_gate against the source there
btone_source_far tone_source_far 0 v = 10 * (sin(2*pi*(2*flo + 58*m)*time) + sin(2*pi*(2*flo - 59*m)*time))
btone_lna_gate_coil tone_lna_gate_coil 0 v = 10 * (sin(2*pi*(2*flo + 45*m)*time) + sin(2*pi*(2*flo - 46*m)*time))
btone_lna_rbias tone_lna_rbias 0 v = 1 * (sin(2*pi*(2*flo + 50*m)*time) + sin(2*pi*(2*flo - 51*m)*time))
btone_lna_input tone_lna_input 0 v = 10 * (sin(2*pi*(2*flo + 52*m)*time) + sin(2*pi*(2*flo - 53*m)*time))
btone_lna_load_coil tone_lna_load_coil 0 v = 10 * (sin(2*pi*(2*flo + 54*m)*time) + sin(2*pi*(2*flo - 55*m)*time))
btone_lna_cascode tone_lna_cascode 0 v = 10 * (sin(2*pi*(2*flo + 56*m)*time) + sin(2*pi*(2*flo - 57*m)*time))

ginject_source 0 rf tone_source 0 1u
ginject_rb xdut.vrep xdut.gate0 tone_rb 0 1u
ginject_lo_input xdut.vbias_lo xdut.xlo1.in tone_lo_input 0 1u
ginject_lo_drain 0 xdut.xlo1.drain tone_lo_drain 0 1u
ginject_drain xdut.src xdut.mix_ip tone_drain 0 1u
ginject_source_far 0 rf tone_source_far 0 1u
ginject_lna_gate_coil xdut.xcoils.lg_loss xdut.lna_in tone_lna_gate_coil 0 1u
ginject_lna_rbias xdut.lna_bias xdut.xlna.gate tone_lna_rbias 0 1u
ginject_lna_input xdut.lna_src xdut.xlna.mid tone_lna_input 0 1u
ginject_lna_load_coil xdut.xcoils.ld_loss xdut.rf_gate tone_lna_load_coil 0 1u
ginject_lna_cascode xdut.xlna.mid xdut.rf_gate tone_lna_cascode 0 1u

* running copies
* each copies a device on its terminal voltages for its lo-averaged gm and current,
* since the extraction renames the core's devices
xcopy_mixer copy_mixer_d copy_mixer_g copy_mixer_s 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=8
+ ad=3.915 as=3.915 pd=29.61 ps=29.61
ecopy_mixer_d copy_mixer_dd 0 xdut.mix_ip 0 1
vcopy_mixer copy_mixer_dd copy_mixer_d dc 0
ecopy_mixer_g copy_mixer_g 0 xdut.gate0 0 1
ecopy_mixer_s copy_mixer_s 0 xdut.src 0 1
xcopy_buffer copy_buffer_d copy_buffer_g 0 0 sky130_fd_pr__nfet_01v8 w=20.3 l=0.25 nf=29
+ ad=3.045 as=3.045 pd=29.7 ps=29.7
ecopy_buffer_d copy_buffer_dd 0 xdut.xlo1.drain 0 1
vcopy_buffer copy_buffer_dd copy_buffer_d dc 0
ecopy_buffer_g copy_buffer_g 0 xdut.xlo1.in 0 1
xcopy_load copy_load_d copy_load_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16
+ ad=12.325 as=12.325 pd=89.93 ps=89.93
ecopy_load_d copy_load_d 0 xdut.mix_ip 0 1
ecopy_load_g copy_load_g 0 xdut.cmfb_i 0 1

* held copies
* a servo finds the gate level that draws the lo-averaged current at the averaged drain
xservo_mixer servo_mixer_d servo_mixer_g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=8
+ ad=3.915 as=3.915 pd=29.61 ps=29.61
iservo_mixer 0 servo_mixer_d dc 0
vservo_mixer_t servo_mixer_t 0 dc 1
eservo_mixer servo_mixer_g 0 servo_mixer_d servo_mixer_t 100
xservo_buffer servo_buffer_d servo_buffer_g 0 0 sky130_fd_pr__nfet_01v8 w=20.3 l=0.25 nf=29
+ ad=3.045 as=3.045 pd=29.7 ps=29.7
iservo_buffer 0 servo_buffer_d dc 0
vservo_buffer_t servo_buffer_t 0 dc 1
eservo_buffer servo_buffer_g 0 servo_buffer_d servo_buffer_t 100

* noise copies, each drain current read by a 1 v/a transresistance
xnoise_mixer noise_mixer_d noise_mixer_g 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=8
+ ad=3.915 as=3.915 pd=29.61 ps=29.61
vnoise_mixer_g noise_mixer_g 0 dc 0.5 ac 1
vnoise_mixer_d noise_mixer_dd 0 dc 1
vnoise_mixer noise_mixer_dd noise_mixer_d dc 0
hnoise_mixer noise_mixer_out 0 vnoise_mixer 1
xnoise_buffer noise_buffer_d noise_buffer_g 0 0 sky130_fd_pr__nfet_01v8 w=20.3 l=0.25 nf=29
+ ad=3.045 as=3.045 pd=29.7 ps=29.7
vnoise_buffer_g noise_buffer_g 0 dc 0.5 ac 1
vnoise_buffer_d noise_buffer_dd 0 dc 1
vnoise_buffer noise_buffer_dd noise_buffer_d dc 0
hnoise_buffer noise_buffer_out 0 vnoise_buffer 1
xnoise_load noise_load_d noise_load_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16
+ ad=12.325 as=12.325 pd=89.93 ps=89.93
vnoise_load_g noise_load_g 0 dc 1 ac 1
vnoise_load_d noise_load_dd 0 dc 1
vnoise_load noise_load_d noise_load_dd dc 0
hnoise_load noise_load_out 0 vnoise_load 1
xnoise_lna noise_lna_d noise_lna_g 0 0 sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30
+ ad=22.475 as=22.475 pd=163.99 ps=163.99
vnoise_lna_g noise_lna_g 0 dc 0.8 ac 1
vnoise_lna_d noise_lna_dd 0 dc 0.8
vnoise_lna noise_lna_dd noise_lna_d dc 0
hnoise_lna noise_lna_out 0 vnoise_lna 1
* the cascodes that feed rf_gate as one device of 5 um fingers, its bulk below its
* source by mid: both in high gain, the always-on one alone in low gain
.param cascode_nf = {18 - 16 * gain_lo_v}
xnoise_cascode noise_cascode_d noise_cascode_g 0 noise_cascode_b sky130_fd_pr__nfet_01v8 w={5 * cascode_nf} l=0.25
+ nf={cascode_nf} ad={(cascode_nf + 1) / 2 * 1.45} as={(cascode_nf + 1) / 2 * 1.45}
+ pd={(cascode_nf + 1) * 5.29} ps={(cascode_nf + 1) * 5.29}
vnoise_cascode_b noise_cascode_b 0 dc -0.8
vnoise_cascode_g noise_cascode_g 0 dc 1 ac 1
vnoise_cascode_d noise_cascode_dd 0 dc 1
vnoise_cascode noise_cascode_dd noise_cascode_d dc 0
hnoise_cascode noise_cascode_out 0 vnoise_cascode 1

* resistor values at the corner, from copies of the blocks
xfeed_copy 0 feed_top feed_g0 feed_g1 feed_g2 feed_g3 feed_g4 feed_g5 feed_g6 feed_g7 0 gate_feed
vfeed_top feed_top 0 dc 1
vfeed_g0 feed_g0 0 dc 0
xbuffer_copy 0 buffer_gate buffer_bias buffer_vdd 0 lo_buffer
vbuffer_gate buffer_gate 0 dc 0
vbuffer_bias buffer_bias 0 dc 1
vbuffer_vdd buffer_vdd 0 dc 1
vbuffer_in xbuffer_copy.in 0 dc 0
vbuffer_drain xbuffer_copy.drain 0 dc 0
xcoils_copy coils_rf coils_in 0 coils_out coils_vdd 0 lna_coils
vcoils_rf coils_rf 0 dc 1
vcoils_in coils_in 0 dc 0
vcoils_vdd coils_vdd 0 dc 1
vcoils_out coils_out 0 dc 0
xlna_copy 0 0 0 lna_copy_bias 0 0 0 lna
vlna_copy_bias lna_copy_bias 0 dc 0.1
vlna_copy_gate xlna_copy.gate 0 dc 0
bkelvin kelvin 0 v = temper + 273.15

.save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.gate0) v(xdut.mix_ip) v(xdut.src)
.save v(xdut.xlo1.drain) v(xdut.cmfb_i) i(vcopy_mixer) i(vcopy_buffer)
.save v(tone_source) v(tone_rb) v(tone_lo_input) v(tone_lo_drain) v(tone_drain)
.save v(vdd) i(vdut) v(xdut.rf_gate) v(tone_source_far) v(tone_lna_gate_coil) v(tone_lna_rbias) v(tone_lna_input)
.save v(tone_lna_load_coil) v(tone_lna_cascode) v(xdut.xlna.gate) v(xdut.lna_src) v(xdut.xlna.mid)
.save i(vcoils_in) i(vcoils_out) i(vlna_copy_gate) i(vnoise_lna) i(vnoise_cascode)
.save @m.xnoise_lna.msky130_fd_pr__nfet_01v8[gm] @m.xnoise_cascode.msky130_fd_pr__nfet_01v8[gm]
.save @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xlna.xm2.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xlna.xm_high.msky130_fd_pr__nfet_01v8[id]
.save @m.xcopy_mixer.msky130_fd_pr__nfet_01v8[gm] @m.xcopy_buffer.msky130_fd_pr__nfet_01v8[gm]
.save @m.xcopy_load.msky130_fd_pr__pfet_01v8_lvt[gm]
.save v(servo_mixer_g) v(servo_buffer_g) v(kelvin) i(vfeed_g0) i(vbuffer_in) i(vbuffer_drain)
.save i(vnoise_mixer) i(vnoise_buffer) @m.xnoise_mixer.msky130_fd_pr__nfet_01v8[gm]
.save @m.xnoise_buffer.msky130_fd_pr__nfet_01v8[gm] @m.xnoise_load.msky130_fd_pr__pfet_01v8_lvt[gm]

.control
set wr_singlescale
set wr_vecnames
tran 5p 1.2u 199n 5p
let gm_mixer = @m.xcopy_mixer.msky130_fd_pr__nfet_01v8[gm]
let gm_buffer = @m.xcopy_buffer.msky130_fd_pr__nfet_01v8[gm]
let gm_load = @m.xcopy_load.msky130_fd_pr__pfet_01v8_lvt[gm]
let i_mixer = i(vcopy_mixer)
let i_buffer = i(vcopy_buffer)
let vds_mixer = v(xdut.mix_ip) - v(xdut.src)
wrdata noise_lo.dat v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.gate0)
+ v(tone_source) v(tone_rb) v(tone_lo_input) v(tone_lo_drain) v(tone_drain)
+ v(vdd) i(vdut) v(xdut.rf_gate) v(tone_source_far) v(tone_lna_gate_coil) v(tone_lna_rbias) v(tone_lna_input)
+ v(tone_lna_load_coil) v(tone_lna_cascode)
+ gm_mixer gm_buffer gm_load i_mixer i_buffer
meas tran mixer_a avg i_mixer from=200n to=1.2u
meas tran mixer_v avg vds_mixer from=200n to=1.2u
meas tran buffer_a avg i_buffer from=200n to=1.2u
meas tran buffer_v avg v(xdut.xlo1.drain) from=200n to=1.2u
meas tran load_g avg v(xdut.cmfb_i) from=200n to=1.2u
meas tran load_d avg v(xdut.mix_ip) from=200n to=1.2u
let lna_vgs = v(xdut.xlna.gate) - v(xdut.lna_src)
let lna_vds = v(xdut.xlna.mid) - v(xdut.lna_src)
let cascode_vgs = v(vdd) - v(xdut.xlna.mid)
let cascode_vds = v(xdut.rf_gate) - v(xdut.xlna.mid)
meas tran lna_g avg lna_vgs from=200n to=1.2u
meas tran lna_d avg lna_vds from=200n to=1.2u
meas tran cascode_g avg cascode_vgs from=200n to=1.2u
meas tran cascode_d avg cascode_vds from=200n to=1.2u
let lna_id = @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id]
let cascode_vb = -v(xdut.xlna.mid)
meas tran lna_a avg lna_id from=200n to=1.2u
let cascode_id = @m.xdut.xlna.xm2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xlna.xm_high.msky130_fd_pr__nfet_01v8[id]
meas tran cascode_a avg cascode_id from=200n to=1.2u
meas tran cascode_b avg cascode_vb from=200n to=1.2u
* the averages outlive the tran plot as strings
set mixer_a = "$&mixer_a"
set mixer_v = "$&mixer_v"
set buffer_a = "$&buffer_a"
set buffer_v = "$&buffer_v"
set load_g = "$&load_g"
set load_d = "$&load_d"
set lna_g = "$&lna_g"
set lna_d = "$&lna_d"
set cascode_g = "$&cascode_g"
set cascode_d = "$&cascode_d"
set lna_a = "$&lna_a"
set cascode_a = "$&cascode_a"
set cascode_b = "$&cascode_b"

* held points
alter iservo_mixer dc = $mixer_a
alter vservo_mixer_t dc = $mixer_v
alter iservo_buffer dc = $buffer_a
alter vservo_buffer_t dc = $buffer_v
op
let mixer_g = v(servo_mixer_g)
let buffer_g = v(servo_buffer_g)
alter vnoise_mixer_g dc = $&mixer_g
alter vnoise_mixer_d dc = $mixer_v
alter vnoise_buffer_g dc = $&buffer_g
alter vnoise_buffer_d dc = $buffer_v
alter vnoise_load_g dc = $load_g
alter vnoise_load_d dc = $load_d
alter vnoise_lna_g dc = $lna_g
alter vnoise_lna_d dc = $lna_d
alter vnoise_cascode_g dc = $cascode_g
alter vnoise_cascode_d dc = $cascode_d
alter vnoise_cascode_b dc = $cascode_b
op
let rb = 1 / i(vfeed_g0)
let rbias = 1 / i(vbuffer_in)
let rlo = 1 / i(vbuffer_drain)
let kelvin = v(kelvin)
let mixer_held = i(vnoise_mixer)
let buffer_held = i(vnoise_buffer)
let lna_held = i(vnoise_lna)
let cascode_held = i(vnoise_cascode)
let mixer_gm = @m.xnoise_mixer.msky130_fd_pr__nfet_01v8[gm]
let buffer_gm = @m.xnoise_buffer.msky130_fd_pr__nfet_01v8[gm]
let load_gm = @m.xnoise_load.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "rb_ohm = $&rb" > noise_lo_op.txt
echo "rbias_ohm = $&rbias" >> noise_lo_op.txt
echo "rlo_ohm = $&rlo" >> noise_lo_op.txt
echo "kelvin = $&kelvin" >> noise_lo_op.txt
let rlg = 1 / i(vcoils_in)
let rld = 1 / i(vcoils_out)
let rbias_lna = 0.1 / i(vlna_copy_gate)
echo "lna_gate_coil_ohm = $&rlg" >> noise_lo_op.txt
echo "lna_load_coil_ohm = $&rld" >> noise_lo_op.txt
echo "lna_rbias_ohm = $&rbias_lna" >> noise_lo_op.txt
echo "mixer_running_a = $mixer_a" >> noise_lo_op.txt
echo "mixer_held_a = $&mixer_held" >> noise_lo_op.txt
echo "lna_running_a = $lna_a" >> noise_lo_op.txt
echo "lna_held_a = $&lna_held" >> noise_lo_op.txt
echo "cascode_held_a = $&cascode_held" >> noise_lo_op.txt
echo "cascode_running_a = $cascode_a" >> noise_lo_op.txt
echo "buffer_running_a = $buffer_a" >> noise_lo_op.txt
echo "buffer_held_a = $&buffer_held" >> noise_lo_op.txt
echo "mixer_held_gm = $&mixer_gm" >> noise_lo_op.txt
echo "buffer_held_gm = $&buffer_gm" >> noise_lo_op.txt
echo "load_held_gm = $&load_gm" >> noise_lo_op.txt

* densities at 5 mhz, each copy's parts kept once the saves are dropped
delete all
noise v(noise_mixer_out) vnoise_mixer_g lin 1 5meg 5meg 1
print all > noise_lo_mixer.txt
noise v(noise_buffer_out) vnoise_buffer_g lin 1 5meg 5meg 1
print all > noise_lo_buffer.txt
noise v(noise_load_out) vnoise_load_g lin 1 5meg 5meg 1
print all > noise_lo_load.txt
noise v(noise_lna_out) vnoise_lna_g lin 1 5meg 5meg 1
print all > noise_lo_lna.txt
noise v(noise_cascode_out) vnoise_cascode_g lin 1 5meg 5meg 1
print all > noise_lo_cascode.txt
.endc
.end
