lahm dsb noise figure, estimated from .noise at the running-equivalent bias
.include spice/lahm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* whole circuit, lo running, for the pair current and the conversion gain from the source
.param rf_amp = {2*sqrt(2*50*1e-7)}
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_drive
vrf rf_src 0 dc 0 sin(0 {rf_amp} 2.445g)
rrf rf_src rf 50
xdut rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn cmfb_i cmfb_i cmfb_q cmfb_q vdd 0 lahm_open
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load

* the same blocks with the lo stopped and the gate bias held at vrep plus goff
vrf_n rf_src_n 0 dc 0 ac 1
rrf_n rf_src_n rf_n 50
xlo_n nlo0 nlo1 nlo2 nlo3 nlo4 nlo5 nlo6 nlo7 lo_idle
xgate_coil_n rf_n rf_gate_n gate_coil
xsource_coil_n src_n 0 source_coil
vsrc_n core_src_n src_n dc 0
xfeed_n rf_gate_n gate_bias_n ng0 ng1 ng2 ng3 ng4 ng5 ng6 ng7 0 gate_feed
xlo0_n nlo0 ng0 vbias_lo_n vdd 0 lo_buffer
xlo1_n nlo1 ng1 vbias_lo_n vdd 0 lo_buffer
xlo2_n nlo2 ng2 vbias_lo_n vdd 0 lo_buffer
xlo3_n nlo3 ng3 vbias_lo_n vdd 0 lo_buffer
xlo4_n nlo4 ng4 vbias_lo_n vdd 0 lo_buffer
xlo5_n nlo5 ng5 vbias_lo_n vdd 0 lo_buffer
xlo6_n nlo6 ng6 vbias_lo_n vdd 0 lo_buffer
xlo7_n nlo7 ng7 vbias_lo_n vdd 0 lo_buffer
xcore_n ng0 ng1 ng2 ng3 ng4 ng5 ng6 ng7 core_src_n nmix_ip nmix_in nmix_qp nmix_qn
+ vcm_ref_n ntail ntail ncmfb_i ncmfb_i ncmfb_q ncmfb_q vdd 0 lahm_core
xbb_ip_n nmix_ip nout_ip vbn_n vdd 0 bb_buffer
xbb_in_n nmix_in nout_in vbn_n vdd 0 bb_buffer
xbb_qp_n nmix_qp nout_qp vbn_n vdd 0 bb_buffer
xbb_qn_n nmix_qn nout_qn vbn_n vdd 0 bb_buffer
xbias_n vrep_n vbias_lo_n vbn_n vcm_ref_n lna_bias_n vdd 0 bias
xadc_in nout_ip nout_in adc_load
xadc_qn nout_qp nout_qn adc_load
egate_n gate_ref_n 0 vrep_n 0 1
vgoff_n gate_bias_n gate_ref_n dc 0

.save v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.gate0) @l.xdut.xsource_coil.ls[i] i(vsrc_n)

.control
set wr_singlescale
set wr_vecnames
tran 5p 400n 0 5p
let pairs = @l.xdut.xsource_coil.ls[i]
wrdata noise_tran.dat v(rf_src) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.gate0) pairs
meas tran pair_avg avg pairs from=200n to=400n
set target = "$&pair_avg"

set low = 0
set high = 0.4
repeat 16
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vgoff_n dc = $middle
  op
  let drawn = i(vsrc_n)
  if drawn > $target
    set high = "$middle"
  else
    set low = "$middle"
  end
end
echo "pairs_running_a = $target" > noise_op.txt
echo "pairs_held_a = $&drawn" >> noise_op.txt

* one summary point keeps each device's share
delete all
noise v(nout_ip, nout_in) vrf_n lin 1 5meg 5meg 1
print all > noise_running.txt
alter vgoff_n dc = 0
noise v(nout_ip, nout_in) vrf_n lin 1 5meg 5meg 1
print all > noise_stopped.txt
.endc
.end
