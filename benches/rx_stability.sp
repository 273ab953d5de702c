lahm_rx lna two-port from the rf pin to rf_gate, both gain modes, supply through a bond wire
.include spice/lna.spice
.include spice/lna_coils.spice
.include spice/bias.spice

.param gain_lo_v = 0

* supply through an estimated package: 1 nh of bond wire and 0.1 ohm
vsupply supply 0 {vdd}
lbond supply bond 1n
rbond bond vdd 0.1
vgain gain_lo 0 {gain_lo_v * vdd}
xcoils rf lna_in lna_src rf_gate vdd 0 lna_coils
xlna lna_in lna_src rf_gate lna_bias gain_lo vdd 0 lna
xbias vrep vbias_lo vbn vcm_ref lna_bias vdd 0 bias

* the top's estimated pad and wire loads on these nets
cpad_rf rf 0 100f
cwire_lna_in lna_in 0 20f
cwire_rf_gate rf_gate 0 30f

* 50 ohm ports, rf_gate's through a dc block
vport1 port1 0 dc 0 ac 1
rport1 port1 rf 50
cblock rf_gate block 1u
vport2 port2 0 dc 0 ac 0
rport2 port2 block 50

.control
set wr_singlescale
set wr_vecnames
op
let lna_ma = 1e3 * @m.xlna.xm1.msky130_fd_pr__nfet_01v8[id]
let load_ma = 1e3 * (@m.xlna.xm2.msky130_fd_pr__nfet_01v8[id] + @m.xlna.xm_high.msky130_fd_pr__nfet_01v8[id])
echo "lna_high_ma = $&lna_ma" > rx_stability_op.txt
echo "load_high_ma = $&load_ma" >> rx_stability_op.txt
ac dec 40 100meg 10g
alter vport1 acmag = 0
alter vport2 acmag = 1
ac dec 40 100meg 10g
wrdata rx_stability_high.dat v(ac1.rf) v(ac1.block) v(ac2.rf) v(ac2.block)

alterparam gain_lo_v = 1
reset
alter vport1 acmag = 1
alter vport2 acmag = 0
op
let lna_ma = 1e3 * @m.xlna.xm1.msky130_fd_pr__nfet_01v8[id]
let load_ma = 1e3 * (@m.xlna.xm2.msky130_fd_pr__nfet_01v8[id] + @m.xlna.xm_high.msky130_fd_pr__nfet_01v8[id])
echo "lna_low_ma = $&lna_ma" >> rx_stability_op.txt
echo "load_low_ma = $&load_ma" >> rx_stability_op.txt
ac dec 40 100meg 10g
alter vport1 acmag = 0
alter vport2 acmag = 1
ac dec 40 100meg 10g
wrdata rx_stability_low.dat v(ac3.rf) v(ac3.block) v(ac4.rf) v(ac4.block)
.endc
.end
