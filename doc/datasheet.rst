LAHM datasheet
==============

LAHM is a 2.44 GHz direct-conversion I/Q downconverter for the radio of a
wireless microcontroller, built on SKY130 (sky130A, 1.8 V devices). It
converts a 50 ohm single-ended RF input between 2.40 and 2.48 GHz to
differential I and Q baseband outputs that drive an ADC, with at least 10 dB
of voltage conversion gain over a 10 MHz baseband. The mixer is pumped at the
second harmonic by a 1.22 GHz LO in eight phases, so no LO tone at the RF
frequency exists on chip to self-mix into a DC offset.

Block diagram
-------------

::

                       Lg          rf_gate      Crf x8          gate0..gate7
     rf  o---+---[ coil ]---+---------||------------+-------------------+
             |              |                       |                   |
            pad             |                 Rb x8 to vrep             |     mix_ip mix_in
                            |                       |              +----+-----+  mix_qp mix_qn  +-----------+
     lo0..lo7 o---[ lo_buffer x8 ]-------||---------+              | lahm_core |---------------->| bb_buffer |---o out_ip out_in
                                        Clo                        | 4 pairs   |                 |    x4     |   o out_qp out_qn
                                                                   | replicas  |                 +-----------+
                                                           src ----| loads     |                       ^ vbn
                                                            |      | 2 cmfb    |                       |
                                                        Ls coil    +-----------+                       |
                                                            |             ^ vcm_ref                    |
                                                           vss        [ bias ]--- vrep, vbias_lo ------+

The RF input passes a series gate coil (Lg, 7 nH) and reaches the gates of
the eight mixing devices through one MIM capacitor each (Crf, 150 fF). A
shared coil (Ls, 1 nH) degenerates their common source. Both coils are lumped
with a Q of 10. Each gate also receives one LO phase from its own
resistor-loaded common-source buffer through a second capacitor (Clo,
200 fF), and its bias from vrep through a poly resistor (Rb, 5 kohm).
lahm_core holds the four mixing pairs, their PMOS loads and output filter
capacitors, the pair-current replicas and the two common-mode feedback (CMFB)
amplifiers. Four source followers drive the ADC, and a constant-gm reference
with start-up biases every block.

Principle of operation
----------------------

Second-harmonic pumping
~~~~~~~~~~~~~~~~~~~~~~~

The LO drives each mixing device on and off once per cycle, so its
transconductance is a periodic function with a mean g0, a component a1 at
the LO frequency and a component a2 at twice it. The two devices of a pair take the same RF at their gates and LO
phases 180 degrees apart. Their a1 terms cancel in the tied drains and their
a2 terms add, so the pair converts the RF with twice the LO, 2.44 GHz, down
to baseband. The conversion depends on the conduction angle set by the gate
bias against the threshold. For a clipped-cosine transconductance, a2 is
proportional to the cube of the sine of the conduction half-angle and peaks
near 90 degrees, while a2/g0 rises as the angle narrows. The gate bias
therefore trades gain against the DC current of the pairs.

Mixing pairs
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pair
     - LO phases at its gates
     - Phase at twice the LO
     - Mixer node
     - Output
   * - I+
     - lo0 (0 deg), lo4 (180 deg)
     - 0 deg
     - mix_ip
     - out_ip
   * - I-
     - lo2 (90 deg), lo6 (270 deg)
     - 180 deg
     - mix_in
     - out_in
   * - Q+
     - lo1 (45 deg), lo5 (225 deg)
     - 90 deg
     - mix_qp
     - out_qp
   * - Q-
     - lo3 (135 deg), lo7 (315 deg)
     - 270 deg
     - mix_qn
     - out_qn

Two pairs whose LO phases differ by 90 degrees convert with opposite signs,
so each channel is one differential output. For an RF tone above 2.44 GHz, Q
leads I by 90 degrees. Summed over the eight devices, every LO harmonic below
the eighth cancels at the shared source and in the LO coupled back to
rf_gate, as far as the devices and buffers match. A mismatch between the two
devices of a pair leaves a residue of a1, which brings an RF tone near the LO
frequency (1.225 GHz) to baseband. The rejection rows bound it.

Replica bias
~~~~~~~~~~~~

The gate bias vrep is the gate voltage of a replica of the mixing devices,
as wide as all eight together with their finger and length, fed at the
current density that puts it about 50 mV below threshold. The conduction
angle therefore tracks the threshold across process and temperature. The
replica is wide so that vrep holds still while the gates recover through Rb
from the step that the LO buffers pass to them when the LO starts.

Common-mode feedback
~~~~~~~~~~~~~~~~~~~~

Each channel senses the common mode of its two mixer nodes with two 20 kohm
poly resistors and compares it with vcm_ref (0.65 VDD, from a divider) in a
single-stage amplifier with an NMOS input pair and PMOS diode loads, which
sets the gates of the channel's two PMOS loads. The pair current rises many
times when the LO starts and varies with corner, so the amplifier's balance
point follows it. A one-finger replica of a mixing device on each of the
eight gates sees the same LO and bias as the mixing devices, and together the
eight draw the LO-averaged current of one mixing device. A PMOS mirror copies
this current into the amplifier tails at 1.5 times the pair current, and the
load mirror then gives each load the pair current at balance, so the loop
corrects only a residue. The copy into the tails is a local feedback loop of
its own. Like each common-mode loop, it is broken at two core pins
(tail_out and tail_gate, cmfb_out and pgate), which the top level joins, so
that its stability can be measured on the extracted core.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rf
     - input
     - 50 ohm single-ended RF, 2.40 to 2.48 GHz
   * - lo0 to lo7
     - input
     - 1.22 GHz LO, phase k delayed by k/8 of a period, each from 50 ohm
   * - out_ip, out_in
     - output
     - I baseband, differential
   * - out_qp, out_qn
     - output
     - Q baseband, differential
   * - vdd
     - supply
     - 1.7 to 1.9 V
   * - vss
     - supply
     - ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply (vdd)
     - 1.7 to 1.9 V
   * - Temperature
     - -40 to 85 C
   * - LO
     - Eight phases at 1.22 GHz, phase k delayed by k/8 of a period, each a
       trapezoid of 0.4 V amplitude with 60 ps edges through 50 ohm
   * - RF input
     - 2.40 to 2.48 GHz, -40 dBm available from 50 ohm (-25 dBm for
       compression)
   * - Load
     - 2 pF from each output to vss, and a 10 kohm differential ADC input
       across each output pair

The benches run at five corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.7
     - -40
     - high
   * - ss_hot
     - ss
     - 1.7
     - 85
     - high
   * - ss_hot_low
     - ss
     - 1.7
     - 85
     - low
   * - ff_cold
     - ff
     - 1.9
     - -40
     - low

SKY130's resistors and capacitors vary apart from its transistors, so both
passive extremes are run with slow, hot transistors. Conversion gain is the
differential 5 MHz output amplitude over the 2.445 GHz amplitude at the rf
pin. Each transient bench ramps the LO up from zero over 20 ns and measures
a 200 ns window that starts at 200 ns (200 to 600 ns for bandwidth). The
measurement fails a window whose output common mode or gate bias moves by
more than 1 mV between its halves.

Characteristics
---------------

The table holds every row of the specification and of the project with its
limit, then the main figures that the benches print. In the whole-circuit
run, lahm_core is simulated from its extracted layout (Magic, capacitance
only, parallel fingers joined) and every other block from its schematic with
estimated pad and wire loads. signoff labels such a netlist schematic, and
the Source column names it in full.

.. generated figures: doc/datasheet.py

Generated by doc/datasheet.py from the whole runs ``signoff run
signoff/lahm.toml`` of 2026-12-24, which ended SIGNOFF OPEN, and ``signoff run
signoff/lahm_core.toml`` of 2026-12-24, which ended SIGNOFF PASS. The first
rows are the specification's and the project's rows, with their limits. The
rest are figures that the benches print at every corner. Minimum and maximum
run over the corners, and over every mismatch sample for the rejection rows,
whose typical column holds the worst tt sample. The Source column names the
netlist of each figure.

.. list-table::
   :header-rows: 1
   :widths: 14 30 9 7 7 7 5 14 9

   * - Name
     - Parameter
     - Limit
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Source
     - Run
   * - ``gain``
     - Voltage conversion gain, RF port at 2.445 GHz to differential baseband at 5 MHz, worse of I and Q
     - at least 10
     - 14.11
     - 15.77
     - 16.6
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``bandwidth``
     - Baseband -3 dB bandwidth of the conversion gain, worse of I and Q
     - at least 10
     - 14.4
     - 21.7
     - 32.46
     - MHz
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``rejection``
     - Rejection of a 1.225 GHz tone brought to 5 MHz by the LO fundamental, against the 2.445 GHz product, untrimmed, worse of I and Q
     - at least 30
     - 35.8
     - 38.72
     - 48.96
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``s11``
     - Input reflection at the RF port from 2.40 to 2.48 GHz with the LO running, worst frequency
     - at most -7
     - -9.822
     - -8.475
     - -7.636
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``compression``
     - Gain compression at -25 dBm available input power, against the small-signal gain
     - at most 1
     - 0.02559
     - 0.03493
     - 0.04636
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``power``
     - Supply power with the LO running
     - at most 28
     - 26.2
     - 26.2
     - 26.2
     - mW
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``model_agreement``
     - Conversion gain of the SystemVerilog model against the transistors, magnitude of the difference
     - at most 1
     - 0.01417
     - 0.01417
     - 0.01417
     - dB
     - model, fitted to extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``function_tt``
     - Whole circuit downconverts a 2.445 GHz tone to 5 MHz I and Q at typical
     - at least 10
     - 15.77
     - 15.77
     - 15.77
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``quadrature``
     - Phase of Q against I at 5 MHz, distance from +90 degrees (Q leads for RF above twice the LO)
     - at most 5
     - 0.05524
     - 0.0629
     - 0.08458
     - deg
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``cmfb_stability``
     - Phase margin of each common-mode feedback loop, worse of I and Q
     - at least 45
     - 60.31
     - 63.08
     - 72.79
     - deg
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``bias_startup``
     - Time from the end of a 10 us supply ramp until the bias reference current is within 5% of its final value
     - at most 5
     - 0
     - 0
     - 0
     - us
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``noise_figure``
     - DSB noise figure, an estimate from .noise on the circuit linearised at its LO bias
     - at most 12, stretch
     - 34.1
     - 35.73
     - 37.57
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``rejection_stretch``
     - Fundamental rejection against the stretch goal
     - at least 40, stretch
     - 35.8
     - 38.72
     - 48.96
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``noise_lo_running``
     - DSB noise figure with the LO running, from periodic transfers of each noise class injected as tones (flicker scaled by the baseband transfer)
     - at most 33
     - 34.06
     - 34.06
     - 34.06
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``load_margin``
     - Smallest VSD - VSDsat of the PMOS loads over the window with the LO running, VSDsat taken as VSG - \|VTP\|
     - at least 0.1
     - 0.3799
     - 0.3799
     - 0.4111
     - V
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``tail_loop_stability``
     - Phase margin of the local loop that sets the CMFB tails from the pair-current replicas, worse of the LO stopped and running
     - at least 45
     - 80.35
     - 81.04
     - 81.22
     - deg
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``rejection_nominal``
     - Rejection of the 1.225 GHz tone at typical with no mismatch
     - at least 30
     - 73.8
     - 73.8
     - 73.8
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``model_gain_tt``
     - Conversion gain of the SystemVerilog model at typical, fitted to the block simulations
     - at least 14
     - 15.79
     - 15.79
     - 15.79
     - dB
     - model, fitted to extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``gate_balance``
     - Largest difference between the two gates of a mixing pair in extracted capacitance, each coupling weighted by the LO phase between its nets
     - at most 1
     - 0.1367
     - 0.1367
     - 0.1367
     - fF
     - extracted layout
     - lahm_core, 2026-12-24
   * - ``centroid``
     - Largest distance between the centroids of the members of any matched group in the drawn core
     - at most 0.5
     - 0
     - 0
     - 0
     - um
     - extracted layout
     - lahm_core, 2026-12-24
   * - ``conversion.gain_i_db``
     - Conversion gain, I
     -
     - 14.11
     - 15.77
     - 16.6
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``conversion.gain_q_db``
     - Conversion gain, Q
     -
     - 14.12
     - 15.78
     - 16.61
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``conversion.power_mw``
     - Supply power with the LO running, every corner
     -
     - 20.79
     - 26.2
     - 32.95
     - mW
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``conversion.out_cm_i_v``
     - Output common mode, I
     -
     - 0.3412
     - 0.4812
     - 0.5695
     - V
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``conversion.out_cm_q_v``
     - Output common mode, Q
     -
     - 0.3411
     - 0.4811
     - 0.5694
     - V
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``conversion.mix_cm_error_mv``
     - Mixer output common mode against vcm_ref, worse channel
     -
     - -18.62
     - 5.544
     - 6.799
     - mV
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``conversion.offset_mv``
     - Output DC offset with no mismatch, worse of I and Q
     -
     - 1.338
     - 2.042
     - 2.385
     - mV
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``conversion.mixer_margin_v``
     - Mixing device drain above its gate crest less VTN
     -
     - 0.8121
     - 0.9125
     - 0.9834
     - V
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``conversion.cmfb_floor_margin_v``
     - PMOS load gates above the CMFB amplifier's output floor
     -
     - 0.5313
     - 0.7261
     - 0.7402
     - V
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``conversion.sink_margin_v``
     - Follower sinks, VDS - VDSsat
     -
     - 0.1729
     - 0.3444
     - 0.4645
     - V
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``bandwidth.bw_i_mhz``
     - Baseband -3 dB bandwidth, I
     -
     - 14.4
     - 21.7
     - 32.46
     - MHz
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``bandwidth.bw_q_mhz``
     - Baseband -3 dB bandwidth, Q
     -
     - 14.47
     - 21.84
     - 32.68
     - MHz
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``compression.gain_large_db``
     - Conversion gain at -25 dBm available, worse of I and Q
     -
     - 14.07
     - 15.74
     - 16.56
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``s11.s11_*_db``
     - Frequency of the worst S11 tone
     -
     - 2480
     - 2480
     - 2480
     - MHz
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``cmfb_loop.pm_stopped_*_deg``
     - CMFB phase margin, LO stopped, worse of I and Q
     -
     - 60.31
     - 63.08
     - 72.79
     - deg
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``cmfb_loop.pm_running_*_deg``
     - CMFB phase margin, LO running, worse of I and Q
     -
     - 60.95
     - 66.27
     - 74.3
     - deg
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``cmfb_loop.crossover_stopped_*_mhz``
     - CMFB crossover, LO stopped, lower of I and Q
     -
     - 14.39
     - 21.62
     - 29.58
     - MHz
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``cmfb_loop.crossover_running_*_mhz``
     - CMFB crossover, LO running, lower of I and Q
     -
     - 90.42
     - 141.9
     - 225.9
     - MHz
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``cmfb_loop.cm_tau_running_ns``
     - Common-mode time constant with the LO running, worse of I and Q
     -
     - 0.9191
     - 1.444
     - 2.236
     - ns
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``cmfb_loop.tail_pm_stopped_deg``
     - Tail loop phase margin, LO stopped
     -
     - 81.02
     - 81.57
     - 82.12
     - deg
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``cmfb_loop.tail_pm_running_deg``
     - Tail loop phase margin, LO running
     -
     - 80.35
     - 81.04
     - 81.22
     - deg
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``cmfb_loop.tail_crossover_stopped_mhz``
     - Tail loop crossover, LO stopped
     -
     - 21.11
     - 27.59
     - 35.29
     - MHz
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``cmfb_loop.tail_crossover_running_mhz``
     - Tail loop crossover, LO running
     -
     - 155.8
     - 268.8
     - 410.1
     - MHz
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``startup.iref_op_ua``
     - Bias reference current
     -
     - 14.57
     - 20.55
     - 27.88
     - uA
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``noise.rb_share_running_pct``
     - Gate-bias resistors' share of the output noise (noise estimate)
     -
     - 42.81
     - 47.76
     - 48.09
     - %
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``noise.pmos_share_running_pct``
     - Core PMOS devices' share of the output noise (noise estimate)
     -
     - 2.787
     - 3.721
     - 6.709
     - %
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``noise_lo.nf_lo_running_white_db``
     - DSB noise figure with the LO running, flicker left out
     -
     - 31.17
     - 31.17
     - 31.17
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``noise_lo.share_rb_pct``
     - Gate-bias resistors' share of the output noise, LO running
     -
     - 30.39
     - 30.39
     - 30.39
     - %
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``noise_lo.share_mixer_flicker_pct``
     - Mixing devices' flicker share, LO running (scaled)
     -
     - 42.75
     - 42.75
     - 42.75
     - %
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``noise_lo.share_mixer_pct``
     - Mixing devices' thermal share, LO running
     -
     - 12.24
     - 12.24
     - 12.24
     - %
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``noise_lo.share_lo_input_pct``
     - LO buffers' input resistors' share, LO running
     -
     - 1.773
     - 1.773
     - 1.773
     - %
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24
   * - ``noise_lo.share_load_pct``
     - PMOS loads' thermal share, LO running
     -
     - 4.548
     - 4.548
     - 4.548
     - %
     - extracted lahm_core, other blocks schematic
     - lahm, 2026-12-24

.. end of generated figures

Baseband response and input match
---------------------------------

The bandwidth bench applies six RF tones at once, 2.5, 7.5, 12.5, 22.5, 42.5
and 82.5 MHz above 2.44 GHz, and the s11 bench applies five tones from 2.40
to 2.48 GHz with the LO running.

.. generated curves: doc/datasheet.py

Generated by doc/datasheet.py from ``signoff run signoff/lahm.toml`` of
2026-12-24, on the transistors (extracted lahm_core, other blocks schematic).
It copies the figures into doc/records/transistor_curves.csv, from which
doc/plot_datasheet.py draws the plots.

.. figure:: datasheet_response.png
   :alt: baseband response at each corner

   Conversion gain at each tone of the bandwidth bench, from the RF pin to the differential output, I solid and Q dashed.

.. figure:: datasheet_s11.png
   :alt: S11 at each corner

   Input reflection at the RF port with the LO running, at each tone of the s11 bench.

.. end of generated curves

Output offset
-------------

Mismatch offsets the differential outputs at DC, and LAHM passes this offset
to the ADC untrimmed. The rejection bench prints it for every mismatch
sample.

.. generated offset: doc/datasheet.py

Generated by doc/datasheet.py from the rejection samples of ``signoff run
signoff/lahm.toml`` of 2026-12-24, 10 fixed-seed mismatch samples at each
corner (extracted lahm_core, other blocks schematic). The offset is the mean
differential output over the 200 ns window with the 2.445 GHz tone applied. The
worst column gives the largest offset of either output over the samples, with
its sign, and the sample that gave it. The standard deviation is taken over the
samples with n - 1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst (mV)
     - Sample
     - Mean I (mV)
     - Std. dev. I (mV)
     - Mean Q (mV)
     - Std. dev. Q (mV)
   * - tt
     - -53.2
     - 7
     - -2.8
     - 24.3
     - 0.0
     - 27.9
   * - ss_cold
     - -62.9
     - 7
     - -3.7
     - 29.6
     - 0.6
     - 31.2
   * - ss_hot
     - -49.1
     - 7
     - -3.0
     - 21.9
     - 0.4
     - 27.3
   * - ss_hot_low
     - -44.0
     - 1
     - -2.6
     - 18.4
     - 0.3
     - 24.1
   * - ff_cold
     - -58.8
     - 7
     - -2.1
     - 28.8
     - -0.8
     - 27.7

At tt the model gives an offset sigma of 23.9 mV on I and 23.9 mV on Q
(doc/records/offset.csv), against a standard deviation over the 10 samples of
24.3 mV on I and 27.9 mV on Q. With 10 samples a standard deviation lies within
0.61 to 1.37 times its true value nine times in ten.

.. end of generated offset

Receiver
--------

The receiver lahm_rx puts a cascode LNA with two gain modes ahead of LAHM's
blocks (README, Receiver). LAHM with its own input match stays the signed-off
IP, and the lock binds LAHM alone, so the receiver's supply power (LAHM's
blocks and 4.34 mW of LNA at tt, ``make characterise-rx`` with lahm_core
extracted and every other block from its schematic) is an aim at 28 mW,
printed as a stretch row. The input P1dB is -35.9 dBm in high gain and -21.2
dBm in low gain at tt (same run), well above the -45 and -25 dBm of the
compression rows. The
gain pin gain_lo selects high gain when low. The receiver's rows run at
ss_hot, ss_hot_low and ff_cold, the corners where LAHM's own rows are worst,
and its noise figure, power and LNA current at tt.

.. generated receiver: doc/datasheet.py

Generated by doc/datasheet.py from ``signoff run signoff/lahm_rx.toml`` of
2026-12-24, which ended SIGNOFF PASS. The rows are the receiver's own, with
their limits, and the rest are figures that its benches print. Minimum and
maximum run over the corners at which each bench ran.

.. list-table::
   :header-rows: 1
   :widths: 14 30 9 7 7 7 5 14 9

   * - Name
     - Parameter
     - Limit
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Source
     - Run
   * - ``gain_high``
     - Conversion gain in high gain, RF pin at 2.445 GHz to differential baseband at 5 MHz, worse of I and Q, LO running
     - at least 30
     - 37.68
     - no tt run
     - 40.04
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm_rx, 2026-12-24
   * - ``gain_step``
     - Conversion gain of high gain above that of low gain, worse of I and Q
     - at least 15
     - 17.68
     - no tt run
     - 17.98
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm_rx, 2026-12-24
   * - ``s11_high``
     - Input reflection at the RF pin from 2.40 to 2.48 GHz in high gain with the LO running, worst frequency
     - at most -10
     - -18.2
     - no tt run
     - -15.37
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm_rx, 2026-12-24
   * - ``s11_low``
     - Input reflection at the RF pin from 2.40 to 2.48 GHz in low gain with the LO running, worst frequency
     - at most -10
     - -15.98
     - no tt run
     - -13.71
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm_rx, 2026-12-24
   * - ``bandwidth_high``
     - Baseband -3 dB bandwidth in high gain, worse of I and Q
     - at least 10
     - 14.64
     - no tt run
     - 31.76
     - MHz
     - extracted lahm_core, other blocks schematic
     - lahm_rx, 2026-12-24
   * - ``bandwidth_low``
     - Baseband -3 dB bandwidth in low gain, worse of I and Q
     - at least 10
     - 15
     - no tt run
     - 36.39
     - MHz
     - extracted lahm_core, other blocks schematic
     - lahm_rx, 2026-12-24
   * - ``compression_high``
     - Gain change at -45 dBm available input power in high gain against the small-signal gain, magnitude
     - at most 1
     - 0.1086
     - no tt run
     - 0.1399
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm_rx, 2026-12-24
   * - ``compression_low``
     - Gain change at -25 dBm available input power in low gain against the small-signal gain, magnitude
     - at most 1
     - 0.4059
     - no tt run
     - 0.6909
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm_rx, 2026-12-24
   * - ``noise_high``
     - DSB noise figure in high gain with the LO running, from periodic transfers of each noise class injected as tones
     - at most 12
     - 9.777
     - 9.777
     - 9.777
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm_rx, 2026-12-24
   * - ``noise_low``
     - DSB noise figure in low gain with the LO running, from periodic transfers of each noise class injected as tones
     - no limit, stretch
     - 26.66
     - 26.66
     - 26.66
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm_rx, 2026-12-24
   * - ``power``
     - Supply power of the receiver with the LO running, high gain
     - at most 28, stretch
     - 30.69
     - 30.69
     - 30.69
     - mW
     - extracted lahm_core, other blocks schematic
     - lahm_rx, 2026-12-24
   * - ``stability``
     - Smallest stability factor mu of the LNA two-port, RF pin to rf_gate, from 0.1 to 10 GHz in both gain modes, supply through 1 nH
     - at least 1
     - 1.016
     - 1.016
     - 1.019
     -
     - schematic
     - lahm_rx, 2026-12-24
   * - ``lna_step``
     - Gain of the LNA two-port at 2.44 GHz in high gain above low gain, 50 ohm ports, LO stopped, supply through 1 nH
     - at least 15
     - 18.07
     - 18.17
     - 18.25
     - dB
     - schematic
     - lahm_rx, 2026-12-24
   * - ``lna_current``
     - Supply current of the LNA in high gain
     - at least 2, at most 3
     - 2.408
     - 2.408
     - 2.408
     - mA
     - schematic
     - lahm_rx, 2026-12-24
   * - ``bias_startup``
     - Time from the end of a 10 us supply ramp until the bias reference current is within 5% of its final value, LNA on the bias block's mirror
     - at most 5
     - 0
     - 0
     - 0
     - us
     - extracted lahm_core, other blocks schematic
     - lahm_rx, 2026-12-24
   * - ``gain_low``
     - Conversion gain in low gain, worse of I and Q
     -
     - 19.8
     - no tt run
     - 22.36
     - dB
     - extracted lahm_core, other blocks schematic
     - lahm_rx, 2026-12-24
   * - ``iq_phase_error_high``
     - Phase of Q against I in high gain, distance from +90 degrees
     -
     - 0.0892
     - no tt run
     - 0.1769
     - deg
     - extracted lahm_core, other blocks schematic
     - lahm_rx, 2026-12-24
   * - ``lna_share``
     - The LNA's share of the output noise, LO running, high gain
     -
     - 8.216
     - 8.216
     - 8.216
     - %
     - extracted lahm_core, other blocks schematic
     - lahm_rx, 2026-12-24
   * - ``source_share``
     - The source's share of the output noise, LO running, high gain
     -
     - 10.53
     - 10.53
     - 10.53
     - %
     - extracted lahm_core, other blocks schematic
     - lahm_rx, 2026-12-24
   * - ``lna_low_current``
     - Supply current of the LNA in low gain
     -
     - 2.263
     - 2.404
     - 3.163
     - mA
     - schematic
     - lahm_rx, 2026-12-24

.. end of generated receiver

Linearity, leakage and balance
------------------------------

These figures are what an integrator chooses a downconverter by, and they
come from ``make characterise``, a run outside CI on the netlist of the whole
run (lahm_core extracted, every other block from its schematic). Each is
taken at tt and at the corner where the last whole run puts its cause at its
worst. Intercepts and the compression point are also taken at ss_hot, which
compresses most at -25 dBm, and the two-tone bench also runs at ss_cold for
the gain near DC that the leakage offset there is computed with. IP2 and the I/Q imbalance come from the
mismatch, so they are taken over 20 fixed-seed samples at tt and at
ss_hot_low, which has the lowest rejection sample and the largest quadrature
error. The leakage is taken over 20 samples at tt and at ss_cold, which has
the largest LO second harmonic at the mixer gates and nearly the largest
fundamental. The gain over the band is taken at ss_hot_low, where the gain is
lowest.

The two-tone benches apply tones at 2.4475 and 2.4525 GHz, which reach the
outputs at 7.5 and 12.5 MHz. The IM3 products fall at 2.5 and 17.5 MHz and
the IM2 product at 5 MHz, all on the 2.5 MHz grid of the 400 ns window (200
to 600 ns). Each product is referred to the RF pin through the gain at its
own frequency, from a one-pole fit through the two fundamentals, and every
intercept is given as available power of the 50 ohm source. IP3 is taken at
-30 dBm a tone, and a second run at -24 dBm checks that the IM3 products rise
3 dB for each dB there. The compression point comes from one tone at 2.445
GHz stepped from -40 to -1 dBm, interpolated in dB between the two steps that
bracket 1 dB of gain loss.

The leakage is the power that the RF port delivers into the 50 ohm source at
f_LO and 2 f_LO, with the LO running and no RF tone. Leakage at 2 f_LO that
an antenna filter reflects back into the port is converted to DC like a
wanted signal. The offset in the table is computed from the measured figures
and is not simulated. The reflected wave acts as a source whose EMF is 2
\|Gamma\| times the leaked amplitude, and the offset is that EMF times the
gain from the source EMF at DC (two-tone bench, same corner) at the worst
phase. \|Gamma\| = 1 bounds it, and \|Gamma\| = 0.32 (10 dB return loss)
stands for a typical filter.

The gain over the band moves the LO with the channel, so the RF stays 5 MHz
above twice the LO at each of 2.405, 2.425, 2.445, 2.465 and 2.485 GHz. The
power of each block is the mean over the window with the LO running at tt.
The LO buffers are read at their load resistors, the baseband buffers at
their follower drains and the bias at every branch that it draws from vdd.
The core is the total less these, because the extraction renumbers its
devices.

The corner choices come from the figures of the last whole run, and IP2 did
not follow them. Its worst sample is at tt, several dB below the worst at
ss_hot_low, and IP2 was not run at the other three corners.

The receiver's figures come from ``make characterise-rx`` on the same
netlists with the LNA ahead of LAHM's blocks. Each gain mode is a run of its
own, with gain_lo at 0 V for high gain and at vdd for low gain, and the
corners come from the receiver's last whole run. The intercepts and the
compression point are taken at ss_hot_low in high gain and at ff_cold in low
gain, the corners that compress most at -45 and -25 dBm. IP2, the I/Q
imbalance and the leakage are taken over 10 fixed-seed samples at tt and at
ss_hot, which has the most gain ahead of LAHM's blocks, the narrowest
baseband and the largest 2 f_LO at the mixer gates. The gain over the band is
taken at ss_hot_low, where both modes have their lowest gain, and the power
at tt.

High gain takes its tones at -55 and -49 dBm a tone, and low gain at -39 and
-33 dBm. The outputs carry a floor of 3 to 10 uV at the IM3 frequencies
whatever the tone level, and low gain brings 18 dB less signal to it, so its
tones sit closer to its intercept than those of high gain (Design notes, IM3
floor of the receiver in low gain). The compression sweep starts at -60 dBm in
high gain and -48 dBm in low gain, and then steps by 3 dB from -40 or -28 dBm.
The band is swept at -60 dBm in both modes. The leakage reaches the RF pin
backwards through the LNA and is read from 200 to 300 ns. Its offset uses the
highest gain near DC over the mismatch samples of the same corner and mode. The
LNA's power is read at its input device, which carries both steering paths, and
at the two inverters that drive the steering gates. The bias figure includes
the mirror output that feeds the LNA.

The LNA's gain brings LAHM's even-order products, which come from the
mismatch samples, to the receiver's input: high gain's IP2 falls to about
0 dBm at its worst sample, against about +25 dBm for LAHM alone. A radio that
meets strong blockers near its channel must use low gain there or budget for
it.

.. generated characterisation: doc/datasheet.py

Copied by doc/datasheet.py from doc/records/characterisation.csv, which
doc/characterisation.py wrote from the runs ``make characterise`` of 2026-12-24
and ``make characterise-rx`` of 2026-12-24. LAHM and the receiver's two gain
modes stand side by side, with the netlist and run of each in the first two
rows. An empty cell was not run at that corner. A sampled figure gives its
worst sample and the least and greatest over the fixed-seed mismatch samples at
the corner. The worst is the lowest intercept, compression point and gain, the
highest leakage, offset and power, and the largest imbalance of either sign.

.. list-table::
   :header-rows: 1
   :widths: 30 9 16 16 16 5

   * - Parameter
     - Corner
     - LAHM
     - Receiver, high gain
     - Receiver, low gain
     - Unit
   * - Source
     -
     - extracted lahm_core, other blocks schematic
     - extracted lahm_core, other blocks schematic
     - extracted lahm_core, other blocks schematic
     -
   * - Run
     -
     - make characterise, 2026-12-24
     - make characterise-rx, 2026-12-24
     - make characterise-rx, 2026-12-24
     -
   * - Input IP3 at the lower tone level, worst of I, Q and both products
     - tt
     - -0.934
     - -26.34
     - -12.08
     - dBm
   * - Input IP3 at the lower tone level, worst of I, Q and both products
     - ss_cold
     - -1.623
     -
     -
     - dBm
   * - Input IP3 at the lower tone level, worst of I, Q and both products
     - ss_hot
     - -1.854
     -
     -
     - dBm
   * - Input IP3 at the lower tone level, worst of I, Q and both products
     - ss_hot_low
     -
     - -28.26
     -
     - dBm
   * - Input IP3 at the lower tone level, worst of I, Q and both products
     - ff_cold
     -
     -
     - -14.61
     - dBm
   * - Input IP3 from the tones 6 dB higher
     - tt
     - -0.9677
     - -26.08
     - -11.76
     - dBm
   * - Input IP3 from the tones 6 dB higher
     - ss_cold
     - -1.761
     -
     -
     - dBm
   * - Input IP3 from the tones 6 dB higher
     - ss_hot
     - -1.927
     -
     -
     - dBm
   * - Input IP3 from the tones 6 dB higher
     - ss_hot_low
     -
     - -27.49
     -
     - dBm
   * - Input IP3 from the tones 6 dB higher
     - ff_cold
     -
     -
     - -14.37
     - dBm
   * - Rise of the IM3 products over the 6 dB step, least, in dB per dB
     - tt
     - 2.995
     - 2.896
     - 2.835
     - dB/dB
   * - Rise of the IM3 products over the 6 dB step, least, in dB per dB
     - ss_cold
     - 2.97
     -
     -
     - dB/dB
   * - Rise of the IM3 products over the 6 dB step, least, in dB per dB
     - ss_hot
     - 3.005
     -
     -
     - dB/dB
   * - Rise of the IM3 products over the 6 dB step, least, in dB per dB
     - ss_hot_low
     -
     - 2.719
     -
     - dB/dB
   * - Rise of the IM3 products over the 6 dB step, least, in dB per dB
     - ff_cold
     -
     -
     - 2.817
     - dB/dB
   * - Rise of the IM3 products over the 6 dB step, greatest, in dB per dB
     - tt
     - 2.998
     - 3.055
     - 2.949
     - dB/dB
   * - Rise of the IM3 products over the 6 dB step, greatest, in dB per dB
     - ss_cold
     - 3.059
     -
     -
     - dB/dB
   * - Rise of the IM3 products over the 6 dB step, greatest, in dB per dB
     - ss_hot
     - 3.013
     -
     -
     - dB/dB
   * - Rise of the IM3 products over the 6 dB step, greatest, in dB per dB
     - ss_hot_low
     -
     - 2.993
     -
     - dB/dB
   * - Rise of the IM3 products over the 6 dB step, greatest, in dB per dB
     - ff_cold
     -
     -
     - 2.901
     - dB/dB
   * - Input IP2 with no mismatch, worse of I and Q
     - tt
     - 62.07
     - 36.01
     - 53.29
     - dBm
   * - Input IP2 with no mismatch, worse of I and Q
     - ss_cold
     - 54.62
     -
     -
     - dBm
   * - Input IP2 with no mismatch, worse of I and Q
     - ss_hot
     - 63.07
     -
     -
     - dBm
   * - Input IP2 with no mismatch, worse of I and Q
     - ss_hot_low
     -
     - 28.11
     -
     - dBm
   * - Input IP2 with no mismatch, worse of I and Q
     - ff_cold
     -
     -
     - 55.51
     - dBm
   * - Gain from the source EMF, extrapolated to DC, higher of I and Q
     - tt
     - 9.049
     - 34.02
     - 16.18
     - dB
   * - Gain from the source EMF, extrapolated to DC, higher of I and Q
     - ss_cold
     - 10.65
     -
     -
     - dB
   * - Gain from the source EMF, extrapolated to DC, higher of I and Q
     - ss_hot
     - 10.63
     -
     -
     - dB
   * - Gain from the source EMF, extrapolated to DC, higher of I and Q
     - ss_hot_low
     -
     - 31.84
     -
     - dB
   * - Gain from the source EMF, extrapolated to DC, higher of I and Q
     - ff_cold
     -
     -
     - 15.31
     - dB
   * - Input 1 dB compression point, worse of I and Q
     - tt
     - -10.81
     - -35.92
     - -21.23
     - dBm
   * - Input 1 dB compression point, worse of I and Q
     - ss_hot
     - -12.15
     -
     -
     - dBm
   * - Input 1 dB compression point, worse of I and Q
     - ss_hot_low
     -
     - -36.94
     -
     - dBm
   * - Input 1 dB compression point, worse of I and Q
     - ff_cold
     -
     -
     - -23.66
     - dBm
   * - Conversion gain at the lowest level of the compression sweep
     - tt
     - 15.77
     - 40.1
     - 22.38
     - dB
   * - Conversion gain at the lowest level of the compression sweep
     - ss_hot
     - 16.38
     -
     -
     - dB
   * - Conversion gain at the lowest level of the compression sweep
     - ss_hot_low
     -
     - 37.74
     -
     - dB
   * - Conversion gain at the lowest level of the compression sweep
     - ff_cold
     -
     -
     - 21.67
     - dB
   * - Input IP2 over the mismatch samples, worse of I and Q
     - tt
     - 24.77 (sample 7 of 20, 24.77 to 37.07)
     - 0.1229 (sample 6 of 10, 0.1229 to 16.56)
     - 18.16 (sample 6 of 10, 18.16 to 34.33)
     - dBm
   * - Input IP2 over the mismatch samples, worse of I and Q
     - ss_hot
     -
     - 2.742 (sample 6 of 10, 2.742 to 20.93)
     - 20.82 (sample 6 of 10, 20.82 to 37.35)
     - dBm
   * - Input IP2 over the mismatch samples, worse of I and Q
     - ss_hot_low
     - 30.28 (sample 12 of 20, 30.28 to 48.9)
     -
     -
     - dBm
   * - Input IP3 over the mismatch samples
     - tt
     - -1.069 (sample 7 of 20, -1.069 to -0.8803)
     - -26.93 (sample 5 of 10, -26.93 to -25.78)
     - -12.56 (sample 5 of 10, -12.56 to -11.51)
     - dBm
   * - Input IP3 over the mismatch samples
     - ss_hot
     -
     - -27.02 (sample 5 of 10, -27.02 to -26.03)
     - -12.61 (sample 5 of 10, -12.61 to -11.42)
     - dBm
   * - Input IP3 over the mismatch samples
     - ss_hot_low
     - -2.139 (sample 12 of 20, -2.139 to -1.598)
     -
     -
     - dBm
   * - I/Q gain imbalance, I over Q
     - tt
     - -0.06979 (sample 5 of 20, -0.06979 to 0.04307)
     - -0.08359 (sample 10 of 10, -0.08359 to 0.03426)
     - -0.08266 (sample 10 of 10, -0.08266 to 0.03453)
     - dB
   * - I/Q gain imbalance, I over Q
     - ss_hot
     -
     - -0.04583 (sample 10 of 10, -0.04583 to 0.00906)
     - -0.04534 (sample 9 of 10, -0.04534 to 0.008977)
     - dB
   * - I/Q gain imbalance, I over Q
     - ss_hot_low
     - -0.05559 (sample 5 of 20, -0.05559 to 0.02022)
     -
     -
     - dB
   * - I/Q phase imbalance, Q against I less 90 degrees
     - tt
     - -0.3115 (sample 7 of 20, -0.3115 to 0.09406)
     - -0.2556 (sample 1 of 10, -0.2556 to 0.03103)
     - -0.257 (sample 8 of 10, -0.257 to 0.02449)
     - deg
   * - I/Q phase imbalance, Q against I less 90 degrees
     - ss_hot
     -
     - -0.3422 (sample 10 of 10, -0.3422 to -0.03209)
     - -0.3349 (sample 10 of 10, -0.3349 to -0.02936)
     - deg
   * - I/Q phase imbalance, Q against I less 90 degrees
     - ss_hot_low
     - -0.3932 (sample 7 of 20, -0.3932 to 0.1099)
     -
     -
     - deg
   * - Gain from the source EMF, extrapolated to DC, over the mismatch samples
     - tt
     -
     - 34.55 (sample 5 of 10, 33.41 to 34.55)
     - 16.9 (sample 5 of 10, 15.52 to 16.9)
     - dB
   * - Gain from the source EMF, extrapolated to DC, over the mismatch samples
     - ss_hot
     -
     - 35.03 (sample 5 of 10, 33.82 to 35.03)
     - 17.34 (sample 5 of 10, 15.88 to 17.34)
     - dB
   * - LO leakage into the RF source at f_LO (1.22 GHz)
     - tt
     - -66.22 (sample 13 of 20, -88.83 to -66.22)
     - -129.6 (sample 10 of 10, -146.4 to -129.6)
     - -153.8 (sample 10 of 10, -170.7 to -153.8)
     - dBm
   * - LO leakage into the RF source at f_LO (1.22 GHz)
     - ss_cold
     - -61.98 (sample 13 of 20, -93.74 to -61.98)
     -
     -
     - dBm
   * - LO leakage into the RF source at f_LO (1.22 GHz)
     - ss_hot
     -
     - -129.2 (sample 10 of 10, -151.3 to -129.2)
     - -152.9 (sample 10 of 10, -175.2 to -152.9)
     - dBm
   * - LO leakage into the RF source at 2 f_LO (2.44 GHz)
     - tt
     - -61.26 (sample 15 of 20, -76.74 to -61.26)
     - -102.1 (sample 1 of 10, -115.5 to -102.1)
     - -126.2 (sample 1 of 10, -139.5 to -126.2)
     - dBm
   * - LO leakage into the RF source at 2 f_LO (2.44 GHz)
     - ss_cold
     - -58.77 (sample 2 of 20, -72.97 to -58.77)
     -
     -
     - dBm
   * - LO leakage into the RF source at 2 f_LO (2.44 GHz)
     - ss_hot
     -
     - -103.5 (sample 1 of 10, -115.9 to -103.5)
     - -127.1 (sample 1 of 10, -139.1 to -127.1)
     - dBm
   * - DC offset from the 2 f_LO leakage fully reflected (computed)
     - tt
     - 1.552 (sample 15 of 20, 0.2609 to 1.552)
     - 0.2647 (sample 1 of 10, 0.05644 to 0.2647)
     - 0.002176 (sample 1 of 10, 0.000467 to 0.002176)
     - mV
   * - DC offset from the 2 f_LO leakage fully reflected (computed)
     - ss_cold
     - 2.484 (sample 2 of 20, 0.4845 to 2.484)
     -
     -
     - mV
   * - DC offset from the 2 f_LO leakage fully reflected (computed)
     - ss_hot
     -
     - 0.238 (sample 1 of 10, 0.05736 to 0.238)
     - 0.002054 (sample 1 of 10, 0.0005164 to 0.002054)
     - mV
   * - DC offset from the 2 f_LO leakage with 10 dB return loss (computed)
     - tt
     - 0.4906 (sample 15 of 20, 0.08251 to 0.4906)
     - 0.0837 (sample 1 of 10, 0.01785 to 0.0837)
     - 0.0006882 (sample 1 of 10, 0.0001477 to 0.0006882)
     - mV
   * - DC offset from the 2 f_LO leakage with 10 dB return loss (computed)
     - ss_cold
     - 0.7855 (sample 2 of 20, 0.1532 to 0.7855)
     -
     -
     - mV
   * - DC offset from the 2 f_LO leakage with 10 dB return loss (computed)
     - ss_hot
     -
     - 0.07527 (sample 1 of 10, 0.01814 to 0.07527)
     - 0.0006495 (sample 1 of 10, 0.0001633 to 0.0006495)
     - mV
   * - Conversion gain, channel at 2.405 GHz
     - tt
     - 16.16
     - 40.13
     - 21.91
     - dB
   * - Conversion gain, channel at 2.405 GHz
     - ss_hot_low
     - 14.5
     - 37.71
     - 19.21
     - dB
   * - Conversion gain, channel at 2.425 GHz
     - tt
     - 15.97
     - 40.17
     - 22.21
     - dB
   * - Conversion gain, channel at 2.425 GHz
     - ss_hot_low
     - 14.31
     - 37.78
     - 19.58
     - dB
   * - Conversion gain, channel at 2.445 GHz
     - tt
     - 15.77
     - 40.1
     - 22.39
     - dB
   * - Conversion gain, channel at 2.445 GHz
     - ss_hot_low
     - 14.11
     - 37.74
     - 19.86
     - dB
   * - Conversion gain, channel at 2.465 GHz
     - tt
     - 15.57
     - 39.95
     - 22.47
     - dB
   * - Conversion gain, channel at 2.465 GHz
     - ss_hot_low
     - 13.89
     - 37.61
     - 20.04
     - dB
   * - Conversion gain, channel at 2.485 GHz
     - tt
     - 15.37
     - 39.72
     - 22.46
     - dB
   * - Conversion gain, channel at 2.485 GHz
     - ss_hot_low
     - 13.67
     - 37.4
     - 20.13
     - dB
   * - Lowest conversion gain over the band
     - tt
     - 15.37
     - 39.72
     - 21.91
     - dB
   * - Lowest conversion gain over the band
     - ss_hot_low
     - 13.67
     - 37.4
     - 19.21
     - dB
   * - Conversion gain spread over the band
     - tt
     - 0.7976
     - 0.4498
     - 0.5606
     - dB
   * - Conversion gain spread over the band
     - ss_hot_low
     - 0.8352
     - 0.3844
     - 0.9188
     - dB
   * - Supply power, whole circuit
     - tt
     - 26.2
     - 30.69
     - 30.68
     - mW
   * - Supply power, LNA
     - tt
     -
     - 4.336
     - 4.328
     - mW
   * - Supply power, eight LO buffers
     - tt
     - 18.45
     - 18.45
     - 18.45
     - mW
   * - Supply power, lahm_core (the total less the other blocks)
     - tt
     - 3.617
     - 3.617
     - 3.616
     - mW
   * - Supply power, four baseband buffers
     - tt
     - 3.574
     - 3.574
     - 3.574
     - mW
   * - Supply power, bias
     - tt
     - 0.5593
     - 0.7067
     - 0.7067
     - mW

The first lines of doc/records/characterisation.csv read::

   # written by doc/characterisation.py, each part from its own run
   # lahm command: signoff sim benches/characterise.toml two_tone two_tone_mismatch p1db lo_leakage gain_band power -j 3 --out build/characterise
   # lahm netlist: extracted lahm_core, other blocks schematic
   # rx command: signoff sim benches/characterise_rx.toml rx_two_tone rx_two_tone_mismatch rx_p1db rx_lo_leakage rx_gain_band rx_power -j 6 --out build/characterise_rx
   # rx netlist: extracted lahm_core, other blocks schematic
   # two tones at 2.4475 and 2.4525 GHz (7.5 and 12.5 MHz at the output, 5 MHz apart), IM3 at 2.5 and 17.5 MHz, IM2 at 5 MHz, window 200 to 600 ns; each product is referred to the RF pin through the gain at its own frequency (one-pole fit through the two fundamentals)
   # powers are available power of the 50 ohm source, leakage is power delivered into it; p1db is interpolated in dB between the steps that bracket 1 dB; gain_band puts the RF 5 MHz above twice the LO
   # samples: fixed-seed mismatch samples (0 for no mismatch); worst and where over them, least and greatest give the spread
   # computed: the DC offset that 2 f_LO leakage makes when the source reflects it with |gamma| of 1 or 0.32 (10 dB return loss), worst phase, from each leakage sample and the gain near DC at its corner
   # part lahm: tones at -30 and -24 dBm a tone, two_tone_mismatch at -30 dBm; p1db from -40 to -1 dBm; gain_band at -40 dBm; leakage window 200 to 400 ns; the offset with the gain of two_tone
   # parts rx_high and rx_low: lahm_rx with gain_lo at 0 V and at vdd (gain_lo_v 0 and 1), each mode a run of its own
   # rx tones at -55 and -49 dBm a tone in high gain, -39 and -33 dBm in low gain, rx_two_tone_mismatch at the lower level; rx_p1db at -60 dBm, then -40 to -31 dBm in 3 dB steps in high gain, and at -48 dBm, then -28 to -19 dBm in low gain
   # rx_gain_band at -60 dBm; leakage window 200 to 300 ns; the offset with the highest gain of rx_two_tone_mismatch over the samples at the corner and mode

.. end of generated characterisation

What is not met
---------------

The rows that the run did not meet are listed below with their worst and
best figures. The stretch rows of the specification are printed and gate
nothing.

.. generated unmet: doc/datasheet.py

Generated by doc/datasheet.py from ``signoff run signoff/lahm.toml`` of
2026-12-24, on the same netlist as the table above. The Status column is
signoff's wording, which calls a figure schematic while any block of its
netlist is.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Best
     - Where
     - Meeting the limit
     - Status
   * - ``noise_figure``
     - at most 12 dB
     - 37.57 dB
     - ff_cold
     - 34.1 dB
     - ss_cold
     - 0 of 5 corners
     - missed on the schematic (stretch)
   * - ``rejection_stretch``
     - at least 40 dB
     - 35.8 dB
     - ss_hot_low sample 5
     - 48.96 dB
     - ss_hot sample 3
     - 38 of 50 samples
     - missed on the schematic (stretch)
   * - ``noise_lo_running``
     - at most 33 dB
     - 34.06 dB
     - tt
     - 34.06 dB
     - tt
     - 0 of 1 corner
     - missed on the schematic

.. end of generated unmet

The stretch noise row is an estimate from .noise on the circuit linearised
at its running bias. The noise bench holds the gates at the DC level that
draws the LO-averaged pair current measured in a transient of the same deck,
since ngspice has no periodic noise analysis, and so gives the mixing devices
more transconductance than they average with the LO running.

The project row noise_lo_running gives the DSB noise figure with the LO
running, from periodic transfers: each class of noise source is injected as
small current tones at abs(k f_LO + f_o) for k = -4 to 4, separated by DFT,
and weighted by its density. Flicker is scaled from the held copy's density
by the baseband transfer, not injected. With Rb at 5 kohm the mixing
devices' flicker is the largest share, ahead of Rb itself (the table of the
noise_lo figures above gives each share). The row's 33 dB is missed at tt by
about 1 dB, and the design notes record three attempts on it (Rows still
missed). A noise figure of 12 dB needs gain ahead of the mixing devices,
which the low-noise amplifier of a later step will provide.

The rejection is set by random mismatch, and every sample is untrimmed. In
the rejection sensitivity deck (Design notes, Rejection sensitivity, run on
the schematic with ``make sensitivity`` of 2026-12-23) the threshold
mismatch of the mixing devices gave 82% of the residue at tt and at ss_cold.
A larger device area would lower it at the cost of gate capacitance in the
input match and of the LO share at the gate. That section weighs this
against the margin of the binding 30 dB row, and the devices were left as
drawn.

Model
-----

The real-number SystemVerilog model (model/lahm_model.sv, run in Icarus)
steps time at 5 ps. Each pair draws its LO-averaged current and converts the
RF at its gates with a transconductance g0 + 2 Gc cos(2 wLO t - arg Gc)
into its drain node, the fitted admittance of the load, and the followers scale the
differential drain voltages. The model bench fits it at the corner from
block simulations of the whole circuit with the LO running: Gc and g0 of each
pair with small probes on the gates and the drains shorted for differential
mode, the load, the follower gain, the gate network and each gate's waveform
with the drains free, the RF path from the port to the gates at each RF tone
from a run of the bandwidth bench's tones, and the drain current law of one
mixing device from a DC sweep. In this measured mode the model gives the model_agreement and
model_gain_tt rows of the table.

For the long records the model runs in its law mode. Each device's current
and transconductance follow the law of the DC sweep, scaled to the pairs'
measured g0, along its own gate waveform (its
first three LO harmonics with phase), with the RF's second- and third-order
terms and the lower sideband that the LO-modulated gate capacitance leaves on
each gate. The drain conductance is the sense resistors', the pairs' own
averaged along their gate waveforms and the load's at the pair current, each
from DC sweeps at the running drain level. The LO sweep scales the gate
waveform's harmonics. Fitted once at the nominal drive and scaled, law mode
reads 1.0 dB high at 0.3 V, 0.5 dB high at 0.4 V and 0.03 dB low at 0.5 V
(record model_vs_transistors, ``make records`` of 2026-12-23, model fitted
to the whole circuit with lahm_core extracted), because the gate sideband
grows faster with the drive than the model scales it (Design notes, Law
level from the running core). The LO sweep's gain is therefore a guide
within about a decibel near the nominal swing and not beyond it.

The model's DC offset is given as a sigma per output over every device class
that mismatches, each with its own measured one-sigma mismatch and its
sensitivity from block simulations at the corner (Design notes, Offset from
every device class). The offset table above compares it with the spread of
the rejection samples at tt.

.. generated model: doc/datasheet.py

Generated by doc/datasheet.py from the model's records in doc/records/. Every
figure here comes from the model, except the transistor column of the
comparison, and each record names the command and date that made it.

With tones at 1, 4, 5.5, 7.25 and 9.75 MHz, the model's multitone spectrum is
flat within 0.905 dB, and its largest product lies at -50.9 dBc.

The first lines of doc/records/multitone.csv read::

   # made by model/records.py (make records) on 2026-12-23
   # model in law mode, fitted at tt and an LO drive of 0.4 V by signoff sim signoff/lahm.toml model --corner tt --at lo_amp=... in build/records (extracted lahm_core, other blocks schematic)
   # five RF tones at 2.44 GHz plus the baseband tones, -30 dBm available each, window 200 ns to 4.2 us
   # tones_hz = 1e+06, 4e+06, 5.5e+06, 7.25e+06, 9.75e+06
   # flatness_db = 0.905
   # largest_product_dbc = -50.9

.. figure:: datasheet_multitone.png
   :alt: multitone spectrum of the model

   Output spectrum of the model with the multitone input, I and Q.

The LO sweep runs the model at 11 LO amplitudes.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Least
     - Greatest
     - Unit
   * - LO scale
     - 0.5
     - 1.5
     - ratio
   * - Gate LO amplitude, first harmonic
     - 0.1647
     - 0.4941
     - V
   * - Conversion gain, I
     - 11.79
     - 16.19
     - dB
   * - Conversion gain, Q
     - 11.79
     - 16.18
     - dB
   * - Pair current
     - 52.49
     - 537.2
     - uA
   * - Drain resistance at DC
     - 4085
     - 12188
     - ohm

The first lines of doc/records/lo_sweep.csv read::

   # made by model/records.py (make records) on 2026-12-23
   # model in law mode, fitted at tt and an LO drive of 0.4 V by signoff sim signoff/lahm.toml model --corner tt --at lo_amp=... in build/records (extracted lahm_core, other blocks schematic)
   # gain of a 2.445 GHz tone, lo_scale multiplies the gate waveform's harmonics at tt
   # rl_ohm is the drain's resistance at dc in law mode

At the 3 LO drives where the model was compared with the transistors, the
largest difference in gain is 0.7432 dB.

.. list-table::
   :header-rows: 1

   * - LO drive (V)
     - Gate LO, first harmonic (V)
     - Model gain (dB)
     - Transistor gain (dB)
     - Difference (dB)
   * - 0.3
     - 0.2708
     - 15.96
     - 15.21
     - 0.7432
   * - 0.4
     - 0.3294
     - 16.18
     - 15.77
     - 0.4082
   * - 0.5
     - 0.362
     - 15.92
     - 15.88
     - 0.04018

The first lines of doc/records/model_vs_transistors.csv read::

   # made by model/records.py (make records) on 2026-12-23
   # model in law mode, fitted at tt and an LO drive of 0.4 V by signoff sim signoff/lahm.toml model --corner tt --at lo_amp=... in build/records (extracted lahm_core, other blocks schematic), with lo_scale set to each drive's gate0 first harmonic over the nominal one
   # transistors: the conversion bench at each drive, in the same runs
   # model in measured mode refitted at each drive, less the transistors: -0.01 dB at 0.3 V, +0.01 dB at 0.4 V, +0.03 dB at 0.5 V
   # model in law mode fitted at each drive with its own gate waveform, less the transistors: +0.21 dB at 0.3 V, +0.41 dB at 0.4 V, +0.68 dB at 0.5 V
   # ro0 I0 fitted at each drive: 2.164 V at 0.3 V, 2.415 V at 0.4 V, 2.544 V at 0.5 V

.. figure:: datasheet_lo_sweep.png
   :alt: gain and pair current against the LO amplitude

   Conversion gain and pair current of the model against the gate LO amplitude, with the transistors' gain at the compared drives.

The model's output offset is 23.85 mV (one sigma) on I and 23.85 mV on Q, from
every device class below, each device mismatching on its own.

.. list-table::
   :header-rows: 1

   * - Class
     - Devices per output
     - Sigma
     - Unit
     - Offset of one device (mV)
     - Share of I (%)
   * - load
     - 2
     - 1.347
     - mV
     - 14.05
     - 69.45
   * - mixer
     - 4
     - 1.137
     - mV
     - 6.316
     - 28.07
   * - lo_device
     - 4
     - 2.204
     - mV
     - 1.175
     - 0.9712
   * - lo_load
     - 4
     - 0.2543
     - %
     - 0.7477
     - 0.3932
   * - cmfb_input
     - 2
     - 1.058
     - mV
     - 0
     - 0
   * - follower
     - 2
     - 2.072
     - mV
     - 1.748
     - 1.074
   * - sink
     - 2
     - 0.4496
     - mV
     - 0.3229
     - 0.03667

The first lines of doc/records/offset.csv read::

   # made by model/records.py (make records) on 2026-12-23
   # model bench at tt and an LO drive of 0.4 V: signoff sim signoff/lahm.toml model --corner tt --at lo_amp=... in build/records (extracted lahm_core, other blocks schematic)
   # sigma: one-sigma threshold (lo_load: resistance) of one device, from 100 fixed-seed mismatch samples at dc; offset: the output offset of one device at one sigma; share: of the I output's variance
   # offset_sigma_i_mv = 23.85
   # offset_sigma_q_mv = 23.85
   # offset sigma at each drive, I and Q: 23.06 and 23.06 mV at 0.3 V, 23.85 and 23.85 mV at 0.4 V, 23.95 and 23.95 mV at 0.5 V

.. end of generated model

Drawn core
----------

.. figure:: lahm_core.png
   :alt: drawn lahm_core

   The drawn core, from layout/lahm_core.py.

Every matched group of the core is common-centroid. Each mixing device is
split into two halves placed as a cross-quad about a gate channel, the I
pairs at the ends and the Q pairs between them, so that the eight devices,
each pair's two devices and the two pairs of each channel share one centroid.
Every gate has a full-width track in the channel with grounded shields
between tracks. The PMOS loads and the output filter capacitors are split in
halves about the axis, the CMFB input pairs and diode loads are drawn ABBA,
and the sense resistors are interleaved. Every array has dummies at its ends
and a guard ring. Over the gate contacts of every transistor the core draws
NPC 0.1 um beyond each contact (the kit's rule licon.15, which signoff's DRC
does not report; tests/test_layout.py reads it on the drawn core). The
source and load supply straps are fed on the axis,
where the replica PMOS pair, the tail stack and the tail diode also sit. The
drawn core measures 311.4 by 112.1 um (34,908 um2, the bounding box of the
layout that ``make layout`` draws). The gate_balance row bounds the
difference between the phase-weighted loads of the two gate nets of each
pair in the extraction, and the centroid row bounds the distance between the
centroids of the members of every matched group in the drawn devices.

.. generated core: doc/datasheet.py

Generated by doc/datasheet.py from ``signoff run signoff/lahm_core.toml`` of
2026-12-24, which ended SIGNOFF PASS. Its row gate_balance gives 0.1367 fF at
worst, against the limit of at most 1 fF. Its row centroid gives 0 um at worst,
against the limit of at most 0.5 um. Its checks of the drawn core:

.. list-table::
   :header-rows: 1

   * - Check
     - Status
     - Result
   * - drc
     - pass
     - lahm_core: no violation
   * - lvs
     - pass
     - lahm_core: 46 devices and 22 ports match
   * - pex
     - pass
     - lahm_core: 1708 fF and 0 resistors of wiring in build/signoff/lahm_core/netlists/lahm_core.spice
   * - faults
     - pass
     - gate4_detour: caught by spec:gate_balance: 2.5254 fF (at most 1) at tt; 5 values from 2.5254 to 2.5254, 5 outside
   * - faults
     - pass
     - half_moved: caught by spec:centroid: 8 um (at most 0.5) at tt; 5 values from 8 to 8, 5 outside

The run left out the following:

- density rules run only on cells with density = true
- antenna rules are not run
- wire resistance is extracted only where parasitics = "rc"

.. end of generated core

Logic
-----

LAHM contains no logic. The eight LO phases come from outside the block, so
nothing on chip divides, counts or holds state, and the specification's
logic checks (a self-checking bench, a reset test, the OpenROAD flow and a
planted logic fault) do not apply. The lahm configuration gives signoff no
timing view, and signoff reports its logic, liberty, arcs and reference
checks as not applicable.
