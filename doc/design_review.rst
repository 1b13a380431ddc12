Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it (headroom, range, stability
and start-up at the worst corner, the logic's sequences, the CPU time of the longest run). Each finding below names
the failing case, its severity, the fix now in the design, and the test or run that covers it. Every figure in the
table comes from the schematic, in the bench that its row names, except those of S1 and L4, which come from the
extracted array, and the model figures of R2, R8 and S1, which come from the real-number model with parameters
measured on the extracted array and the schematic in the same run. Findings R1 to R11 come from the first review of
the plan. S1 and S2 come from a second review of the plan and the specification, in which nothing was simulated. L1 to L8
come from a review of the first landing, read from its netlists, waveforms and CI run, with added runs of the
comparator and of the crossings. H1 to H3 come from a review of the split-capacitor switching that replaced the
first landing's monotonic scheme. V1 to V8 come from a review of the corner, array and model landings, with
added runs of the controller's synthesis and power. W1 to W5 come from a review of the plan for drawing every
analog leaf and for the interleaved pair, and W5's figures come from the extracted array and comparator. The tracking_stress figures of V3 come from the schematic with
the extracted array, and the controller's from its routed netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A kit buffer and the inverting driver made a high control bit put the plate at vss, so every step moved the
       wrong way and any positive input ran to code 1023.
     - blocking
     - A kit inverter (sg13g2_inv_1) drives each sar_driver, so ctl high puts the part at vref and reset leaves every
       plate at vss.
     - The dac_step bench (C256 raised moves the top node up by 0.5 V times the attenuation, 98.61 % of 0.5 V at tt)
       and the zero bench, in which 0 V differential converts to 511 at tt.
   * - R2
     - A model that knows only capacitor sigma, noise and distortion differs from the transistors by 3.5 LSB rms at
       1.2 % gain error, and by 1.5 LSB with a 3 mV offset.
     - blocking
     - The model takes unit values, top-node attenuation and comparator offset at each corner and seed.
     - ``dc.model_rms_lsb``, the real-number model against the transistor codes of the eight DC inputs with the
       parameters measured in the same run, at every corner and seed of the dc bench (0 LSB rms at tt and ss_cold,
       0.5 at ff_hot, 0 to 0.5 on four mismatch draws at tt, in CI). ``tests/test_model.py`` checks a synthetic core of gain 1.012 and offset +2 LSB against an ideal
       quantiser with the same gain and offset, and that the check fails without either term. On the dc run of
       mismatch seed 3 at tt, leaving out the attenuation gave 4.58 LSB rms and leaving out the offset 1.58 LSB
       rms, against 0 with both (``doc/notes/model.md``).
   * - R3
     - With CRS only the side that was lower at the first decision moves, so the last decisions sit at
       max(vinp, vinn), from 0.55 to 1.05 V. An offset that moves with common mode gives a V-shaped code error.
     - major
     - Budget of at most 2 mV offset change over 0.55 to 1.05 V.
     - Superseded by L1: the split-capacitor switching keeps the comparator at 0.5 to 0.6 V. The comparator_offset
       bench prints the change over that range, at most 0.53 mV on 30 fixed seeds at tt.
   * - R4
     - The comparator input, the switch and the route add about 13 fF to the top node, which brings a small unit to the
       2 % gain limit at cap_bcs.
     - major
     - Top-node parasitic at most 1.5 % of Ctot at cap_bcs, unit 1.4 um and never smaller.
     - The dac_step bench, now with the real switch and comparator on the top node, gives a top-node parasitic of
       1.41 % of Ctot at tt and 1.42 % at ff_hot with 1.6 um units. The dc bench gives a gain error of 1.41 % at
       tt and 1.41 % at ff_hot with the whole converter.
   * - R5
     - An input pair of 3.4 um2 gives about 3.7 mV offset sigma against a 3 mV budget.
     - major
     - Offset budget of 3.5 mV, input pair near 4 um2.
     - The 30-seed comparator_offset run at tt outside CI, recorded with every seed in the comparator notes: sigma
       3.31, 3.36 and 3.42 mV at 0.5, 0.55 and 0.6 V.
   * - R6
     - 77 ungated flops at 32 MHz draw 60 to 95 uW, most of the 120 uW power row.
     - major
     - Driver registers clock-gated by weight, code and valid loaded once a frame.
     - Not built yet. The power row is listed in ``signoff/pending`` until the controller's power is added.
   * - R7
     - A core of 370 to 420 devices needs 35 to 39 CPU minutes a full transient, past CI's 30 minutes.
     - major
     - No kit buffers, one kit cell input on each comparator output, about 250 devices, at most 20 CPU minutes a
       full transient at ss_cold.
     - The dc and sine benches print ``cpu_seconds``. With about 420 PSP devices and eight full transients sharing 8
       cores in one ``signoff run``, a dc run took 799 CPU seconds at tt and 827 at ss_cold. ``minutes``
       is set to 15 for the full transients, about three times the measured run.
   * - R8
     - A 2.0 V peak-to-peak sine clips at 1.2 % gain error.
     - blocking
     - Sine and SNDR rows use 0.96 V peak differential, and a record holding code 0 or 1023 is reported as clipped.
     - ``tests/test_sinefit.py`` and ``tests/test_spectrum.py`` (a 1.0 V record at gain 1.012 is clipped). The
       model bench takes its SNDR near Nyquist at three start phases and keeps the worst: 60.27 to 60.93 dB over
       the three corners on mismatch seeds 1 and 2 in CI, none clipped.
   * - R9
     - .noise on the clocked comparator has no operating point with gain, and a flat density integrated over the
       whole sweep overstates the noise about 4.5 times.
     - major
     - Frozen evaluation state, sigma squared equal to S/(2 T_int) plus the latch noise over the preamp gain, at
       three common modes, labelled as an estimate.
     - The comparator_noise bench at every corner and ``tests/test_noise.py`` (10 kOhm with T_int = 1 ns gives
       0.29 mV rms at 27 C).
   * - R10
     - A reset that keeps the switches tracking never recharges the boot capacitors, so the first conversion after a
       long reset takes a stale sample.
     - major
     - Reset is a hold (smp and cmp_clk low, every driver in the sampling state, see H1), and the sequencer resumes
       at cycle 15.
     - Every full transient starts with the boot capacitors discharged and the top plates at 0 V and vdd, and the dc
       bench counts the first conversion, which converts 0.875 V to 966 at tt. The Icarus reset test is not built
       yet.
   * - R11
     - The bootstrapped switch at ff, 1.32 V and 85 C puts up to 2.2 V across some devices.
     - major
     - Every terminal pair within vdd apart from the switch's gate to bulk, the stack's middle node at vdd while
       tracking, two-step turn-on.
     - The bootstrap_stress bench at ff_hot and at ss, 1.32 V, -20 C, from 200 ohm and 0 ohm, over every device and
       terminal pair of the cell. See L5 for the figures.
   * - S1
     - Wiring of the drawn array that couples 2.1 fF from the top node to one C256 part moves that part's weight by
       0.65 units, so DNL at mid-scale exceeds 0.6 LSB on every die, while unit values, LVS and the eight DC inputs
       all pass.
     - major
     - The layout script runs every bottom-plate track under the bottom plates, never beside or under the top-plate
       straps and bus, and gives every unit the same strap. The cdac bench weighs each of the 43 parts of the
       extracted array with its coupling. The model takes these weights as its nominal weights and adds the
       mismatch draws to them.
     - The cdac bench on the extracted array (``signoff run signoff/sar_cdac.toml``): largest DNL 0.093 LSB at tt, 0.087 at ss_cold and
       0.104 at ff_hot, largest weight error 0.084 units (C256b.7 at ff_hot). The model bench weighs the same
       parts with the cdac deck at each corner, draws 200 mismatch seeds on them and counts those within the DNL and
       INL limits (``model.yield_count``): 199 or 200 of 200 at every corner and seed in CI. The fault
       ``cdac_c256_unit_extra`` (below) leaves 0 of 200 on each of its runs at tt and ss_cold in CI.
   * - S2
     - Without interface constraints the flow can report positive slack on a path from cmp_p that captures the old
       decision, and clock-to-dac delay can eat the array's half cycle of settling.
     - major
     - The flow constrains cmp_p and cmp_n to arrive at most 8 ns after cmp_clk rises at its port, which counts the
       falling clock edge through the tree and the gate, and bounds every dac output at 3.0 ns after the rising
       edge, decode included, so that the array keeps about 12.6 ns of the half cycle to settle.
     - The flow bench on the routed controller (``flow/constraint.sdc``): no route violation, setup slack 0.228 ns
       at the slow corner on the dac outputs, hold slack 0.105 ns at the fast corner, both with the 5 % derate
       (``signoff sim signoff/sar_adc.toml flow``).
   * - L1
     - With monotonic switching the last decisions sat at max(vinp, vinn), up to 1.05 V, where the preamp left
       saturation: its gain fell to 0.18 at ff, 85 C, 1.08 V, the noise estimate reached 5,273 uV, the offset moved by
       more than 2 mV on 14 of 30 seeds, and one mismatch draw lost a conversion.
     - blocking
     - Split-capacitor switching: C2 to C256 split into a-halves at vref and b-halves at vss, one half on each side
       moving in opposite directions at every step, CRS reversing the binary parts of the C128 and C256 halves.
     - The dc bench prints ``cm_spread_mv`` and ``cm_from_input_mv``: a spread of 2.07 to 2.44 mV over the 80 decisions of each run, and at most 2.42 mV from the input common mode, at tt, ss_cold, ff_hot and on four mismatch draws. ``make check-sequence`` converts all 1024
       mid-code inputs at 0.5, 0.55 and 0.6 V with the common mode within 0.977 mV. The dc mismatch rows at four seeds
       and the crossings (see the crossings notes).
   * - L2
     - Comparator offset sigma 5.5 to 7.6 mV on 30 seeds against 3.5 mV, mostly from latch devices of 0.13 to
       0.3 um2.
     - major
     - Latch devices of 0.5 um2, input pair of 4 um2 in four fingers, referred through a preamp gain of 5.8 to 7.6
       at 0.5 to 0.6 V.
     - The 30-seed comparator_offset run (sigma 3.31 to 3.42 mV) and dc_offset_mismatch at four seeds (-1.625 to 0.875 LSB).
   * - L3
     - Decision time 8.4 ns at ss_cold at 0.8 V, over the 8 ns budget, and slower at 0.5 V.
     - major
     - Preamp tail 0.7 um by 0.5 um, latch capacitors removed, narrow latch tail.
     - comparator_offset ``decision_ns`` at 0.5 V: 4.79 ns at ss_cold and 4.73 ns at ss, 1.32 V, -20 C.
   * - L4
     - Gain error 1.71 % with 1.4 um units, over the 1.5 % top-node budget.
     - major
     - Unit 1.6 um. The new switch adds about 1.1 fF instead of about 5 fF.
     - dac_step ``top_parasitic_pct`` 1.59 % at ff_hot and dc ``gain_error_pct`` 1.69 % at ff_hot, with the
       extracted array (1.42 % and 1.41 % with the estimated array wiring). The gain error row is met, and the 1.5 %
       budget of the top node is missed by 0.09 % (see the array layout notes).
   * - L5
     - bootstrap_stress found terminal pairs at 1.350 V at ff_hot and 1.367 V at ss, 1.32 V, -20 C.
     - major
     - Internal rail 70 to 110 mV below vdd for the switch's logic and boot capacitor, a PMOS-only smp input,
       isolated p-wells for the devices whose bulk must follow boot_bottom or the stack node, and a three-step turn-on.
     - bootstrap_stress: every pair of every device at least 18 mV below vdd, except the switch, 0.10 mV above vdd
       at ff_hot and 0.16 mV at ss, 1.32 V, -20 C while the bench holds a top plate at exactly vdd. Listed in
       ``signoff/pending`` with three attempts in the bootstrap notes.
   * - L6
     - The sine bench had no defined start, so its operating point fell back to a transient one.
     - minor
     - Every full transient includes the same starting state (boot capacitors discharged, top plates at the rails).
     - The sine run at tt (error 0.45 LSB) with no operating-point fallback in its log.
   * - L7
     - One full transient took 80 to 150 CPU seconds, far below the 35 minutes feared.
     - change
     - The dc mismatch rows take four seeds.
     - ``cpu_seconds`` in every dc and sine log (see R7).
   * - L8
     - The comparator benches stepped the common mode up to 1.1 V, beyond the input range.
     - minor
     - comparator_noise and comparator_offset run at 0.5, 0.55 and 0.6 V.
     - comparator_noise at every corner (worst 280 uV rms at ff_hot).
   * - H1
     - Reset put every driver low, which is no longer the sampling state, so a reset in mid-conversion at -0.875 V
       took top_p to -0.39 V and put 1.7 V across the comparator's input device.
     - major
     - Reset, standby and the hold cycle after reset keep every driver in the sampling state.
     - ``make check-sequence`` (reset after the fifth decision puts every dac bit in the sampling state at once) and
       reset_stress: across a reset entered in the fifth decision at -1.0 V and held for 400 ns, the top plates
       return to their samples and the next conversion runs. The input pair reaches 1.338 V from drain to source at
       ff_hot at the end of every evaluation (three attempts in the comparator notes), and 1.431 V from gate to drain
       at ss, 1.32 V, -20 C, where a top plate dips to -0.12 V on a later tracking edge. Both are listed in
       ``signoff/pending``.
   * - H2
     - The plan still called the unit 1.4 um in places.
     - minor
     - The unit is 1.6 um throughout.
     - ``tools/gen_cdac.py`` and dc ``gain_error_pct`` at ff_hot.
   * - H3
     - The blocks table counted 48 drivers.
     - minor
     - 86 drivers, each sized for its part, and 86 kit inverters.
     - ``cpu_seconds`` of the full transient (see R7).

   * - V1
     - A register for every part (112 flip-flops) draws 249 uW in OpenSTA with the Liberty as shipped, and 116 uW
       with every group gated, against 120 uW with the core.
     - blocking
     - The 86 dac controls are decoded from the nine decisions and the step counter, so the parts hold no register.
       The decisions are clocked in two groups, each through its own sg13g2_lgcp_1 in its own decision cycles, and
       the code through a third once a frame, so only the 4-bit counter and three control flip-flops see every
       rising edge (27 flip-flops in all, with the falling-edge flip-flop of the two-step return on the last
       decision group's gated clock). The clock tree is built without latency balancing and with small buffers,
       which took it from 27.6 to 8.3 uW.
     - ``make controller-power`` on the routed netlist with eight frames of the dc inputs in Icarus: 51.8 uW at tt
       with the Liberty as shipped (counter and control flops 17.2, decisions 6.0, code 1.5, decode 10.7, clock
       tree 8.0, gates 3.4, hold cells 3.6, port buffers 1.5); 57.7 uW before the register was split and the
       two-step return was added. The dc bench adds the same figure to the core's
       transient power for ``dc.power_uw``. ``make check-sequence`` converts every mid-code input exactly in both
       modes, and the logic bench checks 57,465 codes against the model's quantiser with no failure.
   * - V2
     - OpenSTA 3.1.0 adds the flip-flops' unconditioned clock-pin power to the state-conditioned groups, so it reads
       57 fJ of clock energy a cycle where the conditioned groups give 25 fJ.
     - major
     - The power row takes the higher of the two readings, so it holds under either.
     - ``make controller-power`` prints both: 51.8 uW as shipped and 40.9 uW with the unconditioned groups removed
       from a run-time copy of the Liberty. ``make controller-spice`` runs the routed netlist on the kit's cell
       netlists in ngspice (see the controller notes).
   * - V3
     - Returning the drivers on the edge that raises smp pulled a top plate at 0.05 V to -0.12 V and put 1.431 V
       across the input pair from gate to drain at ss, 1.32 V, -20 C. The fix the review proposed, returning them at
       the end of cycle 0 with the switch on, was worse: the 200 ohm source can't follow a driver edge, so top_p
       fell to -0.46 V and the pair saw 1.77 V.
     - major
     - The drivers return in the hold cycle, cycle 15, with both switches off, so each top plate floats back to its
       own sample before tracking starts: the C256 parts at its start and the rest on its falling edge (see V6).
     - tracking_stress (a -1.0 V input, then the tracking edge after that full-scale conversion): 1.290 V from gate
       to drain at ss, 1.32 V, -20 C and 1.299 V at ff_hot, lowest top plate -0.19 V and -0.07 V. Drain to source
       stays at 1.342 and 1.338 V, the evaluation's own stress, listed in ``signoff/pending``. With the two-step
       return, 1.299 V and 1.300 V, lowest top plate 0.019 and 0.041 V. ``make check-sequence`` checks both return
       steps in every frame.
   * - V5
     - The lock's array_dnl row carried no reason, so signoff refused the cdac deck, and the row was filed as a
       tool fault.
     - major
     - The lock now gives the reason, and signoff judges the row.
     - ``signoff run signoff/sar_cdac.toml``: SIGNOFF PASS, 0.093, 0.087 and 0.104 LSB at tt, ss_cold and ff_hot.
   * - V4
     - The model took the switch's error from five held DC inputs as a static cubic, so the tracking lag and its
       change with the input, which grow with the input's slope, never reached model_sndr. The switch's distortion
       had been measured at tt alone.
     - major
     - The core deck tracks a 1.0 MHz full-scale sine through 200 ohm with the whole core and samples it at 16
       evenly spaced phases. The error is fitted as a cubic in the input plus the slope times a quadratic, and the
       model takes each input's slope at its sampling edge. At tt the lag is 2.60 ns at 0.55 V and changes by 1.2
       ns over the input range, with a fit residual of 49 uV rms.
     - The model bench at every corner and seed. The sine bench prints the model's error on its own eight samples:
       0.51 LSB on both at tt, 0.61 LSB on both at ff_hot, and 1.64 LSB on the transistors against 0.37 on the
       model at ss_cold, where the first conversion after power-up is the outlier (``make sine-corners``). HD3 of
       bootstrap_distortion is -75.7 dBFS at ss_cold and -72.3 dBFS at ff_hot.
   * - V6
     - The full transients started top_n at vdd - 255/512 vref by .ic so that the reset lift landed it at exactly
       vdd, and bootstrap_stress pulled each held plate to a rail before tracking. Those starts, which no operation
       reaches, were the only source of the switch's 0.10 to 0.16 mV above vdd.
     - minor
     - The full transients start from power-up with the top plates and boot capacitors at 0 V. bootstrap_stress
       runs in the converter with its controller: power-up, the full-scale sine from 200 ohm and 0 ohm, an input
       driven to either rail through 200 ohm, and a reset in mid-conversion.
     - bootstrap_stress at ff_hot and at ss, 1.32 V, -20 C: within the full-scale input range every pair stays
       within vdd (nearest 8.6 mV below, at ff_hot). With an input at a rail the plate sampled at 0 V dipped to
       -0.12 and -0.24 V while every driver returned at once in the hold cycle, and the switch saw 1.443 and 1.564 V
       from drain to source. Three attempts on the return, in scratch runs, brought it to 1.351 V (two return steps)
       and at best 1.321 V, and none can reach vdd, because the switch's charge release leaves a plate sampled at
       0 V below 0 V. The controller now returns in two steps: 1.329 and 1.351 V. Mbottom_in is then the worst
       device, 1.346 and 1.357 V as the switch turns on towards the input at vdd, and three attempts on the turn-on
       reach 1.340 and 1.353 V at best. Both stay in ``signoff/pending``. The dc bench at tt keeps its eight
       conversions (0.405 LSB).
   * - V7
     - The Makefile ignored xschem's exit code while netlisting sar_driver through a wrapper with four open pins, so
       a real error in the schematic would have passed.
     - minor
     - The wrapper places an input or output pin on each pin of the symbol, so it netlists without an error, and a
       non-zero exit or any line with "error" in xschem's log fails the netlist.
     - ``make netlists``.
   * - V8
     - The comparator decides slowest at ss, 1.08 V, 85 C (5.37 ns), a crossing that no run covered, and the
       preamp's tail capacitor was said to be about 31 fF where the 8 by 8 um cap_cmim is about 96 fF.
     - minor
     - ``sweeps/crossings.toml`` gains the corner ss_hot, at which ``make crossings`` runs comparator_offset and
       comparator_noise, and the comment gives about 96 fF.
     - ``make crossings`` at ss_hot: decision time 5.37 ns at 1 mV beyond the offset (budget 8 ns), noise 267 uV
       rms, an estimate from .noise (limit 450 uV).

   * - W1
     - In the interleaved pair, B runs eight cycles behind A, so the falling edge on which A returns its parts below
       C256 starts B's third evaluation. Up to 127 units returning dip vref by about 10 mV through its 5 ohm, and a
       quarter to three quarters of that reaches B's comparator as a difference, 0.2 to 1 LSB near the third
       decision's thresholds.
     - major
     - No driver of one channel moves during the other's evaluation half: the second return step moves into the
       clock-high half of the hold cycle, a few nanoseconds after the first, in the single converter too.
     - Not built yet. The pair on transistors at tt will convert inputs at the third decision's thresholds on one
       channel while the other converts near full scale, each code against the channel alone.
   * - W2
     - Calibrating the pair's offset on a zero input: the converter's own noise does not dither the quantiser, so the
       mean code of each channel is biased by up to 0.29 LSB and the difference between channels by up to 0.57 LSB,
       against the 0.36 LSB that a -66 dBFS tone at fs/2 allows.
     - blocking
     - The calibration averages an input that spans several LSB alike for both channels, with the count sized on the
       model over 200 seed pairs to leave at most 0.25 LSB.
     - Not built yet. The pair's model will give the offset difference left over 200 seed pairs and the tone at fs/2
       after calibration.
   * - W3
     - B's corrected code, 4 code_B - D with D up to 48 quarter LSB either way, wraps in 12 bits, so a saturated
       pixel reads the opposite end of the scale on every other sample.
     - major
     - The corrected code saturates to A's range, 0 to 4092.
     - Not built yet. The pair's logic bench will convert codes 0 and 1023 with the largest correction of each sign.
   * - W4
     - A standby or reset that reaches both controllers of the pair releases them on the same edge, so both channels
       track together, and raising cal in mid-frame puts samples of the signal into the mean.
     - major
     - One frame counter releases B at A's cycle 7 after every reset or standby, and the calibration counts only
       conversions sampled at least one frame after cal is seen high and loads its result at a frame boundary.
     - Not built yet. The pair's logic bench will check the spacing of smp_a and smp_b after standby and reset of
       random length and phase, with cal raised in mid-frame at full scale.
   * - W5
     - The top node was already over its 1.5 % budget with the extracted array and the schematic comparator
       (1.59 % of Ctot at ff_hot in dac_step, a gain error of 1.69 % against 2 %), so the drawn comparator and switch
       could add no more than about 3 fF between them.
     - major
     - The drawn comparator's gate tracks span the fingers only and stand 1 um apart. It still adds 3.5 fF to each
       top node (12.5 fF in reset against 9.0 fF on the schematic), and with 1.6 um units dac_step gave 1.75 % at
       ff_hot and the dc bench a gain error of 1.84 %, so the array's unit grew to 1.7 um as the plan allows.
     - dac_step with the extracted array and comparator and 1.7 um units: 1.49 % at tt, 1.38 % at ss_cold, 1.59 % at
       ff_hot. The dc bench's gain error: 1.41 % at tt and ss_cold, 1.71 % at ff_hot. Both are ``signoff sim
       signoff/sar_adc.toml BENCH --corner CORNER --samples 0`` on the commit that grew the unit
       (``doc/notes/comparator_layout.md``).

Planted faults
--------------

Each planted fault is a patch that CI applies to a copy of the project. Its first lines say that it is a deliberate
test bug.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - fault
     - slip
     - caught by
   * - ``latch_narrow_inputs``
     - The latch's input devices M13 and M14 are drawn and netlisted 0.3 um wide instead of 1 um, so they release set
       and rst before the preamp has its full gain (3.6 at the trip at 0.55 V at tt instead of 6.2, 0.09 at ff_hot).
     - The comparator_noise row on the extracted comparator (478 uV at tt and 34,909 uV at ff_hot in a scratch run of
       the comparator's configuration, 289 uV at ss_cold, against 450 uV), in ``signoff run signoff/sar_adc.toml``.
   * - ``preamp_short_tail`` (listed miss)
     - The preamp's tail device is left at the minimum length, 0.13 um instead of 0.5 um, in the schematic and the
       layout script alike.
     - No longer caught: 249, 202 and 327 uV at tt, ss_cold and ff_hot on the extracted comparator against 450 uV. It
       stays in ``tests/faults`` and in ``signoff/pending``, and is no longer run.
   * - ``preamp_long_output_route``
     - The comparator's layout script takes outp to the latch round the outside of the cell, about 50 um of Metal3
       more than outn.
     - The comparator_systematic_offset row (2.2 to 3.9 mV over the three corners against 0.5 mV), in ``signoff run
       signoff/sar_comparator.toml``.
   * - ``cdac_unit_on_neighbour``
     - The layout script lands the bottom-plate via of one C256a.7 unit on the track of its neighbour above, C256b.7,
       so the parts are drawn with 63 and 65 units.
     - LVS of the array, in ``signoff run signoff/sar_cdac.toml``.
   * - ``cdac_c256_unit_extra``
     - The layout script and the netlist generator put the terminating unit on the C256b.7 bus, so C256b.7 is drawn
       with 65 units in both views and LVS still matches.
     - The model_yield row, through the part weights that the model bench measures on the extracted array, in
       ``signoff run signoff/sar_adc.toml``.
   * - ``ctrl_reversal_wrong_weight``
     - Two entries of the C128a reversal table are swapped, so the fourth step reverses the 32-unit part, twice the
       weight it needs, and the third step the 16-unit part.
     - The logic_bench row (13,415 failures on a copy), in ``signoff run signoff/sar_adc.toml``.
