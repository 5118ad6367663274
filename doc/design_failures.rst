Design failures
===============

Each failure met while the first cut was designed, with its cause and the fix
now in the circuit. Every figure is from the schematic. Under the bias cell,
the signal chain and the RSSI amplifier, figures come from probe runs of those
blocks' own benches at the corner named. The other notes name their run.

Bias cell
---------

Master current followed the supply
   The 100 us supply ramp took 1.43 us to settle at tt, because the master
   current moved about 45% per volt of VDD. The 4x device's drain followed VDD,
   which moves a weak-inversion current strongly. Both sides of the
   constant-gm core are now cascoded, with the cascode gate set by a diode
   stacked on the 1x side, and the current moves about 0.3% per 100 mV.

Cascode gate too low at slow
   A cascode gate taken from the VCM reference dropped the master current to
   4.9 uA at slow, because it pushed the 4x devices out of saturation. The
   stacked diode keeps the 4x drain at the 1x gate voltage at every corner.

Power-down leakage of the cascode stack
   Power-down current of the bias cell was 207 nA at fast, because the clamp
   put the whole supply across the off cascode (154 nA at zero gate-source
   voltage) and the start-up kick device added 13 nA. A series NMOS cut switch
   under the PMOS mirror, longer cascodes (2 um) and a smaller kick device
   bring it to 65 nA.

VCM rose with temperature
   With an all-rppd reference resistor, VCM reached 0.737 V at fast, because
   the reference drop is PTAT. Half of that resistor is now rhigh, whose
   negative temperature coefficient cancels half of the rise, and VCM stays
   within 0.634 to 0.663 V over the three corners.

Start-up sense pull-up too strong
   The start-up sense pull-up drew about 1 uA and left the kick node at 0.38 V
   at slow, because the low-threshold PMOS was much stronger than estimated. It
   is now 0.15 um by 40 um, drawing 0.11 to 0.21 uA, and the kick node stays
   below 13 mV at every corner.

Fast-settle pulse too long at slow
   FS lasted 4.96 us at slow against the 5 us budget, from the spread of the
   timer's rppd and cap_cmim. The timer resistor was shortened from 2200 um to
   2100 um, which gives 3.95, 4.73 and 3.33 us at tt, slow and fast.

Start-up sense too weak for the wider core
   With the core's units widened from 10 um to 40 um, the 2.5 um sense copy
   carried only 1/16 of the master current. At -40 C it could no longer hold
   the kick node low against the pull-up, and the kick device added about
   6 uA to the master current (ac probe run of the whole macro at tt,
   schematic). The sense copy is again a quarter of the unit (10 um), and the
   startup bench reads 0.34, 0.48 and 0.57 us at tt, slow and fast.

VCM buffer phase margin below 45 degrees at fast
   The VCM buffer's loop had 44.5 degrees of phase margin at fast (46.2 at
   tt and 48.8 at slow), crossing unity gain at 8.5 MHz, because its 5 kOhm
   zero resistor was below 1/gm of the source device xsrc (8 kOhm at fast)
   and left the compensation zero in the right half-plane. The resistor is
   now 15 kOhm, which moves the zero into the left half-plane at 33 to 45 MHz,
   and the loop keeps 58.7, 61.5 and 64.9 degrees at fast, tt and slow
   (``bias_loops`` bench, schematic). A 1 mV step in series with the loop's
   break at tt overshoots by 8.5% (22.0% before), against 7.5% (22.1%) for a
   two-pole loop of the same margin. A 0.9 pF capacitor with a 10 kOhm
   resistor gave a similar margin, but VCM then sagged 44 mV at slow when the
   fast-settle switches closed, against 17 mV before and 24 mV with the
   15 kOhm resistor (``bias`` bench).

Chain gain spread by the common bias
   Every stage tail copies the core's current through one NB reference, so a
   mismatch in either moves all five stage gains together. On the extracted
   core of commit 8c453b3, 30 fixed-seed samples of the gain bench at tt read a
   sigma of 1.31 dB, with 8 samples outside 48 to 52 dB. In a probe of the bias
   cell with five stage tails on NB (100 samples at tt, schematic), the core's
   voltage across RB, nUT ln K plus the 1x to 4x threshold mismatch, spread by
   1.6 mV against 42 mV, and the mean of the five tails by 4.3%. The single
   4u/2u NB reference added about 1.4% of its own. The core is now K = 16 with
   eight 20u/0.3u units on the 1x side and 128 on the 16x side (0.6 mV against
   81 mV), and the NB reference is twelve separate 4u/2u units at the tails'
   10 uA each, which leaves 0.9% on the mean of the tails in the same probe.
   The core runs at 80 uA a side and the NB branch at 120 uA, so the bias
   cell draws 0.34 mA at tt against 0.09 mA before (``bias`` bench,
   schematic).
   With the bias cell's own mismatch turned off (mm_ok=0 on every device,
   probe run), the 30 gain samples read a sigma of 0.11 dB, which is what the
   loads, pairs and tails of the stages give. The figures before and after
   are under "Matching of the chain gain" below.

Gain at fast lost with the 16x core
   With K = 16 and a 20 um booster the gain bench read 48.89 dB at fast and
   48.16 dB at fast and 1.08 V on the extracted core, against 50.03 dB and
   49.22 dB before, and the limiter's flatness at fast rose to 1.73 dB, while
   tt and slow held. The tails at fast ran 1.261 times their tt current in the
   bias probe, against 1.298 before. The 16x sources sit 81 mV up on RB in
   place of 42 mV, and the booster held the 16x drains at a 1x unit's gate
   drop, so the 16x side had the least drain voltage at ff and 85 C. A
   narrower booster holds the drains higher: 12 um gave 1.297 and 0.700 at
   fast and slow, as before, 8 um 1.310 and 0.697, and 5 um 1.318 and 0.694.
   With the booster's source on RB in place of VSS the ratio was 1.323 (probe
   runs, schematic). The cell first took 12 um, and now takes 8 um together
   with the rsil share of RB (see "Chain gain low at -40 C with the 16x
   core").

Power-down leakage through the wide core
   With the core eight times wider the supply bench read 2.23 uA in
   power-down at fast against the 2 uA limit (1.25 uA before), and the bias
   cell alone 1.17 uA (``bias`` bench). In a probe of the cell's device
   currents in power-down at fast, 1.09 uA flowed from pg, which is held at
   VDD, through the series switch xcut, the 16x cascode and the 16x side into
   RB. Their gates sit at VSS, but the 16x side and its cascode are so wide
   that the nodes between them stay near VSS, so xcut alone holds the
   supply. With xcut as 64u/0.5u the cell leaked 1.17 uA, with two stacked
   128u/0.5u devices 1.03 uA, with 128u/2u 2.18 uA and with 256u/2u 2.94 uA,
   because in this kit the long devices leak more for their width at ff and
   85 C. xcut is now 16u/0.13u, which conducts about as well as 64u/0.5u
   when on, and the cell leaks 0.13 uA (probe runs at fast, schematic). The
   master current's copy at tt, slow and fast did not change in its fourth
   digit (``bias`` bench). A clamp on the 16x drains did not help, because
   the cascode then leaked as much.

Chain gain low at -40 C with the 16x core
   With the 12 um booster the rssi_drift bench read a gain drift of
   -0.64 dB at -40 C and -0.11 dB at 85 C at tt, and -0.63 and -0.14 dB at
   slow (gain_drift_db 0.64 and 0.63, extracted core, commit aed0857),
   against 0.54 and 0.57 dB for the circuit of commit 8c453b3 (the
   ``.ci/run`` of commit 5f2ea00 in the README). In the bias probe the
   tails ran 0.25% lower at -40 C relative to 27 C than before. RB now has a
   4% share of rsil (4u/23.7u, +3100 ppm/K) under its rppd, which lifts the
   cold current against the hot, and the booster is 8 um, which lifts the
   hot current at fast back. Relative to the 12 um cell the tails then run
   0.63% higher at -40 C and 0.35% lower at 85 C at tt, 0.43% higher at slow
   and 0.38% higher at fast (probe runs, schematic). rsil spreads 14% over
   the resistor corners against 10% for rppd, which moves the master current
   by under 0.2% at wcs and bcs. The rssi_drift bench now reads -0.41 and
   -0.24 dB at -40 C and 85 C at tt, and -0.40 and -0.30 dB at slow
   (gain_drift_db 0.41 and 0.40, extracted core, commit 44c56d6). The RSSI's
   own drift at fixed codes (rssi_drift_db) fell from 0.76 to 0.45 dB at tt
   but rose from 0.67 to 0.84 dB at slow, where the RSSI now reads 0.84 dB
   low at 10 mV and 85 C, mostly because the chain gain at 85 C fell 0.16 dB
   further there. The temperature term in atil_rssi was set for the earlier
   drift and was not re-tuned in this work.

NB loop margin with twelve reference units
   With twelve NB reference units the NB loop has twelve times the
   transconductance of one, and with 2 pF on the replica's drain it crossed
   unity gain near 48 MHz with 37.5, 44.3 and 33.4 degrees of phase margin at
   tt, slow and fast (``bias_loops``, schematic). 8 pF brings it to 64.5,
   71.0 and 59.2 degrees at about 18 MHz, and 12 pF to 70.8, 75.9 and
   66.2 degrees. The cell keeps 8 pF. The bench now breaks the gates of every
   unit named xnbr followed by a number.

Matching of the chain gain
   The chain gain's matching is judged on 30 fixed-seed mismatch samples of
   the gain bench at tt on the extracted core. The runs below used a scratch
   configuration that includes signoff/atil.toml and adds the row
   gain_mismatch (figure gain.gain_db, 48 to 52 dB, samples = 30,
   statistic "3sigma", corner tt), with
   ``signoff sim build/probe/gm.toml gain --corner tt --samples 30``.
   Each sample's value is read from its run's post.log.

   ==============================================  ========  ========  ===============  ================
   circuit                                         mean      sigma     min to max       mean +/- 3 sigma
   ==============================================  ========  ========  ===============  ================
   commit 8c453b3, K = 4, one unit a side          51.12 dB  1.31 dB   48.53 to 53.89   47.18 to 55.05
   K = 16, three 1x units, eight NB units          50.91 dB  0.45 dB   50.02 to 52.20   49.55 to 52.27
   K = 16, six 1x units, eight NB units            50.89 dB  0.39 dB   50.32 to 51.58   49.73 to 52.05
   K = 16, eight 1x units, twelve NB units         50.90 dB  0.30 dB   50.40 to 51.50   50.00 to 51.81
   commit 44c56d6, as above with rsil in RB        50.82 dB  0.34 dB   50.14 to 51.52   49.81 to 51.83
   six 1x units, bias cell without mismatch        50.82 dB  0.11 dB   50.60 to 51.02   50.48 to 51.17
   commit 039c5fa, 0.6 um core units, rhigh in RB  50.91 dB  0.29 dB   50.27 to 51.57   50.03 to 51.79
   ==============================================  ========  ========  ===============  ================

   The second to the fourth row and the sixth are uncommitted variants between
   commits 8c453b3 and 44c56d6. The last row comes from the row of
   signoff/atil.toml itself (``signoff sim signoff/atil.toml gain --corner tt
   --samples 30``), and the same samples at fast read 50.67 to 51.68 dB, a
   mean +/- 3 sigma of 50.46 to 51.88 dB (see "Chain gain at fast over
   mismatch samples"). The second and third had the 20 um booster,
   and the fourth the 12 um booster with 2 pF on the NB loop. The two sigmas
   of the last rows differ by less than the spread of a sigma over 30
   samples (about 13%). With commit 44c56d6 the bias cell draws 0.34 mA at tt
   (``bias`` bench, schematic) and the macro 0.78 mA (idd_active, ``supply``
   bench, extracted core), against 0.53 mA before.

   The nominal gain at tt is 50.81 dB, so the mean stays near 50.8 dB and the
   upper end of mean +/- 3 sigma is 0.17 dB inside 52 dB. A lower mean would
   give more room, but the flatness at fast, 1.41 dB against 1.5 dB, rises as
   the gain falls (see "Flatness at the hot crossings").

Stage cascode line out of saturation at 1.08 V
   VCP was a 24u/24u copy of pg into 80 kOhm of rhigh above VCM. At ss and
   85 C the mirror's gate drop is 0.69 V and a copy needs 0.30 V of drain,
   but at 1.08 V VCP left it 0.18 V, so it carried 11% less than its share.
   VCP then sat 0.183 V above VCM against 0.209 V at 1.32 V, and the stage
   pairs kept 0.148 V of drain against their 0.136 V saturation voltage. In
   an ac probe of the whole macro at 2 MHz (ss, bcs, 85 C, 1.08 V,
   schematic) VCP held at its 1.32 V value gave the chain 0.36 dB more, and
   the NB line held at its 1.32 V value another 0.39 dB. VCP now comes from a
   20u/1u PMOS on an 80u/1u diode that an NB unit feeds, which needs 0.14 V
   of drain and keeps 0.155 V at that corner, for 0.33 dB more there
   (same probe, commit 0901bef against the variant without it). The branch adds 10 uA, and a pull-up holds
   the diode's gate at VDD in power-down. idd_active reads 0.792 mA at tt and
   idd_power_down 1.24 uA at fast (``supply`` bench, extracted core, commit
   039c5fa). The copy and its diode at 2 um left the chain's supply
   dependence as it was. The NB line's 1.2% is the channel-length modulation of the NB
   loop's PMOS copy xmir5, whose drain sits at VDD less the follower's gate,
   and a cascode on it does not fit at 1.08 V.

Chain gain at fast over mismatch samples
   With RB as 60% rppd, 20% rhigh and 20% rsil and the core units at the
   pairs' 0.3 um (commit 0901bef), the chain gain read 51.64 dB at fast and
   its 30 mismatch samples there 51.13 to 52.32 dB, a mean +/- 3 sigma of
   50.86 to 52.56 dB against the 52 dB of gain_mismatch_fast in
   records/atil_records.toml (``signoff sim signoff/atil.toml gain --corner
   fast --samples 30``, extracted core). In ac probes of the whole macro
   (schematic) the chain read 1.68 dB more at fast than at ss, bcs, 85 C,
   1.08 V, so no share of rhigh met both that crossing's flatness and the
   samples at fast. The gain follows the inversion coefficient: the pairs'
   gm/ID falls as it rises, while the voltage that the constant-gm core sets
   across RB rises, by less at the pairs' density. With the core units at
   0.45 um the difference was 1.24 dB, and at 0.6 um 0.87 to 1.04 dB over the
   RB shares tried (same probes).
   The units are now 20u/0.6u, at twice the pairs' inversion coefficient,
   with RB as 66% rppd, 12% rhigh and 22% rsil. The chain reads 51.08 dB at
   fast and its samples a mean +/- 3 sigma of 50.46 to 51.88 dB (commit
   039c5fa, same command). The core's doubled area narrows the sigma at tt
   from 0.34 dB to 0.29 dB. The drift from 27 C to -40 C and 85 C reads
   -0.39 and -0.28 dB at tt, against -0.41 and -0.24 dB before (gain bench
   with ``--at temp=-40,85``, extracted core), and the startup bench
   0.51 us at tt and fast and 0.49 us at slow.

Signal chain
------------

Stage gain low in place
   The first stage cut gave 8.4 dB a stage instead of 10 dB. The gate node
   carried 71 fF of rhigh parasitic besides the pair, which cost 0.9 dB in the
   coupling divider, and gm/ID in place is 24 /V rather than 27 /V (source near
   0.4 V, channel-length loading). The load was raised and the coupling moved
   to 3 pF with 3.2 MOhm of rhigh, which cuts the coupling loss to 0.55 dB.

Negative-conductance load made flatness worse
   A cross-coupled load, meant to raise gain without raising the limited level,
   saturates at about half that level and gave 1.20 dB of flatness against
   1.07 dB without it at tt. It was removed. Note that in weak inversion the
   ratio of 2 mV times the chain gain to the limited level is about 0.1 times
   the coupling ratio times gm/ID, near 2.4 at 27 C and 2.0 at 85 C, so the
   target of 2.5 times cannot be met at the hot corner.

rect0 saturation voltage of 38 mV not reachable
   A 4:1 pair in weak inversion centres near 0.13 to 0.17 V, and degeneration
   only raises that, because 1/gm is about 24 kOhm at 1.5 uA. rect0 therefore
   uses the same cell as the others, and the gain of the stage beside the chain
   (about -0.8 dB instead of -10 dB) places its tap 10 dB below rect1.

Supply moved the rectifier split
   With the large devices' drains on VDD, drain-induced barrier lowering gave
   1.9 uA of quiescent current a rectifier instead of 3 uA and moved ISUM by
   8.8 uA/V of supply. Cascodes gated from the summing node on both sides of
   each pair fixed it (2.8 uA quiescent, 4.5 uA a tap, +/-0.15 uA over supply).

Time step too small on the bias line
   Amplitude steps with 1 ns edges stopped ngspice at node NB. The benches use
   gear integration with reltol 1e-4, and the block benches 10 ns edges.

Chain gain followed the supply
   The first cut read 48.09 dB at slow and 50.93 dB at fast, 0.09 dB inside
   the 48 dB limit before any layout. Most of that spread was supply, not
   process. At tt and 27 C the chain gave 48.18 dB at 1.08 V and 51.49 dB at
   1.32 V, against 50.29 dB (ss with wcs passives) and 50.22 dB (ff with bcs
   passives) at 1.2 V (ac probe run of the whole macro at 2 MHz,
   schematic). Per stage and per 0.12 V, the stage current moved 1.9%
   (0.17 dB), the pair's output conductance 0.14 dB and its gm/ID 0.06 dB.
   The current followed the master current, because the constant-gm core's
   1x device sat in moderate inversion (gm/ID 18 /V), where the core current
   depends strongly on the mirror ratio, and the 2 um PMOS mirror changed its
   ratio with VDD. The core units are now 40u/1u in weak inversion (gm/ID
   25 /V, near twice the stage pairs' inversion coefficient), the mirror
   devices 24u/6u, the 4x cascode four times wider so that the 4x drains keep
   their headroom, and the core resistor 35.5 um for 10 uA. The gain bench now
   reads 50.45 dB at tt, 49.89 dB at slow and 51.00 dB at fast (signoff sim,
   schematic, with the deep-weak-inversion rectifiers), and the stage keeps
   its sizes.

Stage changes that did not help the drift
   Three changes were tried against the chain gain's drift with temperature
   (ac probe run of the whole macro at tt, 1.2 V, schematic, with the
   weak-inversion core). The first two used the first cut's rectifiers. A
   cascode on each pair with its gate on VDD removed the pair's output
   conductance, but the gain then fell 1.37 dB at -40 C and rose 0.43 dB at
   85 C. The tail copies of NB run with 0.30 V of drain at -40 C, against
   0.38 V on the NB diode, and lose 3.5% of their current a stage, which the
   output conductance had been hiding. Pairs of 53u/0.4u and 50u/0.5u cost
   0.15 to 0.3 dB a stage in the couplings and did not flatten the drift.
   With the deep-weak-inversion rectifiers, core units from 25 um to 60 um
   moved the drift between -0.19/-0.98 dB and +0.39/-1.30 dB (-40 C/85 C),
   against +0.06/-1.13 dB at 40 um. None of these is in the circuit.

Bias-cell attempts against the supply
   Before the stage cascodes, the extracted core read 49.54 dB at tt, 47.90 dB
   at tt and 1.08 V, 46.99 dB at slow and 85 C, and 46.55 dB at fast and
   1.08 V on the gain bench, where the fast corner read 50.22 dB at 1.32 V
   (commit 1c10246). In a probe run of
   atil_bias driving one atil_stage at 2 MHz (tt, schematic), a stage loses
   0.27 to 0.31 dB for each 0.12 V of supply at 27 C and 0.33 to 0.37 dB at
   85 C. From 1.08 V to 1.2 V at 27 C that is 1.8% of gain from the pair's
   output conductance, 1% from its gm/ID and 0.8% from the tail current. The pairs' drains hang from VDD through
   the loads while their sources sit a gate drop below VCM, so the pair's
   drain-source voltage takes every change of the supply. Its output
   conductance stays near ID/1 V for lengths from 0.3 um to 0.5 um (22.3 uS
   and 20.5 uS at 1.08 V). VCM read 0.6497, 0.6525 and 0.6548 V at 1.08,
   1.2 and 1.32 V in the same probe and on the bias bench at tt, of which the
   reference string's current gives about 2 mV per 0.12 V and the NB gate
   drop under 1 mV.

   Seven attempts were measured, and none of them is in the circuit:

   - NB line compensated by a resistor. A current of VDD less a gate drop
     through 349 kOhm of rppd was taken from the NB diode, narrowed to
     3.14 um so that the tails kept their current. One stage read 9.94, 10.02
     and 10.02 dB at 1.08, 1.2 and 1.32 V, against 9.94, 10.25 and 10.52 dB,
     but 9.50 dB at -40 C and 1.2 V against 10.26 dB, because the subtracted
     current does not scale with absolute temperature as the core's does
     (probe, tt).
   - NB line compensated by a replica of the pairs' drain-induced barrier
     lowering. A 0.3 um NMOS copy of a core mirror output, with its drain a
     PMOS gate drop below VDD, took 2.7 uA from the NB diode (2.92 um). The
     gain bench read 50.42 dB at tt, 49.97 dB at 1.08 V and 50.55 dB at
     1.32 V, inside the 0.5 dB aim, but 48.75 dB at 85 C, 51.33 dB at -40 C,
     53.51 dB at slow and 47.13 dB at fast and 1.08 V (schematic). Barrier
     lowering in weak inversion spreads too far with process to set a current.
   - Cascoded core mirror. PMOS cascodes were placed under xmir1 and xmir3,
     with their gate a diode drop and 80 kOhm below VDD on a unit copy of
     IREF. As single 24 um fingers the cascodes needed 0.6 V of gate drive, the
     mirror drains sat 0.145 V below VDD, and the core fell to 7.7 uA with a
     supply coefficient of 3% per 0.12 V. In four 6 um fingers the drains sat
     0.19 V below VDD and the operating point gave 9.3 uA, but a start-up
     transient settled near 4 uA at every supply and temperature, a second
     operating point. With the cascode gate fed from the core instead, the
     operating point settled near 1 uA (probes, tt). Even an ideal cascode
     on xmir1, which holds its source-drain voltage at the diode's 0.6 V,
     leaves the core current 0.25% per 0.12 V and VCM 3.8 mV over 1.08 to
     1.32 V (5.1 mV without it), so a mirror cascode can move the chain gain
     by about 0.15 dB over that range at most.
   - Longer mirror. The core's PMOS mirror as 48u/12u in eight fingers cut the
     NB current's supply coefficient only from 0.76% to 0.58% per 0.12 V, and
     VCM reached 0.55 V 0.5 us later at 85 C and 1.08 V. Four fingers of the
     present 24u/6u changed nothing (probe, tt).
   - Pair sizes. With an ideal 10 uA on NB, one stage moves 0.27 dB per
     0.12 V as 40u/0.3u, 0.25 dB as 53u/0.4u, 0.24 dB as 67u/0.5u, 0.28 dB as
     40u/0.3u in four fingers, and 0.20 dB as 80u/1u, which gives up 0.65 dB
     of stage gain. With the bias cell's current, a cascode on the pair with its
     gate on VDD gives 0.23 dB, and one with its gate on a fixed 0.95 V gives
     0.10 dB (probe, tt, 27 C).
   - VCM reference string all of rhigh. The gain bench read 50.43 dB at tt,
     48.81 dB at tt and 1.08 V, 47.66 dB at slow and 85 C and 47.79 dB at fast
     and 1.08 V (schematic), against 50.48, 48.94, 48.00 and 47.63 dB.
   - VCM 40 mV lower at every corner (reference string's rppd 15.8 um). The
     pairs' drains gain the 40 mV. On the extracted core the gain bench read
     47.39 dB at slow and 85 C and 47.01 dB at fast and 1.08 V, against 46.99
     and 46.55 dB, but 48.47 dB at slow and -40 C against 48.68 dB, where the
     tail copies lose headroom. Both rows stay below 48 dB, and the RSSI
     reference would move 40 mV with VCM.

   The stage itself sets most of the sensitivity. Only a cascode whose gate
   holds the pair's drain-source voltage brings a stage near the 0.1 dB per
   0.12 V that the 0.5 dB aim needs, which led to the next entry.

Pairs' drain voltage took the supply
   The pairs' drains hung from VDD through the loads while their sources sat a
   gate drop below VCM, so their drain-source voltage took every change of the
   supply, and their output conductance (near ID/1 V at 0.3 um to 0.5 um) cost
   a stage 0.27 to 0.31 dB per 0.12 V (see "Bias-cell attempts against the
   supply"). Each pair now has a
   cascode (40u/0.2u) with its gate on a new line, VCP, which a quarter copy
   of the core current sets about 0.2 V above VCM through 29 um of rhigh, so
   the pairs keep about 0.2 V of drain at any supply and temperature. At tt
   the gain bench then read 50.13, 50.66 and 51.04 dB at 1.08, 1.2 and 1.32 V,
   against 48.93 and 50.45 dB at 1.08 and 1.2 V before (signoff sim, commit
   9a4f059 against f85e869, schematic). VCP first hung on top of the VCM
   reference string, where its copy device left saturation at 1.08 V and
   moved NB, so it has its own copy into VCM.

Tail copies off their reference when cold
   With the pairs cascoded the chain gain fell 1.83 dB at -40 C and rose
   0.74 dB at 85 C at tt. The stage tails are NB copies whose drains sit at
   VCM less a pair gate drop: 0.298, 0.379 and 0.454 V at -40, 27 and 85 C,
   against 0.383 to 0.396 V on the diode-connected NB unit. The tails then ran
   3.4% below four times the reference when cold and 1.5% above when hot
   (operating-point probes of the gain bench's deck at tt, on uncommitted
   variants between commits 9a4f059 and a984d5a, schematic). Tails and reference
   6 um long moved this by only a quarter, and a unit four times wider made it
   worse, because NB and with it VCM and the tail drains fell. NB is now
   regulated: a core copy feeds a pair replica (20u/0.3u, gate on VCM) whose
   source holds the reference unit's drain at the tails' drain voltage, and a
   source follower lets NB sit below the replica's drain, which a diode
   connection cannot do when hot. The ratio is then 4.013, 4.018 and 4.022 at
   -40, 27 and 85 C (same probes). The loop's dominant pole is 2 pF on the replica's drain.
   The VCM reference string keeps a diode-connected unit of its own.

Core gm/ID apart from the pairs'
   The core's units were 40u/1u, the pairs 40u/0.3u. With the tails fixed,
   the gain still fell 0.87 dB at -40 C at tt. Core units of 20u/0.3u, at the
   pairs' length and current density, brought the drift to +0.16/-0.51 dB at
   tt, +0.45/-0.86 dB at slow and +0.19/-0.42 dB at fast (-40 C/85 C,
   signoff sim of the gain bench on uncommitted variants between commits
   9a4f059 and a984d5a, schematic). Units of 30u/0.5u and pairs of 53.3u/0.4u with matching
   core units were worse.

Master current followed the supply
   With the weak-inversion core at 0.3 um the master current rose 1.9% from
   1.08 V to 1.32 V at tt and 3.3% at slow, which gave the chain 1.1 dB and
   1.5 dB over the supply range. The PMOS mirror was not the cause (its copy
   into the NB loop tracked the core within 0.1%). The 4x side's cascode had
   its drain a PMOS gate drop below VDD, 0.09 V above its source at tt and
   0.03 V at slow and 1.08 V, so the 4x drains moved with VDD and the short
   units turned that into current. The two NMOS cascodes now run at equal
   density (40u/2u), which puts the 4x drains at the 1x drain, and the 4x
   cascode's gate is boosted by a 1x unit on its own core copy. The master
   current then moves 0.76% at tt and 1.2% at slow over the supply range (dc
   operating points of atil_bias alone under the tt and slow headers, on
   uncommitted variants between commits a984d5a and b872904, schematic). A
   PMOS mirror of 48u/12u took that to 0.51%, but its gate capacitance slowed
   start-up to 3.3 us at tt, against the 2 us row, so the mirror keeps 24u/6u.
   A booster a tenth as wide held the 4x drains 75 mV higher, which flattened
   the gain over temperature, but at slow and 1.08 V the cascode was left with
   6 mV of drain and start-up took 2.32 us (startup bench, signoff sim on the
   same variants, schematic).

Cascode loss grows with temperature
   The cascode passes the pair's current less completely as the pair's output
   conductance, which stays near 1.9 ID/V while gm/ID falls as 1/T, grows
   against the cascode's transconductance. At slow the stage gain's share that
   reaches the load fell from 0.950 at -40 C to 0.915 at 85 C (operating-point
   and ac probes of the gain bench's deck at slow, uncommitted variant before
   commit a984d5a, schematic). About 17% of
   each load is now rsil (0.5u/83u, +3100 ppm/K) in series with the rppd,
   which tilts the stage gain back by about 500 ppm/K. rsil spreads 14% over
   the resistor corners against rppd's 10%, which moves the chain 0.3 dB at
   the wcs and bcs corners. The remaining drift is a curvature, below.

NB follower leaked in power-down
   The whole run of commit 8d55b62 read idd_power_down at 2.72 uA at fast,
   against 2 uA and 1.19 uA before the NB loop (schematic). The loop's source
   follower (40u/0.3u) had its drain on VDD and its gate and source clamped
   low, so at ff and 85 C its subthreshold current flowed from VDD. A PMOS
   switch on EN now cuts its drain off, and the supply bench reads 1.26 uA at
   fast (signoff sim, commit 63556be, and the .ci/run of commit 29bf552,
   schematic).

Gate nodes off VCM in one operating point
   One uncommitted variant between commits b872904 and 8d55b62, which still
   carried the RSSI block of commit 9a4f059, put the gate nodes of stages 2 to
   5 about 146 mV above VCM in the operating point at tt and -40 C, and stage
   1's 25 mV below. The tails then ran 5% high and the gain bench read
   0.66 dB more there. With the present RSSI block the same nodes sit at VCM,
   and a nodeset at the high value returns to VCM. The cause was not found.
   It is recorded because the gate nodes hang on 3.2 MOhm, where a few tens of
   nA of leakage would show.

Chain gain outside the limits at crossings
   Before the stage cascodes, ``make crossings`` read the chain gain from
   46.44 dB (ss with bcs passives, 85 C, 1.08 V) to 52.73 dB (ff with wcs
   passives, -40 C, 1.32 V), a spread of 6.3 dB against the 4 dB between the
   limits, mostly from the supply. With the cascoded stage, the regulated NB
   line and the boosted core cascode the spread is 3.63 dB, from 48.35 dB at
   ss, bcs, 85 C, 1.08 V to 51.98 dB at ff, wcs, -40 C, 1.32 V (make
   crossings on commit 119fa0d, schematic). A first run at 0.1 dB more gain
   read 52.08 and 52.03 dB at the two ff-wcs crossings at 1.32 V, so the loads
   were shortened to centre the gain between them and the ss-bcs crossings.
   The margins at both ends are under 0.4 dB, and the extracted core reads
   about 0.5 dB below the schematic.

Flatness at the hot crossings
   The limiter bench was not part of ``make crossings``, and on the
   schematic of commit 8c453b3 it read 1.80 dB of flatness at ss, bcs, 85 C,
   1.08 V and 1.68 dB at ff, bcs, 85 C, 1.08 V, against the 1.5 dB limit.
   With the bias cell of commit 44c56d6 they read 1.89 dB and 1.65 dB
   (``signoff sim benches/crossings.toml limiter --corner
   ss_bcs_hot_low,ff_bcs_hot_low``, schematic), so both still miss. The
   first is 0.09 dB worse than before, because the rsil share of RB lowers
   the master current when hot (see "Chain gain low at -40 C with the 16x
   core"). The bench is now in benches/crossings.toml, so ``make crossings``
   judges it at every crossing. On commit 54bbe3a it read 1.89 dB at ss, bcs,
   85 C, 1.08 V, 1.65 dB at ff, bcs, 85 C, 1.08 V and 1.52 dB at ss, bcs,
   85 C, 1.32 V (doc/crossings.rst, schematic). These were the three
   pending misses before the fix below.

   The bcs passives took more gain than the estimate under "Chain gain above
   52 dB at the ff, wcs, high-supply crossings". In an ac probe of the whole
   macro at 2 MHz on commit 44e0786 (schematic) the chain read 48.09 dB at
   ss, bcs, 85 C, 1.08 V and 50.52 dB with wcs passives. Each coupling lost
   0.61 dB against 0.50 dB, from about 197 fF on a gate node against 2.7 pF
   and 3.3 pF of coupling, and each stage gave 10.22 dB against 10.60 dB. The
   tails ran 50.5 uA against 40.9 uA, 1.24 times apart where RB is 1.22 times
   apart, and the larger current moved the pairs toward moderate inversion,
   so their gm/ID fell from 22.9 /V to 22.1 /V, about 0.3 dB a stage. The
   loads' rsil share against RB's gives about 0.08 dB a stage, so a matching
   rsil share in RB alone would have taken a fifth of the difference. The
   low supply took another 1.1 dB at ss, bcs, 85 C (see "Stage cascode line
   out of saturation at 1.08 V").

   The fix is in the bias cell. RB spreads more than the loads (66% rppd,
   12% rhigh and 22% rsil, about 12.5% against the loads' 10.5%), the core
   runs at twice the pairs' inversion coefficient (see "Chain gain at fast
   over mismatch samples"), and VCP holds at 1.08 V. On commit 039c5fa the
   crossings read the chain gain from 49.92 dB (ss, bcs, 85 C, 1.08 V) to
   51.28 dB (ss, bcs, -40 C, 1.32 V), and the flatness at most 1.39 dB (ff,
   bcs, 85 C, 1.08 V), with 1.37 dB at ss, bcs, 85 C, 1.08 V and 1.12 dB at
   ss, bcs, 85 C, 1.32 V (``python3 -m atil.crossings --bench limiter
   --bench gain``, schematic). On the extracted core flatness_fast_low_supply
   reads 1.38 dB, limited_flatness 0.86, 0.56 and 1.19 dB and limited_phase
   1.10, 0.67 and 2.00 degrees at tt, slow and fast (``signoff sim
   signoff/atil.toml limiter``). The chain gain reads 50.83, 50.16 and
   51.08 dB, 50.32 dB at slow and 85 C and 50.32 dB at fast and 1.08 V
   (``signoff sim signoff/atil.toml gain``, extracted core). The RSSI trim
   now sets slope code 25 and intercept code 18 at fast (24 and 15 before)
   and 9 and 47 at slow (9 and 48), and the trimmed error reads 0.35 to
   1.12 dB at fast and 0.20 to 1.05 dB at slow (``signoff sim
   signoff/atil.toml rssi_trim``, extracted core, commit 9e1a75a). The
   attempts are recorded in doc/attempts/flatness_fast_low_supply_1.rst to
   flatness_fast_low_supply_3.rst.

   The compensation rests on rhigh and rsil moving with rppd, as the kit's
   corner models move them. rhigh alone at one end of its 25% range, with
   rppd typical, moves RB by 3% and the chain by about 1.2 dB, which is the
   same kind of exposure as the loads' rsil share already carries (about
   1 dB for its own 14%).

   The nominal flatness at those crossings stays above the 1.2 dB that was
   aimed for. More rhigh in RB lowers it (1.25 dB at fast and 1.08 V in
   attempt 2), but the chain gain at fast and 1.32 V rises with it and its
   mismatch samples pass 52 dB. What remains is the supply. From 1.32 V to
   1.08 V the chain loses 0.75 dB at ff, bcs, 85 C, which per stage is
   0.055 dB from the tail current (the NB loop's PMOS copy), 0.041 dB from
   the pair's output conductance against its cascode and 0.061 dB from the
   cascode's output resistance, whose drain voltage falls from 0.50 V to
   0.29 V (operating-point and ac probes of the whole macro on an uncommitted
   variant between commits 0901bef and 039c5fa, schematic).

Chain gain above 52 dB at the ff, wcs, high-supply crossings
   With the matched bias the chain gain reads 52.08 dB at ff, wcs, -40 C,
   1.32 V and 52.16 dB at ff, wcs, 85 C, 1.32 V (``make crossings`` on commit
   54bbe3a, schematic), against 51.94 to 51.98 dB before. The crossings now
   span 48.06 to 52.16 dB, so the gain's dependence on the passives (about
   3 dB from bcs to wcs) leaves no room for its nominal centre, and the
   flatness misses at the other end (bcs, hot). Both follow from the same
   cause, and the fix under "Flatness at the hot crossings" addresses both.
   On commit 039c5fa the ff, wcs crossings read 50.20 to 50.98 dB
   (``python3 -m atil.crossings --bench limiter --bench gain``, schematic).

   At a fixed chain gain, the ratio of the 2 mV output to the limited level
   grows only with the coupling ratio and the pairs' gm/ID (see "Negative-
   conductance load made flatness worse"), and the limited level follows
   absolute temperature, so the hot crossings have the least ratio. The bcs
   passives then take about 0.3 dB of gain through the rsil share of the
   loads (rsil falls 14% where rppd falls 10%) and about 0.3 dB through the
   coupling divider (cap_cmim 10% low against the gate-node load). Three ways
   were weighed before the cause was measured, and none of them was built:

   - the same rsil share in RB as in the loads, which cancels the passives'
     term of the gain but also the tilt that the loads' rsil gives against
     the drift, so the drift would need another cure;
   - larger couplings or less load on the gate nodes, which changes the
     drawn core;
   - less gain in stage 5 and more in stages 1 to 4. The flatness depends on
     the signal at stage 5's input, not on stage 5's own gain, so 1 dB moved
     from stage 5 to the first four stages raises that signal by 1 dB at the
     same chain gain. It also moves the taps of rect1 to rect4 by 0.25 dB a
     stage against rect5, which the tap_spacing row (1 dB) must take, and
     lowers the output's limited level by 1 dB against the rectifiers'
     saturation voltage.

RSSI amplifier and trims
------------------------

Series shorting switches unusable
   A transmission gate of 2 um and 4 um has 47 kOhm of on-resistance at 0.55 V
   at slow, so switches that short feedback segments do nothing there. The
   feedback string uses Kelvin taps, so no switch resistance enters the
   transimpedance.

Phase margin low at the low output level
   The amplifier gave 47 degrees with its output near 0.25 V, because the
   40 uA output stage kept only 23 uA once the feedback current was taken. A
   10 uA input tail and a 50 uA output sink give 68.7 degrees at tt.

Ripple against settling
   With two taps of rectified sine, poles near 300 kHz left 2.5 mV of 4 MHz
   ripple, and poles at 260 kHz made slow settling 3.49 us against 3.5 us.
   The poles stay at 300 kHz. The ripple figure of the block bench is taken
   with one tap rectifying and one saturated, and with the whole 9 uA as a
   rectified sine it is 2.1 to 2.5 mV at tt.

Decoded Kelvin string too slow to simulate
   The first feedback network decoded 5 bits into 32 Kelvin tap pairs with
   about 400 transistors, which made every transient of the whole macro four
   times slower (gain bench at tt: 25 s through signoff sim with it, 6 s in a
   probe run with a plain resistor in its place). The network now senses both ends of the selected span: a
   three-level PMOS tree picks one of eight coarse taps for the amplifier
   input, a two-level transmission-gate tree picks one of four fine taps for
   the filter resistor, and ISUM is tied to the far end of the string, 80
   devices in all. Neither tree carries the summed current, so no switch
   resistance enters the transimpedance.

Reference stuck at zero
   A supply cascode gated from the summing-node reference left the reference
   at 1 mV at 1.08 V, because the reference comes from the same branch and
   zero was a stable state. The cascode gate is taken from NC of the bias cell.

Worst slope code missed by the loop bench
   Codes 0 and 31 alone missed the lowest phase margin at fast, which falls at
   code 16 because the force switch changes the summing node's impedance there.
   The rssi_loop bench runs codes 0, 15, 16 and 31.

Offset current sized for the planned quiescent current
   The fixed offset source was sized for 36 uA of rectifier quiescent current,
   but the rectifiers draw 17 uA, so the RSSI sat near 0.07 V at 1 mV and
   0.27 V at 100 mV in the tt demonstration run. The source was cut from 21 to
   14 units of 2.5 uA, which gives 0.291, 0.515 and 0.719 V at 1, 10 and
   100 mV at mid codes (the same run, schematic).

Rectifier tails in triode at -40 C
   With the pair devices at 0.2 um, whose higher threshold lowers the pairs'
   common source, the tail cascodes gated from NC sat at 0.02 V drain to
   source at tt and -40 C (pair sources at 0.20 V), and the unit devices below
   them were in triode. The tails are now plain NR units, with 0.09 V of
   margin at the same point (operating point of the macro in a probe deck, schematic).

Wide single fingers are not a sum of narrow ones
   The amplifier's output device drawn as one 160 um finger (l=0.3 um) needed
   0.63 V of gate drive for 15.6 uA at tt, and as eight 10 um fingers 0.36 V.
   A single 100 um finger gave only 32 uA at 0.68 V at ss, 85 C, so the
   amplifier could not pull its output up and the sensed summing point sat
   196 mV from VREF at 1.08 V (probe runs of the macro at 10 mV, schematic).
   The amplifier's devices are now drawn with fingers of 10 um or less, and
   each replica in the RSSI block uses the finger width of the rectifier
   device that it copies.

Amplifier output sink too small for the ripple
   With the output sink cut from 50 uA to 30 uA, the 4 MHz ripple current
   through the 16 pF filter capacitor turned the output device off once a
   cycle, the sensed summing point sat 8 to 11 mV from VREF at tt, and the
   RSSI at 10 mV read 0.34 V instead of 0.50 V. The sink is back at 50 uA,
   which gives 1.1 to 2.0 mV at tt and at ss, 85 C, 1.08 V (probe runs at 10 mV,
   schematic).

Sensed summing point off VREF
   The sensed tap sat up to 4.6 mV from VREF at tt, 5.9 mV at slow and 3.6 mV
   at fast between 1 and 100 mV (rssi_drift, schematic), largest at 30 mV
   with the output mid-range. The tap itself carries no current. The 4 MHz
   ripple does not set the error either: 10 pF from ISUM to VSS halved the
   ripple at the sensed tap (23 to 13 mV peak to peak at 30 mV) and left the
   error at 3.1 mV (probe runs of the macro at tt, 27 C, mid codes, with the
   reference of attempt 1 under "Summing node above the sources"). The error
   came from the output stage. xm5 carries the 50 uA sink less the feedback
   current, 30 to 50 uA from 1 to 100 mV, while the mirror at a third of xm5
   balanced it near 16 uA, so the input pair had to hold xm5's gate away from
   the mirror diode. With the mirror cut to 6 um the error fell to -0.70 mV at
   30 mV and 0.84 mV at 1 mV, but the lower diode left the input device xm1
   24 mV of saturation margin at ss, 85 C, 1.08 V. xm5 is now 128 um in 16
   fingers with the mirror unchanged, which gives -0.46 mV at 30 mV and
   0.65 mV at 1 mV at tt, and keeps 78 mV on xm1 at ss, 85 C, 1.08 V.
   rssi_drift reads 1.13 mV at tt, 1.52 mV at slow and 1.16 mV at fast on the
   schematic and 1.20, 1.51 and 1.21 mV with the extracted core, and
   rssi_loop 81.0, 82.8 and 78.5 degrees.

Slope code without effect next to code 16
   With offset and temperature-term sources of single 2 um PMOS devices, the
   summing node's move with the code (up to 0.1 V through the unsensed end of
   the string) changed their current enough that the slope at code 14 read
   12.32 mV/dB against 12.36 mV/dB at code 16, and the secant step of the trim
   jumped to code 0 (rssi_trim at tt, schematic). The sources are now 8 um
   long, and code 13 reads 2% below code 16.

Reference replica passed the supply on
   The replica pair devices, drawn at 0.2 um like the rectifier's with their
   drains on VDD, moved VREF by 17 mV between 1.08 V and 1.32 V at tt, of which
   about 6 mV came from their own drain-induced barrier lowering. They are now
   cascoded from VCAS as in the rectifier, and VREF moves 10.6 mV, exactly as
   VCM does (operating point in a probe deck, schematic).

Slope rose with temperature
   At mid codes the slope between 1 and 100 mV rose about 0.04%/K, which left
   a tilt of -1.1 dB at -40 C and +1.2 dB at 85 C that no offset term removes
   (rssi_drift at tt, schematic). Part of the rise is the rppd tempco of the
   feedback string. About 15% of the string's base resistor is now rhigh, and
   the tilt at tt is within 0.3 dB at both ends.

Intercept code at the end of its range
   The trim set intercept code 63, the end of the range, at slow and 0 at
   fast, against 8 to 55 (rssi_trim at 85 C and 1.08 V, commit 9a4f059,
   schematic). Before the intercept step the RSSI at 10 mV read 62 mV high at
   slow (slope code 9) and 69 mV low at fast (slope code 24), and the DAC
   covered 64 mV each way.

   VCM is not the cause. At 27 C and 1.2 V the replica pair's source node
   sits at 0.343, 0.332 and 0.347 V at tt, slow and fast, because the NB gate
   drop in VCM and the pair's gate drop cancel. The spread comes from the diode
   xvrc on top of the resistor drop in VREF (0.188, 0.226 and 0.151 V), which
   moves VREF by +40 mV and -46 mV, and from the temperature term. That term
   is an NB copy, which follows 1/rppd, into a transimpedance that the slope
   trim holds at the same value at every corner, so it moves the RSSI about
   21 mV each way (operating points of the macro at zero input and mid codes,
   schematic). A resistor in place of the diode does not help. Fed from the NR
   line its drop spreads 10% with rppd, and fed from the NB line it rises with
   temperature, which doubles the temperature term and its spread. A pedestal
   without spread needs a reference that holds over process and temperature,
   which the macro does not have.

   The DAC's unit current is now 147 nA (17 units in the reference instead of
   34), which gives 3.75 mV a code (0.31 dB) at the RSSI, and four fewer
   offset fingers keep tt at code 32. The trim scales the intercept step by the
   slope read at the final slope code instead of by the nominal law, because
   the slope code makes up for the resistor spread and leaves the trimmed
   transimpedance, and with it the step, the same at every corner. At fast and
   code 24 the law had put the step at 4.15 mV where it was 3.78 mV.
   With the temperature term of "Trimmed RSSI low at 85 C and 1.08 V" the
   trim sets intercept codes 33, 51 and 14 with slope codes 16, 9 and 24 at
   tt, slow and fast (rssi_trim, commit 6fbbc76, schematic).

Trimmed RSSI low at 85 C and 1.08 V
   The whole run of commit f85e869 read 2.40 dB at fast, 2.21 dB at tt and
   2.07 dB at slow at 85 C and 1.08 V, with the RSSI 20 to 35 mV low, because
   the chain gain fell at low supply and when hot and VREF followed VCM down.
   With the stage pairs cascoded on VCP the same bench reads 0.47 dB at tt,
   0.38 dB at slow and 0.38 dB at fast there (rssi_trim, commit 9a4f059,
   schematic). The trimmed RSSI then tilted with temperature. At 1.08 V it read
   up to 24 mV low at -40 C at slow (2.04 dB) and up to 9 mV high at 85 C at
   fast (rssi_trim with --temps=-40,27,85, commit 5642ae6, schematic). The
   temperature term has eight units in place of seven, and two fewer offset
   fingers hold the intercept. The table gives the largest error over 1 to
   100 mV after a trim at 27 C and 1.2 V (rssi_trim with --temps=-40,27,85,
   commit 6fbbc76, schematic).

   ======  ======  ========  ========  ========
   corner  supply  -40 C     27 C      85 C
   ======  ======  ========  ========  ========
   tt      1.08 V  0.75 dB   0.48 dB   0.27 dB
   slow    1.08 V  1.34 dB   0.27 dB   0.66 dB
   fast    1.08 V  0.67 dB   0.35 dB   0.24 dB
   tt      1.32 V  0.57 dB   0.81 dB   0.92 dB
   slow    1.32 V  0.82 dB   0.73 dB   0.99 dB
   fast    1.32 V  0.77 dB   0.49 dB   0.74 dB
   ======  ======  ========  ========  ========

   The worst case is slow at -40 C and 1.08 V, where the RSSI reads 16 mV low
   at 1 mV and 6 mV low at 100 mV, from the chain gain that falls when cold
   (see "Temperature drift left by the chain gain").

Slow settling near mid-rail at slow
   At slow, -40 C and 1.08 V the RSSI settled with a time constant of about
   1.6 us where it read near 0.66 V, against about 0.7 us at other levels,
   so the 30 dB and 35 dB levels of the rssi_trim sweep had to last 9.5 us
   (see "Trim and sweep read before the RSSI settled"). The slow part came
   from the transmission gates that pick the fine tap for the second filter
   pole (xf0p to xf5n in atil_rfb). Their PMOS devices were single fingers of
   32 um and their NMOS devices single fingers of 16 um, which the model
   conducts far worse than the same width in narrow fingers (see "Wide single
   fingers are not a sum of narrow ones"). Two gates in series carry OUTSENSE,
   and near mid-rail, cold and at low supply, they added up to about
   140 kOhm to the 82 kOhm resistor of the second pole. The gates are now
   drawn in 8 um fingers (ng=4 on the PMOS, ng=2 on the NMOS).

   The table gives the small-signal resistance of one gate against the
   voltage of its channel (ac probe at 1 kHz of one gate, schematic).

   ===================  ========  =======  =======  =======  =======
   condition            fingers   0.55 V   0.60 V   0.66 V   0.70 V
   ===================  ========  =======  =======  =======  =======
   slow, -40 C, 1.08 V  one       3.0 k    17.1 k   72.2 k   21.5 k
   slow, -40 C, 1.08 V  8 um      3.4 k    2.0 k    0.69 k   0.43 k
   slow, 27 C, 1.08 V   one       1.5 k    4.8 k    11.3 k   5.2 k
   tt, -40 C, 1.08 V    one       1.1 k    3.3 k    6.8 k    2.7 k
   tt, 27 C, 1.2 V      one       0.21 k   0.32 k   0.58 k   0.77 k
   ===================  ========  =======  =======  =======  =======

   The block probe below drives atil_rssi with the stand-ins of the
   rssi_block deck and steps the summed current by 2 uA (about 60 mV at the
   RSSI) every 8 us from 27.4 uA, without ripple. The time constant is fitted
   from 1 us to 3.5 us after each step (slow corner, schematic). With the
   gates in fingers it no longer depends on the level, so nothing else in
   atil_rssi or atil_tia adds a slow part.

   ===========  ===================  ===============  ===============
   codes        RSSI                 before           after
   ===========  ===================  ===============  ===============
   16 and 32    0.30 to 0.54 V       0.81 to 0.84 us  0.81 to 0.84 us
   16 and 32    0.60 V               1.02 us          0.83 us
   16 and 32    0.66 V               1.75 us          0.82 us
   16 and 32    0.72 V               0.92 us          0.81 us
   16 and 32    0.78 to 0.96 V       0.81 to 0.83 us  0.81 us
   9 and 48     0.33 to 0.54 V       0.74 to 0.78 us  0.74 to 0.79 us
   9 and 48     0.60 V               0.94 us          0.77 us
   9 and 48     0.65 V               1.67 us          0.76 us
   9 and 48     0.71 V               0.97 us          0.76 us
   9 and 48     0.76 to 0.87 V       0.77 to 0.79 us  0.76 to 0.77 us
   ===========  ===================  ===============  ===============

   At tt and 27 C the same probe reads 0.65 us at every level before and
   after.

   The rows that the RSSI path sets moved as below. The block rows come from
   ``signoff sim signoff/atil.toml rssi_loop rssi_block --corner tt,slow,fast
   -j 3`` on the schematic, before on commit 44e0786 and after on commit
   762d4e5. The macro rows come from ``signoff sim signoff/atil.toml BENCH
   --corner CORNER`` on the extracted core, with the temperature and supply
   named, after on commit 5a9cf9c with the lengths of "Level lengths from
   long runs". Before, rssi_trim ran with the atil_rfb and the level lengths
   of commit 44e0786 on a scratch configuration. The wake_up and idd_active
   figures before are from the `.ci/run` of commit 54bbe3a.

   ===============  ===================  =========  =========
   row              where                before     after
   ===============  ===================  =========  =========
   rssi_stability   tt                   80.97 deg  81.45 deg
   rssi_stability   slow                 82.75 deg  83.25 deg
   rssi_stability   fast                 78.47 deg  78.95 deg
   rssi_settle      tt                   2.47 us    2.47 us
   rssi_settle      slow                 3.10 us    3.10 us
   rssi_settle      fast                 1.96 us    1.96 us
   rssi_ripple      tt                   1.02 mV    1.02 mV
   rssi_ripple      slow                 0.78 mV    0.78 mV
   rssi_ripple      fast                 1.36 mV    1.36 mV
   rssi_trimmed     slow, -40 C, 1.08 V  0.986 dB   1.006 dB
   isum_regulation  slow, -40 C, 1.08 V  0.769 mV   0.770 mV
   rssi_trimmed     fast, 85 C, 1.08 V   1.069 dB   1.071 dB
   isum_regulation  fast, 85 C, 1.08 V   1.083 mV   1.081 mV
   rssi_trimmed     tt, -40 C, 1.08 V               0.407 dB
   isum_regulation  tt, -40 C, 1.08 V               0.775 mV
   rssi_trimmed     slow, -40 C, 1.32 V             0.726 dB
   isum_regulation  slow, -40 C, 1.32 V             0.491 mV
   rssi_trimmed     fast, -40 C, 1.08 V             0.525 dB
   isum_regulation  fast, -40 C, 1.08 V             0.772 mV
   idd_active       tt                   0.781 mA   0.781 mA
   wake_up          slow                 7.39 us    7.39 us
   ===============  ===================  =========  =========

   With the lengths of commit 44e0786 the new circuit reads 0.986 dB and
   0.769 mV at slow, -40 C and 1.08 V, so the shorter levels move the
   trimmed error there by 0.02 dB. Their readings lie 0.22 to 0.38 mV below
   those of the same levels held 20 us in the runs of "Level lengths from
   long runs". At slow, 85 C and 1.08 V the trimmed error reads 0.849 dB
   and isum_regulation 1.336 mV, and the readings lie 0.20 to 0.33 mV below
   those of the long levels.

Trim and benches
----------------

Slope code overshoot
   In the first whole run the trim chose slope code 27 at tt from the nominal
   law of 1.35% a code, but the slope then read 12.67 mV/dB instead of
   12.0 mV/dB, which left 1.1 to 1.5 dB of error at 27 C. The summing node
   moves with the code and the offset source's output resistance with it, so
   the slope changes more per code than the resistor string does. The trim
   now corrects the slope code once by a secant through its first two
   readings, and the error at tt and 27 C is 0.77 to 0.81 dB in the whole
   sign-off run that the README records.

Loop bench operating point at slow
   The rssi_loop bench failed its operating point at slow, where gmin and
   source stepping both fail with the loop closed through the 1 TH break. The
   bench sets nodesets near the solution on the amplifier output, the summing
   node and the bias lines.

Duty measured before the couplings settle
   The duty bench first measured four periods right after the operating point,
   while every coupling still held the offset of the stage before it. In steady
   state a coupling holds the mean of the clipped waveform instead, which moves
   the crossings. The bench then kept 5 mV on for 45 us, three coupling time
   constants of the slow corner, and measured the four periods after that, and
   thirty mismatch samples at tt gave 49.55 to 50.55% (`.ci/run` of commit
   5f2ea00). It now settles for 20 us, because its samples run at tt alone
   (see "Duty settling shortened to 20 us").

Drift read before the RSSI settled
   The drift bench held each level for 2.5 us, where the RSSI was still rising
   about 12 mV in the last 0.5 us of every step, so the drift compared two
   unsettled readings. At slow and -40 C the 30 mV reading came out 1.6 dB low
   against 0.3 dB at its neighbours (whole run of commit 8d55b62). Each level
   is now held for 6 us. At tt and slow the largest RSSI change then reads
   0.55 and 0.67 dB, against 0.69 and 1.62 dB with the short steps
   (rssi_drift, commit 119fa0d, schematic). The trim bench then held 4 us a
   step, where the mean over the last 1 us still rose about 0.8 mV from one
   window to the next on a 5 dB sweep step and 5.2 mV on the 100 mV trim
   reading (rssi_trim at tt, schematic). The next note gives the level lengths
   that both benches use now.

Trim and sweep read before the RSSI settled
   Each RSSI reading is the mean over the last 1 us of its level, and it
   stands for what a production tester reads, so it must have settled. The
   trim bench held every level for 4 us. In a probe run of rssi_long with
   30 us levels (branch settle, slow, extracted core, codes 16 and 32), the
   reading 4 us into a level was 1.8 to 3.4 mV below its settled value on the
   5 dB sweep steps and 12.9 mV below on the 30 dB level. The levels that start
   from the operating point with no signal read 5.2 mV low (the sweep's 1 mV)
   and 8.0 mV low (the trim's 3 mV), and the trim's 100 mV level 11.7 mV low.
   Each level now lasts until its reading is within 0.5 mV of settled at slow,
   which leaves 0.1 mV of the 0.6 mV (0.05 dB) allowed.

   =========================  ===========================  ======================
   run                        levels                       length of a level
   =========================  ===========================  ======================
   trim reading, 27 C, 1.2 V  3 mV from the operating      6 us, then 6.75 us
                              point, then 100 mV
   trimmed sweep              1 to 100 mV in 5 dB steps    6 us, 9.5 us at 30 dB
                                                           and 35 dB
   drift bench                1, 3, 10, 30 and 100 mV,     6 us, 10.5 us at 30 mV
                              after 4 us at 0.1 mV
   =========================  ===========================  ======================

   At slow, -40 C and 1.08 V the RSSI then settled with a time constant of
   about 1.6 us where it read near 0.66 V, against about 0.7 us at other
   levels. The slow part followed the RSSI's own level, not the input's. At
   codes 16 and 32 it fell on the 30 dB level (0.667 V) and the drift bench's
   30 mV level (0.661 V). With the codes that the trim sets there (9 and 48)
   it fell on the 35 dB level (0.660 V), whose reading still rose 1.15 mV in
   the last 0.5 us of a 6 us level (commit d307a94) and 0.13 mV with 9.5 us
   (commit 7895608), both rssi_trim at slow, -40 C and 1.08 V on branch
   settle, extracted core. Both levels were therefore held longer. The
   cause was later found in the slope-trim string's transmission gates (see
   "Slow settling near mid-rail at slow"), and the lengths now in use are
   under "Level lengths from long runs". At slow the other judging
   conditions (-40 C at 1.32 V, 27 C and 85 C) showed no slow part, and no
   level's reading rose by more than 0.19 mV in its last 0.5 us.

   With these lengths the trim sets slope code 9 and intercept code 48 at
   slow, against 10 and 46 with 4 us levels in the run that the README
   records, and 16 and 33 at tt as before (rssi_trim, commit 7895608 of branch
   settle, extracted core).

   The rssi_long bench (see "Level lengths from long runs") recorded the
   comparison at codes 16 and 32. On the extracted core at commit 7895608 of
   branch settle it printed the figures below in 29 minutes. A negative
   difference is a reading below the settled one.

   ===================================  ==========================================
   run                                  reading at its length minus at 20 us
   ===================================  ==========================================
   trim reading, 3 mV and 100 mV        -0.456 and -0.352 mV
   sweep, 0 to 20 dB                    -0.307, -0.099, -0.105, -0.121, -0.153 mV
   sweep, 25 to 40 dB                   -0.387, -0.387, -0.027, -0.158 mV
   drift, 1, 3, 10, 30 and 100 mV       -0.260, -0.199, -0.290, -0.435, -0.340 mV
   settle_err_mv                        0.456 mV
   drift_settle_err_mv                  0.435 mV
   long_tail_mv                         0.034 mV
   ===================================  ==========================================

Level lengths from long runs
   With the transmission gates of atil_rfb in fingers (see "Slow settling
   near mid-rail at slow"), the level lengths of rssi_trim were set again
   from long runs. Every level of a run was held 20 us. For each level the
   bench took the time after which the mean over the last 1 us stays within
   0.5 mV of its value at 20 us (``<level>_settle_us``). Each length is the
   longest of these times over the runs, rounded up to 0.1 us, which leaves
   0.1 mV of the 0.6 mV (0.05 dB) allowed.

   The runs used a scratch configuration under build/probe/ that includes
   signoff/atil.toml and adds rssi_long as three benches with the options
   ``--sequences trim_mid,trim_trimmed,sweep_trimmed``,
   ``--sequences sweep_mid`` and ``--sequences sweep_trimmed``, for example::

      signoff sim build/probe/long.toml long_trimmed --corner slow --at temp=85 --at vdd=1.08 -j 1

   Every run simulated the extracted core at commit 0f1336c of branch
   settle. The trimmed codes are those that the bench's own trim set, as in
   a judging run of rssi_trim. The trim reads both levels at intercept code
   32, at slope code 16 and then at the slope code it chose.

   ======  =================================  =================================
   level   settling time (us)                 length
   ======  =================================  =================================
   3 mV    4.95 (tt, codes 16/32)             6.0 us
           5.94 (slow, 16/32), 5.53 (9/32)
           4.11 (fast, 16/32), 4.15 (24/32)
   100 mV  5.36 (tt, codes 16/32)             6.4 us
           6.36 (slow, 16/32), 5.92 (9/32)
           4.41 (fast, 16/32), 4.43 (24/32)
   ======  =================================  =================================

   The trim levels above run at 27 C and 1.2 V with each corner's process,
   from the operating point with no signal. The sweep levels below run at
   the temperature and supply named, with the codes that the trim set there
   and at mid codes.

   ======  ==========  ==========  ==========  ==========  ==========  ==========  ======
   input   slow,       slow,       slow,       slow,       tt, -40 C,  fast,       length
           -40 C,      -40 C,      85 C,       85 C,       1.08 V,     -40 C,
           1.08 V,     1.08 V,     1.08 V,     1.08 V,     16/33       1.08 V,
           16/32       9/48        16/32       9/48                    24/15
   ======  ==========  ==========  ==========  ==========  ==========  ==========  ======
   1 mV    5.62        5.22        5.45        5.08        4.71        3.94        5.7 us
   5 dB    4.89        4.53        4.87        4.52        4.13        3.48        4.9 us
   10 dB   4.94        4.58        4.87        4.52        4.16        3.48        5.0 us
   15 dB   4.98        4.62        4.95        4.56        4.18        3.52        5.0 us
   20 dB   5.10        4.67        4.96        4.58        4.20        3.54        5.1 us
   25 dB   5.07        4.80        4.99        4.62        4.24        3.56        5.1 us
   30 dB   5.05        4.75        4.98        4.61        4.27        3.55        5.1 us
   35 dB   4.99        4.68        4.94        4.60        4.21        3.54        5.0 us
   40 dB   4.96        4.65        4.91        4.58        4.18        3.50        5.0 us
   ======  ==========  ==========  ==========  ==========  ==========  ==========  ======

   The slowest levels are those at mid codes at slow, where the slope is
   about 13.3 mV/dB and each 5 dB step is largest. Before the fix the same
   run at slow, -40 C, 1.08 V and codes 9 and 48 read 5.23, 4.54, 4.58,
   4.62, 4.66, 4.76, 5.69, 8.92 and 5.24 us, with a time constant of
   1.66 us on the 35 dB level (0.665 V) against 0.74 us after (same command
   on a scratch configuration with the atil_rfb of commit 44e0786, extracted
   core).

   A judging run of rssi_trim now simulates 12.4 us for each trim reading
   and 45.9 us for its sweep, against 12.75 us and 61 us before. The trim
   takes one reading at tt (slope code 16) and two at slow and fast, so a
   judging run simulates 58.3 us at tt and 70.7 us at slow and fast,
   against 73.75 and 86.5 us, and the 18 judging runs of a whole run
   1,198 us against 1,480 us.

   The rssi_long bench in `make records` runs the trim of a judging run
   at its corner, then the trim levels at mid codes and at the trimmed
   slope code, the sweep at mid codes and at the trimmed codes, and the
   levels of the drift bench, every level held 20 us. It prints each
   level's reading at the bench's own length minus that at 20 us
   (``<level>_diff_mv``), each level's settling time, the largest
   difference over rssi_trim's levels (settle_err_mv) and over the drift
   bench's (drift_settle_err_mv), and long_tail_mv, the largest change of
   a reading over the last 5 us of a long level. The option ``--sequences``
   runs only some of these, as in the runs above.

   ``signoff sim records/atil_records.toml rssi_long --corner slow -j 1``
   on commit 5a9cf9c (extracted core) took 3,333 s of one core on the
   shared machine and printed the figures below. The trim set codes 9 and
   48. A negative difference is a reading below the settled one.

   ===============================  ============================================
   run                              reading at its length minus at 20 us
   ===============================  ============================================
   trim, codes 16 and 32            -0.456 and -0.479 mV
   trim, codes 9 and 32             -0.236 and -0.297 mV
   sweep, codes 16 and 32           -0.444, -0.490, -0.458, -0.488, -0.497,
                                    -0.482, -0.467, -0.495, -0.476 mV
   sweep, codes 9 and 48            -0.224, -0.282, -0.271, -0.288, -0.270,
                                    -0.334, -0.314, -0.325, -0.315 mV
   drift, 1, 3, 10, 30 and 100 mV   -0.276, -0.199, -0.311, -0.038, -0.283 mV
   settle_err_mv                    0.497 mV
   drift_settle_err_mv              0.311 mV
   long_tail_mv                     0.029 mV
   ===============================  ============================================

   The drift bench then still held its 30 mV level for 10.5 us. Its levels
   settle in 5.38 to 5.64 us in the same run, so every level now lasts
   6 us, and on the same waveform the 30 mV level cut at 6 us reads
   0.280 mV low.

Judging runs shared one trim
   The trim bench kept its ngspice runs under build/cache/ngspice, keyed by a
   digest of the deck and of every file it read, so the six judging runs of a
   corner shared one set of trim readings at 27 C and 1.2 V. Benches share no
   results and write no cache, so the kept runs are gone, and every judging
   run of rssi_trim takes its own trim readings and its own sweep.

Duty settling shortened to 20 us
   The duty bench now settles for 20 us in place of 45 us before its four
   measured periods, because its samples run at tt alone, where a coupling's
   time constant is about 9.6 us. Mismatch samples 1 and 2 at tt read
   49.8591% and 50.0079% with 45 us and 49.9144% and 50.0241% with 20 us, a
   shift of 0.055 and 0.016 points against the 45 to 55% limits (extracted
   core, probe runs on branch records: `signoff sim signoff/atil.toml duty
   --corner tt --samples 2 -j 2` with the 20 us deck, and the same command on
   a scratch configuration under build/ with the 45 us deck of commit
   8c453b3). A sample took 103 to 109 s in place of 211 to 223 s, two runs
   side by side on the shared machine.

Wake-up read at 16 us
   The wake bench reads the final output amplitude and RSSI at the end of a
   16 us run, while the 15 us couplings of the slow corner still settle. Its
   four 2 mV runs at slow were run again for 60 us (a scratch copy of
   benches/wake.sp with one enable phase a deck, `signoff sim` at slow on
   the cells of commit f3ca06c, which 58fca4f keeps, extracted core), and atil.post.wake_run read each run
   twice, cut at 16 us and whole. The slowest run settles at 7.37 us when
   read at 16 us and at 7.47 us when read at 60 us, and the final RSSI moves
   by 0.5 mV (0.3443 V against 0.3448 V). One run whose output entered its
   1 dB band early reads 1.95 us at 16 us and 5.00 us at 60 us, below the
   slowest. The 16 us run therefore stands for the wake_up row.

CI over its time
   The `.ci/run` of commit 54bbe3a passed in 39.3 minutes on 8 cores with
   16,605 s of runs, against 30 minutes and 8,000 s. rssi_trim alone took
   9,256 s: its 18 judging runs each take their own trim and hold every level
   until it settles, about 1,480 us of simulated time in all, and with eight
   runs side by side one microsecond cost about 6.3 s of one core, against
   the 2.7 s on which the plan's estimate rests. The wake bench, whose deck
   did not change, took 1.53 times its time in the `.ci/run` of commit
   8c453b3, so the machine was also slower that day. Two causes were in the
   design's reach. The 30 and 35 dB sweep levels lasted 9.5 us instead of
   6 us because of the slow RSSI settling near 0.66 V at slow, which is now
   fixed, and the levels now give the 18 judging runs about 1,200 us (see
   "Level lengths from long runs"). The wake bench, whose three runs are
   single decks of about 11 minutes, starts after the duty samples and ends
   the run alone for 5 minutes, which is not changed yet. The `.ci/run` of
   commit 8378e5d, with the shorter levels, passed in 59.3 minutes on 5 of
   the 8 cores with 17,562 s of runs (rssi_trim 8,518 s), while `make
   records` and `make crossings` ran on the other three and slowed every run
   by about 1.2 times (the unchanged duty deck took 3,705 s against 3,075 s).

   The cost of a simulated microsecond was measured on one trim reading of
   rssi_trim (3 mV for 6 us, then 100 mV for 6.75 us, codes 16 and 32, tt,
   extracted core of commit 44e0786), run alone with ngspice-45. It took
   65.8 s of transient, 5.2 s a microsecond, in 2,977 accepted and 986
   rejected time points and 14,154 Newton iterations, and 80% of it is
   device evaluation. At 3 mV the step is about 6 ns (164 points a
   microsecond); at 100 mV there are 295 points a microsecond, most of them
   within 12 ns of the 2 MHz zero crossings, where steps fall to 0.2 to
   0.4 ns. The fastest nodes there are stage 5's outputs and its cascode
   sources, which slew at 0.15 to 0.21 V/ns, because each stage keeps a
   bandwidth above 80 MHz for the phase row. The gain bench, a small signal,
   costs 2.3 s a microsecond, which is where the budget's 2.7 s came from.
   The same deck with the demodulator load reduced to its wire capacitance,
   with the core's schematic in place of its extraction, or with KLU took as
   many points. The operating point of the gain deck needs 1,610, 1,810 and
   863 iterations of dynamic gmin stepping at tt, slow and fast (about 6 s
   at tt), and nodesets on the bias lines (7, 50 or 189 nodes, tt values)
   left it at 642 to 1,653 iterations. Looser integration buys time only by moving the readings. With
   reltol 3e-5 as the reference (369.06 and 735.30 mV), reltol 1e-4 reads
   0.36 and 0.39 mV low, reltol 3e-4 0.67 and 0.78 mV low for 1.36 times
   fewer iterations, and trtol 14 0.57 and 0.65 mV low for 1.19 times fewer,
   while reltol 1e-3 stops with a time step too small at IREF. Eight copies of
   a short run side by side took 1.1 times as long as one on the idle
   machine, so the sum of runs hardly depends on how many run at once.

Open failures
-------------

These have a cause but no fix yet, and their rows stand in signoff/pending.
Figures come from `signoff sim` runs of the named bench or from probe runs,
each named with its corner.

Chain gain drifts with temperature
   From 27 C to -40 C and 85 C the chain gain moves -0.45/-0.20 dB at tt,
   -0.48/-0.20 dB at slow and -0.33/-0.56 dB at fast (rssi_drift, whole run of
   commit 8d55b62, schematic), against 0.2 dB. Before the stage cascodes it
   moved +0.04/-1.12, +0.34/-1.56 and -0.11/-0.55 dB. The fixes and attempts
   are in "Pairs' drain voltage took the supply" and the entries after it. What
   is left is a curvature, low at both ends, which no linear tempco in the
   loads can take out. The rsil share sets the tilt. Before the core's
   cascode was boosted, loads of rppd alone left +0.16/-0.51 dB at tt and
   +0.45/-0.86 dB at slow, and a 5% share -0.27/-0.15 and +0.01/-0.50 dB.
   With the boosted core, a 17% share leaves the figures above. The core's 4x
   drains held 75 mV above the 1x drain gave -0.42/0.00 dB at tt and
   -0.36/-0.15 dB at slow, but start-up at slow took 2.32 us against 2 us.
   These figures come from signoff sim of the gain bench on uncommitted
   variants between commits 9a4f059 and b872904, schematic.

Summing node above the sources at ss, 85 C and 1.08 V
   The rectifier's small side needs its summing node at least its common
   source plus half the limited level plus two saturation voltages and their
   margins, while the offset, temperature-term and intercept sources above it
   need their saturation voltage and margin below VDD. At zero input ISUM sits
   up to 0.1 V above VREF, because the amplifier senses a tap and the net
   current flows through the unsensed end of the string, and at 300 mV it
   sits about 30 mV below VREF.

   The margins below come from a probe run of the macro at mid codes
   (schematic). It holds zero input for 8 us and then 300 mV for 6 us, and
   takes VDS minus VDSAT (the model's vdss) of every rectifier device, of the
   sources above ISUM and of the amplifier over the last 2 us of each level.
   At 300 mV a device counts only while it carries at least half its
   zero-input current, because a device that the signal turns off needs no
   margin. The figures are the smallest over the six rectifiers. The
   temperature-term source reads within 1 mV of the offset source, and the
   intercept source at least 15 mV more.

   ====================================  =========  ========  =======  =======  ======
   run, ss and 1.08 V unless named       offset     small     small    pair     large
                                         source     cascode   device   tail     device
   ====================================  =========  ========  =======  =======  ======
   before, 85 C, zero input              94 mV      -21 mV    162 mV   189 mV   172 mV
   before, 85 C, 300 mV                  216 mV     -123 mV   -12 mV   179 mV   18 mV
   attempt 1, 85 C, zero input           46 mV      67 mV     126 mV   186 mV   133 mV
   attempt 1, 85 C, 300 mV               163 mV     -71 mV    -39 mV   176 mV   -21 mV
   attempt 2, 85 C, zero input           53 mV      83 mV     104 mV   185 mV   112 mV
   attempt 2, 85 C, 300 mV               171 mV     -57 mV    -59 mV   174 mV   -41 mV
   attempt 2, -40 C, zero input          208 mV     198 mV    139 mV   79 mV    146 mV
   attempt 2, -40 C, 300 mV              325 mV     75 mV     31 mV    72 mV    45 mV
   attempt 2, tt, 27 C, 1.2 V, zero      290 mV     101 mV    94 mV    151 mV   104 mV
   attempt 2, tt, 27 C, 1.2 V, 300 mV    403 mV     -26 mV    -46 mV   141 mV   -29 mV
   attempt 3, 85 C, zero input           58 mV      79 mV     104 mV   185 mV   112 mV
   attempt 3, 85 C, 300 mV               176 mV     -61 mV    -59 mV   174 mV   -41 mV
   ====================================  =========  ========  =======  =======  ======

   Attempt 1 raised VREF by 45 mV (rdelta from 81 um to 112 um) and lowered
   VCAS by 47 mV (rdrain from 207 um to 176 um), with two more offset fingers
   to hold the RSSI at 1 mV. At zero input the offset source fell to 46 mV.
   Attempt 2 raises VREF by 37 mV and lowers VCAS by 64 mV (rdelta 106 um,
   rdrain 160 um), which gives every stacked device at least 52 mV at zero
   input from -40 C to 85 C at ss and 1.08 V, and splits the shortfall at
   300 mV and 85 C evenly between the small cascode and the small device.
   The amplifier's output stage was rebalanced at the same time (see
   "Sensed summing point off VREF"), which changes none of these margins by
   more than 1 mV at 85 C. Attempt 3 raised VREF by 4 mV less (rdelta 103 um) to give
   the offset source more room. The trimmed error at slow, 85 C, 1.08 V rose
   from 2.07 dB to 2.49 dB (rssi_trim, schematic), because VREF's resistor
   drop is part of the temperature term, and the intercept code stayed at 63.
   Attempt 2 is in the circuit.

   At 300 mV the sum of the small cascode's and small device's margins stays
   between -110 mV and -120 mV at 85 C whatever the split, because the common source rises
   with the input peak while ISUM is capped by the offset source at zero
   input. At tt, 27 C and 1.2 V the sum is -72 mV while the offset source
   keeps 290 mV, because VREF follows VCM and not VDD, and a VREF that took
   part of VDD would bring the supply back into the RSSI. Shorting a tap
   nearer the sensed one to ISUM at more codes would
   lower the zero-input rise of ISUM, but by estimate the two series PMOS
   switches that the decoding needs (about 1 kOhm each at slow) leave that
   rise above 75% of its present value at code 16, so it was not built. A
   lower rectifier common mode (VCM in the bias cell) would close the case.

Temperature drift left by the chain gain
   At fixed mid codes the RSSI moves up to 0.55 dB from 27 C to -40 C and
   85 C at tt, 0.67 dB at slow and 0.50 dB at fast (rssi_drift with 6 us
   steps, commit e88f116, schematic). The chain gain's curvature (see "Chain
   gain drifts with temperature") lowers the readings at both ends, and the linear
   temperature term from the NB line can only tilt them. Its size was set on
   the rssi_drift bench at tt with its earlier 2.5 us steps, with the figure
   the largest change at 1 to 100 mV: 10 units 1.74 dB, 8 units 1.06 dB,
   7 units 0.72 dB, 6 units 0.57 dB, and eleven single-finger half units
   0.92 dB (their current falls short of half the two-finger unit's). Six
   units are in the circuit, with
   44 offset fingers holding the intercept code near 32 at tt. The trimmed
   rows hold, because the trim takes out the part at 27 C and the rest stays
   below 1.2 dB.

Rectifier quiescent current follows the supply
   The six rectifiers' zero-input current moves 0.155 uA between 1.08 V and
   1.32 V at tt (isum bench, schematic), against 0.1 uA. The large drains'
   cascodes sit on VDD and pass about 5 mV of the supply to the large drains,
   which the 0.2 um pairs turn into a split change. Three attempts, each on
   the isum bench at tt: cascodes gated from the fixed VCAS line at 1 um,
   0.194 uA; the large side's cascodes 2 um long, 0.149 uA, but their lower
   gate drop put the large drains 44 mV above the small ones and moved the
   rest current from 17.8 uA to 16.9 uA; both sides 2 um long at equal current
   density, 0.155 uA. A second cascode on the large side needs a gate line
   above VCAS, which does not fit at 1.08 V. On the cascoded chain (isum bench
   at tt, commit 119fa0d, schematic) the large side's cascodes at 4 um and
   twice the width read 0.128 uA, at 8 um and four times the width
   0.105 uA, and both sides at 4 um 0.130 uA, against 0.156 uA now. None of
   these is in the circuit, because each multiplies the rectifiers' largest
   devices in the drawn core.

Core layout
-----------

These were met while layout/atil_core.tcl was brought to a clean
`signoff run signoff/atil_core.toml`.

Coupling capacitors clamped by the generator
   The kit's cap_cmim generator clamps w and l to 30 um, so a 44.7 um
   capacitor came out at 30 um without an error. Splitting it into parallel
   pieces is no way out, because LVS adds the perimeters of parallel MIM
   capacitors and compares them within 1%. The script lifts the generator's
   wmax and lmax and draws each coupling as one square.

Instances lost to repeated names
   The first extraction found 18 merged MOS devices against 101 in the
   schematic. Fingers of every column were placed under the same names, and
   each later placement replaced the earlier one in the script's own table, so
   most instances never reached the layout. Every instance name now carries
   its column, row and a running count, and a repeated name stops the script.

Vias with no room for their cuts
   Magic wrote no cut for 313 via areas, whose edges had been rounded to the
   grid one by one and came out 5 nm under the 0.2 um that a cut and its
   border need. Centres are now snapped before the half widths are added.
   TopVia1 needs an area of at least 0.62 um for its 0.42 um cut.

Short Metal2 pads
   Magic's DRC found 1968 Metal2 minimum-area errors (0.144 um2) at the joints
   of the series resistors and at short straps, because the generator's resistor head
   pad is 0.133 um2. The joints are drawn in Metal1 and Metal2, and every via
   pad is lengthened along its strap.

EXTBlock gaps between resistor segments
   The KLayout deck gave 364 EXTB.b errors (space or notch under 0.31 um)
   once EXTBlock was added over each resistor's pSD, because neighbouring
   segments stand 0.5 um apart with pSD that reaches over most of the gap. The
   build now merges EXTBlock over the whole core and closes gaps under 0.4 um.

Via4 on a capacitor's bottom plate
   Magic's rules refused four Via4 cuts (MIM.i) once the spines ran under the
   capacitors, because Via4 must not touch the bottom plate under the MIM.
   A bottom plate now reaches a spine under it through a Metal5 tab below the
   capacitor, or a spine beside it through a Metal5 strip.

Extracted core simulated 60 times slower
   The first gain run on the extracted core took 307 s for 0.5 us, against
   2.8 s on the schematic. Magic gives each of the 406 resistor bodies a node of
   its own, which the extraction holds to ground through 1e15 Ohm alone, and
   the coupling capacitance on those nodes (to the plates above, the spines
   and the neighbouring segments) stalled the solver. With 1e12 Ohm from every
   node to ground (rshunt in the [spice] options, about 1 pA a node) the same
   run takes 5.6 s.

Tail current 16% high in the extracted core
   The first core_gain run on the extracted core read 53.1 dB at tt against
   49.9 dB on the schematic. The stage tail had been drawn as two fingers of
   8 um where the netlist has four copies of the 4 um NB reference, and the
   wider fingers passed 16% more current in weak inversion. Every mirror device
   is now drawn with the finger width of its reference.

Gain lost to the coupling capacitors' bottom plates
   The extracted core then read 48.55 dB at tt, 1.4 dB under the schematic.
   About 100 fF sat on each gate node behind its 3 pF coupling, mostly from the
   Metal5 bottom plate to the substrate and to the resistors under it, and
   13 fF between the P and N gate nodes, half of it from their spines side by
   side. The P and N spines now
   stand apart, and Metal3 stripes under each bottom plate, tied to the top
   plate's net, carry most of the rest across the coupling, which gives
   48.90 dB, still 1.4 dB under the schematic at slow (46.74 dB against the
   48 dB floor). The netlist puts the bottom plate on the gate node, and a
   coupling with its bottom plate on the driving node would shed most of what
   remains. With the rectifier and the re-centred bias cell of the other
   branches (rssi 12e84d7, gain 8acb7a5) the extracted core read 49.42 dB at
   tt, 48.57 dB at slow and 50.10 dB at fast.

Flatness over the limit at fast
   On the extracted core the limiter read 1.53 dB of flatness at fast against
   the 1.5 dB limit (1.22 dB on the schematic), because the gate nodes'
   parasitics took 0.95 dB of gain and the 2 mV output fell to 0.407 V under a
   limited level of 0.485 V. The channel tracks now stand 1.6 um apart in
   place of 0.8 um and the spines 2.4 um in place of 1.6 um, which gives
   0.12 dB of core gain back at fast and 1.48 dB of flatness, with the core
   45 um taller. The core then reads 49.54 dB at tt, 48.68 dB at slow and
   50.22 dB at fast. The margin is 0.015 dB, so the gain at fast should rise when
   the chain is next re-centred.

Gate nodes on the coupling capacitors' bottom plates
   Every signal coupling had its Metal5 bottom plate on the gate node behind
   it, so the gate carried the plate's capacitance to the substrate and to the
   rhigh and rppd resistors drawn under it, which the 3 pF coupling divides
   against. The stage couplings (xcp, xcn) and the rect0 and rect5 couplings
   (xc0p, xc0n, xc5p, xc5n) now have their top plate on the gate or rectifier
   node and their bottom plate on the driving node, in the netlists and in
   layout/atil_core.tcl. The Metal3 stripes under each capacitor stay on the
   driving net, which is now the bottom plate's net, and keep the gate spines
   that run under the capacitor off the resistors and the substrate. Tied to
   the top plate, as before, they would have loaded the gate. Without the
   stripes the gate nodes carried the same load within 3 fF.

   A stage gate node now carries about 39 fF (N side) or 50 fF (P side) to
   nets other than its own driving net, in place of 56 fF. About 20 fF of it
   goes to the substrate from the gate's own wiring, and 9 fF on the P side
   comes from its spine, which runs under the N capacitor and so under the
   N driving net. Every figure below is from the extracted core. The core
   row comes from `signoff run signoff/atil_core.toml`, the others from
   `signoff sim signoff/atil.toml BENCH --corner CORNER`.

   ==================================  ======  ==========  ==========
   figure                              corner  before      after
   ==================================  ======  ==========  ==========
   core_gain                           tt      49.54 dB    49.78 dB
   core_gain                           slow    48.68 dB    48.90 dB
   core_gain                           fast    50.22 dB    50.48 dB
   gain                                tt      49.54 dB    49.78 dB
   gain                                slow    48.68 dB    48.90 dB
   gain                                fast    50.22 dB    50.47 dB
   gain_slow_hot (85 C)                slow    46.99 dB    47.21 dB
   gain_fast_low_supply (1.08 V)       fast    46.55 dB    46.81 dB
   limited_flatness                    tt      1.105 dB    1.049 dB
   limited_flatness                    fast    1.479 dB    1.397 dB
   limited_phase                       tt      0.52 deg    0.52 deg
   limited_phase                       fast    1.43 deg    1.47 deg
   ==================================  ======  ==========  ==========

   Turning the plates gives back about 0.25 dB of chain gain at every corner
   and takes the flatness at fast from 0.02 dB to 0.10 dB under its limit.
   The schematic reads 50.48 dB on the same gain bench at tt, so 0.71 dB is
   still lost in the layout. The load left on the gate nodes accounts for
   about 0.13 dB a stage.

Stage cascodes in narrow fingers
   With the stage cascodes added, and the pairs and cascodes drawn in eight
   fingers of 5 um as before, the extracted core read 48.89 dB at tt and
   46.95 dB at slow, under the 48 dB floor, where the schematic reads
   48.97 dB at slow (`signoff run signoff/atil_core.toml` and
   `signoff sim signoff/atil.toml gain --corner slow`, probe runs). The
   schematic has each of these devices as one 40 um finger, and the model
   does not give eight narrow fingers the current of one wide one (see "Wide
   single fingers are not a sum of narrow ones"). In the present drawing,
   eight fingers a side read 48.84 dB at tt and two fingers of 20 um read
   49.96 dB (extracted, `signoff sim signoff/atil_core.toml core_gain`). The
   pairs and the stage cascodes are now two fingers a side, the fewest that
   keep the common centroid. The rectifier devices keep the finger width of
   their netlist's ng, since the model simulates that width.

Cascode straps over the pair's straps
   The first drawing of the written-out wiring stopped on its own check:
   straps of r0_db and r0_da met in the channel between the rectifier pairs
   and their cascodes. A cascode source strap comes down from the row above to
   its track while a pair drain strap goes up from the row below, and where
   the pair's track lies higher the two overlap. The rectifier row now starts
   with its tails, so that pair a's cascodes stand over the tails and pair a,
   and pair b's cascodes, which have the highest tracks, stand beyond them.
   The stage cascodes stand over the switches and the tail for the same
   reason.

Fingers too far from a substrate tie
   The KLayout deck gave 30 LU.b errors (N+ area more than 20 um from a pSD
   tie) once the cascodes had fingers of 20 um and more and the stage pairs
   fingers of 20 um, with 2 um ties at the rows' ends. These rows now have ties
   of the fingers' own height at both ends, and the rectifier cascode row a
   third one between its two groups.

Via2 cuts too close
   The deck gave 6 V2.b errors (Via2 space under 0.22 um) where a strap from
   the row below and one from the row above landed on the same track less than
   0.52 um apart. The second strap now joins the first one's via through a
   short Metal2 piece instead of taking a cut of its own.

P and N gate tracks side by side
   The first complete drawing placed the P and N gate tracks next to each
   other in four channels, which gave 9.2 fF between g3p and g3n in the
   extracted netlist. The tracks are now ordered with a supply, bias or
   settle track between them (1.9 fF), and core_gain rose from 49.96, 48.23
   and 51.36 dB to 50.08, 48.35 and 51.50 dB at tt, slow and fast
   (`signoff run signoff/atil_core.toml`). The gate lanes no longer run under
   the coupling capacitors, so the Metal3 stripes under them are gone.

Fingers extracted one by one
   A MOS drawn as one generator call with nf 4 extracts as four transistors,
   because Magic makes a device of every gate region. Only fewer fingers give
   fewer instances. The cascoded core drawn with eight fingers a side had 468
   MOS instances, and the present one has 338. The core_gain bench at tt took
   26.1 to 31.3 s (median 29.6 s of five runs) before and 22.0 to 27.8 s
   (median 23.0 s of four runs) after (extracted,
   `signoff sim signoff/atil_core.toml core_gain --corner tt -j 1` on a shared
   machine), about a fifth less. The netlist still holds 376 resistor
   segments and about 4,480 capacitors.

Joint tracks on the supply's track
   The first drawing of the stage loads as rppd and rsil in series stopped on
   its own check: the tracks of VDD and s1_loadn_1 overlapped on track 0 of
   channel 5. The rppd segments now have their VDD ends at the bottom, so that
   the joint between each rppd and its rsil needs no track, and the joints
   between the two rppd segments of a side moved up to channel 5. A net's
   track runs wherever that net has pins in the channel, and VDD has pins on
   track 0 in every column. The joints now share places with fsn and fsp,
   whose tracks start at the PMOS switches, beyond the loads.

rsil contacts taken for rppd contacts
   The KLayout deck then gave 20 Rppd.c errors (SalBlock space to Cont, at
   least and at most 0.2 um), four a stage, at the rsil contacts. Magic writes
   EXTBlock for rsil itself, unlike rppd and rhigh, and with the rsil pair
   0.5 um from the rppd segments that EXTBlock came within 0.14 um of the rppd
   pSD. layout/finish.py closes gaps under 0.4 um, so it merged the two, and
   the deck counted the rsil contacts as contacts of an rppd under its
   EXTBlock. The rsil pair now stands 1.0 um from the rppd segments on either
   side, which leaves 0.64 um between the EXTBlocks, and the rsil needs no
   layer from layout/finish.py. `signoff run signoff/atil_core.toml` then
   passes with core_gain at 49.97, 48.77 and 49.98 dB at tt, slow and fast.

Extracted core too slow for the macro's rows
   A whole run with every macro row on Magic's netlist of the core had
   finished only four benches after 34 minutes on 8 cores. The limiter deck at
   tt took 184 s on that netlist against 69 s on the schematic (four direct
   ngspice runs side by side, circuit of commit cad47ef). Three things cost
   the time: 446 resistor-body nodes that touch only capacitors, every finger
   as its own PSP device, and every resistor segment as its own r3_cmc device
   with a thermal node. atil/reduce.py, run by `make layout`, takes the body
   nodes out by Kron reduction of the capacitance matrix, joins parallel
   fingers into one device with m, and joins the rhigh segments into sections
   of at most 200 um, lengthened by the contact heads of the joints they lose
   so that their resistance stays. The kit's resistor models carry each body's
   own capacitance to the substrate terminal, so the body nodes' coupling
   leaves in series. The reduced netlist keeps 72% of Magic's capacitance and
   ran the same deck in 72 s. Fingers joined without the rhigh sections still
   took 102 s against 83 s on the schematic, run one at a time. With eight
   runs side by side, a duty mismatch sample took 172 to 183 s on the reduced
   core and 158 to 163 s on the schematic (probe runs of the deck from the
   `.ci/run` of commit 383252a).

   The sections are a lumped view of the 1000 um bias lines. On the limiter
   deck at tt the 2 mV phase reads -6.054 deg on Magic's netlist, -6.118 deg
   with 200 um sections and -6.075 deg with 120 um ones. Whole lines read
   -7.25 deg, which is why the lines keep five sections. The flatness reads
   0.8526 dB on Magic's netlist and 0.8522 dB reduced. signoff/atil_core.toml
   still signs off the core on Magic's own netlist.

   The rssi_transfer bench reads each rectifier's current from its devices,
   and the stage bench a pair device's gm/ID, which the flat netlist
   renumbers. Those two benches and their rows now run on the schematic in
   signoff/atil_blocks.toml.

Fast-settle trunk beside the P gate track
   With the macro's rows on the extracted core, wake_up read 10.42 us at slow
   against 10 us (7.40 us on the schematic). At the fast-settle release the
   output stepped to a -0.19 V mean and took the coupling time constant to
   recover. The FS trunk ran on the track next to the P gate track in every
   stage column and coupled 2.26 fF to gNp against 0.16 fF to gNn, so its
   falling edge kicked about 30 mV of differential step into every gate node.
   FS now runs between the VSS and NB tracks, which leaves 0.160 fF and
   0.156 fF, and wake_up reads 7.38 us at slow (`signoff sim
   signoff/atil.toml wake --corner slow`, extracted, commit 92e1e3a).

rsil loads heavier in the layout
   The rsil part of each stage load is drawn as seven segments joined in
   metal, and every joint adds two contact heads, 18 Ohm at w = 0.5 um (an
   ngspice operating point of one joint at tt and 27 C). The drawn rsil is
   then 1243 Ohm against 1135 Ohm for the schematic's single device. LVS does
   not compare resistor bodies. The heads add 1.6% to each load, which by gain in
   proportion to the load is about 0.7 dB over five stages, and that makes up
   most of what the gate nodes' parasitics take. The chain gain reads
   50.86 dB at tt on the extracted core (`.ci/run` of commit 5f2ea00) against
   50.77 dB on the schematic (`.ci/run` of commit 29bf552). The schematic
   still has the single device.

Singular resistor joints at fast and -40 C
   In the first whole run on the reduced netlist (`.ci/run` of commit
   3b20e49) the rssi_trim sweep at fast, -40 C and 1.08 V took 1466 s, where
   the schematic had taken 163 s, and the whole spec check took 45 minutes. In
   the operating point ngspice found the matrix singular at joints between
   resistor segments (the rppd segments of the fast-settle resistors and the
   rhigh sections of the bias lines), fell back to gmin and source stepping,
   and then factored the matrix about 100 times slower through the
   transient. In probe runs of that deck, the first 4 us took 186 s on the
   reduced core against 11 s on the schematic. The joints touch only resistors and capacitors, which the
   schematic's single devices keep inside. signoff/atil.toml now sets
   rshunt=1e12, as signoff/atil_core.toml does, which puts about 1 pA from
   every node to ground, and the same 4 us take 10 s. Mismatch sample 1 of
   the duty bench reads 49.8119% with it and 49.8109% without.

Extraction in the layout build
   In the `.ci/run` of commit 383252a the LVS fault of signoff/atil_core.toml
   failed to build, which counts as not caught. `make layout` then also ran
   `signoff extract`, whose match refuses the deliberately wrong layout. The
   extraction and reduction now have their own target, `make extract`, which
   `make check` and the stage fault's build run after `make layout`. The LVS
   fault was caught in the `.ci/run` of commit 5f2ea00.

Block configuration held to a layout
   In the same run signoff/atil_blocks.toml, then of kind analog, failed
   tap_spacing and stage_gm_id as not drawn, because kind analog holds every
   cell to a layout. The configuration is now of kind models, like
   signoff/atil.toml, and ended SIGNOFF PASS in the `.ci/run` of commit
   5f2ea00 (schematic).
