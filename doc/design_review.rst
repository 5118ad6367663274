Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification, the locked limits and the plan, and again later from the plan
alone. Each finding below names the failing case, its severity, the fix carried
by the design and the bench or test that covers it. A bench named here runs in
``signoff run signoff/atil.toml`` unless the table says otherwise.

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
     - ``supply`` bench (power-down current of the whole macro at fast,
       1.17 uA); ``startup`` bench from EN rising after a long power-down. No
       bench prints the start-up branch current on its own. The ``bias`` block
       bench prints the bias cell's power-down current (65 nA at fast in the
       whole sign-off run), which bounds it.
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
     - The ``duty`` bench keeps 5 mV on for 45 us, three coupling time
       constants of the slow corner, before it measures four periods.
     - ``duty`` bench, 30 fixed-seed mismatch samples at tt: 49.55 to 50.55%.
