* loop-break ports brought out for the common-mode stability bench
.subckt lahm_open rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn
+ cmfb_out_i pgate_i cmfb_out_q pgate_q vdd vss
xgate_coil rf rf_gate gate_coil
xsource_coil src vss source_coil
xfeed rf_gate vrep gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7 vss gate_feed

xlo0 lo0 gate0 vbias_lo vdd vss lo_buffer
xlo1 lo1 gate1 vbias_lo vdd vss lo_buffer
xlo2 lo2 gate2 vbias_lo vdd vss lo_buffer
xlo3 lo3 gate3 vbias_lo vdd vss lo_buffer
xlo4 lo4 gate4 vbias_lo vdd vss lo_buffer
xlo5 lo5 gate5 vbias_lo vdd vss lo_buffer
xlo6 lo6 gate6 vbias_lo vdd vss lo_buffer
xlo7 lo7 gate7 vbias_lo vdd vss lo_buffer

xcore gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7 src mix_ip mix_in mix_qp mix_qn
+ vcm_ref tail_bias tail_bias cmfb_out_i pgate_i cmfb_out_q pgate_q vdd vss lahm_core

xbb_ip mix_ip out_ip vbn vdd vss bb_buffer
xbb_in mix_in out_in vbn vdd vss bb_buffer
xbb_qp mix_qp out_qp vbn vdd vss bb_buffer
xbb_qn mix_qn out_qn vbn vdd vss bb_buffer

xbias vrep vbias_lo vbn vcm_ref lna_bias vdd vss bias

* pad and wire loads between blocks, estimated; the core's own wiring, the
* source net to all eight devices among it, comes with its extraction
cpad_rf rf vss 100f
cwire_rf_gate rf_gate vss 30f
cwire_gate0 gate0 vss 5f
cwire_gate1 gate1 vss 5f
cwire_gate2 gate2 vss 5f
cwire_gate3 gate3 vss 5f
cwire_gate4 gate4 vss 5f
cwire_gate5 gate5 vss 5f
cwire_gate6 gate6 vss 5f
cwire_gate7 gate7 vss 5f
cwire_mix_ip mix_ip vss 20f
cwire_mix_in mix_in vss 20f
cwire_mix_qp mix_qp vss 20f
cwire_mix_qn mix_qn vss 20f
cwire_out_ip out_ip vss 20f
cwire_out_in out_in vss 20f
cwire_out_qp out_qp vss 20f
cwire_out_qn out_qn vss 20f
.ends lahm_open

.subckt lahm rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn vdd vss
xo rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn
+ cmfb_i cmfb_i cmfb_q cmfb_q vdd vss lahm_open
.ends lahm
