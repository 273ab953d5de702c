lahm rejection against one mismatch at a time
.include spice/lahm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_drive

* -40 dbm available, 2.445 ghz first, then 1.225 ghz
.param wanted_amp = {2*sqrt(2*50*1e-7)} image_amp = 0
vrf_wanted rf_src rf_mid dc 0 sin(0 {wanted_amp} 2.445g)
vrf_image rf_mid 0 dc 0 sin(0 {image_amp} 1.225g)
rrf rf_src rf 50
xdut rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn vdd 0 lahm
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load

* one sigma of each device, from the kit's own mismatch terms and the sizes in spice/
* the nfet_01v8 mismatch is scaled by the same l and w factors as its corner
* shift, the lvt pfet's is not, and a poly resistor has a body and a head term
.csparam sigma_mixer = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*(0.008*8/0.5+0.992)*(0.035*7/24+0.965)*(0.001*56/12+0.999)/sqrt(0.5*24)}
.csparam sigma_lo_device = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*(0.008*8/0.25+0.992)*(0.035*7/20.3+0.965)*(0.001*56/5.075+0.999)/sqrt(0.25*20.3)}
.csparam sigma_load = {sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt/sqrt(0.5*80)}
.csparam sigma_cmfb_input = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*(0.008*8/0.5+0.992)*(0.035*7/24+0.965)*(0.001*56/12+0.999)/sqrt(0.5*24)}
.csparam sigma_lo_load_body = {sw_mm_sky130_fd_pr__res_high_po/sqrt(8.1*14.92)}
.csparam sigma_lo_load_head = {sw_mm_sky130_fd_pr__res_generic_po_head/sqrt(8.1)}

.save v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.xo.gate0)
.save v(xdut.xo.vbias_lo) v(xdut.xo.xlo0.in) v(xdut.xo.vrep)

.control
set wr_singlescale
set wr_vecnames
set nodes = ( v(rf) v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.xo.gate0) )

* wanted product, no mismatch, with the bias nodes
tran 5p 400n 199n 5p
wrdata sensitivity_wanted.dat $nodes v(xdut.xo.vbias_lo) v(xdut.xo.xlo0.in) v(xdut.xo.vrep)

* image, no mismatch
alterparam image_amp = 6.32455532e-3
alterparam wanted_amp = 0
reset
tran 5p 400n 199n 5p
wrdata sensitivity_nominal.dat $nodes

* the i channel's devices, one at a time
* a tran makes a new current plot, so the saved values are kept in const
setplot const
let base = @m.xdut.xo.xcore.xpair_ip.xa.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xdut.xo.xcore.xpair_ip.xa.msky130_fd_pr__nfet_01v8[delvto] = base + sigma_mixer
tran 5p 400n 199n 5p
wrdata sensitivity_mixer.dat $nodes
setplot const
alter @m.xdut.xo.xcore.xpair_ip.xa.msky130_fd_pr__nfet_01v8[delvto] = base

let base = @m.xdut.xo.xlo0.xm.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xdut.xo.xlo0.xm.msky130_fd_pr__nfet_01v8[delvto] = base + sigma_lo_device
tran 5p 400n 199n 5p
wrdata sensitivity_lo_device.dat $nodes
setplot const
alter @m.xdut.xo.xlo0.xm.msky130_fd_pr__nfet_01v8[delvto] = base

let body = @r.xdut.xo.xlo0.xrlo.rbody[resistance]
let head = @r.xdut.xo.xlo0.xrlo.rhead[resistance]
let step = sqrt((sigma_lo_load_body * body)^2 + (sigma_lo_load_head * head)^2)
let total = body + head
alter @r.xdut.xo.xlo0.xrlo.rbody[resistance] = body + step
tran 5p 400n 199n 5p
wrdata sensitivity_lo_load.dat $nodes
setplot const
alter @r.xdut.xo.xlo0.xrlo.rbody[resistance] = body

let base = @m.xdut.xo.xcore.xload_ip.msky130_fd_pr__pfet_01v8_lvt[delvto]
alter @m.xdut.xo.xcore.xload_ip.msky130_fd_pr__pfet_01v8_lvt[delvto] = base + sigma_load
tran 5p 400n 199n 5p
wrdata sensitivity_load.dat $nodes
setplot const
alter @m.xdut.xo.xcore.xload_ip.msky130_fd_pr__pfet_01v8_lvt[delvto] = base

let base = @m.xdut.xo.xcore.xcmfb_i.xin_sense.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xdut.xo.xcore.xcmfb_i.xin_sense.msky130_fd_pr__nfet_01v8[delvto] = base + sigma_cmfb_input
tran 5p 400n 199n 5p
wrdata sensitivity_cmfb_input.dat $nodes
setplot const
alter @m.xdut.xo.xcore.xcmfb_i.xin_sense.msky130_fd_pr__nfet_01v8[delvto] = base

* the steps taken, for the table
echo "mixer = $&sigma_mixer" > sensitivity_steps.txt
echo "lo_device = $&sigma_lo_device" >> sensitivity_steps.txt
echo "lo_load = $&step" >> sensitivity_steps.txt
echo "lo_load_ohm = $&total" >> sensitivity_steps.txt
echo "load = $&sigma_load" >> sensitivity_steps.txt
echo "cmfb_input = $&sigma_cmfb_input" >> sensitivity_steps.txt
.endc
.end
