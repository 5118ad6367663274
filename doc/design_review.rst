Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification, the locked limits and the plan, and again later from the plan
alone. Each finding below names the failing case, its severity, the fix carried
by the design and the bench or test that covers it. A bench named here runs in
``signoff run signoff/atil.toml``, where atil_core is its extracted netlist as
reduced by ``atil/reduce.py``, unless the table says otherwise. The ``stage``
and ``rssi_transfer`` block benches probe devices inside the core, so they run
on the schematic in ``signoff run signoff/atil_blocks.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A limited level of 0.5 V leaves the output fundamental 1.7 to 2.9 dB
       lower at 2 mV than at 300 mV, against 1.5 dB.
     - high
     - Pairs in weak inversion, a limited level near 0.2 V, and a chain gain
       that puts 2 mV at least 2.5 times above the limited level.
     - ``limiter`` bench at every corner (it prints the level at each input);
       ``stage`` block bench (gain, limited level, gm/ID) with the project's
       row ``stage_gm_id`` at tt.
   * - R2
     - Taps at -10, +10 ... +50 dB leave a 20 dB hole between rect0 and rect1,
       so the trimmed error reaches 1.4 to 3.9 dB.
     - high
     - rect0 has a saturation voltage 10 dB below the others and acts as a
       0 dB tap.
     - ``rssi_transfer`` block bench (tap currents and spacing from 0.3 mV to
       1 V) with the project's row ``tap_spacing`` at tt; ``rssi_trim`` bench.
       rect0 keeps the common cell, and the stage beside the chain has a gain
       of about -0.8 dB instead of -10 dB to place its tap (see
       design_failures.rst).
   * - R3
     - A clamp released at a signal peak stores the live input, and at slow
       with 100 mV the output is within 1 dB only at 10.3 us.
     - high
     - A switched resistor in parallel with each coupling bias resistor in
       place of a clamp, held by the fast-settle pulse.
     - ``wake`` bench, EN stepped over four phases of the input at 2 mV and
       100 mV, at every corner; the project's row ``fast_settle_pulse`` on the
       ``bias`` block bench.
   * - R4
     - At fast with EN low, a start-up branch that sees the forced zero-current
       state injects about 2 uA into the power-down clamp.
     - high
     - The start-up branch is enabled only while EN is high.
     - ``supply`` bench (``idd_power_down``, the VDD current in power-down
       at fast); ``startup`` bench from EN rising after a long power-down. No
       bench prints the start-up branch current on its own. The ``bias``
       block bench prints the bias cell's power-down current (177 nA at
       fast, schematic, ``.ci/run`` of commit b073bc0), which bounds it.
   * - R5
     - At fast, rhigh 25% low and 13% lower at 85 C with cap_cmim 10% low put
       the coupling corner at 59 kHz and the phase change at 6.7 to 7.7 degrees.
     - medium
     - Coupling corner below 30 kHz at every corner.
     - ``limiter`` bench phase at fast and slow.
   * - R6
     - Rectifier tails on nodes that follow VDD move the intercept by 0.55 to
       1.1 dB between 1.2 V and 1.08 V.
     - medium
     - Rectifier inputs after the couplings with a common mode referred to
       VSS, cascoded tails, and an intercept DAC from the same reference.
     - ``isum`` block bench at 1.08, 1.2 and 1.32 V with the project's row
       ``isum_supply`` (0.1 uA, still unmet and pending); ``rssi_trim`` at both
       supplies.
   * - R7
     - 2.7% slope steps and a one-pass solve miss by up to 1 dB.
     - medium
     - 5-bit slope trim of about 1.35%, intercept solved after the slope code
       is set, then checked once.
     - ``tests/test_trim.py`` on a synthetic RSSI at slope errors of +/-15%;
       ``rssi_trim`` bench at slow and fast.
   * - R8
     - About 130 runs take 25 to 43 minutes on 2 cores before planted faults.
     - low
     - One continuous sweep for each rssi_trim point, planted faults on short
       benches.
     - The whole sign-off run's time, recorded in the README.
   * - S1
     - The duty bench measured 1 to 3 us after the operating point, while the
       couplings still held the previous stages' offsets. In steady state they
       hold the mean of each clipped waveform, which moves the crossings. A
       worked example with tanh stages and 15 mV offsets of one sign in stages
       3 to 5 settles at 55.1% where the early window reads about 52%. On this
       design, mismatch sample 8 at tt reads 49.47% in the early window and
       50.55% after 45 us (schematic, the duty deck with its run shortened).
     - high
     - The ``duty`` bench keeps 5 mV on for 20 us, two coupling time
       constants at tt, where its samples run, before it measures four
       periods. Against 45 us this moved two samples by 0.055 and 0.016
       points (see design_failures.rst).
     - ``duty`` bench, 30 fixed-seed mismatch samples at tt.

Second round
------------

After the first transistor cut the plan's sections on the rectifiers, the RSSI,
the gain chain and the layout were revised from measured figures and reviewed
again from the plan, the first-cut circuits and those figures. The findings and
the crossed corners are below. Rows named here are the project's own in
``signoff/atil.toml`` unless they are locked, and a row that still fails stands
in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R9
     - Codes trimmed at 27 C and judged at 85 C at tt: rectifier pairs in
       moderate inversion on constant tails move the intercept by -4 dB hot and
       +2.8 dB cold, and the trimmed error reaches 4.4 to 6.4 dB (14.8 dB at
       fast and 85 C).
     - high
     - Rectifier pairs without degeneration at an inversion coefficient near
       0.06, so the tap ladder moves with absolute temperature, and a PTAT
       current from the NB line into ISUM as the temperature term.
     - The locked ``rssi_trimmed`` in CI. In ``make records``: the
       ``rssi_drift`` bench at every corner (RSSI change at 1, 3, 10, 30 and
       100 mV from 27 C to -40 C and 85 C, codes 16 and 32) with the row
       ``rssi_temp_drift`` (0.5 dB, unmet and out of reach), and the row
       ``rssi_trimmed_mismatch`` (10 samples at tt, each trimmed at 27 C and
       judged at -40 C and 85 C).
   * - R10
     - Fast, 27 C: slope code 28 of 31 and the intercept code clamped at 0;
       slow clamps at 63. VREF was 5 uA through rppd and spread 70 mV each way.
     - high
     - VREF from a replica of the rectifier pair and cascode stack gated by
       VCM; slope and intercept centred at mid codes at tt. The replica's
       diode and the temperature term still move the untrimmed intercept by
       about 65 mV each way, so the intercept DAC steps 3.75 mV a code.
     - Rows ``slope_code`` (4 to 27) and ``intercept_code`` (8 to 55) on the
       codes that ``rssi_trim`` prints at every corner.
   * - R11
     - ss, 85 C, 1.08 V: a cascoded PMOS source above ISUM and the rectifier's
       cascode gated from ISUM do not both fit, so ISUM sat 30 to 37 mV under
       VREF and the zero-input RSSI rose to 0.44 V.
     - high
     - Single 8 um long PMOS sources above ISUM with a regulated gate, and the
       rectifier cascodes on a fixed line (VCAS) from a second replica.
     - Row ``isum_regulation`` (2 mV) on every judging run of ``rssi_trim``
       (three temperatures and two supplies at every corner); the crossing
       ss, wcs, 85 C, 1.08 V in doc/crossings.rst.
   * - R12
     - tt, trimmed at 1.2 V: the RSSI read 17 mV apart at 1.08 V and 1.32 V.
     - medium
     - Rectifier cascodes on the fixed VCAS line, sources above ISUM whose
       mirror input is held near VREF.
     - The locked ``rssi_trimmed`` at 1.08 V and 1.32 V; row ``isum_supply``
       on the ``isum`` block bench.
   * - R13
     - Slow: chain gain 48.09 dB against 48 dB before layout, and about
       0.5 dB lower at ss, 85 C, 1.08 V.
     - medium
     - Constant-gm core moved into weak inversion, stage pairs cascoded on a
       fixed line (VCP) 0.2 V above VCM, and the core's 4x cascode boosted, so
       neither the pairs' drains nor the master current follow the supply.
     - ``gain`` at every corner (extracted); rows ``gain_slow_hot``
       and ``gain_fast_low_supply`` for the two crossings that a locked corner
       reaches; the core row ``core_gain`` in ``signoff/atil_core.toml``;
       ``make crossings``.
   * - R14
     - tt, 1 mV: the chain gain falls 0.82 dB at 85 C and 0.34 dB at -40 C,
       which tilts the RSSI line.
     - medium
     - Pairs cascoded on VCP; NB regulated so that its reference unit runs at
       the tails' drain voltage; core units at the pairs' length and current
       density; 17% of each load in rsil against the cascode's loss when hot.
       A curvature of about 0.5 dB over -40 C to 85 C remains.
     - Row ``gain_drift`` (0.2 dB, unmet and out of reach) on the
       ``rssi_drift`` bench at every corner, in ``make records``.
   * - R15
     - ss, -40 C: a compensation current scaled by RF and by the rppd spread
       gives 0.30 mV/K against 0.358 mV/K.
     - medium
     - The PTAT current comes from the NB line of the constant-gm core on rppd
       and part of the feedback string is rhigh, so the term follows the
       transimpedance's own spread.
     - ``rssi_drift`` bench at slow and fast.
   * - R16
     - 85 C: a gm/ID bar of 25 /V for the rectifier pairs is above the
       weak-inversion ceiling, and chasing it widens the gates behind the
       couplings.
     - medium
     - The bar is an inversion coefficient near 0.06. The rectifier loads each
       gate node with 40.8 fF (ac at 2 MHz, tt, schematic), against 63.0 fF before.
     - ``stage`` block bench; ``gain`` at every corner (extracted); the core
       row ``core_gain`` on Magic's own extracted netlist in
       ``signoff/atil_core.toml``.
   * - R17
     - Every drawn resistor: Magic writes rppd and rhigh without EXTBlock and
       rhigh without nSD, so the KLayout deck flags them all.
     - medium
     - ``layout/finish.py`` adds both layers to the GDS that Magic writes, and
       the layout key names the finished GDS.
     - ``signoff run signoff/atil_core.toml`` (drc).
   * - S2
     - The three loops of the bias cell (NB regulation, the gain booster of
       the core's cascode and the VCM buffer) were never analysed in ac. The
       transient benches only show an oscillation once it grows.
     - medium
     - The VCM buffer's zero resistor is 15 kOhm instead of 5 kOhm, which
       lifts its phase margin at fast from 44.5 to 58.7 degrees (see
       design_failures.rst). The NB loop and the booster keep at least 79 and
       75 degrees unchanged.
     - ``bias_loops`` block bench at every corner (schematic), which breaks
       each loop at one gate and combines a voltage and a current injection,
       with the rows ``nb_loop_margin``, ``boost_loop_margin`` and
       ``vcm_loop_margin`` (45 degrees).
   * - C1
     - Crossings of process, passives, temperature and supply that the locked
       corners leave out.
     - medium
     - Each block's short bench runs once at eleven crossings. The chain gain
       failed at five of them (46.4 to 52.7 dB) before the stage cascodes; two
       of those lie on a locked corner's process and passives and became the
       rows ``gain_slow_hot`` and ``gain_fast_low_supply``. With the cascoded
       stage every bench holds at every crossing, the gain from 48.35 to
       51.98 dB (``make crossings`` on commit 119fa0d, schematic).
     - ``make crossings``, outside CI, which writes doc/crossings.rst.

Third round
-----------

The drawn core of commit 8c453b3 was measured with mismatch samples, long
runs and simulator options, and the plan's sections on the chain gain's
matching, the benches and the model were reviewed again from those figures.
R22 to R25 are findings against the model, the population record and the
datasheet, which are not built yet. They stand in ``signoff/pending`` under
``model``, ``model_trim`` and ``datasheet`` until they are.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R18
     - tt, 30 mismatch samples of the extracted core: chain gain 48.53 to
       53.89 dB (sigma 1.31 dB). One constant-gm core and one NB reference
       unit set every stage's tail, so the five stages move together.
     - high
     - The constant-gm core at K = 16 with eight 20u/0.6u units on the 1x
       side and 128 on the 16x side, 80 uA a side, and the NB reference as
       twelve separate 4u/2u units at the tails' 10 uA each. The bias cell
       draws 0.35 mA in place of 0.09 mA. With the core at 0.3 um, 30 samples
       at tt read a sigma of 0.34 dB and a mean of 50.82 dB; at 0.6 um (the
       fix of R19) mean +/- 3 sigma reads 50.03 to 51.79 dB at tt (the
       ``.ci/run`` of commit 8378e5d) and 50.46 to 51.88 dB at fast (``make
       records`` on the same commit), both on the extracted core.
     - Row ``gain_mismatch`` in CI (30 samples at tt, mean +/- 3 sigma inside
       48 to 52 dB). In ``make records``: ``gain_mismatch_fast`` (30 samples
       at fast) and ``flatness_mismatch_fast`` (10 samples at fast).
   * - R19
     - fast, a sample 0.2 dB low in gain: the flatness (1.43 dB nominal)
       passes 1.5 dB. The hot, low-supply, bcs crossings read 1.80 and
       1.68 dB on the schematic, and the crossings never ran the limiter.
     - high
     - RB is 66% rppd, 12% rhigh and 22% rsil, so it spreads a little more
       over the resistor corners than the stage loads and the master current
       makes up for the couplings' loss at bcs, and the core's units run at
       0.6 um, twice the pairs' inversion coefficient, so the core's voltage
       across RB rises where the pairs' gm/ID falls. VCP comes from a PMOS on
       its own diode, which holds at 1.08 V. The flatness at fast and 1.08 V
       reads 1.379 dB (1.636 dB before) and at most 1.390 dB over the
       crossings, whose chain gain spans 49.92 to 51.28 dB (limiter and gain
       in ``atil.crossings``, schematic, commit 039c5fa). Three attempts are
       recorded in doc/attempts/flatness_fast_low_supply_1.rst to _3.rst. The
       1.2 dB aimed for is not reached, because the chain gain at fast must
       stay near 51 dB for its mismatch samples.
     - The locked ``limited_flatness``; row ``flatness_fast_low_supply``
       (fast at 1.08 V) in CI; ``flatness_mismatch_fast`` in ``make
       records``; the ``limiter`` bench in ``make crossings``
       (doc/crossings.rst).
   * - R20
     - slow, codes 16 and 32: a reading 3 to 4 us into a level was 3.6 to
       8.6 mV below settled, and the trim's 100 mV reading still rose 11 to
       16 mV/us at its end.
     - medium
     - Every trim reading and sweep level lasts until its reading is within
       0.5 mV of settled at slow. The slow part near 0.66 V at slow, -40 C
       and 1.08 V (a time constant of 1.66 us) came from the fine-tap
       transmission gates in atil_rfb, drawn as single wide fingers, and
       split into 8 um fingers they settle with 0.74 us (``rssi_long`` at
       slow, trimmed codes, extracted core, commit 0f1336c). The levels are
       now 6.0 and 6.4 us for the trim readings and 4.9 to 5.7 us for the
       sweep levels, from those long runs at the mid and the trimmed codes,
       and ``make records`` on commit 8378e5d reads them within 0.51 mV of
       20 us levels at slow. The run cache
       is gone, so every judging run takes its own trim.
     - ``rssi_trim`` at every corner in CI; the ``rssi_long`` bench at slow
       in ``make records`` with the rows ``rssi_levels_settled`` and
       ``drift_levels_settled`` (0.6 mV).
   * - R21
     - CI on 2 cores: 10,400 s of runs (15,460 s on another day), about 90
       to 130 minutes against CI's 120, before the model and the mismatch
       rows.
     - medium
     - Duty samples with 20 us of settling at tt, isum_regulation on the
       judging runs of rssi_trim, the long records (trimmed mismatch, drift,
       flatness and gain over samples at fast) in ``make records``, and
       shorter settled RSSI levels. Not enough: a large-signal transient of
       the macro costs about 5.2 s of one core a simulated microsecond, about
       twice the budget's figure, so the sum of runs stays above 8,000 s
       (design_failures.rst, "CI over its time", and ``ci_time`` in
       ``signoff/pending``).
     - The README's run time, with the sum of runs and the core count.
   * - R22
     - Any corner: a model whose stage gain comes from one-stage schematic
       runs misses 39 to 50 fF of wiring on each gate node and reads 0.8 to
       0.95 dB high at 1 mV.
     - high
     - The model takes each gate node's capacitance from the simulated
       netlist into its coupling divider and prints its chain gain beside the
       gain bench's.
     - ``model_agreement``, not built (``signoff/pending``).
   * - R23
     - A population with one process variable ties ss devices to wcs
       passives and spans 0.8 dB of chain gain where the crossings span
       3.6 dB, and applies the corners' temperature and supply twice.
     - high
     - Independent MOS, resistor and MIM variables from block runs at 27 C
       and 1.2 V; temperature and supply only through the model's laws.
     - The population record, not built (``signoff/pending``, model_trim).
   * - R24
     - The RSSI into the ADC's switched 2 pF sampler: charge sharing pulls
       the pin by up to 150 mV, and 80 kOhm into 4.6 pF needs about 1.3 us
       to return within 12 mV.
     - medium
     - The datasheet gives the minimum track time from a bench with a
       transistor switch and 2 pF.
     - The sampler bench and the datasheet, not built
       (``signoff/pending``, datasheet).
   * - R25
     - cold, 1.08 V: the IREF pin sits near 0.72 V at tt, and the fixture's
       ideal source accepts any voltage.
     - low
     - The datasheet gives the IREF pin voltage at each corner.
     - The ``bias`` bench prints ``iref_v`` at every corner; the datasheet's
       pin table is not built (``signoff/pending``, datasheet).
   * - R26
     - slow, 2 mV: the wake bench reads its final values at 16 us while the
       couplings still settle.
     - low
     - None needed. Held for 60 us, the four 2 mV runs at slow read 7.47 us
       at worst against 7.37 us when read at 16 us, and the final RSSI moves
       by 0.5 mV.
     - The recorded 60 us run in design_failures.rst ("Wake-up read at
       16 us").
   * - R27
     - EN low, reference left on: the IREF pin sinks its 10 uA, which
       ``idd_power_down`` (VDD pin) does not count.
     - low
     - Stated in the README.
     - No bench reads the IREF current.
