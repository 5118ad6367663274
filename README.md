# ATIL

ATIL is a 2 MHz low-IF limiter and received signal strength indicator (RSSI) hard macro for a Bluetooth-class GFSK receiver on IHP SG13G2, designed at transistor level. It sits between the complex channel filter and the FSK demodulator. Five AC-coupled 10 dB stages limit the signal to a constant amplitude for the demodulator, and six full-wave rectifiers, five on the stage outputs and one on a stage beside the chain, are summed into an RSSI of 12 mV/dB that is trimmed in production with two codes. The radio powers the macro down between slots, so it wakes within 10 us.

```
        INP/INN
           |
     +-----+-----------------------------------------------+
     |  loss          stage1    stage2    stage3    stage4    stage5 --> OUTP/OUTN
     |     |             |         |         |         |         |
     |   rect0         rect1     rect2     rect3     rect4     rect5
     |     +-------------+---------+---------+---------+---------+--> ISUM
     +----------------------------------------------------------------+
                                                   ISUM --> TIA + 2-pole filter --> RSSI
   EN, IREF --> bias (constant-gm, start-up, power-down, fast-settle)      INT<5:0>, SLP<4:0>
```

The successive-detection limiter follows the receiver of *A 2.4-GHz CMOS Transceiver for Bluetooth* (IEEE Journal of Solid-State Circuits, 2001), section III-B, with five 10 dB stages in place of its three 8 dB stages and one 25 dB stage.

## Results

The macro's rows simulate atil_core from its layout, with atil_bias, atil_tia, atil_rfb, atil_rssi and atil_top from their schematics, at the kit's tt, slow (ss, 1.08 V, -40 C, wcs) and fast (ff, 1.32 V, 85 C, bcs) corners and in fixed-seed mismatch runs. The core's netlist is Magic's extraction (`signoff extract`), reduced by atil/reduce.py: the resistor-body nodes that touch only capacitors are taken out by Kron reduction, which keeps every capacitance between the remaining nodes, parallel fingers are joined, and the rhigh segments are joined into sections of at most 200 um with their contact heads kept. On the limiter deck at tt the reduction moves the 2 mV phase by 0.06 deg and the flatness by less than 0.001 dB against Magic's own netlist (doc/design_failures.rst). signoff's table says "met on the schematic" for these rows, because every block but the core is a schematic.

Unless a row says otherwise, every figure below comes from the `.ci/run` of commit 54bbe3a in a clean clone on 8 cores, which passed. Its `signoff run signoff/atil.toml` ended SIGNOFF OPEN, with only rows of signoff/pending failing, and wrote its table to build/signoff/atil/spec/table.md. The view is the extracted core with the other blocks as schematics (extracted) unless the row says schematic.

| row | limit | tt | slow | fast | bench | view | status |
|---|---|---|---|---|---|---|---|
| gain_typical | 49 to 51 dB | 50.81 dB | | | gain | extracted | met |
| gain | 48 to 52 dB | 50.81 dB | 50.45 dB | 50.09 dB | gain | extracted | met |
| limited_flatness, 2 to 300 mV | 1.5 dB | 0.86 dB | 0.53 dB | 1.41 dB | limiter | extracted | met |
| limited_phase, 2 to 300 mV | 6 deg | 1.10 deg | 0.66 deg | 2.03 deg | limiter | extracted | met |
| rssi_trimmed, 1 to 100 mV, -40 to 85 C, 1.08 and 1.32 V | 2 dB | 0.27 to 0.68 dB | 0.24 to 0.99 dB | 0.38 to 1.07 dB | rssi_trim | extracted | met |
| duty_cycle, 5 mV, 30 mismatch samples | 45 to 55% | 49.64 to 50.55% | | | duty | extracted | met |
| wake_up | 10 us | 6.31 us | 7.39 us | 5.63 us | wake | extracted | met |
| idd_active | 1.2 mA | 0.781 mA | | | supply | extracted | met |
| idd_power_down (fast only) | 2 uA | | | 1.20 uA | supply | extracted | met |
| rssi_stability | 45 deg | 81.0 deg | 82.8 deg | 78.5 deg | rssi_loop | schematic | met |
| bias_startup_time | 2 us | 0.57 us | 0.54 us | 0.56 us | startup | schematic | met |
| bias_startup_current | 1 uA | 84.4 uA | 59.5 uA | 110.0 uA | startup | schematic | met |
| model_agreement | 1 dB | | | | model | | not built, pending |
| rssi_50db_model (stretch) | 2 dB | | | | model_trim | | not built |

The startup bench drives the bias cell alone and the rssi_loop bench the RSSI amplifier alone, so their rows are on the schematic. The master current is now 80 uA a side of the constant-gm core, which the startup rows read.

The configuration adds rows of its own, from the design review in doc/design_review.rst. The stage_gm_id and tap_spacing rows probe devices inside the core, which the extracted netlist renumbers, so they run on the schematic in signoff/atil_blocks.toml.

| own row | limit | tt | slow | fast | bench | view | status |
|---|---|---|---|---|---|---|---|
| gain_mismatch, 30 samples at tt, mean +/- 3 sigma | 48 to 52 dB | 49.81 to 51.83 dB | | | gain | extracted | met |
| gain_slow_hot (slow at 85 C) | 48 to 52 dB | | 50.54 dB | | gain | extracted | met |
| gain_fast_low_supply (fast at 1.08 V) | 48 to 52 dB | | | 49.34 dB | gain | extracted | met |
| flatness_fast_low_supply (fast at 1.08 V) | 1.5 dB | | | 1.64 dB | limiter | extracted | unmet, pending |
| isum_regulation, every judging run of rssi_trimmed | 2 mV | 0.50 to 1.22 mV | 0.49 to 1.34 mV | 0.51 to 1.08 mV | rssi_trim | extracted | met |
| slope_code | 4 to 27 | 16 | 9 | 24 | rssi_trim | extracted | met |
| intercept_code | 8 to 55 | 33 | 48 | 15 | rssi_trim | extracted | met |
| isum_supply (tt only) | 0.1 uA | 0.156 uA | | | isum | extracted | unmet, out of reach, pending |
| fast_settle_pulse | 5 us | 3.95 us | 4.73 us | 3.33 us | bias | schematic | met |
| rssi_settle | 3.5 us | 2.47 us | 3.10 us | 1.96 us | rssi_block | schematic | met |
| rssi_ripple | 2 mV | 1.02 mV | 0.78 mV | 1.36 mV | rssi_block | schematic | met |
| nb_loop_margin | 45 deg | 64.6 deg | 70.9 deg | 59.2 deg | bias_loops | schematic | met |
| boost_loop_margin | 45 deg | 75.0 deg | 86.7 deg | 76.4 deg | bias_loops | schematic | met |
| vcm_loop_margin | 45 deg | 59.8 deg | 63.5 deg | 56.7 deg | bias_loops | schematic | met |
| stage_gm_id (tt only) | at least 22 /V | 24.5 /V | | | stage | schematic | met |
| tap_spacing (tt only) | 1 dB | 0.22 dB | | | rssi_transfer | schematic | met |

The 30 gain samples at tt read 50.14 to 51.52 dB, mean 50.82 dB and sigma 0.34 dB. On the extracted core of commit 8c453b3 the same 30 samples read 48.53 to 53.89 dB (sigma 1.31 dB), because one constant-gm core with K = 4 and one NB reference unit set every stage's tail. The bias cell now has K = 16 with eight units on the 1x side and 128 on the 16x side, and twelve separate NB reference units, at a cost of 0.25 mA (doc/design_failures.rst, "Chain gain spread by the common bias"). The active current rose from 0.53 to 0.78 mA. The bias bench prints the IREF pin's voltage: 0.60, 0.68 and 0.52 V at tt, slow and fast (schematic, probe run of `signoff sim signoff/atil.toml bias` with the bias bench as committed in 58fca4f, before that commit was made).

The trim readings and sweep levels of rssi_trim now last until the RSSI reads within 0.5 mV of settled at slow (6 and 6.75 us for the two trim levels, 6 us a sweep level and 9.5 us at 30 and 35 dB), and every judging run takes its own trim, because no run is kept for another. The slope and intercept codes at slow moved from 10 and 46 to 9 and 48 with the longer levels. isum_regulation is now read from the sweeps of every judging run of rssi_trimmed, in place of the drift bench.

The drawn core's own configuration, signoff/atil_core.toml, judges the layout on Magic's own netlist: zero DRC errors in the kit's KLayout deck, an LVS match, and the core row core_gain (48 to 52 dB on the extracted netlist) at 50.82, 50.45 and 50.11 dB at tt, slow and fast, with SIGNOFF PASS in the same `.ci/run`. signoff/atil_blocks.toml ended SIGNOFF PASS there too. The core measures 614 um by 257 um (doc/atil_core_layout.png).

Two planted faults are caught, both in the same `.ci/run`. tests/faults/stage_half_load.patch (the rppd part of one load resistor of the gain stage drawn at half its length, in the schematic and in the layout table) is caught by gain_typical, which falls to 41.22 dB on the extracted core. tests/faults/rect_small_wide.patch (the small device of each rectifier's pair b drawn at twice its width) is caught by LVS in signoff/atil_core.toml, which finds xb2 of every rectifier at W=16 against W=8. ATIL has no logic, so there is no logic fault and no OpenROAD flow.

## Records

The long records run with `make records`, a configuration of their own (records/atil_records.toml) outside signoff/, so CI never runs them. Its table is generated into doc/records.md, which names the commit and the verdict of the run that made it. A record that fails stays in the table, and its row stands in signoff/pending with its figure.

`make records` ran on commit 54bbe3a (extracted core, other blocks schematic) and wrote the table below into doc/records.md.

| record | limit | figure | where | status |
|---|---|---|---|---|
| rssi_levels_settled, rssi_trim's levels against 20 us levels, codes 16 and 32 | 0.6 mV | 0.45 mV | slow | met |
| drift_levels_settled, the drift bench's levels, the same way | 0.6 mV | 0.42 mV | slow | met |
| rssi_trimmed_mismatch, 10 samples at tt, judged at -40 and 85 C | 2 dB | 0.43 to 1.08 dB | tt | met |
| flatness_mismatch_fast, 10 samples | 1.5 dB | 1.28 to 1.46 dB | fast | met |
| gain_mismatch_fast, 30 samples, mean +/- 3 sigma | 48 to 52 dB | 49.30 to 50.95 dB | fast | met |
| rssi_temp_drift, codes 16 and 32 | 0.5 dB | 0.45, 0.84 and 0.47 dB | tt, slow, fast | unmet, out of reach, pending |
| gain_drift, -40 to 85 C | 0.2 dB | 0.41, 0.40 and 0.35 dB | tt, slow, fast | unmet, out of reach, pending |

That run ended SIGNOFF FAIL, as doc/records.md shows. Besides the two drift rows, which stand in signoff/pending, it failed the pending rows of flatness_mismatch_fast and gain_mismatch_fast, which the run met and which have since been removed from signoff/pending. The run was not repeated.

rssi_trimmed_mismatch, the trimmed RSSI of 10 mismatch samples at tt judged at -40 C and 85 C, left CI for the records. Each of its samples runs its own trim and two sweeps, about 150 us of simulated time, so the row alone took about 2,600 s of runs in the `.ci/run` of commit 8c453b3, and with every reading settled and no trim shared it would cost more. CI keeps two mismatch runs instead, the duty cycle and the chain gain, each 30 samples at tt. The drift rows (gain_drift and rssi_temp_drift) moved with it. Both stand unmet after their recorded attempts, and each names its attempt records under doc/attempts/ in its out_of_reach entry, as isum_supply does in signoff/atil.toml.

The crossings of process, passives, temperature and supply that the locked corners leave out run with `make crossings`, which now includes the limiter bench, and their record is doc/crossings.rst. They ran on commit 54bbe3a, on the schematic. Two benches miss, and every other block bench holds at all eleven crossings. The chain gain spans 48.06 to 52.16 dB and misses at ff, wcs, 1.32 V at both temperatures (52.08 and 52.16 dB), where it read 51.94 to 51.98 dB before the matched bias. The limiter misses its flatness at the hot bcs crossings: 1.89 dB at ss, 1.08 V, 1.65 dB at ff, 1.08 V and 1.52 dB at ss, 1.32 V. Both misses stand in signoff/pending (crossings_gain, crossings_flatness), and so does the row flatness_fast_low_supply, the one of them that a locked corner reaches.

The open rows and parts are listed, with their reasons, in signoff/pending.

## Known limitations

The fast-settle switches release the couplings at the end of the wake-up pulse with a hard edge. Each coupling then holds the part of its signal that it carried at that instant as an offset, which decays with the coupling time constant of about 10 us. The output amplitude and the RSSI meet the wake-up row, but at 2 mV the output duty cycle reads 30 to 65% in the first 2 us after the release and is still 48 to 52% 12 us after EN rises (computed with atil.measure.duty_cycle from a probe run of the wake bench at tt on the schematic, with a plain resistor standing in for the slope-trim network). A demodulator that needs the duty cycle right after wake-up needs a release that opens the switches gradually.

At slow, -40 C and 1.08 V the RSSI settles with a time constant of about 1.6 us wherever it reads near 0.66 V, against about 0.7 us elsewhere (rssi_long and rssi_trim at slow on the extracted core, doc/design_failures.rst, "Trim and sweep read before the RSSI settled"). Its cause, in the amplifier or its feedback network, was not traced. A tester that reads the RSSI there must wait about 9.5 us after a 5 dB step for a reading within 0.5 mV.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V within 10% |
| INP, INN | input | 1 mV to 300 mV peak differential at 2 MHz from 5 kOhm a leg, AC-coupled inside |
| OUTP, OUTN | output | limited signal, DC-coupled from stage 5, drives the demodulator's NMOS input pair |
| RSSI | output | 0.25 V at 1 mV input, 12 mV/dB after trim, drives 2 pF |
| EN | input | high enables the macro, low powers it down (CMOS level) |
| IREF | input | 10 uA from the radio's reference, sunk to VSS through a diode-connected NMOS |
| INT0 to INT5 | input | intercept trim, 64 current-steering steps of about 3.75 mV at the RSSI |
| SLP0 to SLP4 | input | slope trim, 32 switched-resistor steps of about 1.35% |

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: atil_stage, atil_loss, atil_rect and atil_core (the signal chain), atil_bias, atil_tia, atil_rfb and atil_rssi (the RSSI path), atil_top |
| layout/ | atil_core.tcl, which draws the core in Magic from the kit's device generators and wires it block by block on named tracks, trunks and lanes, and finish.py, which adds the resistor layers that Magic leaves out and writes the layout plot |
| benches/ | ngspice testbenches, one for each locked bench name, block benches, the drift and core benches, the crossings configuration, and the fixtures in benches/lib/ (source, demodulator load, top-level harness) |
| atil/ | measurement code (fundamental by DFT over whole periods, duty cycle, settling, loop gain and phase margin), the production trim procedure, the reduction of the extracted core (reduce.py), the crossings runner, the records page generator (records.py) and the demonstration |
| signoff/ | the sign-off configurations atil.toml (the macro, on the extracted core), atil_blocks.toml (block rows that probe devices inside the core, on its schematic) and atil_core.toml (the drawn core), the locked limits atil.limits.toml and the list of open items, pending |
| records/ | atil_records.toml, the long records outside CI (`make records`) |
| tests/ | pytest tests of the measurement, trim, reduction and crossings code, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | design review, design failures, the attempt records of the rows out of reach (doc/attempts/), the records table doc/records.md (`make records`), the crossings record doc/crossings.rst, doc/demo_tt.png (`make demo`) and doc/atil_core_layout.png (`make layout`) |

## Using it

You need the machine's tools where they lie: ngspice 45, Magic, Netgen, KLayout (its Python module in `$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and the `signoff` command. Python packages are pinned in requirements.txt (`python3 -m pip install -r requirements.txt`).

| command | what it does |
|---|---|
| `make check` | builds and extracts the core's layout, then runs pytest and `signoff run` on every configuration in signoff/, side by side, and prints their logs; this is the test command that CI runs |
| `make layout` | draws atil_core in Magic into build/layout/atil_core.gds and writes doc/atil_core_layout.png |
| `make extract` | extracts the core with `signoff extract`, which matches it to the schematic, and reduces the netlist into build/reduced/atil_core.spice for the macro's benches |
| `make records` | runs records/atil_records.toml (the long mismatch, drift and settling records), outside CI, and writes doc/records.md |
| `make crossings` | runs the block benches and the limiter at the crossings of process, passives, temperature and supply, outside CI, and writes doc/crossings.rst |
| `make demo` | simulates the macro at tt for 1, 10 and 100 mV and writes doc/demo_tt.png |
| `make sim BENCH=gain CORNER=tt` | runs one bench at one corner while you design |

`signoff` is the sign-off tool that the project needs. It runs the benches at the typical, slow and fast corners and a fixed-seed mismatch run, and holds each figure to the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, which `make check` prints.

## Run time

The `.ci/run` of commit 54bbe3a in a clean clone took 39.3 minutes (2,359 s) on 8 cores, with 16,605 s of runs in its three `signoff run` configurations (the sum over its 114 runs of each run's time from its first file to its last; the two planted faults' runs, about 50 s, are not in that sum). That misses both the 30 minutes and the 8,000 s aimed at. The runs were:

| bench | runs | sum of runs |
|---|---|---|
| rssi_trim | 18 | 9,256 s |
| duty | 30 | 3,075 s |
| wake | 3 | 1,984 s |
| gain (30 samples at tt and the corners) | 36 | 812 s |
| limiter | 4 | 708 s |
| the rest (block, loop, supply, startup and core benches) | 23 | 770 s |

The machine ran slower than on the day of the `.ci/run` of commit 8c453b3 (22.7 minutes, 10,443 s of runs). The wake bench, whose deck did not change, took 1,984 s against 1,295 s, 1.53 times as long, and the gain bench at tt took 47 s in this run against 19 s with three runs side by side on the idle machine. With all eight cores busy, one run is about 2.5 times slower than with three. Scaled by the wake bench, the run would have taken about 10,900 s of runs at the speed of the earlier one. Most of it is rssi_trim, whose 18 judging runs now each take their own trim and hold every level until it settles, about 1,480 us of simulated time against about 700 us before, at 6.3 s of one core a microsecond in this run against the 2.7 s that the plan assumed. On a 2-core machine each run is less slowed by its neighbours, but the whole run must be expected to take 60 to 100 minutes there, which leaves little of CI's 120 minutes for the model's benches to come. signoff starts the runs in the order of the rows, so the wake bench, whose three runs are single decks of eight 16 us transients of about 11 minutes each, started late and ran alone for the last 5 minutes.

`make records` and `make crossings` run outside CI. On commit 54bbe3a, side by side on 8 cores, `make records` took 38 minutes (its spec check 2,299 s) and `make crossings` 31 minutes with 3,664 s of runs in 99 runs at two jobs. The records' sum of runs was not kept, because a later `signoff run --only lock` empties the same output folder.
