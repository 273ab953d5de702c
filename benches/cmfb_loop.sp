lahm common-mode loop gain, lo stopped and running, and a step with the lo running
.include spice/lahm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* whole circuit, lo running, loop closed at its break; step into the load gates at 300 ns
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_drive
vrf rf_src 0 dc 0
rrf rf_src rf 50
xdut rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn loop_i loop_i loop_q loop_q vdd 0 lahm_open
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load
istep 0 loop_i dc 0 pulse(0 10u 300n 1n 1n 1 2)

* core alone, gates held at vrep plus goff, each loop broken by a tian probe, the
* tail bias loop too
xbias_b vrep_b vbias_lo_b vbn_b vcm_ref_b lna_bias_b vdd 0 bias
egate gate_ref 0 vrep_b 0 1
vgoff gate_b gate_ref dc 0
xcore_b gate_b gate_b gate_b gate_b gate_b gate_b gate_b gate_b src_b mix_ip_b mix_in_b mix_qp_b mix_qn_b
+ vcm_ref_b tail_out_b tail_gate_b cmfb_i_b pgate_i_b cmfb_q_b pgate_q_b vdd 0 lahm_core
vsrc_b src_b 0 dc 0
xbb_ip mix_ip_b out_ip_b vbn_b vdd 0 bb_buffer
xbb_in mix_in_b out_in_b vbn_b vdd 0 bb_buffer
xbb_qp mix_qp_b out_qp_b vbn_b vdd 0 bb_buffer
xbb_qn mix_qn_b out_qn_b vbn_b vdd 0 bb_buffer
xadc_ib out_ip_b out_in_b adc_load
xadc_qb out_qp_b out_qn_b adc_load
vprobe_i pgate_i_b cmfb_i_b dc 0 ac 0
iprobe_i 0 cmfb_i_b dc 0 ac 0
vprobe_q pgate_q_b cmfb_q_b dc 0 ac 0
iprobe_q 0 cmfb_q_b dc 0 ac 0
vprobe_t tail_gate_b tail_out_b dc 0 ac 0
iprobe_t 0 tail_out_b dc 0 ac 0

* load threshold from a copy on the load's terminal voltages, since the
* extraction renumbers the core's devices
xprobe_load load_d load_g load_s load_s sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16
+ ad=12.325 as=12.325 pd=89.93 ps=89.93
eload_s load_s 0 vdd 0 1
eload_d load_d 0 mix_ip_b 0 1
eload_g load_g 0 pgate_i_b 0 1

.save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.gate0) @l.xdut.xsource_coil.ls[i]
.save i(vsrc_b) v(cmfb_i_b) v(pgate_i_b) i(vprobe_i) v(cmfb_q_b) v(pgate_q_b) i(vprobe_q)
.save v(mix_ip_b) v(mix_in_b) v(mix_qp_b) v(mix_qn_b) v(vcm_ref_b)
.save v(tail_out_b) v(tail_gate_b) i(vprobe_t)
.save @m.xprobe_load.msky130_fd_pr__pfet_01v8_lvt[vth]

.control
set wr_singlescale
set wr_vecnames

* lo-averaged current of the four pairs
tran 5p 400n 0 5p
let pairs = @l.xdut.xsource_coil.ls[i]
wrdata cmfb_step.dat v(out_ip) v(out_in) v(out_qp) v(out_qn) v(xdut.gate0) pairs
meas tran pair_avg avg pairs from=200n to=300n
set target = "$&pair_avg"
echo "pairs_running_a = $target" > cmfb_op.txt

* gate level that draws the same current with the lo stopped
set low = 0
set high = 0.4
repeat 16
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vgoff dc = $middle
  op
  let drawn = i(vsrc_b)
  if drawn > $target
    set high = "$middle"
  else
    set low = "$middle"
  end
end
echo "pairs_held_a = $&drawn" >> cmfb_op.txt
echo "gate_offset_v = $middle" >> cmfb_op.txt

* common mode and load levels, held point
op
let vth = @m.xprobe_load.msky130_fd_pr__pfet_01v8_lvt[vth]
echo "vth_load = $&vth" > cmfb_held.txt
foreach node mix_ip_b mix_in_b mix_qp_b mix_qn_b vcm_ref_b pgate_i_b pgate_q_b
  let level = v($node)
  echo "$node = $&level" >> cmfb_held.txt
end

* tian: voltage, then current injection, each channel, at the held point
alter @vprobe_i[acmag] = 1
ac dec 20 10k 10g
wrdata cmfb_running_i_v.dat v(cmfb_i_b) v(pgate_i_b) i(vprobe_i)
alter @vprobe_i[acmag] = 0
alter @iprobe_i[acmag] = 1
ac dec 20 10k 10g
wrdata cmfb_running_i_i.dat v(cmfb_i_b) v(pgate_i_b) i(vprobe_i)
alter @iprobe_i[acmag] = 0
alter @vprobe_q[acmag] = 1
ac dec 20 10k 10g
wrdata cmfb_running_q_v.dat v(cmfb_q_b) v(pgate_q_b) i(vprobe_q)
alter @vprobe_q[acmag] = 0
alter @iprobe_q[acmag] = 1
ac dec 20 10k 10g
wrdata cmfb_running_q_i.dat v(cmfb_q_b) v(pgate_q_b) i(vprobe_q)
alter @iprobe_q[acmag] = 0
alter @vprobe_t[acmag] = 1
ac dec 20 10k 10g
wrdata cmfb_running_t_v.dat v(tail_out_b) v(tail_gate_b) i(vprobe_t)
alter @vprobe_t[acmag] = 0
alter @iprobe_t[acmag] = 1
ac dec 20 10k 10g
wrdata cmfb_running_t_i.dat v(tail_out_b) v(tail_gate_b) i(vprobe_t)
alter @iprobe_t[acmag] = 0

* common mode and load levels, lo stopped
alter vgoff dc = 0
op
let vth = @m.xprobe_load.msky130_fd_pr__pfet_01v8_lvt[vth]
echo "vth_load = $&vth" > cmfb_stopped.txt
foreach node mix_ip_b mix_in_b mix_qp_b mix_qn_b vcm_ref_b pgate_i_b pgate_q_b
  let level = v($node)
  echo "$node = $&level" >> cmfb_stopped.txt
end

* the same with the lo stopped, gates at vrep
alter @vprobe_i[acmag] = 1
ac dec 20 10k 10g
wrdata cmfb_stopped_i_v.dat v(cmfb_i_b) v(pgate_i_b) i(vprobe_i)
alter @vprobe_i[acmag] = 0
alter @iprobe_i[acmag] = 1
ac dec 20 10k 10g
wrdata cmfb_stopped_i_i.dat v(cmfb_i_b) v(pgate_i_b) i(vprobe_i)
alter @iprobe_i[acmag] = 0
alter @vprobe_q[acmag] = 1
ac dec 20 10k 10g
wrdata cmfb_stopped_q_v.dat v(cmfb_q_b) v(pgate_q_b) i(vprobe_q)
alter @vprobe_q[acmag] = 0
alter @iprobe_q[acmag] = 1
ac dec 20 10k 10g
wrdata cmfb_stopped_q_i.dat v(cmfb_q_b) v(pgate_q_b) i(vprobe_q)
alter @iprobe_q[acmag] = 0
alter @vprobe_t[acmag] = 1
ac dec 20 10k 10g
wrdata cmfb_stopped_t_v.dat v(tail_out_b) v(tail_gate_b) i(vprobe_t)
alter @vprobe_t[acmag] = 0
alter @iprobe_t[acmag] = 1
ac dec 20 10k 10g
wrdata cmfb_stopped_t_i.dat v(tail_out_b) v(tail_gate_b) i(vprobe_t)
.endc
.end
