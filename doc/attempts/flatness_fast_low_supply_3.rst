flatness_fast_low_supply, attempt 3: core at twice the pairs' inversion coefficient
===================================================================================

:Row: flatness_fast_low_supply, at most 1.5 dB of limited output flatness (2 to 300 mV) at ff, bcs passives, 85 C and 1.08 V, and limited_flatness at the hot crossings with bcs passives
:Change: attempt 2 with the core units at 20u/0.6u in place of 20u/0.3u (the start-up sense copy at 5u/0.6u) and RB as 66% rppd, 12% rhigh and 22% rsil (rppd 10.66u/28.83u, rhigh 40u/3.67u, rsil 4u/134.4u, 1074 Ohm at tt and 27 C)
:Figure: 1.379 dB at fast and 1.08 V, and at most 1.390 dB over the crossings (ff, bcs, 85 C, 1.08 V), where the chain gain spans 49.92 to 51.28 dB and reads at most 50.98 dB with wcs passives. The chain gain reads 50.83 dB at tt, 50.16 dB at slow and 51.08 dB at fast, and its 30 mismatch samples a mean +/- 3 sigma of 50.03 to 51.79 dB at tt and 50.46 to 51.88 dB at fast. The drift from 27 C reads -0.39 dB at -40 C and -0.28 dB at 85 C at tt.
:Run: signoff sim signoff/atil.toml limiter --corner tt,slow,fast, gain --corner tt,slow,fast, gain --corner tt --at temp=-40,85, gain --corner tt --samples 30 and gain --corner fast --samples 30 (extracted core), and python3 -m atil.crossings --bench limiter --bench gain (schematic), each on commit 039c5fa
:Outcome: in the circuit. The 1.3 dB aimed for at fast and 1.08 V is not reached, because the chain gain at fast and 1.32 V must stay near 51 dB for its mismatch samples.
:Recorded in: doc/design_failures.rst, "Flatness at the hot crossings" and "Chain gain at fast over mismatch samples"
