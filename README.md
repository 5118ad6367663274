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

Unless a row says otherwise, every figure below comes from the `.ci/run` of commit 8378e5d in a clean clone, which passed (see "Run time" for its cores). Its `signoff run signoff/atil.toml` ended SIGNOFF OPEN, with only rows of signoff/pending failing, and wrote its table to build/signoff/atil/spec/table.md. The view is the extracted core with the other blocks as schematics (extracted) unless the row says schematic.

| row | limit | tt | slow | fast | bench | view | status |
|---|---|---|---|---|---|---|---|
| gain_typical | 49 to 51 dB | 50.83 dB | | | gain | extracted | met |
| gain | 48 to 52 dB | 50.83 dB | 50.16 dB | 51.08 dB | gain | extracted | met |
| limited_flatness, 2 to 300 mV | 1.5 dB | 0.86 dB | 0.56 dB | 1.19 dB | limiter | extracted | met |
| limited_phase, 2 to 300 mV | 6 deg | 1.10 deg | 0.67 deg | 2.00 deg | limiter | extracted | met |
| rssi_trimmed, 1 to 100 mV, -40 to 85 C, 1.08 and 1.32 V | 2 dB | 0.22 to 0.65 dB | 0.17 to 1.07 dB | 0.35 to 1.12 dB | rssi_trim | extracted | met |
| duty_cycle, 5 mV, 30 mismatch samples | 45 to 55% | 49.64 to 50.55% | | | duty | extracted | met |
| wake_up | 10 us | 6.31 us | 7.39 us | 5.62 us | wake | extracted | met |
| idd_active | 1.2 mA | 0.792 mA | | | supply | extracted | met |
| idd_power_down (fast only, VDD pin) | 2 uA | | | 1.24 uA | supply | extracted | met |
| rssi_stability | 45 deg | 81.5 deg | 83.2 deg | 78.9 deg | rssi_loop | schematic | met |
| bias_startup_time | 2 us | 0.51 us | 0.49 us | 0.51 us | startup | schematic | met |
| bias_startup_current | 1 uA | 80.8 uA | 57.0 uA | 107.4 uA | startup | schematic | met |
| model_agreement | 1 dB | | | | model | | not built, pending |
| rssi_50db_model (stretch) | 2 dB | | | | model_trim | | not built |

With EN low the IREF pin still sinks its 10 uA, which idd_power_down does not count. The wake-up figures are for a reference that is already on when EN rises.

The startup bench drives the bias cell alone and the rssi_loop bench the RSSI amplifier alone, so their rows are on the schematic. The master current is 80 uA a side of the constant-gm core at tt, which the startup rows read.

The configuration adds rows of its own, from the design review in doc/design_review.rst. The stage_gm_id and tap_spacing rows probe devices inside the core, which the extracted netlist renumbers, so they run on the schematic in signoff/atil_blocks.toml.

| own row | limit | tt | slow | fast | bench | view | status |
|---|---|---|---|---|---|---|---|
| gain_mismatch, 30 samples at tt, mean +/- 3 sigma | 48 to 52 dB | 50.03 to 51.79 dB | | | gain | extracted | met |
| gain_slow_hot (slow at 85 C) | 48 to 52 dB | | 50.32 dB | | gain | extracted | met |
| gain_fast_low_supply (fast at 1.08 V) | 48 to 52 dB | | | 50.32 dB | gain | extracted | met |
| flatness_fast_low_supply (fast at 1.08 V) | 1.5 dB | | | 1.38 dB | limiter | extracted | met |
| isum_regulation, every judging run of rssi_trimmed | 2 mV | 0.50 to 1.21 mV | 0.49 to 1.32 mV | 0.50 to 1.10 mV | rssi_trim | extracted | met |
| slope_code | 4 to 27 | 16 | 9 | 25 | rssi_trim | extracted | met |
| intercept_code | 8 to 55 | 33 | 47 | 18 | rssi_trim | extracted | met |
| isum_supply (tt only) | 0.1 uA | 0.156 uA | | | isum | extracted | unmet, out of reach, pending |
| fast_settle_pulse | 5 us | 3.95 us | 4.73 us | 3.33 us | bias | schematic | met |
| rssi_settle | 3.5 us | 2.47 us | 3.10 us | 1.96 us | rssi_block | schematic | met |
| rssi_ripple | 2 mV | 1.02 mV | 0.78 mV | 1.36 mV | rssi_block | schematic | met |
| nb_loop_margin | 45 deg | 64.1 deg | 70.7 deg | 58.5 deg | bias_loops | schematic | met |
| boost_loop_margin | 45 deg | 75.2 deg | 86.3 deg | 76.3 deg | bias_loops | schematic | met |
| vcm_loop_margin | 45 deg | 59.6 deg | 63.5 deg | 56.5 deg | bias_loops | schematic | met |
| stage_gm_id (tt only) | at least 22 /V | 24.5 /V | | | stage | schematic | met |
| tap_spacing (tt only) | 1 dB | 0.22 dB | | | rssi_transfer | schematic | met |

The 30 gain samples at tt read a mean +/- 3 sigma of 50.03 to 51.79 dB. On the extracted core of commit 8c453b3 the same 30 samples read 48.53 to 53.89 dB (sigma 1.31 dB), because one constant-gm core with K = 4 and one NB reference unit set every stage's tail. The bias cell now has K = 16 with eight 20u/0.6u units on the 1x side and 128 on the 16x side, and twelve separate NB reference units (doc/design_failures.rst, "Chain gain spread by the common bias"). The core's units run at twice the stage pairs' inversion coefficient, and RB is 66% rppd, 12% rhigh and 22% rsil, so the chain gain no longer falls with the bcs passives and the limited output's flatness holds at the hot, low-supply crossings (doc/design_failures.rst, "Flatness at the hot crossings"). The active current is 0.79 mA. The bias bench prints the IREF pin's voltage: 0.60, 0.68 and 0.52 V at tt, slow and fast (schematic, the bias bench's runs in the same `.ci/run`).

The trim readings and sweep levels of rssi_trim last until the RSSI reads within 0.5 mV of settled at slow: 6.0 and 6.4 us for the two trim levels and 4.9 to 5.7 us for the sweep levels, each set from the same level held 20 us at the mid and at the trimmed codes (rssi_long on the extracted core of commit 0f1336c, doc/design_failures.rst, "Level lengths from long runs"). Every judging run takes its own trim, because no run is kept for another. isum_regulation is read from the sweeps of every judging run of rssi_trimmed.

The drawn core's own configuration, signoff/atil_core.toml, judges the layout on Magic's own netlist: zero DRC errors in the kit's KLayout deck, an LVS match, and the core row core_gain (48 to 52 dB on the extracted netlist) at 50.83, 50.16 and 51.10 dB at tt, slow and fast, with SIGNOFF PASS in the same `.ci/run`. signoff/atil_blocks.toml ended SIGNOFF PASS there too. The core measures 614 um by 257 um (doc/atil_core_layout.png).

Two planted faults are caught, both in the same `.ci/run`. tests/faults/stage_half_load.patch (the rppd part of one load resistor of the gain stage drawn at half its length, in the schematic and in the layout table) is caught by gain_typical, which falls to 41.24 dB on the extracted core. tests/faults/rect_small_wide.patch (the small device of each rectifier's pair b drawn at twice its width) is caught by LVS in signoff/atil_core.toml, which finds xb2 of every rectifier at W=16 against W=8. ATIL has no logic, so there is no logic fault and no OpenROAD flow.

## Records

The long records run with `make records`, a configuration of their own (records/atil_records.toml) outside signoff/, so CI never runs them. Its table is generated into doc/records.md, which names the commit and the verdict of the run that made it. A record that fails stays in the table, and its row stands in signoff/pending with its figure.

`make records` ran on commit 8378e5d (extracted core, other blocks schematic) and wrote the table below into doc/records.md.

| record | limit | figure | where | status |
|---|---|---|---|---|
| rssi_levels_settled, rssi_trim's levels against 20 us levels, mid and trimmed codes | 0.6 mV | 0.51 mV | slow | met |
| drift_levels_settled, the drift bench's levels, the same way | 0.6 mV | 0.32 mV | slow | met |
| rssi_trimmed_mismatch, 10 samples at tt, judged at -40 and 85 C | 2 dB | 0.43 to 1.14 dB | tt | met |
| flatness_mismatch_fast, 10 samples | 1.5 dB | 1.10 to 1.23 dB | fast | met |
| gain_mismatch_fast, 30 samples, mean +/- 3 sigma | 48 to 52 dB | 50.46 to 51.88 dB | fast | met |
| rssi_temp_drift, codes 16 and 32 | 0.5 dB | 0.44, 0.87 and 0.45 dB | tt, slow, fast | unmet, out of reach, pending |
| gain_drift, -40 to 85 C | 0.2 dB | 0.39, 0.43 and 0.40 dB | tt, slow, fast | unmet, out of reach, pending |

That run ended SIGNOFF OPEN, with only the two drift rows failing, both of which stand in signoff/pending. It took 16,638 s of runs in 54 runs, on three cores beside the `.ci/run` and then on all eight.

rssi_trimmed_mismatch, the trimmed RSSI of 10 mismatch samples at tt judged at -40 C and 85 C, left CI for the records. Each of its samples runs its own trim and two sweeps, about 150 us of simulated time, so the row alone took about 2,600 s of runs in the `.ci/run` of commit 8c453b3, and with every reading settled and no trim shared it would cost more. CI keeps two mismatch runs instead, the duty cycle and the chain gain, each 30 samples at tt. The drift rows (gain_drift and rssi_temp_drift) moved with it. Both stand unmet after their recorded attempts, and each names its attempt records under doc/attempts/ in its out_of_reach entry, as isum_supply does in signoff/atil.toml.

The crossings of process, passives, temperature and supply that the locked corners leave out run with `make crossings`, which includes the limiter bench, and their record is doc/crossings.rst. They ran on commit bf3b819 (the circuit of the `.ci/run` above), on the schematic, and every judged figure of the nine benches met its row at all eleven crossings. The chain gain spans 49.92 to 51.28 dB, against 48.06 to 52.16 dB on commit 54bbe3a, and the limited output's flatness reads at most 1.39 dB (ff, bcs, 85 C, 1.08 V), against 1.89 dB before the bias change.

The open rows and parts are listed, with their reasons, in signoff/pending.

## Known limitations

The fast-settle switches release the couplings at the end of the wake-up pulse with a hard edge. Each coupling then holds the part of its signal that it carried at that instant as an offset, which decays with the coupling time constant of about 10 us. The output amplitude and the RSSI meet the wake-up row, but at 2 mV the output duty cycle reads 30 to 65% in the first 2 us after the release and is still 48 to 52% 12 us after EN rises (computed with atil.measure.duty_cycle from a probe run of the wake bench at tt on the schematic, with a plain resistor standing in for the slope-trim network). A demodulator that needs the duty cycle right after wake-up needs a release that opens the switches gradually.

The chain gain's independence of the passive corners rests on rhigh and rsil moving with rppd, as the kit's corner models move them. rhigh alone at one end of its range would move the chain gain by about 1.2 dB (doc/design_failures.rst, "Flatness at the hot crossings").

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V within 10% |
| INP, INN | input | 1 mV to 300 mV peak differential at 2 MHz from 5 kOhm a leg, AC-coupled inside |
| OUTP, OUTN | output | limited signal, DC-coupled from stage 5, drives the demodulator's NMOS input pair |
| RSSI | output | 0.25 V at 1 mV input, 12 mV/dB after trim, drives 2 pF |
| EN | input | high enables the macro, low powers it down (CMOS level) |
| IREF | input | 10 uA from the radio's reference, sunk to VSS through a diode-connected NMOS, also with EN low |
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

The `.ci/run` of commit 8378e5d in a clean clone (empty HOME, CI=true) passed in 59.3 minutes (3,557 s) on 5 of the machine's 8 cores, pinned with taskset, while `make records` and `make crossings` ran on the other three. Its three `signoff run` configurations took 17,562 s of runs (the sum over their 114 runs of each run's time from its first file to its last; the two planted faults' runs, 68 s, are not in that sum). That misses both the 30 minutes on 8 cores and the 8,000 s aimed at, and the miss stands in signoff/pending (ci_time). The runs were:

| bench | runs | sum of runs |
|---|---|---|
| rssi_trim | 18 | 8,518 s |
| duty | 30 | 3,705 s |
| wake | 3 | 2,224 s |
| limiter | 4 | 1,066 s |
| gain (30 samples at tt and the corners) | 36 | 938 s |
| rssi_transfer and core_gain (the block and core configurations) | 4 | 706 s |
| the rest (block, loop, supply and startup benches) | 19 | 407 s |

The settled levels of rssi_trim now give its 18 judging runs about 1,200 us of simulated time, against about 1,480 us in the `.ci/run` of commit 54bbe3a (39.3 minutes on 8 cores, 16,605 s of runs), but the runs took about as long. The duty deck did not change and took 3,705 s against 3,075 s, so this run was about 1.2 times slower a run, with the other three cores busy beside it. A large-signal transient of the macro costs about 5.2 s of one core a simulated microsecond even on the idle machine, because ngspice resolves the 2 ns edges of stage 5's output with steps of 0.2 to 0.4 ns, and the small-signal gain bench, from which the time budget's 2.7 s came, costs 2.3 s (doc/design_failures.rst, "CI over its time"). Eight runs side by side take 1.1 times as long as one, so on 2 cores the same runs need about 17,000 s of core time, which does not fit CI's 120 minutes there.

`make records` and `make crossings` run outside CI. `make crossings` on commit bf3b819 took 42 minutes with 4,626 s of runs in 99 runs at two jobs, on three cores beside the `.ci/run` and then on all eight.