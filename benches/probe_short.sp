lahm operating point with the loop-break ports joined by a probe, against the wired top level
.include spice/lahm.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

* wired top level
xlo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo_idle
vrf rf_src 0 dc 0
rrf rf_src rf 50
xdut rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 out_ip out_in out_qp out_qn vdd 0 lahm
xadc_i out_ip out_in adc_load
xadc_q out_qp out_qn adc_load

* loop-break ports joined through zero-valued tian probes
xlo_b blo0 blo1 blo2 blo3 blo4 blo5 blo6 blo7 lo_idle
vrf_b rf_src_b 0 dc 0
rrf_b rf_src_b rf_b 50
xopen rf_b blo0 blo1 blo2 blo3 blo4 blo5 blo6 blo7 bout_ip bout_in bout_qp bout_qn
+ cmfb_i pgate_i cmfb_q pgate_q vdd 0 lahm_open
xadc_ib bout_ip bout_in adc_load
xadc_qb bout_qp bout_qn adc_load
vprobe_i pgate_i cmfb_i dc 0
iprobe_i 0 cmfb_i dc 0
vprobe_q pgate_q cmfb_q dc 0
iprobe_q 0 cmfb_q dc 0

.control
op
let worst = abs(v(out_ip) - v(bout_ip))
let step = abs(v(out_in) - v(bout_in))
if step > worst
  let worst = step
end
let step = abs(v(out_qp) - v(bout_qp))
if step > worst
  let worst = step
end
let step = abs(v(out_qn) - v(bout_qn))
if step > worst
  let worst = step
end
let step = abs(v(xdut.cmfb_i) - v(pgate_i))
if step > worst
  let worst = step
end
let step = abs(v(xdut.cmfb_q) - v(pgate_q))
if step > worst
  let worst = step
end
let probe_short_uv = 1e6 * worst
let pgate_i_v = v(pgate_i)
let out_cm_i_v = (v(out_ip) + v(out_in)) / 2
print probe_short_uv pgate_i_v out_cm_i_v
.endc
.end
