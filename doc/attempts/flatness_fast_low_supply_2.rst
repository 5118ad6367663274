flatness_fast_low_supply, attempt 2: rhigh share in RB and VCP from its own diode
=================================================================================

:Row: flatness_fast_low_supply, at most 1.5 dB of limited output flatness (2 to 300 mV) at ff, bcs passives, 85 C and 1.08 V, and limited_flatness at the hot crossings with bcs passives
:Change: attempt 1, and VCP fed by a 20u/1u PMOS on an 80u/1u diode that an NB unit feeds, in place of a 24u/24u copy from pg
:Figure: 1.254 dB at fast and 1.08 V, and at most 1.424 dB over the crossings (ss, bcs, 85 C, 1.08 V), where the chain gain spans 49.64 to 51.76 dB. The chain gain read 50.86 dB at tt, 48.96 dB at slow and 51.64 dB at fast, and over 30 mismatch samples at fast its mean +/- 3 sigma was 50.86 to 52.56 dB against 52 dB (gain_mismatch_fast in records/atil_records.toml, 50.95 dB before).
:Run: signoff sim signoff/atil.toml limiter --corner fast --at vdd=1.08, gain --corner tt,slow,fast and gain --corner fast --samples 30 (extracted core), and python3 -m atil.crossings --bench limiter --bench gain (schematic), each on commit 0901bef
:Outcome: not in the circuit, because the chain gain at fast rose 1.5 dB and its mismatch samples missed 52 dB
:Recorded in: doc/design_failures.rst, "Flatness at the hot crossings" and "Stage cascode line out of saturation at 1.08 V"
