* eight lo phases, 45 degrees apart, each through 50 ohm
* a pulse source starts its transient at its first level whatever its dc value,
* so each trapezoid is scaled by an envelope that rises from 0 v over 20 ns.
* the operating point and the start of the transient both see 0 v.
.subckt lo_drive lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 amp=0.4 freq=1.22g
.param period = {1/freq} edge = 60p ramp = 20n
vlo0 wave0 0 dc 0 pulse({-amp} {amp} {0*period/8} {edge} {edge} {period/2-edge} {period})
vlo1 wave1 0 dc 0 pulse({-amp} {amp} {1*period/8} {edge} {edge} {period/2-edge} {period})
vlo2 wave2 0 dc 0 pulse({-amp} {amp} {2*period/8} {edge} {edge} {period/2-edge} {period})
vlo3 wave3 0 dc 0 pulse({-amp} {amp} {3*period/8} {edge} {edge} {period/2-edge} {period})
vlo4 wave4 0 dc 0 pulse({-amp} {amp} {4*period/8} {edge} {edge} {period/2-edge} {period})
vlo5 wave5 0 dc 0 pulse({-amp} {amp} {5*period/8} {edge} {edge} {period/2-edge} {period})
vlo6 wave6 0 dc 0 pulse({-amp} {amp} {6*period/8} {edge} {edge} {period/2-edge} {period})
vlo7 wave7 0 dc 0 pulse({-amp} {amp} {7*period/8} {edge} {edge} {period/2-edge} {period})

* envelope
benv0 src0 0 v = v(wave0) * min(time / {ramp}, 1)
benv1 src1 0 v = v(wave1) * min(time / {ramp}, 1)
benv2 src2 0 v = v(wave2) * min(time / {ramp}, 1)
benv3 src3 0 v = v(wave3) * min(time / {ramp}, 1)
benv4 src4 0 v = v(wave4) * min(time / {ramp}, 1)
benv5 src5 0 v = v(wave5) * min(time / {ramp}, 1)
benv6 src6 0 v = v(wave6) * min(time / {ramp}, 1)
benv7 src7 0 v = v(wave7) * min(time / {ramp}, 1)

rlo0 src0 lo0 50
rlo1 src1 lo1 50
rlo2 src2 lo2 50
rlo3 src3 lo3 50
rlo4 src4 lo4 50
rlo5 src5 lo5 50
rlo6 src6 lo6 50
rlo7 src7 lo7 50
.ends lo_drive

* lo stopped: each input terminated in its 50 ohm source
.subckt lo_idle lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
rlo0 lo0 0 50
rlo1 lo1 0 50
rlo2 lo2 0 50
rlo3 lo3 0 50
rlo4 lo4 0 50
rlo5 lo5 0 50
rlo6 lo6 0 50
rlo7 lo7 0 50
.ends lo_idle

* adc input: 2 pF each side, 10 kohm differential
.subckt adc_load outp outn
cp outp 0 2p
cn outn 0 2p
rdiff outp outn 10k
.ends adc_load
