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

The macro's rows simulate atil_core from its layout, with atil_bias, atil_tia, atil_rfb, atil_rssi and atil_top from their schematics, at the kit's tt, slow (ss, 1.08 V, -40 C, wcs) and fast (ff, 1.32 V, 85 C, bcs) corners and in a fixed-seed mismatch run. The core's netlist is Magic's extraction (`signoff extract`), reduced by atil/reduce.py: the resistor-body nodes that touch only capacitors are taken out by Kron reduction, which keeps every capacitance between the remaining nodes, parallel fingers are joined, and the rhigh segments are joined into sections of at most 200 um with their contact heads kept. On the limiter deck at tt the reduction moves the 2 mV phase by 0.06 deg and the flatness by less than 0.001 dB against Magic's own netlist (doc/design_failures.rst). Unless a row says otherwise, every figure below comes from the `.ci/run` of commit 5f2ea00 in a clean clone on 8 cores, which passed. Its `signoff run signoff/atil.toml` ended SIGNOFF OPEN, with only pending rows failing, and writes its table to build/signoff/atil/spec/table.md. The `.ci/run` of commit 383252a gave the same figures to the last printed digit. signoff's table says "met on the schematic" for these rows, because every block but the core is a schematic.

| row | limit | tt | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| gain_typical | 49 to 51 dB | 50.86 dB | | | gain | met |
| gain | 48 to 52 dB | 50.86 dB | 50.31 dB | 50.03 dB | gain | met |
| limited_flatness, 2 to 300 mV | 1.5 dB | 0.85 dB | 0.55 dB | 1.43 dB | limiter | met |
| limited_phase, 2 to 300 mV | 6 deg | 1.10 deg | 0.66 deg | 2.02 deg | limiter | met |
| rssi_trimmed, 1 to 100 mV, -40 to 85 C, 1.08 and 1.32 V | 2 dB | 0.23 to 0.62 dB | 0.43 to 1.18 dB | 0.40 to 1.23 dB | rssi_trim | met |
| duty_cycle, 5 mV, 30 mismatch samples | 45 to 55% | 49.59 to 50.57% | | | duty | met |
| wake_up | 10 us | 6.31 us | 7.39 us | 5.63 us | wake | met |
| idd_active | 1.2 mA | 0.529 mA | | | supply | met |
| idd_power_down (fast only) | 2 uA | | | 1.25 uA | supply | met |
| rssi_stability | 45 deg | 81.0 deg | 82.8 deg | 78.5 deg | rssi_loop | met |
| bias_startup_time | 2 us | 0.82 us | 0.71 us | 1.21 us | startup | met |
| bias_startup_current | 1 uA | 10.1 uA | 7.2 uA | 13.1 uA | startup | met |
| model_agreement | 1 dB | | | | model | not built, pending |
| rssi_50db_model (stretch) | 2 dB | | | | model_trim | not built |

The configuration adds rows of its own, from the design review in doc/design_review.rst. The stage_gm_id and tap_spacing rows probe devices inside the core, which the extracted netlist renumbers, so they run on the schematic in signoff/atil_blocks.toml.

| own row | limit | tt | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| stage_gm_id (tt only, schematic) | at least 22 /V | 24.5 /V | | | stage | met |
| tap_spacing (tt only, schematic) | 1 dB | 0.22 dB | | | rssi_transfer | met |
| isum_supply (tt only) | 0.1 uA | 0.156 uA | | | isum | unmet, pending |
| fast_settle_pulse | 5 us | 3.95 us | 4.73 us | 3.33 us | bias | met |
| rssi_settle | 3.5 us | 2.47 us | 3.10 us | 1.96 us | rssi_block | met |
| rssi_ripple | 2 mV | 1.02 mV | 0.78 mV | 1.36 mV | rssi_block | met |
| nb_loop_margin | 45 deg | 81.5 deg | 83.8 deg | 79.3 deg | bias_loops | met |
| boost_loop_margin | 45 deg | 77.0 deg | 75.7 deg | 78.9 deg | bias_loops | met |
| vcm_loop_margin | 45 deg | 61.5 deg | 64.9 deg | 58.7 deg | bias_loops | met |
| rssi_trimmed_mismatch (10 samples at tt, judged at -40 and 85 C) | 2 dB | 0.46 to 1.48 dB (10 samples) | | | rssi_mismatch | met |
| rssi_temp_drift, codes 16 and 32 | 0.5 dB | 0.63 dB | 0.63 dB | 0.58 dB | rssi_drift | unmet, pending |
| gain_drift, -40 to 85 C | 0.2 dB | 0.54 dB | 0.57 dB | 0.49 dB | rssi_drift | unmet, pending |
| isum_regulation | 2 mV | 1.07 mV | 1.31 mV | 1.13 mV | rssi_drift | met |
| slope_code | 4 to 27 | 16 | 10 | 24 | rssi_trim | met |
| intercept_code | 8 to 55 | 33 | 46 | 15 | rssi_trim | met |
| gain_slow_hot (slow at 85 C) | 48 to 52 dB | | 50.73 dB | | gain | met |
| gain_fast_low_supply (fast at 1.08 V) | 48 to 52 dB | | | 49.22 dB | gain | met |

The bias_loops rows break each loop of the bias cell at one gate and combine a voltage and a current injection (Middlebrook's method). They came with a fix: the VCM buffer had 44.5 deg at fast with a 5 kOhm zero resistor, which left its compensation zero in the right half-plane (`signoff sim` of bias_loops on commit c64bb98, schematic), and has 58.7 deg with 15 kOhm.

The drawn core's own configuration, signoff/atil_core.toml, judges the layout on Magic's own netlist: zero DRC errors in the kit's KLayout deck, an LVS match, and the core row core_gain (48 to 52 dB on the extracted netlist) at 50.86, 50.31 and 50.05 dB at tt, slow and fast, with SIGNOFF PASS in the same `.ci/run`. signoff/atil_blocks.toml ended SIGNOFF PASS there too. The core measures 614 um by 257 um (doc/atil_core_layout.png).

The `.ci/run` of commit 383252a did not pass as a whole. signoff/atil_blocks.toml was of kind analog, which holds every cell to a layout, and failed both of its rows as not drawn, and the layout fault of signoff/atil_core.toml failed to build, because `make layout` then ran the extraction, whose match refuses the faulty layout. The configuration is now of kind models, like signoff/atil.toml, and the extraction has its own target, `make extract`. The slope_code and intercept_code rows now read their codes from the 18 judging runs of rssi_trimmed instead of three runs of their own at 27 C and 1.2 V, which print the same codes.

Two planted faults are caught. tests/faults/stage_half_load.patch (the rppd part of one load resistor of the gain stage drawn at half its length, in the schematic and in the layout table) is caught by gain_typical, which falls to 41.28 dB on the extracted core. tests/faults/rect_small_wide.patch (the small device of each rectifier's pair b drawn at twice its width) is caught by LVS in signoff/atil_core.toml, which finds xb2 of every rectifier at W=16 against W=8. Both were caught in the `.ci/run` of commit 5f2ea00. ATIL has no logic, so there is no logic fault and no OpenROAD flow.

The crossings of process, passives, temperature and supply that the locked corners leave out were run with `make crossings` on commit 119fa0d, schematic, and their record is doc/crossings.rst. Every block bench holds at all eleven crossings. The chain gain spans 48.35 to 51.98 dB there, so its margins to the 48 and 52 dB limits are under 0.4 dB on the schematic. The two crossings that a locked corner reaches are rows of their own (gain_slow_hot and gain_fast_low_supply above) and read 50.73 and 49.22 dB on the extracted core.

The open rows and parts are listed, with their reasons, in signoff/pending. Beyond the model and the datasheet, the chain gain still curves over temperature by about 0.5 dB, which the project's own drift rows do not accept, and the rectifiers' rest current moves 0.16 uA over the supply range.

## Known limitations

The fast-settle switches release the couplings at the end of the wake-up pulse with a hard edge. Each coupling then holds the part of its signal that it carried at that instant as an offset, which decays with the coupling time constant of about 10 us. The output amplitude and the RSSI meet the wake-up row, but at 2 mV the output duty cycle reads 30 to 65% in the first 2 us after the release and is still 48 to 52% 12 us after EN rises (computed with atil.measure.duty_cycle from a probe run of the wake bench at tt on the schematic, with a plain resistor standing in for the slope-trim network). A demodulator that needs the duty cycle right after wake-up needs a release that opens the switches gradually.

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
| atil/ | measurement code (fundamental by DFT over whole periods, duty cycle, settling, loop gain and phase margin), the production trim procedure, the reduction of the extracted core (reduce.py), the crossings runner and the demonstration |
| signoff/ | the sign-off configurations atil.toml (the macro, on the extracted core), atil_blocks.toml (block rows that probe devices inside the core, on its schematic) and atil_core.toml (the drawn core), the locked limits atil.limits.toml and the list of open items, pending |
| tests/ | pytest tests of the measurement, trim, reduction and crossings code, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | design review, design failures, the crossings record doc/crossings.rst, doc/demo_tt.png (`make demo`) and doc/atil_core_layout.png (`make layout`) |

## Using it

You need the machine's tools where they lie: ngspice 45, Magic, Netgen, KLayout (its Python module in `$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and the `signoff` command. Python packages are pinned in requirements.txt (`python3 -m pip install -r requirements.txt`).

| command | what it does |
|---|---|
| `make check` | builds and extracts the core's layout, then runs pytest and `signoff run` on every configuration in signoff/, side by side, and prints their logs; this is the test command that CI runs |
| `make layout` | draws atil_core in Magic into build/layout/atil_core.gds and writes doc/atil_core_layout.png |
| `make extract` | extracts the core with `signoff extract`, which matches it to the schematic, and reduces the netlist into build/reduced/atil_core.spice for the macro's benches |
| `make crossings` | runs the block benches at the crossings of process, passives, temperature and supply, outside CI, and writes doc/crossings.rst |
| `make demo` | simulates the macro at tt for 1, 10 and 100 mV and writes doc/demo_tt.png |
| `make sim BENCH=gain CORNER=tt` | runs one bench at one corner while you design |

`signoff` is the sign-off tool that the project needs. It runs the benches at the typical, slow and fast corners and a fixed-seed mismatch run, and holds each figure to the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, which `make check` prints.

## Run time

The `.ci/run` of commit 5f2ea00 in a clean clone took 33.4 minutes on 8 cores, against the 30 minutes aimed at. Its `signoff run signoff/atil.toml` took 32.4 minutes for the spec check, with all eight cores busy from start to end and 15,460 s of runs in all (the sum of each run's time from its first file to its last). The `.ci/run` of commit 383252a took 40 minutes, with three more trim runs. The machine's speed varies over the day: mismatch sample 1 of the duty bench on the schematic core took 127 s in the `.ci/run` of commit cad47ef (25 minutes in all), and the same deck with rshunt added took 158 s in a probe run after the later one, with eight runs side by side. In that probe the reduced extracted core took 172 to 183 s, 8 to 13% more than the schematic.

The configurations run side by side, so signoff/atil_blocks.toml (2 minutes) and signoff/atil_core.toml (about a minute) take cores from the macro's run only while they last. The duty (30 samples), rssi_mismatch (10 samples) and rssi_trim (18 runs) benches take 80% of the time. The trim bench keeps its ngspice runs in build/cache/ngspice under a digest of the deck and of every file it reads (netlist, fixtures, the kit's models, the OSDI models and ngspice), so the judging conditions of a corner share one trim at 27 C and 1.2 V, and runs that need the same result wait for the first. `make clean` removes the kept runs.
