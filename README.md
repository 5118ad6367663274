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

RESULTS_TABLE

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V within 10% |
| INP, INN | input | 1 mV to 300 mV peak differential at 2 MHz from 5 kOhm a leg, AC-coupled inside |
| OUTP, OUTN | output | limited signal, DC-coupled from stage 5, drives the demodulator's NMOS input pair |
| RSSI | output | 0.25 V at 1 mV input, 12 mV/dB after trim, drives 2 pF |
| EN | input | high enables the macro, low powers it down (CMOS level) |
| IREF | input | 10 uA from the radio's reference, sunk to VSS through a diode-connected NMOS |
| INT0 to INT5 | input | intercept trim, 64 current-steering steps of about 2 mV at the RSSI |
| SLP0 to SLP4 | input | slope trim, 32 switched-resistor steps of about 1.35% |

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: atil_stage, atil_loss, atil_rect and atil_core (the signal chain), atil_bias, atil_tia, atil_rfb and atil_rssi (the RSSI path), atil_top |
| benches/ | ngspice testbenches, one for each locked bench name, block benches, and the fixtures in benches/lib/ (source, demodulator load, top-level harness) |
| atil/ | measurement code (fundamental by DFT over whole periods, duty cycle, settling), the production trim procedure and the demonstration |
| signoff/ | the sign-off configuration atil.toml, the locked limits atil.limits.toml and the list of open items, pending |
| tests/ | pytest tests of the measurement and trim code, and planted faults in tests/faults/ |
| doc/ | design review, design failures, plots |

## Using it

You need the machine's tools where they lie: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and the `signoff` command. Python packages are pinned in requirements.txt (`python3 -m pip install -r requirements.txt`).

| command | what it does |
|---|---|
| `make check` | runs pytest and `signoff run` on every configuration in signoff/; this is the test command that CI runs |
| `make demo` | simulates the macro at tt for 1, 10 and 100 mV and writes doc/demo_tt.png |
| `make sim BENCH=gain CORNER=tt` | runs one bench at one corner while you design |

`signoff` is the sign-off tool that the project needs. It runs the benches at the typical, slow and fast corners and a fixed-seed mismatch run, and holds each figure to the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, which `make check` prints.

TIMING_NOTE
