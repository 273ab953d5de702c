Design notes
============

Each entry is a failure met while building the circuit, with its cause and
the fix that is now in the circuit, bench or layout. Each figure names its
source: a project bench run at one corner with ``signoff sim``, the same deck
run by hand with more nodes saved, or a block testbench run by hand and not
kept in the project. Figures are from the schematic unless an entry says that
they come from the extracted core.

Gate bias settling
------------------

Slow vrep after the LO starts
   With the replica at 1/8 of a mixing device (0.6 uA), the conversion bench
   at tt failed its settle check: the I output common mode moved 7.6 mV
   between the halves of the window. The same deck run by hand with vrep and
   the gates saved showed the eight gates dipping by about 0.1 V when the LO
   starts and drawing charge from vrep through Rb. The replica's 1/gm of
   about 60 kohm (estimated), in series with Rb/8, gave a recovery time
   constant near 100 ns. The replica is now one device as wide as all eight mixing
   devices together (192 um, the same 3 um finger) at the same current
   density, 40 uA, so vrep stays put while the gates recover through Rb
   alone.

Drain shift of the LO buffers at LO start
   With a quiescent current of 0.67 mA the buffers averaged 0.90 mA once the
   LO ran (buffer testbench at tt). In the conversion deck run by hand at
   ss_cold each buffer drain fell by 0.21 V at start-up, which through Clo put
   about 0.1 V on every mixer gate. Rb (110 kohm) removed it with a time
   constant near 60 ns, too slowly for the 200 ns settling. The vbias_lo
   diode now carries 8 x Iref (160 uA at tt), which raises the quiescent
   current to about 1.2 mA, close to the running average. In a one-buffer
   testbench at tt this raised the gate LO amplitude from 0.31 to 0.35 V.
   Supply power at tt rose from 18.9 to 24.4 mW (conversion bench at tt).

LO buffer input swing
   A 200 fF input capacitor passed nearly the whole 0.4 V LO to the buffer
   gate. The average current then doubled against the quiescent current and
   the gate drift reached 2.6 mV at ss_hot in the buffer testbench. The
   input capacitor was cut to 53 fF, which divides the LO against the device
   input. With the longer buffer device below it is 95 fF, about 1.3 times
   the device input with its Miller part, and the 50 kohm bias resistor gives
   an input time constant of about 9 ns at ss_cold.

Single-finger vbias_lo diode
   A 0.42 um diode matched the buffer finger but showed 69 mV of VGS sigma in
   the kit's mismatch model, so the buffer current varied by 32% sigma between
   seeds and one seed gave a gate LO amplitude of 227 mV at tt (eight-buffer
   testbench with mismatch, eight seeds). The diode has four fingers of the
   buffer's own finger width (0.7 um at L = 0.25 since the change below).

LO kick at the start of the transient
   A ``dc 0 pulse(-0.4 0.4 ...)`` source uses its dc value for the operating
   point only and starts the transient at -0.4 V, so every buffer input and
   mixer gate was kicked at t = 0, and Rb (100 kohm) took 46 to 60 ns to
   recover. The conversion bench at ss_cold sample 1 drifted 0.83 mV against
   the 1 mV settle bound. Each LO trapezoid is now scaled by an envelope that
   rises from 0 V over 20 ns, and Rb is 30 kohm, which gives a gate time
   constant of 14.9 ns at ss_cold (hand-run operating point). Gate0 then
   moves at most 0.06 mV, and every settle figure lies between 0.07 and
   0.33 mV (rejection samples at all five corners).

LO buffer swing mismatch
   With 0.42 um buffer fingers at L = 0.15, the ss_hot_low rejection samples
   bottomed at 33.0 dB (sample 4). The sensitivity deck gave the buffer device
   (3.57 mV sigma) 39% of the residue at ss_cold and its load resistor 17%.
   The buffer's relative gm error is dVT/Vov, and at fixed current and W/L
   only a longer L lowers it. The buffer device now has 0.7 um fingers at
   L = 0.25 with the same W/L, the vbias_lo diode follows it, and the load
   resistor has twice the area. The worst samples rose from 33.0 to 35.7 dB
   at ss_hot_low and from 35.6 to 39.9 dB at ss_cold, the gain rose by 0.2
   to 2.6 dB and the supply power at tt from 24.5 to 25.8 mW (schematic,
   before the common-mode loop change).

Common-mode feedback
--------------------

Output range of the diode-loaded amplifier
   Once the LO amplitude rose to 0.38 V at ss_cold, the pairs needed more
   current than the loads could supply. The diode-loaded amplifier gives the
   loads at most 2.67 times its tail current, then about 312 uA (estimated
   from the tail current), while the pair current, scaled from the core
   testbench with the square of the LO amplitude, was about 420 uA. In the
   conversion deck run by hand at ss_cold the mixer outputs collapsed to
   0.58 V and the followers to ground. The tail is now
   16 x the vbn device (about 320 uA at tt), and the mirror ratio stays at
   2.67. A ratio of 2 with the same tail left the ss_cold output common mode
   drifting by 1.4 mV across the window (conversion bench at ss_cold), since
   the amplifier then ran close to the end of its range.

Regular PMOS loads at ss_cold
   With pfet_01v8 loads, the load gate level fell to the amplifier's floor
   (about vcm_ref - VTN) at ss_cold, because |VTP| is 1.1 V there. The loads
   and the amplifier's diodes are pfet_01v8_lvt.

Phase margin with the LO running
   In the core testbench without capacitance on the outputs, the output pole
   sat at 53 MHz and the loop crossed over near 230 MHz, close to the pole at the load gates, for
   25 degrees of margin with the LO running. Each output now carries a
   0.42 pF MIM capacitor (bandwidth 23.0 MHz at tt in the bandwidth bench), and each 20 kohm sense
   resistor is bypassed by 0.1 pF to cancel the sense-node pole.

Tail finger width
   In the core testbench a tail with 7 um fingers carried about 7% less than its ratio to the 4 um
   vbn device, and the output common mode at ss_cold sat 110 mV low. The tail
   uses the vbn device's 4 um finger.

Output common mode set by a current ratio
   The first cut's diode-loaded amplifier gave each load a fixed multiple of
   its tail, so the output common mode sat where the pair current matched
   that multiple, not where the loop put it. With the fifth corner,
   ss_hot_low, the conversion bench gave 8.72 dB of gain, a load margin of
   0.058 V and a mixer common mode 334 mV above vcm_ref, and the cmfb_loop
   bench found a loop gain of -2.6 dB at its lowest frequency. The CMFB tails
   now follow the pair current. A replica finger of a mixing device on each of
   the eight gates draws one mixing device's LO-averaged current, which is
   copied into the tails, so the loop corrects only a residue. The same bench
   at ss_hot_low now gives 13.27 dB, 0.416 V and +6.0 mV.

Replica node with nothing to source it
   The replicas first drained into an NMOS diode meant to set the tails. Both
   sank current, so the node sat at 0 V, the tails and loads were off and the
   mixer outputs collapsed (conversion at tt, -106 dB of gain and a common
   mode 1169 mV low). The replicas now draw from a PMOS diode whose copy
   feeds the NMOS tail diode.

Replica copy error with the LO stopped
   With the replica PMOS diode and its copy at L = 0.5 um, the stopped-state
   common mode sat 54 mV above vcm_ref at tt (cmfb_loop). A hand-run
   operating point showed the copy at 10.0 uA against 5.86 uA in its diode,
   because its drain sat 0.8 V lower and the devices run in weak inversion
   there. L = 2 um brings the error to +27 mV.

Tail ratio at ss_cold
   Mirrored from a plain diode, the tails sat at 0.20 to 0.25 V against 0.79 V
   on the diode and carried 8.7% less than their ratio (hand-run operating
   point at ss_cold), so the running common mode sat 38 mV low. The tail diode
   now sits under a copy of a CMFB input device with its gate on vcm_ref
   (xtail_stack), so its drain follows the tails' drains. The ratio holds
   within 0.3% and the error is -18.6 mV (conversion at ss_cold).

vcm_ref kicked at LO start
   Once the tails followed the pair current, the tail node stepped at LO start
   and the reference-side gates pulled charge from vcm_ref, which recovered
   through its 190 kohm divider in about 140 ns (estimated). The settle drift
   rose to 0.60 mV at tt and 0.65 mV at ss_cold (conversion). The divider is
   now about 38 kohm, and the drift is -0.11 and 0.26 mV.

Load-gate pole with a 2:1 load mirror
   With a 32 um input pair and loads at twice the amplifier diode, the phase
   margin was 50.4 degrees at ff_cold and 50.6 degrees at ss_hot_low, because
   the load-gate pole sat near crossover. The diodes are now 3/4 of a load
   with a tail of 1.5 times the pair current, and the input pair is 24 um,
   which gives 61.3 degrees at worst (cmfb_loop at every corner).

A local loop inside the tail bias
   The stacked tail diode and xtail_stack form a local loop with 44 to 49 dB
   of gain. Its stability was first shown only by a hand-run Tian analysis on
   a copy of the core. The loop is now broken at two core ports, tail_out and
   tail_gate, which the top level joins, and the cmfb_loop bench prints its
   margin in both LO states beside the common-mode margin (80.5 degrees at
   tt). This took the place of the vbn port, which no device of the core used
   any longer.

Rejection sensitivity
---------------------

The deck benches/rejection_sensitivity.sp (``make sensitivity``, on the
schematic, outside CI) steps one I-channel device at a time by its one-sigma
mismatch, with no other mismatch, and measures the image product against the
wanted one. The sigmas come from the kit's own mismatch terms: 3.356 mV over
the square root of W L (um) for nfet_01v8, with the same L and W factors as
its corner shift, 10.89 mV for pfet_01v8_lvt, and 2.06% (body) and 6.3%
(head) for res_high_po. A share weighs each residue's power by the number of
such devices that feed one output (four mixing devices, four LO buffers and
their loads, two PMOS loads, two CMFB input devices). MIM capacitors, Rb,
the buffers' input resistors and the bias devices were not stepped, and the
buffer row carries its swing and delay together.

.. list-table:: Rejection with one device stepped by one sigma (``make sensitivity`` of 2026-12-23)
   :header-rows: 1

   * - Contributor
     - One sigma
     - tt (dB)
     - ss_cold (dB)
     - Share, tt
     - Share, ss_cold
   * - Mixing device VT (24/0.5)
     - 1.06 mV
     - 53.2
     - 54.3
     - 82%
     - 82%
   * - LO buffer device VT (20.3/0.25)
     - 1.83 mV
     - 61.7
     - 64.0
     - 12%
     - 9%
   * - LO buffer load Rlo (650 ohm)
     - 0.23%
     - 64.1
     - 63.9
     - 7%
     - 9%
   * - PMOS load VT (80/0.5)
     - 1.72 mV
     - 114.3
     - 79.0
     - under 0.01%
     - under 0.01%
   * - CMFB input device VT (24/0.5)
     - 1.06 mV
     - 114.4
     - 78.4
     - under 0.01%
     - under 0.01%
   * - None
     -
     - 114.4
     - 78.3
     -
     -

The expected rejection with every contributor at one sigma together is
46.3 dB at tt and 47.5 dB at ss_cold. With the first cut's LO buffers (0.42 um
fingers at L = 0.15, 3.57 mV sigma) the same deck gave the buffer device 27%
(tt) and 39% (ss_cold) of the residue and its load resistor 17%, which led to
the change in the entry on LO buffer swing mismatch. The mixing devices now
dominate. Doubling their area would cost gate capacitance in the input match
and the LO share of the gate, and the worst extracted sample keeps 3.5 dB
above the row, so they were left as drawn.

Noise with the LO running
-------------------------

The noise_lo bench (benches/noise_lo.sp) gives the DSB noise figure with the
LO running. Each class of noise source gets small current tones at its own
place, at abs(k f_LO + f_o) for k = -4 ... 4, each k at its own baseband
offset on the 1 MHz grid of the 1 us window after 200 ns of settling. The
measurement separates the tones by DFT and sums abs(H_k)^2 at the I output.
Classes at gate0 and mix_ip are read at I, those at LO buffer 1 at Q, so a
pair of classes can share one k = 0 offset. The other seven positions of a
class are taken by the 45-degree symmetry of the phases, so every k other
than 0 counts both outputs. Thermal noise uses the held copy's density
scaled to the LO-averaged gm of a running copy of the device. Flicker is
the held copy's density at 5 MHz times the k = 0 transfer alone, so it is
scaled, not injected. The reference is the 50 ohm source at 290 K through
k = +2 and -2. The sense resistors, CMFB devices, baseband buffers, bias
and coil resistors are not injected.

.. list-table:: noise_lo at tt, extracted lahm_core (``signoff sim signoff/lahm.toml noise_lo --corner tt``)
   :header-rows: 1

   * - Class
     - Rb 30 kohm
     - Rb 5 kohm
   * - Rb
     - 61.0%
     - 30.1%
   * - Mixing devices, flicker (scaled)
     - 17.1%
     - 43.5%
   * - Mixing devices, thermal
     - 4.3%
     - 11.4%
   * - LO buffer input resistors
     - 7.1%
     - 1.7%
   * - LO buffers, flicker (scaled)
     - 7.2%
     - 5.7%
   * - LO buffers and their loads, thermal
     - 1.3%
     - 2.6%
   * - PMOS loads
     - 1.9%
     - 4.9%
   * - nf_lo_running_db
     - 37.19
     - 33.94
   * - Without flicker
     - 35.96
     - 30.94

The mixing devices average 1.14 mS of gm with the LO running against 1.68 mS
at the held point (Rb 30 kohm), so the stretch row's .noise estimate (41.03
dB in the same state, ``signoff sim signoff/lahm.toml noise --corner tt``)
reads 3.8 dB high. The deck takes 225 s of CPU time at tt.

Halved tones
   The same deck with every injection gain halved, run once by hand at tt on
   the extracted core with Rb at 30 kohm, gave 37.22 dB against 37.19 dB.
   The Rb transfer moved by 0.06%, the k = 0 transfers of the other classes
   by 0.4 to 1.6%, the LO buffer drain's k = +1 and -1 transfers by 1.7 to
   2.5% and the source's k = +2 transfer by 0.5%. No class share moved by more
   than 0.25 points. The check that each class's k = 0 tone leaks little into
   the other output, where another class shares its offset, was not run.

Gate-side noise
---------------

Every trial below ran at tt on the extracted core with the other blocks from
their schematics. Rejection is the worst of the 10 fixed-seed samples at
ss_hot_low (``signoff sim signoff/lahm.toml rejection --corner ss_hot_low -j 2``),
where the landed design's worst was 33.19 dB (sample 3).

.. list-table:: Gate-side trials
   :header-rows: 1

   * - Change
     - nf_lo_running_db
     - Gain from source
     - Worst rejection, ss_hot_low
   * - none (Rb 30 kohm, replica at 2 x Iref)
     - 37.19
     - 9.46 dB
     - 33.19 dB, sample 3
   * - Rb 5 kohm (1.41 x 20.5 um)
     - 33.94
     - 9.03 dB
     - 33.73 dB, sample 3
   * - Rb 5 kohm, replica at 1 x Iref
     - 32.75
     - 10.05 dB
     - 32.63 dB, sample 3
   * - Rb 2.5 kohm (2.85 x 21 um)
     - 34.24
     - 8.07 dB
     - not run

Rb is now 5 kohm. Each resistor is 1.41 um wide, about three times the area
of the 30 kohm one, and the worst ss_hot_low sample rose by 0.54 dB. The
replica stays at 2 x Iref because the narrower conduction angle took the
worst sample below 33 dB. A lower Rb lowers its own share but loads rf_gate
through the eight Crf, so 2.5 kohm lost 0.96 dB of gain and gave a higher
figure. The mixing devices' flicker is now the largest class.

.. list-table:: Rb 5 kohm at the corners (``signoff sim`` of each bench, extracted core)
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
   * - conversion
     - tt, ss_cold, ss_hot, ss_hot_low, ff_cold
     - gain 15.87, 16.73, 16.82, 14.45, 13.82 dB (15.08 dB worst before);
       power 26.58 mW at tt; load margin 0.365 V or more; settle drift
       0.035 mV or less
   * - rejection, 10 samples
     - ss_hot_low, ss_cold
     - worst 33.73 dB (sample 3), 38.01 dB (sample 3); settle drift
       0.05 mV or less
   * - bandwidth
     - ss_hot
     - 15.81 MHz
   * - cmfb_loop
     - ss_hot_low
     - 61.0 degrees, tail loop 80.7 degrees

The gain at tt fell by 0.96 dB. These trials ran on the core before its
redraw. The clean-clone run of ``.ci/run`` of 2026-12-23 then ran every bench
at every corner on the redrawn core with Rb at 5 kohm, with a worst rejection
sample of 35.80 dB (ss_hot_low sample 5) and 34.06 dB with the LO running at
tt.

Input match and gain margins after the change
   In the clean-clone run of ``.ci/run`` of 2026-12-23 on the redrawn core
   with Rb at 5 kohm, the worst S11 is -7.64 dB at ss_hot against -9.00 dB
   before (row at most -7 dB), and the worst gain 14.11 dB at ss_hot_low
   against 15.08 dB. Rb now loads each gate with 5 kohm to vrep at the RF,
   which adds a real part to the gate branches that the series gate coil
   resonates, so the match moves. The change of Rb and the redraw were not
   run apart for S11, so their shares of the move are not known. Both rows
   keep their margin at every corner.

Output pole with Rb at 5 kohm
   The design review expected the bandwidth at ss_hot to fall with a
   narrower conduction angle and asked for a smaller output filter
   capacitor. With Rb at 5 kohm and the replica at 1 x Iref the bandwidth at
   ss_hot rose from 12.32 to 13.81 MHz (``signoff sim signoff/lahm.toml
   bandwidth --corner ss_hot``), because the gate network's pole, which the
   drain's baseband voltage reaches through Cgd, moved out by six times.
   xcfilt was left at 14.3 um. With Rb at 5 kohm alone it is 15.81 MHz
   (same bench and corner).

Rows still missed
-----------------

Noise figure with the LO running (33 dB, project row)
   Each attempt ran ``signoff sim signoff/lahm.toml noise_lo --corner tt`` on
   the extracted core, and rejection over the 10 samples at ss_hot_low
   (table on gate-side noise above).

   1. Rb 5 kohm: 33.94 dB, worst rejection 33.73 dB. This is the circuit now.
   2. Rb 5 kohm with the replica at 1 x Iref: 32.75 dB, but a worst
      rejection sample of 32.63 dB, below the 33 dB that the rejection budget
      keeps on the extracted core.
   3. Rb 2.5 kohm: 34.24 dB, because Rb then loads rf_gate through the eight
      Crf and the gain falls by 0.96 dB.

   With the resistors' share down to 30%, the mixing devices' flicker (44%,
   scaled) and thermal noise (11%) set the figure. Their flicker falls with
   gate area, and their current falls with a narrower conduction angle, but
   both raise the mismatch residue or the gate load that the rejection budget
   and the input match pay for. The row needs the pair's current and area
   chosen again together with the rejection budget, or gain ahead of the
   mixer. It stays on the pending list with its best figure, 33.94 dB.

DSB noise figure from .noise (12 dB)
   Each attempt ran ``signoff sim signoff/lahm.toml noise --corner tt`` on
   the extracted core. With Rb at 30 kohm the figure was 41.03 dB.

   1. Rb 5 kohm: 35.65 dB.
   2. Rb 5 kohm with the replica at 1 x Iref: 34.45 dB.
   3. Rb 2.5 kohm: 35.24 dB.

   The mixing devices' own noise then sets the figure. Without any resistor
   noise, the flicker and thermal noise of the mixing devices and loads alone
   give about 31 dB with the LO running (shares above), and larger devices
   cost gate capacitance that the input match and the LO share pay for. The
   row needs gain ahead of the mixer (the LNA of a later step) and stays
   unmet.

Fundamental rejection (40 dB)
   1. LO buffer fingers 0.7 um at L = 0.25 (entry on LO buffer swing
      mismatch): the worst ss_hot_low sample rose from 33.0 to 35.7 dB on the
      schematic.
   2. Rb 5 kohm with the replica at 1 x Iref: 32.63 dB (ss_hot_low sample 3,
      extracted core).
   3. Rb 5 kohm: 33.73 dB (ss_hot_low sample 3, extracted core), and
      38.01 dB at ss_cold (sample 3).

   The mixing devices give 82% of the residue (sensitivity table above). 40
   dB at the worst of 50 samples needs about 7 dB less residue, so a pair
   sigma 2.2 times lower, which is five times the device area. That adds
   about 0.26 pF to every gate and takes the LO and RF shares of the gate
   below their budgets. The row stays unmet without trimming.

Receiver supply power (28 mW aim, stretch row of lahm_rx)
   The receiver draws 30.69 mW at tt: LAHM's blocks 26.35 mW and the LNA
   4.34 mW. Each attempt ran a copy of rx_response at tt with one block
   changed in the copy only.

   1. The LNA at 2.05 mA (a 6 um mirror diode): 29.42 mW, with 1.7 dB less
      high gain (38.34 dB) and low gain's S11 at -11.9 dB.
   2. Receiver-only LO buffers with 22 fingers in place of 29, about 0.9 mA
      each: 27.22 mW, with 0.9 dB less high gain (39.19 dB) and 19.9 MHz of
      bandwidth at tt.
   3. Both: 25.95 mW, with 37.42 dB of high gain and S11 at -11.9 dB.

   The second meets the aim at tt, but it makes the LO buffer a block of the
   receiver's own, whose smaller devices match worse and bring a smaller LO
   to the gates. Its rejection over the mismatch samples, its noise figure
   and its corners were not run, so it is not taken. The row stays unmet at
   30.69 mW.

Layout and extraction
---------------------

Rule and connection faults while drawing
   The first drawings of the core failed the kit's checks on: n-wells of
   neighbouring loads 1.06 um apart (KLayout nwell.2a, load pitch now
   16.5 um), ring-tie contacts at a 0.34 um pitch (ct.2 and mcon.2, now
   0.36 um), dummy gate ties within 0.1 um of the gate plate (m1.2), CMFB
   metal3 stubs 0.2 um apart (m3.2) and a load drain via 0.25 um from a mixer
   drain via (via2.2). LVS found shorts from the vdd bus over the sense
   resistors' via stacks, from a tail-source via pad to the out_p track, from
   two bypass-capacitor metal4 lines on one x, and from a diode drain stub
   over the pair's drain, and an open where the mix_qn bus ended before its
   jog. Each was mended in layout/lahm_core.py (``signoff run
   signoff/lahm_core.toml --only drc,lvs``).

NPC over the gate contacts
   The kit's transistor PCells draw NPC 0.09 um beyond the gate contacts on
   each pad's long sides, short of the 0.1 um of the kit's rule licon.15,
   which signoff's DRC of lahm_core does not report. layout/lahm_core.py
   draws NPC over each gate contact pad 0.1 um beyond its contacts, holding
   the PCell's own NPC of that pad. The extraction is the same netlist with
   and without it (Magic ignores NPC on input). tests/test_layout.py reads
   the enclosure on the drawn core with KLayout's enclosure check, and its
   planted case, which keeps only the PCells' NPC, is caught.

Extracted core five times slower
   Magic's extraction lists every finger as its own transistor, 208 in the
   core against 23 multi-finger devices in the schematic. The tt conversion
   deck took 165 s with it against 31 s on the schematic. The whole-circuit
   benches simulate the same extraction with each set of parallel fingers
   joined into one device of nf fingers (layout/merge_fingers.py, every
   capacitor kept), which took 41 s. An ss_cold rejection run of two samples
   and the nominal case took 207 s against 180 s on the schematic.

Device probes lost in the extraction
   The extraction renumbers the core's devices, so the conversion bench's
   threshold probes (@m...[vth] of a load, a mixing device and a CMFB input
   device) gave no value on the extracted core, and the noise bench's PMOS
   load share found no device. The thresholds now come from copies of those
   devices on their terminal voltages, copied by controlled sources in the
   bench. The CMFB input copy runs as a follower from vcm_ref at half a
   tail's current, since its source is inside the core. The noise share counts every PMOS of the core, the loads and the
   CMFB devices together, since the extraction names them alike.

Mixing pairs mirror-symmetric, not common-centroid
   The first drawing placed each pair's two devices one on each side of the
   axis, up to 76.2 um apart, so a linear threshold gradient put a first
   harmonic residue on every pair. Each mixing device is now drawn as two
   halves of four fingers in two rows about a gate channel, device a of a pair
   top left and bottom right, device b top right and bottom left, with a dummy
   half at the axis and at each end of both rows. The loads and the filter
   MIMs are split in halves placed at mirror positions about the axis, the
   CMFB input pairs and diode loads are drawn ABBA with end dummies, and the
   sense resistor segments are interleaved ABBAABBA between shorted dummies
   inside their own guard ring. The centroid row (benches/centroid.py on
   KLayout's device extraction of the drawn GDS, ``signoff run
   signoff/lahm_core.toml``) reads 0.000 um for every group, and the fault
   that trades the top left halves of gate0 and gate1 reads 8.0 um.

No exact mirror image for split gate routes
   A device whose halves sit on both sides of a mirror line has a route that
   crosses that line, and the route of its partner crosses it at the same
   point, so no reflection of the array can map one gate route onto the other.
   Each gate has a full-width track in the channel (a above the centre, b
   below it, vss shields between the tracks) and two drops that together span
   the channel once, so every gate crosses every other track exactly once. The
   two drops that cross the whole channel run side by side with a grounded
   line between them. On the extracted core the phase-weighted balance is
   0.137 fF (gate-only part 0.153 fF, total difference 0.050 fF, gate
   balance row of the same run).

I offset from unequal gate loads between the pairs of a channel
   The first cross-quad drawing gave 6.96 mV of I offset at tt (rejection
   bench, extracted core, no mismatch) against 0.03 mV on the landed core. The
   gate balance row held, but the I+ gates carried 25.79 fF of phase-weighted
   load against 24.80 fF on the I- gates: the innermost pair coupled to its
   own partner across the axis (weight 2) and its long drops ran beside each
   other over the whole channel. A vss shield beside the src bus changed
   nothing. A dummy half at the axis, the I pairs in the two end slots and the
   Q pairs between them, grounded lines beside every drop and channel shields
   run past the pins leave 27.26 against 26.98 fF (I) and 26.99 against
   26.91 fF (Q), and the offset reads 2.13 mV (conversion bench, tt,
   extracted core). Roughly 7 mV of output offset follows each femtofarad of
   difference between the I+ and I- gates.

Source and load supply drops
   src is a 2 um metal2 bus under a 2 um metal4 strap above and below the
   array, fed from the pin at the centre by a 2 um metal4 strap along the
   axis. The loads' vdd is a 4 um metal3 and metal4 strap fed from the pin on
   the axis, and the CMFB blocks and the bias copy take their supply from
   their own line, joined to it on the axis only. layout/ir_drop.py computes
   the drop from each pin to each device's taps from the drawn widths and
   lengths, at 143 uA a mixing device and 286 uA a load, with the sheet
   resistance of each of the kit's Magic extraction variants.

   =================  ==================  ==========  ==========
   variant (m2, m4)   src drop            src spread  vdd spread
   =================  ==================  ==========  ==========
   nominal (125, 47)  211 to 270 uV       58.6 uV     50.4 uV
   high (145, 56)     252 to 321 uV       69.3 uV     60.1 uV
   low (105, 38)      171 to 219 uV       47.9 uV     40.8 uV
   =================  ==================  ==========  ==========

   Sheet resistances are in milliohms a square. Because the I pairs sit in the
   end slots, the spread lies between I+ and I- (about 1 mV of output offset
   at 58.6 uV), and the loads' spread lies between the ip and in loads. The
   capacitance-only extraction does not simulate either.

Drain net capacitances of the redrawn core
   Each drain bus has a vss shield on both sides. From the extraction of the
   final drawing (``signoff extract signoff/lahm_core.toml lahm_core``):

   ======  ======  =====  =====  =====  ======  ======  ======
   net     total   vss    src    sense  to ip   to qp   to qn
   ======  ======  =====  =====  =====  ======  ======  ======
   mix_ip  119.2   68.9   13.2   5.5    \-      3.56    1.38
   mix_in  120.5   66.2   12.3   10.8   3.83    1.13    4.18
   mix_qp  118.2   69.4   11.9   5.5    3.56    \-      3.17
   mix_qn  120.8   66.9   11.5   10.8   1.38    3.17    \-
   ======  ======  =====  =====  =====  ======  ======  ======

   Values are in fF. The net I-to-Q coupling, (C(ip,qp) - C(ip,qn)) -
   (C(in,qp) - C(in,qn)), is 5.23 fF, against 4.35 fF on the landed core: the
   drain stubs of the rows, the loads and the filter MIMs cross the other
   buses in unequal numbers. The sense node still couples twice as much to
   out_n as to out_p.

Rule and connection faults while drawing the split core
   The redraw failed the kit's checks on implant spacing between the PCell
   rings and the outer guard rings (psdm.1 and nsdm.1, rings moved out), a
   filter MIM via stack on the same spot as a drain stub via (via2 longer than
   0.2 um, the MIM lines now avoid the stubs), a bias vss line within 0.3 um
   of a drain join (m3.2, moved to 0.8 um from the axis) and a shield via near
   a drop pad (m3.2). LVS found the second replica PMOS row's gates open (the
   replica line stopped at its strap), a single-finger dummy PMOS whose ring
   tie sat 0.7 um lower than the diode quarters' rail, and a CMFB diode drain
   stub shorted to an input pair drain stub, which joined mirror to amp_out.

KLayout device extraction shorted the filter plates
   In the centroid bench's extraction every drain net and vss first came out
   as one net: a via3 on a MIM's top plate also sits over the metal3 bottom
   plate. The bench now lands via3 on metal3 only outside the MIM layer.

Floating sense-resistor dummies
   The end dummies of the sense resistors were shorted end to end but tied
   to nothing, so each formed a net joined to the rest only by coupling
   capacitors. In the first clean-clone run on the redrawn core every
   operating point was singular at those nets and converged only through
   ngspice's transient fallback, which found the bias reference at zero
   current, so the startup bench gave no value at any corner, and the
   noise_lo transient stopped on a time step too small at its servo. Each
   dummy is now tied to its resistor array's guard ring. The startup bench at
   tt then read 20.56 uA at its operating point and settled at once, and
   noise_lo at tt read 34.06 dB (``signoff sim`` of each bench at tt).

Finger merge stopped on scaled values
   Magic writes the dummies' large junction perimeters with a SPICE suffix
   (ps=1.4416k), which layout/merge_fingers.py could not read, so make
   extracted failed. It now reads scaled values.

Output filter size
   The filter MIM of each output is drawn as two halves of FILTER_CAP / 2 by
   FILTER_CAP um, set in layout/lahm_core.py, which must follow xcfilt in
   spice/lahm_core.spice. The half pitch, the plate lines and the shorted end
   dummies follow FILTER_CAP, so a MIM up to about 25% smaller is drawn by
   changing that value alone.

Whole circuit on the redrawn core
   The landed and the redrawn extracted cores were run with the same commands
   (``signoff sim signoff/lahm.toml BENCH``, no samples, one deck at a time
   beside one other), every other block from its schematic:

   =======================  =========  ==========  ========  ==========
   figure                   landed     time        redrawn   time
   =======================  =========  ==========  ========  ==========
   gain, tt                 16.84 dB   73 s        16.65 dB  72 s
   offset, tt               0.22 mV                2.13 mV
   rejection, tt, nominal   84.2 dB    96 s        73.4 dB   117 s
   bandwidth, ss_hot        12.32 MHz  78 s        11.47 MHz 87 s
   =======================  =========  ==========  ========  ==========

   The shields beside the drain buses add about 30 fF to vss on each output,
   which takes 0.85 MHz off the ss_hot bandwidth. The nominal rejection is now
   set by Q (73.4 dB against 84.7 dB for I), from the small phase differences
   left between the Q+ and Q- gates. The merged deck has 36 transistors
   against 23 before, the extra ones being the shorted dummies, and its run
   time moved within the spread of a loaded machine.

Bias
----

Reference current at ss_cold
   A beta multiplier with a 2/1 diode and K = 4 ran at 12.8 uA at ss_cold
   (bias testbench). With a 4/0.5 diode and K = 8, nearer weak inversion, it
   runs at 14.6 uA (startup bench at ss_cold).

Start without the start-up branch
   With K = 8 and no capacitor on ng, the reference started by leakage alone
   at ss_hot 14 us after the ramp (bias testbench without its start-up
   branch), which would hide a broken start-up branch.
   A 1.8 pF MIM on ng holds the zero-current state until the branch acts.

LNA and receiver
----------------

The LNA (spice/lna.spice) is a cascode common-source stage with inductive
source degeneration ahead of LAHM's gate feed. Its coils are lumped with
Q = 10 in spice/lna_coils.spice, and its output drives rf_gate through the
load coil from vdd. The receiver (spice/lahm_rx.spice) keeps the mixer's
source coil and leaves out its gate coil. Figures in this section come from
``signoff sim signoff/lahm_rx.toml`` runs at tt on the extracted core unless
an entry names another corner.

Input device and coils
   At 2.4 mA a 150 um device (L = 0.15 um) has about 31 mS and 0.26 pF at its
   input with the DC block. The series resonance then needs about 17 nH,
   whose loss (27 ohm at Q = 10) gives about half of the 50 ohm. A narrower
   device raises the input Q and the transconductance seen from the source,
   but the gate coil grows and its loss takes over the match and the noise.
   The degeneration coil is only 0.1 nH for the same reason.

Load
   The eight gate branches load rf_gate with about 430 ohm in parallel with
   0.71 pF, so the load coil (5.2 nH) leaves about 280 ohm. A capacitively
   tapped load (a series capacitor from the cascode drain to rf_gate, a
   larger coil at the drain) was tried on an RC model of rf_gate: it gave
   about 1.5 dB more gain but moved the input reflection to -6.8 dB through
   the cascode's feedback, and rf_gate then needs its own DC path. The load
   drives rf_gate directly.

Low gain lost the match
   The first LNA steered its current with one device from mid to vdd, nine
   times the cascode's width, its gate on gain_lo. In low gain S11 rose to
   -5.1 dB at tt (rx_response). Turning the steering device on lowered mid's
   impedance, and with it the Miller part of the input device's capacitance.
   The cascode is now three devices whose total width switched on at mid is
   the same in both modes: one always on to the load (10 um) and two of
   80 um, one to the load in high gain and one to vdd in low gain, driven
   from gain_lo through an inverter and a buffer. Low gain is 1/9 of the
   current, about 19 dB down.

The two modes still differed at the input
   With 0.15 um cascodes, S11 was -10.0 dB in high gain and -6.6 dB in low
   gain at tt (rx_response), with input reactances 18 ohm apart. The high
   gain's swing at rf_gate reaches mid through the short cascodes' low
   output resistance, so mid's impedance differs between the modes after
   all. Cascodes at L = 0.25 um bring the two reactances within about 5 ohm
   (RC model of rf_gate, ac), at the cost of about 1 dB of gain. The gate
   coil was then tuned again for both modes.

Gain step set by the package
   With every supply ideal, the low gain's steering device dumped 8/9 of the
   RF current into vdd, where the load coil also returns. With 1 nH and
   0.1 ohm of bond wire on vdd and no decoupling, the gain step fell from
   18.0 to 9.3 dB at tt and the low gain's compression at -25 dBm rose to
   1.43 dB (a copy of rx_response with the bond wire), and the LNA two-port's
   mu fell to 0.93 at 16.8 GHz. The steered current now goes to its own node,
   fed from vdd through about 100 ohm of poly and held by 8 pF of MIM to vss,
   and the LNA holds 40 pF of MIM across vdd, so both RF currents close on
   chip. Through the bond wire the LNA's step is then 18.07 to 18.25 dB and
   its mu at least 1.016 at the receiver's four corners (rx_stability). The two-port bench (rx_stability) now has the bond wire. The whole
   receiver through the same bond wire (a copy of rx_response) gives 39.76
   dB of high gain and a 17.81 dB step at tt, against 40.07 and 17.77 dB
   with an ideal supply, so the whole-circuit decks keep an ideal supply, as
   LAHM's do.

The kit's MIM multiplier
   The decoupling was first drawn as one 4 pF MIM with ``mult=10``. In the
   kit's model ``mult`` only scales the mismatch, so it stayed 4 pF, and the
   whole receiver through the bond wire lost 10 dB of high gain (30.3 dB at
   tt). The instances now use ``m``, checked by the capacitor's impedance in
   an ac run (-1.6 ohm at 2.44 GHz for ``m=10``).

Junction areas
   The LNA's devices first had no drain and source areas. With areas in the
   kit's layout rule, the high gain at tt fell by about 0.4 dB (40.07 dB on
   rx_response) and the noise figure rose from 9.63 to 9.78 dB.

Stability
   The stability factor mu of the two-port from the RF pin to rf_gate
   (rx_stability, 50 ohm ports, supply through 1 nH) stays above 1 from 0.1
   to 10 GHz in both modes at tt, ss_hot, ss_hot_low and ff_cold, so the
   stage is stable with any passive load, the gate branches among them. It
   is smallest, about 1.016, at 10 GHz in low gain, where both ports reflect
   almost fully. Before the supply decoupling, with an ideal supply, it
   stayed above 1.009 up to 40 GHz at tt (ac run of the same deck by hand).

Noise figure against the 8 dB aim
   The row (12 dB at tt in high gain) holds, and the aim of 8 dB is missed.
   Each design point ran ``signoff sim signoff/lahm_rx.toml rx_noise_lo
   --corner tt`` on the extracted core.

   1. The first LNA (a 30 um cascode and one 270 um steering device, 0.1 nH
      degeneration): 10.97 dB.
   2. The three-device cascode at L = 0.15 um with 0.1 nH: 9.09 dB, but S11
      in low gain was -6.6 dB (entry above).
   3. The cascodes at L = 0.25 um with 0.2 nH and a 17.6 nH gate coil:
      10.20 dB, S11 at most -13.4 dB in either mode at the receiver's
      corners.
   4. The same with 0.1 nH and a 17.4 nH gate coil: 9.63 dB, about 1.5 dB
      more gain. With the devices' junction areas and the supply
      decoupling added afterwards, 9.78 dB. This is the circuit now.

   LAHM's own classes give about 80% of the output noise (Rb 25%, the mixing
   devices' flicker 33% and thermal noise 9%), the LNA's classes about 9%
   (most of it the gate coil's loss) and the source 11%. LAHM's share falls
   with the square of the LNA's gain, so 8 dB needs about 2.5 dB more gain
   ahead of the mixer at the same match, or lower noise in LAHM's own gate
   network and pairs.

Noise with the LO running
   benches/rx_noise_lo.sp injects LAHM's classes as benches/noise_lo.sp does,
   and each LNA class (the gate coil's loss, the bias resistor, the input
   device, the cascode, the load coil's loss) as two tones at twice the LO
   plus and minus an offset. Since the LNA is linear, each LNA class is read
   at rf_gate against the source's own tones there, interpolated between
   tones near and far from twice the LO, and carried to the I output by the
   source's conversion. LNA noise near 0, f_LO, 3 f_LO and 4 f_LO is left
   out, because the load coil shorts rf_gate near DC and the tuned load and
   the mixer's rejection take the rest far below. The receiver's supply power
   is read through its own supply source, apart from the copies of the
   deck, which draw from vdd too.

Model
-----

Figures in this section come from the model bench of 2026-12-23 at tt
(``signoff sim signoff/lahm.toml model --corner tt``) and at three LO drives
(``make records``, run with -j 2), and from the bandwidth bench at tt and
ss_hot (``signoff sim signoff/lahm.toml bandwidth --corner tt,ss_hot``). Every
run simulates the whole circuit with lahm_core extracted and every other block
from its schematic, and the model is fitted to those runs. Figures run with
Rb at 5 kohm say so, and the others were run with Rb at 30 kohm.

Drain load fitted as a plain RC
   The first model bench fitted rl || cout to differential current probes
   at 25 and 50 MHz. The fit missed the measured points by 6.4% and put
   the model 1.3 dB below the transistors at tt. The drain's baseband
   voltage returns to the gates through Cgd, sees the gate network's pole
   of about 13 ns and comes back through g0. The bench now probes at 15, 25
   and 50 MHz and fits Y = g + jwc + jw cm / (1 + jw tau) (0.13% residual).
   The model takes this admittance whole, as the drain capacitance with a
   branch of cm in series with tau / cm, instead of an RC pinned at 5 MHz.

Model bandwidth above the transistors'
   With the RC pinned at 5 MHz the model's -3 dB point was 20.0 MHz against
   18.2 MHz. With the whole admittance it is 20.36 MHz at tt, taken by the
   bandwidth bench's own six tones and corner_frequency on the model
   (model_bw_mhz), against bw_mhz = 18.16 MHz of the bandwidth bench at tt on
   the same netlist. At ss_hot the model gives 13.78 MHz against 12.32 MHz
   (``signoff sim signoff/lahm.toml model --corner ss_hot``). The model is
   within 0.06 dB of the
   transistors at 2.5 and 7.5 MHz and reads 0.45, 0.92 and 1.59 dB high at
   22.5, 42.5 and 82.5 MHz, while the admittance meets the drain probes
   within 0.13% from 15 to 50 MHz. The extra roll-off is therefore outside
   the load: the model holds the input match, the gate divider and Gc at
   2.445 GHz, and the bandwidth tones reach 2.52 GHz. The entry RF path held
   at 2.445 GHz mends it.

Common RF on src
   The degeneration coil carries all eight devices' RF current, so src
   carries about 0.16 of the gate RF, common to every pair. Solving each
   channel on gate voltages alone left a 3.1% residual. The solve now uses
   gate less src (1.1%), and rf_divider is taken the same way.

Quasi-static law reads low
   In law mode the model's Gc came out 1.19 dB below the measured one at
   tt, and a lone device driven by the circuit's own gate, drain and src
   waveforms gave the same low value, so the fit was not at fault. The RF
   at a gate meets the gate capacitance that the LO modulates, which leaves
   a lower sideband at the LO frequency plus 5 MHz, opposite on the two
   gates of a pair, and the devices' first harmonic turns it into baseband
   current. The probe run now measures each gate's sideband against its
   pair's RF probe, and law mode adds it.

Drain conductance follows the drive
   ro0 I0 came out 2.27, 2.52 and 2.64 V at LO drives of 0.3, 0.4 and 0.5 V
   (from the DC conductance of the fitted admittance), so RL = ro0 I0 / Ipair
   fitted at 0.4 V was 0.6 dB high at 0.3 V and 0.3 dB low at 0.5 V. The
   pairs' drain conductance averaged along their gate waveforms (18.7 uS at
   0.4 V) and the load's at the pair current (98.3 uS), both from DC sweeps
   at the running drain level, add up to within 3.2 uS of the fitted
   conductance less the sense resistors at every drive. Law mode now takes
   the conductance from these sweeps and scales cm with g0 (cm is 0.37,
   0.45 and 0.49 pF against g0 of 0.86, 1.06 and 1.17 mS).

Gate bias does not follow the drive
   The gate DC stays at 0.5827 V at all three drives while the pair current
   goes 187, 287 and 359 uA. The replica fingers on the gates set the CMFB
   tails, not the gate bias, so law mode keeps the gate DC and only scales
   the waveform.

Swept LO from one fit
   Fitted at 0.4 V and scaled, law mode read +1.39 dB at 0.3 V and -0.92 dB
   at 0.5 V. The law is now fitted over the gate-source span of the waveform
   scaled to 1.5 times (0.13 to 1.07 V at tt, worst error 4.1%) and the
   conductance follows the drive, which gave +1.29, +0.53 and -0.05 dB at
   0.3, 0.4 and 0.5 V with Rb at 30 kohm. With Rb at 5 kohm and the RF path
   per tone, law mode reads +1.40, +0.84 and +0.32 dB (record
   model_vs_transistors of ``make records``, run with -j 2), while measured
   mode refitted at each drive is within 0.05 dB. The 0.5 dB aim is not
   met. The gate sideband is 0.0106, 0.0477 and 0.0746 of the pair's RF at
   the three drives, at -1.76, -0.70 and -0.61 rad, while the model scales
   it in proportion to the drive. The first LO harmonic of the mixing
   device's own Cgg grows only 0.90, 1.00 and 1.05 times over the same
   drives, so most of the sideband comes from elsewhere on the gate
   network, probably the LO buffer's output conductance, which the LO
   modulates harder as the drive rises. Fitting the law over the wider span
   also cost 0.5 dB at the nominal drive (Gc from the law 0.57 dB low,
   where it was 1.19 dB low over the nominal span).

Gate sideband born at the LO buffer
   With Rb at 5 kohm the gate sideband is 0.0092, 0.0461 and 0.0735 of the
   pair's RF at 0.3, 0.4 and 0.5 V. A hand run of the probe deck with the LO
   buffers' drains saved, at 0.3 and 0.4 V (tt, the netlist of ``make
   records``), shows where it starts. The RF reaches the buffer drain nearly
   whole through Clo (0.75 and 0.70 of the gate's), and the buffer drain
   carries a lower sideband of 0.075 and 0.166 of the gate RF, 8.2 and 3.6
   times the gate's own. Through Clo, whose LO divider is 0.46, that alone
   would give the gate 0.034 and 0.076, so another part of at least 0.025
   to 0.03 works against it and cancels most of it at low drive. The mixing
   device's Cgg, whose first LO harmonic barely moves with the drive, is the
   likely source of that part. The sideband is then the difference of a
   buffer part that grows faster than the drive and a gate part that barely
   moves, which scaling in proportion to the drive cannot follow. Giving law
   mode the buffer's drain conductance along its own LO waveform (a DC
   sweep of the buffer device over gate and drain voltage) and the gate's
   Cgg harmonic separately would follow the drive from the 0.4 V fit. This
   was not built.

Law level from the running core
   Along the running gate waveforms the law from the DC sweep gave 6.5,
   7.7 and 7.6% more g0 than the probe run measured on the pairs at 0.3,
   0.4 and 0.5 V, and at 0.4 V the sideband term then added 1.19 dB on top
   of a law Gc only 0.36 dB below the measured one. The sweep now sets the
   law's shape and the probe run its level, so law_is is scaled until the
   law's g0 along the fitted waveforms is the pairs' measured g0 (law_level
   0.939, 0.928 and 0.930 at the three drives). Fitted once at 0.4 V, law
   mode reads +0.98, +0.46 and -0.03 dB at 0.3, 0.4 and 0.5 V, where it read
   +1.40, +0.84 and +0.32 dB (record model_vs_transistors of ``make
   records``, run with -j 2, tt). Fitted at each drive it reads +0.26, +0.46
   and +0.73 dB, and measured mode is unchanged (-0.01, +0.02 and +0.05 dB).
   These runs were on the core before its redraw. On the redrawn core
   (``make records`` with -j 3, tt, after the clean-clone run of
   2026-12-23) law mode fitted once at 0.4 V reads +0.74, +0.41 and +0.04 dB,
   and measured mode -0.01, +0.01 and +0.03 dB. The 0.5 dB aim is still
   missed at 0.3 V. Hand runs of model/run.py on the
   0.4 V fit with each drive's own measured sideband in place of the scaled
   one, the best a law for the sideband's size can give, read +0.17, +0.46
   and +0.49 dB, so the buffer's part described above would meet the aim,
   with little margin. It was not built.

Offset from every device class
   The offset record once came from a stated 2 mV on one mixing device. The
   bench now measures each class's one-sigma mismatch from 100 fixed-seed
   samples of its device at DC with the kit's mismatch on (each sample's
   threshold shift is its current's distance from the mean over its own
   gm), and takes each class's sensitivity from block simulations at the
   corner: the load's gm at the pair current, each pair's g0, the drain
   resistance at DC (1 / g of the admittance) and the follower gain; the
   LO buffers' from a second free run with a 10 mV threshold step on buffer
   0 and a 1% step of buffer 2's load, turned into device current by the
   law along the stepped gate waveforms; the follower and its sink from DC
   steps of a follower at the drain level. The CMFB drives both loads of a
   channel from one gate node, so its mismatch moves only the common mode
   and enters with zero. At tt the sigma is 24.08 mV on I and on Q: loads
   14.28 mV a device (70.4% of the variance), mixing devices 6.25 mV
   (27.0%), followers 1.75 mV (1.1%), LO buffer devices 1.22 mV (1.0%), LO
   buffer loads 0.87 mV (0.5%), sinks 0.32 mV. Against the one-sigma
   sensitivity run (14.66 and 5.78 mV) the loads agree within 3% and the
   mixing devices within 8%, the latter mostly from the sampled sigma (1.137
   mV against 1.062 mV from the kit's expression). The LO steps move the
   transistors' I output by 9.83 mV against the model's 8.96 mV, and the
   step on gate 0 also moves Q by -2.63 mV through the shared source, which
   the model leaves out. At ss_hot the two steps nearly cancel at the I
   output (-0.42 mV on the transistors, -1.83 mV in the model), and the
   sigma is 23.06 mV on each output.

DC current injection in the same run as the LO steps
   A DC current of 1 uA into each Q drain, added to the offset run, gave a
   drain resistance of 4.71 kohm against 6.10 kohm from the admittance.
   A hand run with the injection alone gave 6.03 kohm, so the difference
   was the LO step's pull on Q through the shared source. The injection was
   dropped from the bench.

Follower deck lost its values
   Each op makes a new current plot, so values computed before it were
   gone. The follower deck writes each op's output voltage to its file at
   once and keeps the saved delvto in the const plot.

RF path held at 2.445 GHz
   The model took the match and the gate divider at 2.445 GHz for every
   tone. A run of the whole circuit with the LO running and the bandwidth
   bench's six tones plus one at 2.4225 GHz (model/core_tones.sp, -40 dBm
   available each) now gives the transfer from the port voltage to the mean
   gate less src at each tone, and the model interpolates it in magnitude
   and unwrapped phase for each of its own tones. A tone outside the
   measured points stops the model. A transient is used rather than an AC
   analysis because the gate branches load rf_gate with their LO-averaged
   admittance only while the LO runs, and the same run carries the drains'
   return to the gates at each tone. The lowest tone sits 17.5 MHz below
   2 f_LO, clear of the images of the upper tones that the drains put back
   on the gates. At tt the path reads +0.23, -0.19, -0.41 and -0.86 dB at
   2 f_LO - 17.5, + 22.5, + 42.5 and + 82.5 MHz against 2.445 GHz, and its
   phase moves 0.17 rad across the points.

   With Rb at 5 kohm the bandwidth bench gives bw_mhz = 24.03 MHz at tt and
   15.81 MHz at ss_hot (``signoff sim signoff/lahm.toml bandwidth --corner
   tt,ss_hot``). The model bench gives model_bw_mhz = 23.28 MHz at tt (the
   lo_amp 0.4 V run of ``make records``) and 15.59 MHz at ss_hot
   (``signoff sim signoff/lahm.toml model --corner ss_hot``). On the same
   fitted parameters with the path held at its 2.445 GHz value, the model
   gives 24.66 and 16.17 MHz (model run by hand), so the gap of the earlier
   netlist had mostly closed with Rb. Per tone, the model with the path is
   within 0.10 dB of the transistors at all six bandwidth tones at tt, and
   at ss_hot within 0.06 dB up to 42.5 MHz and 0.39 dB high at 82.5 MHz.
   With the path held it read 0.95 dB (tt) and 1.23 dB (ss_hot) high at
   82.5 MHz. The -3 dB point falls between the 22.5 and 42.5 MHz tones, where
   the model reads 0.07 and 0.08 dB low at tt, which moves it by 0.75 MHz.

Equal times in a record
   The model bench at lo_amp 0.5 V failed with "time does not increase" in
   its offset run. ngspice cut its step near 386 ns to below a femtosecond,
   and wrdata prints eight digits, so several rows carried the same time.
   The model's transient decks now set numdgt to 15.

Model run time
   Evaluating the law at every 5 ps step took 10.5 s for a 400 ns run in
   Icarus. Each pair's current and its derivatives are tabulated at 4096
   points over one LO period and interpolated, which takes about 2 s and
   moves the gain by about 1e-5 dB.

Benches
-------

LO sources stopped at zero amplitude
   The start-up bench first drove the LO inputs with zero-amplitude
   trapezoids. ngspice still placed breakpoints at every edge, so the 30 us
   supply ramp ran at about 11 ps steps (a 2 us part run by hand) and the
   startup bench at tt did not finish in seven minutes.
   The stopped LO is now a plain 50 ohm termination (lo_idle), and the bench
   runs in about a second.

Rejection samples unsettled at ss_cold
   The first whole signoff run lost 3 of its 40 rejection samples, all at
   ss_cold, to the settle check (I output common mode moving up to 1.26 mV
   between the halves), with Rb at 110 kohm. Rb then went to 100 kohm and the
   LO sources were given a dc value of 0 V, which the next whole run passed.
   The dc value reaches the operating point only, so the transient still
   started from the -0.4 V level. That was mended by the LO envelope above.

Sensitivity deck lost its saved values
   The first sensitivity deck kept each device's delvto in the current plot,
   which every tran replaces, so the restore after a step failed. The deck
   keeps them in the const plot, and the measurement fails a step that does
   not move the image product.

A stuck reference gave no figure
   The startup bench first printed no settle time when the reference never
   reached its operating point. signoff counts a run with no figure as a
   crash, not as a failed row, so the planted fault startup_pullup_off was
   reported as not caught. A reference that never settles now gets the whole
   record after the ramp as a lower bound of its settle time, which fails the
   row.

Mismatch seed
   A seed option placed after the corner header has no effect, since the
   header sets its own seed. Hand-run mismatch decks must edit the header's
   seed. signoff sets the seed of each sample itself.

Held points lost after the transient
   The first noise_lo run wrote empty operating-point figures. The deck's
   .save list applies to the later op as well, so the servo gates and the
   resistor copies' currents were never kept, and each meas result lived in
   the tran plot, which the op replaced. The deck now saves those vectors,
   keeps the averages as strings before the op, and drops the saves
   (``delete all``) before each .noise so that every copy's noise parts are
   printed.

Comments beside devices
   A mid-line asterisk is not a comment in ngspice. Size reasons on a device
   line follow a dollar sign.

Compression sweep stepped the wrong levels
   The first p1db deck listed its levels as ``compose levels_dbm values -40
   -20 -14 -10 -7 -4 -1 2``. compose reads its list as expressions, so the
   negative levels ran together into one value of -96 and the vector held two
   entries. The first step ran at -96 dBm and every later step at +2 dBm, with
   ngspice warning "upper limit 2 should be 1", and the measurement found a
   1 dB point at -87 dBm. Each level now has its own parentheses, and the
   measurement takes each step's level from the source column of its record,
   not from the list.

Bias supply read negative
   The power deck first subtracted the bias PMOS currents, taking [id] as the
   current into the drain. ngspice gives a PMOS [id] as positive for current
   that leaves the drain, so the bias block read -0.39 mW at tt. The deck now
   adds them, and the measurement fails any block that draws no current from
   the supply.

IM3 floor of the receiver in low gain
   The first rx_two_tone deck put the low-gain tones at -45 and -39 dBm, about
   30 dB under the intercept as in high gain. At tt the IM3 products then rose
   only 2.06 to 2.35 dB per dB. Runs at -55 and -61 dBm a tone showed why: the
   products at 2.5 and 17.5 MHz stay near -100 to -110 dBV at the outputs
   whatever the tone level (3 to 10 uV, slopes of -3.8 to 4.4), and at -45 dBm
   the products were only 7 to 11 dB above that floor. Low gain puts 18 dB less
   signal on the same floor. The high-gain products at -55 dBm sit about 20 dB
   above it and rise 2.92 to 3.02 dB per dB. Low gain now starts at -39 dBm,
   and its products rise 2.85 to 2.93 dB per dB at tt and 2.81 to 2.89 at
   ff_cold up to -33 dBm, which lies 21 dB under its intercept.
