Design review
=============

The plan was reviewed by reading it against the specification, before any
circuit was simulated. Findings R1 to R8 came from that review, and S1 and S2
from a second reading of the plan and the specification. Findings R9 to R18
came from a review of the first cut (its netlists, benches and the records of
a whole run) and of the revised plan. Each row names the failing case, its
severity, the fix taken and the run that covers it.

Findings R19 to R31 came from a review of the landing with the drawn core
and the model, and of the revised plan. Findings R32 to R36 came from a
review of the receiver as built, by a reviewer with no part in it, who
worked cases through its netlists, benches and last whole run. Finding R37
came from the kit's KLayout deck sky130A.lydrc run with its front-end rules
on the drawn core.

Unless a row names another run, results for R1 to R18 come from the whole
run ``make signoff`` of 2026-12-23 before the core was redrawn (``signoff run
signoff/lahm.toml`` and ``signoff run signoff/lahm_core.toml``), and results
for R19 to R28 from the clean-clone run of ``.ci/run`` of 2026-12-23 on the
redrawn core with Rb at 5 kohm, and results for R26 and R29 to R36 from the
clean-clone run of 2026-12-24 with the receiver (SIGNOFF PASS for lahm_rx,
the same verdicts as before for lahm and lahm_core) and from ``make
characterise``. In both runs lahm_core is simulated from its
extracted layout (Magic, capacitance only, parallel fingers joined) and every
other block from its schematic. The earlier run ended SIGNOFF OPEN for lahm,
with only the model's items open, and SIGNOFF PASS for lahm_core. The later
run ended SIGNOFF OPEN for lahm, with only the noise_lo_running row open, and
SIGNOFF PASS for lahm_core.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - Phase margin taken only with the LO stopped. The load gm and the
       common-mode output pole move five to twenty times when the LO starts,
       so a loop set for 45 to 60 degrees stopped has about 15 to 20 degrees
       running.
     - serious
     - ``phase_margin_deg`` is the worse of two Tian analyses, LO stopped and
       at a running-equivalent point whose gate level reproduces the
       LO-averaged pair current measured in a transient of the same deck. A
       common-mode step with the LO running is printed beside it.
     - cmfb_loop at every corner. Worst margin 59.8 degrees (ff_cold, LO
       stopped). Running-equivalent margins are 66.6 (tt), 74.5 (ss_cold),
       68.3 (ss_hot), 61.1 (ss_hot_low) and 64.8 degrees (ff_cold). The held
       gate level reproduces the running pair current within 1% (checked by
       the measurement code). The step runs at every corner, with an
       overshoot of 23 to 30% (27.4% at tt, 29.8% at ff_cold).
   * - R2
     - No place for the loop-gain probe inside lahm_core.
     - serious
     - lahm_core has the ports cmfb_out_i/q and pgate_i/q. spice/lahm.spice
       joins them by a wire. The cmfb_loop bench breaks each loop there with
       its probe.
     - cmfb_loop on the extracted core at every corner, through the core's
       separate pins. The probe_short deck (``make crossings``) solves the
       operating point of spice/lahm.spice and of the same circuit with each
       loop joined through a zero-valued Tian probe. The outputs and load
       gates agree within 1.1 uV at all five corners (extracted core, before the
       redraw) and within 0.0002 uV on the redrawn core (Crossings below).
   * - R3
     - A bandwidth window from 0 ns includes the LO start-up. The gates dip
       and recover through Rb, which moves the bandwidth figure by about
       2 MHz.
     - serious
     - bandwidth runs 600 ns and measures 200 to 600 ns. Every window starts
       at 200 ns. The measurement code fails a window whose output common
       mode or mean gate0 voltage moves by more than 1 mV between its halves,
       and a record shorter than its window.
     - Bandwidth at tt from a record kept from 0 ns (the bench deck with its
       save start moved to 0, run by hand): the 200 to 600 ns window gives
       23.0 MHz (I) and 23.0 MHz (Q). The 0 to 400 ns window fails the settle
       check (I common mode moves 7.6 mV). With that check left out, the
       same window reads 18.8 MHz (I) and 27.9 MHz (Q). The measurement tests
       hold a one-pole record with a start-up envelope and the short and
       garbled records that must fail. The settle check runs in the
       conversion, bandwidth, rejection, s11, compression, cmfb_loop and
       noise benches.
   * - R4
     - The CMFB amplifier's output floor (about vcm_ref - VTN) against the
       PMOS load gates at the cold corners.
     - serious
     - pfet_01v8_lvt loads and amplifier diodes, so the load gate level sits
       well above the floor. The conversion bench prints each margin at every
       corner.
     - conversion at every corner, worst over the window (tt, ss_cold,
       ss_hot, ss_hot_low, ff_cold, in V): load gate above the amplifier floor
       0.71, 0.51, 0.70, 0.71, 0.72; loads VSD - VSDsat 0.36, 0.37, 0.37,
       0.39, 0.36; mixing drain above the gate crest less VTN 0.88, 0.77,
       0.82, 0.88, 0.95; follower sinks VDS - VDSsat 0.34, 0.25, 0.22, 0.17,
       0.46. The mixer output common mode sits against vcm_ref at +4.3,
       -20.5, +3.2, +4.7 and +5.7 mV.
   * - R5
     - Compensation of the CM loop against the output-pole budget.
     - serious
     - Loop gain of about 20 dB from a diode-loaded amplifier, 0.42 pF on
       each output counted in the output pole.
     - cmfb_loop and bandwidth at ss_hot on the same netlist: 68.3 degrees
       (running), 66.4 degrees (stopped), bandwidth 12.3 MHz on the extracted
       core (14.1 MHz on the schematic, ``signoff sim ... --schematic`` at
       all five corners).
   * - R6
     - Model load independent of the LO amplitude.
     - serious
     - RL = ro0 I0 / Ipair(VO) in parallel with the sense resistors, device
       law fitted to a DC sweep.
     - model bench at tt in the whole run: the model in measured mode
       reads 16.74 dB against the transistors' 16.84 dB. ``make records``
       runs the bench at LO drives of 0.3, 0.4 and 0.5 V, where ro0 I0
       comes out at 2.16, 2.41 and 2.54 V, so RL = ro0 I0 / Ipair holds
       within 8%. The law fitted at each drive reads +0.19, -0.02 and
       +0.03 dB from the transistors. One fit at 0.4 V, with the gate
       waveform scaled to the other drives, reads +1.39 and -0.92 dB at 0.3
       and 0.5 V (record model_vs_transistors).
   * - R7
     - Rb unbounded above, noise estimated at the wrong bias.
     - minor
     - Rb was 100 kohm, and is now 30 kohm for settling (R17). .noise at the
       running-equivalent bias with the Rb and core PMOS shares printed.
     - noise at every corner, both bias points. DSB noise figure estimate
       40.1 to 42.4 dB running-equivalent, 25.9 to 30.7 dB at the stopped
       point. At tt the eight Rb give 55% of the output noise and the core's
       PMOS devices 0.8%. In the first cut the LO buffers' input bias
       resistors gave a further 45% at tt (read from its .noise record). The
       stretch row stays unmet.
   * - R8
     - Simulation cost unmeasured.
     - minor
     - Time the tt conversion deck before the corners are added. Shorten
       runs before dropping corners or samples.
     - The tt conversion deck took 33 s on one thread
       (``signoff sim signoff/lahm.toml conversion --corner tt``, measured
       before the other corners were added). See R18 for the present cost.
   * - S1
     - The start-up row passes when the bias never starts. A reference held
       at zero carries constant leakage after the ramp, which is already
       within 5% of itself.
     - serious
     - The startup bench solves the running operating point at the same
       corner first, and the measurement code fails it unless it lies within
       10 to 30 uA (design value 20 uA). The transient from zero must come
       within 5% of that value and stay there. A reference that never does
       gets the whole record after the ramp (20 us) as a lower bound of its
       settling time, which fails the 5 us row.
     - startup at every corner: 0 us (the reference is within 5% before the
       ramp ends), operating point 14.6 to 27.9 uA. The planted fault
       startup_pullup_off (start-up pull-up gate on vdd) is caught by the
       bias_startup row (20 us at every corner under the fault). The 1 ms
       ramp runs on the whole circuit in the startup_slow deck
       (``make crossings``, outside CI): 0 us at all five corners.
   * - S2
     - The bandwidth bench passed a 9.5 MHz baseband as 10.1 MHz, since its
       -3 dB point was taken against the 2.5 MHz gain.
     - serious
     - The -3 dB point is referred to the zero-frequency gain, extrapolated
       from the 2.5 and 7.5 MHz tones with 1/G^2 linear in f^2, and
       interpolated the same way between the tones that bracket it.
     - Measurement tests: a 9.5 MHz one-pole response reads 9.5 MHz and
       misses 10 MHz, and 10.5 and 20 MHz poles read within 0.3%.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R9
     - The CMFB set the output common mode by a current ratio, not by its
       loop. At ss transistors with low-resistance passives, 85 C and 1.7 V
       the common mode sat 334 mV high, the loads kept 58 mV of margin and
       the gain fell to 8.72 dB.
     - serious
     - Fifth corner ss_hot_low in the lock. A one-finger replica of a mixing
       device on each gate sets the CMFB tails to 1.5 times the LO-averaged
       pair current, and the load mirror gives each load the pair current at
       balance, so the loop corrects only a residue. Project row load_margin
       (at least 0.1 V).
     - conversion at all five corners: common-mode error -20.5 to +5.7 mV,
       load margin 0.359 to 0.393 V, gain 15.08 to 17.46 dB (16.84 dB at tt,
       15.70 dB at ss_hot_low). cmfb_loop: held running-equivalent error
       -28.0 to +1.3 mV, stopped +3.0 to +27.2 mV.
   * - R10
     - Rejection had no room for asymmetry in the drawn core.
     - serious
     - Contributors found by sensitivity (``make sensitivity``, table in
       the design notes, Rejection sensitivity). The LO buffers moved to L = 0.25 with a load
       resistor of twice the area. The gate nets of each pair are mirror
       images, and the project row gate_balance bounds their difference at
       1 fF, guarded by the planted fault gate4_detour.
     - Schematic, 10 samples at each corner (``signoff sim signoff/lahm.toml
       rejection --corner tt,ss_cold,ss_hot,ss_hot_low,ff_cold
       --schematic``): worst sample 35.3 dB (ss_hot_low). Whole run on the
       extracted core: worst 33.2 dB (ss_hot_low sample 3), 37.3 to 39.0 dB
       at the other corners. gate_balance 0.0042 fF. The fault's detour reads
       3.53 fF and is caught.
   * - R11
     - The benches kicked the LO at t = 0, since a pulse source starts its
       transient at its first level.
     - serious
     - Each LO trapezoid is scaled by an envelope that rises from 0 V over
       20 ns. The settle checks keep at least half their 1 mV bound.
     - Settle figures of every transient bench at every corner and sample:
       at most 0.12 mV (rejection samples), 0.04 mV (conversion).
   * - R12
     - A sine-driven model misses a2 by several dB.
     - serious
     - g0 and g2 measured on lahm_core with the LO running, g(t) along the
       simulated gate waveform.
     - model bench at tt: the quasi-static law along the simulated gate
       waveform gives a Gc 1.19 dB below the measured one. The rest is a
       lower sideband that the LO-modulated gate capacitance leaves on
       each gate, which the devices' first harmonic converts. With that
       sideband measured in the probe run, the law's gain is within
       0.2 dB of the transistors at the three drives.
   * - R13
     - Noise set by resistor noise at baseband on the gates.
     - serious for a receiver, on a stretch row
     - Rb lowered to 30 kohm for settling (R17). 12 dB needs the LNA of a
       later step.
     - noise at every corner: 40.1 to 42.4 dB (estimate from .noise,
       running-equivalent bias), Rb 43 to 69% of the output noise. The
       stretch row stays unmet.
   * - R14
     - Output DC offset with mismatch was not reported.
     - minor
     - The rejection bench prints the differential output offset of every
       sample (offset_mv, offset_i_mv, offset_q_mv).
     - Whole run: worst offset -70.1 to -80.8 mV over the 10 samples of each
       corner, with a sample standard deviation of 14.2 to 16.4 mV on I and
       26.4 to 29.1 mV on Q. The datasheet gives each corner apart. The
       model's offset from a 2 mV threshold shift on one device runs from
       7.7 to 12.1 mV over 0.5 to 1.5 times the nominal gate swing (record
       lo_sweep).
   * - R15
     - Supply power above 28 mW off typical.
     - minor
     - None. The row bounds typical only. The LO buffers take about 70% of
       the power.
     - conversion at every corner: 26.69 mW at tt, 33.93 mW at ff_cold,
       21.0 to 27.1 mW at the slow corners. The crossing tt with
       low-resistance passives gives 30.05 mW.
   * - R16
     - A high-gain CMFB with its dominant pole at the load gates cannot be
       stable with the LO stopped and settled with the LO running.
     - serious
     - The first cut's fast structure is kept (loop gain 19 to 23 dB), with a
       balance point that follows the pair current (R9). The running
       time constant and the loop gain are printed beside the margin. The
       local loop that sets the tails is broken at two core ports and its
       margin is a project row (tail_loop_stability).
     - cmfb_loop at every corner: margin 59.8 to 74.5 degrees in both states,
       running time constant 0.82 to 1.99 ns against 40 ns, tail loop
       80.7 to 82.4 degrees.
   * - R17
     - The LO buffers' drain step at LO start settled through Rb too
       slowly.
     - serious
     - Rb 30 kohm. The buffers' input networks are 50 kohm with 95 fF.
     - Hand-run operating point at ss_cold: gate time constant 14.9 ns,
       buffer input about 9 ns, vbias_lo 3.1 ns, vrep 3.0 ns. Settle figures
       as R11.
   * - R18
     - Simulation cost not updated for five corners and the extracted core.
     - minor
     - Extracted decks timed before the layout key went in. The extraction's
       per-finger devices are joined before simulation.
     - tt conversion deck on one thread: 31 s on the schematic, 165 s on
       Magic's per-finger extraction, 41 s with the fingers joined. An
       ss_cold rejection run of two samples and the nominal case: 180 s on
       the schematic, 207 s extracted. ``make signoff`` took 963 s of wall
       time on 8 cores (847 s for the spec rows of lahm, 95 s for its faults)
       before the source wiring estimate left the top level, and 1163 s
       (1048 s and 94 s) in the whole run, which shared the machine with the
       sensitivity deck for its first 10 minutes. ``.ci/run`` on a clean
       clone took 998 s (816 s for the spec rows of lahm, 87 s for its
       faults), before the model landed, and 1123 s (879 s and 89 s) with
       the model bench and its fault.
   * - R19
     - The mixing pairs were mirror-symmetric but not common-centroid. A
       linear threshold gradient put gradient x spacing (9.0 to 76.2 um)
       between a pair's devices, a first-harmonic residue that the mismatch
       samples never contain.
     - serious
     - Each mixing device is two halves in a cross-quad about a gate
       channel, and every other matched group is split, ABBA or interleaved
       about one centre, with end dummies and a guard ring per array.
     - Row centroid on the drawn core (lahm_core configuration): the
       largest distance between the centroids of the members of any matched
       group, read from KLayout's device extraction of the GDS, is
       0.000 um against 0.5 um in every group. The layout fault half_moved (two halves
       traded, one slot each) reads 8.0 um and is caught.
   * - R20
     - The shared source bus left a systematic offset that a
       capacitance-only extraction cannot show (1.0 mV between the I pairs'
       sources, 1.67 mV between the Q pairs').
     - serious
     - src is a metal2 and metal4 bus on each side, fed from the pin on the
       axis by a metal4 strap. The loads' vdd is a 4 um metal3 and metal4
       strap fed on the axis.
     - ``make ir-drop`` from the drawn widths and lengths at 143 uA a
       device: the src drop differs by at most 58.6 uV between any two mixing
       devices and the vdd drop by 50.4 uV between loads, at the kit's
       nominal metal resistance (69.3 and 60.1 uV at its high value).
   * - R21
     - The bias devices in the core broke its symmetry and kept the top level
       from routing the eight gates as mirror images.
     - serious
     - The replica PMOS pair (interleaved), the tail stack and the tail diode
       (each split in halves) sit on the axis and are fed there. The CMFB
       blocks and the bias devices have their own vdd line, joined to the
       loads' strap on the axis only.
     - As R19 and R20. Gate pins are at both ends of each gate track, so a
       top level can reach every gate from either side.
   * - R22
     - Loads, filter capacitors, CMFB diodes and sense resistors were
       mirror-symmetric only, with no dummies outside the mixing row, and the
       drain buses ran in an unbalanced order.
     - minor
     - As R19, and each drain bus has a vss shield on both sides, in the same
       order above and below the array.
     - Row centroid. The extraction's drain capacitances are in the
       design notes (drain net capacitances of the redrawn core). The net
       I-to-Q coupling is 5.23 fF, against 4.35 fF before. The nominal
       rejection on the redrawn core is 84.7 dB on I and 73.4 dB on Q
       (``signoff sim`` of the rejection bench at tt, no samples).
   * - R23
     - The noise figure was estimated where the circuit does not run.
     - serious for a receiver
     - The noise_lo bench gives the DSB figure with the LO running by
       periodic transfers of each noise class. Rb is 5 kohm in wide poly. The
       replica stays at 2 x Iref, since 1 x Iref took the worst rejection
       sample to 32.63 dB.
     - noise_lo at tt: 34.06 dB (31.17 dB without flicker), with Rb 30%, the mixing devices'
       flicker 43% (scaled from .noise at the held bias) and their
       thermal noise 12%. The project row noise_lo_running (33 dB)
       is missed and on the pending list with three recorded attempts
       (design notes). Worst rejection sample 35.80 dB (ss_hot_low sample 5). The mixing devices average 1.06 mS of gm with the LO running against 1.53 mS at the held point. The largest settle drift of any bench, corner and sample is 0.13 mV against the 1 mV bound.
   * - R24
     - The model's offset covered one stated device, and its swept-LO law
       and its pole were pinned at the nominal drive and at 5 MHz.
     - serious
     - The model bench measures each device class's threshold sigma from
       100 seeded copies and takes each class's sensitivity from the block
       simulations. The load enters as its fitted admittance, and the RF
       path as its measured transfer at each RF tone. The law is fitted over
       1.5 times the swept gate span.
     - Model bench at tt: offset sigma 23.8 mV per output (loads
       69%, mixing devices 28%), against the samples' spread in the
       datasheet. -3 dB point 21.11 against 21.70 MHz at tt, and 15.59
       against 15.81 MHz at ss_hot on the core before its redraw (the model
       bench at ss_hot was not run on the redrawn core). Fitted once at 0.4 V, law mode reads
       +0.74, +0.41 and +0.04 dB at 0.3, 0.4 and 0.5 V (``make records`` on the redrawn core), so the 0.5 dB aim is
       missed at 0.3 V. The gate's lower sideband, which grows faster than
       the drive, starts at the LO buffer (design notes).
   * - R25
     - A new user waited in silence, saw an error line from pip in a passing
       run, and had the core redrawn by every target.
     - minor
     - Progress lines at each long step, the layout, the extraction and the
       installed packages as file targets, pip's conflict report turned off
       for packages that the project does not import, prerequisites before
       the commands, and usual durations.
     - The README's two commands on a clean clone with an empty HOME
       (``.ci/run`` of 2026-12-23).
   * - R26
     - The datasheet lacked the figures that an integrator chooses a mixer
       by: intercepts, LO leakage at the RF port, I/Q imbalance over the
       mismatch samples, gain across the band and the power of each block.
     - serious for the product
     - ``make characterise``, outside CI, runs LAHM and the receiver in both
       gain modes at tt and at the worst corner of each figure, with
       fixed-seed mismatch samples for IP2, leakage and I/Q imbalance, and
       writes doc/records/characterisation.csv with its run.
     - The datasheet's section Linearity, leakage and balance, each figure
       with its corner, samples, source and run. Measurement tests read back
       a synthetic two-tone record of known intercepts and fail a truncated
       one.
   * - R27
     - A narrower conduction angle takes its gain out of the bandwidth at
       ss_hot.
     - serious
     - The replica stays at 2 x Iref, and Rb at 5 kohm moved the gate
       network's pole out, so the output filter capacitor was kept.
     - bandwidth at ss_hot on the redrawn extracted core: 14.40 MHz
       (12.32 MHz before the change, 11.47 MHz on the redrawn core with Rb
       at 30 kohm).
   * - R28
     - Splitting each mixing device could unbalance a pair's gates in phase
       while their totals stay equal.
     - serious
     - Each gate has a full-width track with vss shields between tracks, and
       each gate crosses every other track once. The gate-balance row now
       weights each coupling by its LO phase.
     - Row gate_balance: 0.137 fF against 1 fF (gate-only part
       0.153 fF). The fault gate4_detour reads 2.59 fF and is
       caught.
   * - R29
     - The receiver cannot meet LAHM's locked power and compression rows.
     - serious
     - The lock binds LAHM with its own match. The receiver (signoff/lahm_rx.toml)
       has its own rows in both gain modes: compression at -45 dBm in high
       gain and at -25 dBm in low gain, and its supply power printed against
       a 28 mW aim.
     - ``signoff run signoff/lahm_rx.toml``: the gain change is at most
       0.14 dB at -45 dBm in high gain (ss_hot_low) and 0.69 dB at -25 dBm
       in low gain (ff_cold), and the receiver draws 30.69 mW at tt, over
       the aim. LAHM's own rows are unchanged in the same CI run.
   * - R30
     - The 430 ohm that bounds the LNA's gain is LAHM's own LO-buffer load,
       shared with the signed-off IP.
     - serious
     - The gain is raised on the LNA's side only (a 150 um input device for
       a high input Q, three wider cascodes). Clo, Crf and the buffer load
       are unchanged. The bias block gained the LNA's mirror output and the
       mixer's input match became two coil blocks, so LAHM's whole
       configuration was run again.
     - Receiver at tt (rx_noise_lo): a DSB noise figure of 9.78 dB with
       the LO running, with LAHM's classes at about
       80% of the output noise (design notes). LAHM's whole run in the same
       CI run.
   * - R31
     - The new configurations had no time budget.
     - minor
     - The receiver's response deck runs both modes in one run (small
       multitone and large tone each), at three corners, and its noise deck
       at tt alone in each mode. The configurations run side by side in
       ``make signoff``.
     - One receiver response deck at tt took 4 min 17 s and the noise deck
       3 min 50 s of one core before the rows went in. The whole
       ``signoff run signoff/lahm_rx.toml`` took 4 min 29 s alone with -j 4,
       and the clean-clone ``.ci/run`` of 2026-12-24 with all three
       configurations took 1658 s and, in the last run, 1792 s on 8 cores,
       close to the 30 minute budget.
   * - R32
     - The gain step and the LNA's stability depended on the supply
       impedance, which no bench modelled. In low gain 8/9 of the RF current
       went into vdd, where the load coil returns too.
     - serious
     - The steered current goes to its own node, fed from vdd through about
       100 ohm and held by 8 pF of MIM, and the LNA holds 40 pF across vdd.
       The two-port bench has 1 nH and 0.1 ohm of bond wire on its supply.
     - With the bond wire and no decoupling the step was 9.29 dB and the
       low gain's compression 1.43 dB at tt (a copy of rx_response). After
       the fix: rows lna_step 18.07 to 18.25 dB and stability at least
       1.016 through the bond wire at the four corners (rx_stability), and
       the whole receiver through the same bond wire (a copy of rx_response,
       tt and ss_hot): high gain 39.76 and 39.85 dB, step 17.81 and 17.73 dB,
       low gain's compression 0.41 and 0.40 dB, against 40.07 dB, 17.77 dB
       and 0.42 dB at tt with an ideal supply. LAHM alone through the bond
       wire: 15.79 dB at tt (a copy of the conversion bench).
   * - R33
     - The noise bench's cascode copy had the wrong length and its bulk at
       its source, so it drew 8.9 mA against 2.4 mA.
     - minor
     - The copy has the cascodes' length and its bulk below its source by
       mid, and each LNA copy must draw its running devices' current within
       3% or the bench fails.
     - rx_noise_lo at tt: 9.78 dB, with the cascode class at 0.6%.
       Measurement tests of the current check.
   * - R34
     - The LNA's devices had no junction areas.
     - minor
     - Areas in the kit's layout rule on every LNA device and noise copy.
     - rx_response at tt: high gain 40.07 dB, about 0.4 dB less.
   * - R35
     - Every worst pick of the receiver's figures could be replaced by its
       opposite and the tests still passed.
     - minor
     - Tests with unequal values in both orders: S11 over frequency, gain
       and bandwidth over I and Q, the step and compression over I and Q,
       and mu over the two modes.
     - tests/test_receiver.py.
   * - R36
     - Coverage is narrower than the plan: the LNA's current at tt only, the
       noise figure in high gain at tt only, and compression read at a level
       that a receiver with a lower P1dB would still pass.
     - minor
     - The current budget is set at typical, and the other corners are
       recorded. The low gain's noise figure is printed as a stretch row at
       tt. The P1dB from ``make characterise`` stands beside the
       compression rows in the datasheet.
     - LNA current 2.27 (ss_hot), 3.17 (ss_hot_low, low-resistance poly and
       a 27.9 uA reference) and 2.73 mA (ff_cold) (rx_stability). The noise
       figure at a slow corner is not run.
   * - R37
     - Poly contacts of every transistor of the drawn core with NPC 0.09 um
       beyond them on each pad's long sides, against 0.1 um in the kit's
       rule licon.15, which signoff's DRC of lahm_core does not report.
     - serious
     - NPC over each gate contact pad, 0.1 um beyond its contacts
       (layout/lahm_core.py).
     - tests/test_layout.py: no poly contact short of its enclosure on the
       drawn core, and the planted case with the PCells' NPC alone caught.
       The kit's KLayout deck sky130A.lydrc with its front-end rules on
       reports no licon.15 on the drawn core. The Magic extraction is the
       same netlist as without the added NPC.

Crossings
---------

``make crossings`` runs each block's shortest bench at the crossings that the
five corners leave out, on the extracted core, outside CI. Results of its run
of 2026-12-23 on the redrawn core with Rb at 5 kohm follow. All passives vary together (res and cap).

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - Crossing
     - Gain (dB)
     - S11 (dB)
     - CMFB margin (deg)
     - Tail loop (deg)
     - CM error (mV)
     - Load margin (V)
     - Power (mW)
     - Start-up (us)
   * - ff, 1.7 V, 85 C, low
     - 14.82
     - -8.53
     - 57.6
     - 80.7
     - +24.5
     - 0.341
     - 27.20
     - 0
   * - ff, 1.7 V, 85 C, high
     - 16.77
     - -7.38
     - 62.4
     - 81.6
     - +23.2
     - 0.317
     - 21.41
     - 0
   * - ss, 1.7 V, -40 C, low
     - 14.36
     - -9.46
     - 68.2
     - 80.3
     - -17.4
     - 0.407
     - 25.99
     - 0
   * - tt, 1.8 V, 27 C, low
     - 14.51
     - -9.13
     - 60.9
     - 80.6
     - +6.4
     - 0.396
     - 29.58
     - 0
   * - tt, 1.8 V, 27 C, high
     - 16.69
     - -7.76
     - 65.1
     - 81.4
     - +5.2
     - 0.372
     - 24.01
     - 0

The CMFB and tail-loop margins are the worse of the LO stopped and running.
Every row holds at every crossing. The closest is S11 at ff, 1.7 V, 85 C
with high passives, -7.38 dB against the row's -7 dB. The power row bounds
the typical corner only, and tt with low-resistance passives draws
29.58 mW, because the beta multiplier's current rises as its resistor falls
and the LO buffers follow it. The same target also runs the 1 ms supply ramp
(startup_slow, 0 us at all five corners, references 14.6 to 27.9 uA) and the
probe-short comparison (R2), where the outputs agree within 0.0002 uV at
all five corners.

Changes to the plan
-------------------

The circuit departs from the plan in the points below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - Replica as wide as the eight mixing devices together (192 um, the same
       3 um finger), fed 2 x Iref, in place of 1/8 of one device
     - vrep must stay put while the gates recover from the LO start through
       Rb. See the design notes, Gate bias settling.
   * - LO buffer device of 0.7 um fingers at L = 0.25, and a vbias_lo diode of
       four such fingers at 8 x Iref
     - Swing matching of the buffers, the largest rejection contributor after
       the mixing devices, and a quiescent buffer current close to its
       average with the LO running.
   * - Output filter and compensation capacitors (0.42 pF) in lahm_core, and
       0.26 pF filter capacitors in bb_buffer
     - Output pole and CM loop phase margin with the LO running.
   * - The CMFB tails follow replicas of the mixing devices, one finger on
       each gate, through a PMOS copy and a stacked tail diode. This is the
       first of the plan's two ways.
     - R9 and R16. The stacked diode holds the tail ratio at ss_cold.
   * - lahm_core ports tail_out and tail_gate in place of vbn
     - The tail bias loop is a feedback loop whose stability must be shown,
       so it is broken at the core's pins like the CM loops. No core device
       uses vbn.
   * - vcm_ref divider of about 38 kohm in place of 190 kohm
     - The CMFB reference gates kick vcm_ref at LO start.
   * - Extra project rows rejection_nominal, load_margin, tail_loop_stability
       and gate_balance, and three planted faults
     - The nominal rejection row lets the fault pair_same_phase (one pair's
       gates on the same LO phase) be caught by a single run. The fault
       startup_pullup_off covers S1, and gate4_detour the gate balance.
   * - Project row model_gain_tt (the model's gain at typical, at least
       14 dB) and the planted fault replica_one_device
     - The fault draws the replica as one mixing device, which lifts every
       gate. The model then reads 11.75 dB, with a conduction angle of
       89 degrees against 69 degrees.
   * - The model bench measures each pair's Gc and g0 with its drains
       shorted for differential mode and small probes on the gates, and
       the drain load separately with the drains free. The RF divider is
       taken from gate to src.
     - The drain's baseband voltage returns to the gates through Cgd and
       the gate network, so the load is fitted with that path and taken at
       5 MHz. The degeneration coil puts 0.16 of the gate RF on src, common
       to every pair.
   * - Rb 5 kohm in 1.41 um poly in place of 30 kohm, replica kept at
       2 x Iref
     - R23. The gate-bias resistors gave 61% of the output noise with the
       LO running. The 1 x Iref replica lowered the noise further but took
       the worst rejection sample below 33 dB.
   * - Project row noise_lo_running (the DSB noise figure with the LO
       running at tt, at most 33 dB), missed and on the pending list
     - R23. The figure that a receiver designer uses, beside the
       specification's .noise estimate.
   * - Each mixing device in two halves as a cross-quad, gate tracks with
       shields in place of mirror-image routes, project row centroid and
       the layout fault half_moved
     - R19, R21, R22 and R28. A route that crosses the mirror line meets
       its partner's there, so exact mirror routes do not exist for split
       devices. The fault trades the top-left halves of gate0 and gate1, so
       each moves by one slot into a place that is already drawn, and DRC
       and LVS still pass.
