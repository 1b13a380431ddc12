Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it (headroom, range, stability
and start-up at the worst corner, the logic's sequences, the CPU time of the longest run). Each finding below names
the failing case, its severity, the fix now in the design, and the test or run that covers it. Every figure in the
table comes from the schematic, in the bench that its row names. Findings R1 to R11 come from the first review of the
plan. S1 and S2 come from a second review of the plan and the specification, in which nothing was simulated.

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
     - Not built yet. The model and its agreement row are listed in ``signoff/pending``.
   * - R3
     - With CRS only the side that was lower at the first decision moves, so the last decisions sit at
       max(vinp, vinn), from 0.55 to 1.05 V. An offset that moves with common mode gives a V-shaped code error.
     - major
     - Budget of at most 2 mV offset change over 0.55 to 1.05 V.
     - The comparator_offset bench prints the offset at 0.55, 0.8 and 1.05 V and the change. Run at tt on three
       fixed-seed mismatch draws, the change was 0, 0.7 and 5.5 mV, so the 2 mV budget is still open and listed in
       ``signoff/pending``.
   * - R4
     - The comparator input, the switch and the route add about 13 fF to the top node, which brings a small unit to the
       2 % gain limit at cap_bcs.
     - major
     - Top-node parasitic at most 1.5 % of Ctot at cap_bcs, unit 1.4 um and never smaller.
     - The dac_step bench gives a top-node step of 98.61 % of ideal at tt (array, drivers and a 10 fF stand-in
       load). The dc bench gives a gain error of 1.71 % at tt and 1.70 % at ff_hot with the whole converter.
   * - R5
     - An input pair of 3.4 um2 gives about 3.7 mV offset sigma against a 3 mV budget.
     - major
     - Offset budget of 3.5 mV, input pair near 4 um2.
     - A 30-seed offset run outside CI, not run yet (listed in ``signoff/pending``).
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
     - The dc and sine benches print ``cpu_seconds``. With eight full transients sharing 8 cores in one
       ``signoff run``, a dc run took 150 CPU seconds at tt and 147 at ss_cold, and the whole spec check 183 s of
       wall time. ``minutes`` is set to 10 for the full transients, four times the measured run.
   * - R8
     - A 2.0 V peak-to-peak sine clips at 1.2 % gain error.
     - blocking
     - Sine and SNDR rows use 0.96 V peak differential, and a record holding code 0 or 1023 is reported as clipped.
     - ``tests/test_sinefit.py`` (a 1.0 V record at gain 1.012 is clipped). The three start phases outside CI are not
       run yet.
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
     - Reset is a hold (smp, cmp_clk and drivers low), and the sequencer resumes at cycle 15.
     - The dc bench starts with the boot capacitors discharged and the top plates at 0 V and vdd, and counts the
       first conversion, which converts 0.875 V to 967 at tt. The Icarus reset test is not built yet.
   * - R11
     - The bootstrapped switch at ff, 1.32 V and 85 C puts up to 2.2 V across some devices.
     - major
     - Every terminal pair within vdd apart from the switch's gate to bulk, the stack's middle node at vdd while
       tracking, two-step turn-on.
     - The bootstrap_stress bench at ff_hot and at ss, 1.32 V, -20 C, from 200 ohm and 0 ohm. The worst pair is
       1.350 V at ff_hot and 1.367 V at ss, 1.32 V, -20 C, in edge transients of 20 to 400 ps, so up to 47 mV over the
       limit remains. It is listed in ``signoff/pending``.
   * - S1
     - Wiring of the drawn array that couples 2.1 fF from the top node to one C256 part moves that part's weight by
       0.65 units, so DNL at mid-scale exceeds 0.6 LSB on every die, while unit values, LVS and the eight DC inputs
       all pass.
     - major
     - The model will take all 24 part weights of each side, measured on the extracted array with coupling, as its
       nominal weights, and add the mismatch draws to them.
     - Not built yet (array layout and model). The case is listed in ``signoff/pending``.
   * - S2
     - Without interface constraints the flow can report positive slack on a path from cmp_p that captures the old
       decision, and clock-to-dac delay can eat the array's half cycle of settling.
     - major
     - The flow will constrain cmp_p and cmp_n to arrive 8 ns after the falling clock edge plus the cmp_clk delay, and
       bound clock-to-dac delay so that the array keeps its settling time.
     - Not built yet (flow). The case is listed in ``signoff/pending``.
