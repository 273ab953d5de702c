.subckt bias vrep vbias_lo vbn vcm_ref lna_bias vdd vss

* beta multiplier core
xp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ lvt, headroom at 1.7 v
xp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ mirror diode, as xp1
xn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the vbn diode
xn2 pg ng rs_top vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61 $ k = 8
xrs rs_top vss vss sky130_fd_pr__res_high_po w=1.41 l=22 $ about 5.3 kohm, sets iref

* start-up
xsu_pu kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 1 ua
xsu_pd kick ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wins once ng is up
xsu_in pg kick ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pg down, lifts ng

* mirror outputs
xp3 vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ 1 x iref
xn3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn diode, iref probe
xp4 vbias_lo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=9.86 as=9.86 pd=72.93 ps=72.93 $ 8 x iref, lo buffers near class a
xn4 vbias_lo vbias_lo vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.25 nf=4 ad=0.5075 as=0.5075 pd=4.95 ps=4.95 $ lo buffer diode, four of its 0.7 um fingers for matching
xp5 vrep pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 2 x iref, vgs about 50 mv under vth
xrep vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=64 ad=28.3 as=28.3 pd=211.3 ps=211.3 $ all eight mixing devices' width, so vrep stays stiff while the gates recover from the lo start

xp6 lna_bias pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=5.61 as=5.61 pd=41.47 ps=41.47 $ 4 x iref for the lna's mirror, open in lahm

* common-mode reference
xrtop vdd vcm_ref vss sky130_fd_pr__res_high_po w=1.41 l=57.2 $ 0.35 of the divider, about 38 kohm in all for a 27 ns settling
xrbot vcm_ref vss vss sky130_fd_pr__res_high_po w=1.41 l=106.2 $ 0.65 of the divider

* decoupling
xcpg pg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ holds pg at vdd during a ramp
xcng ng vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filters the loop, slows a leakage start
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pf, every sink gate hangs here
xclo vbias_lo vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ eight bias resistors join here
xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, holds vrep against the eight rb
xccm vcm_ref vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ takes the kick of the cmfb reference gates at lo start

.ends bias
