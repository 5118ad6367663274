flatness_fast_low_supply, attempt 1: rhigh share in RB
======================================================

:Row: flatness_fast_low_supply, at most 1.5 dB of limited output flatness (2 to 300 mV) at ff, bcs passives, 85 C and 1.08 V, and limited_flatness at the hot crossings with bcs passives
:Change: RB as 60% rppd, 20% rhigh and 20% rsil (rppd 10.66u/25.12u, rhigh 40u/5.97u, rsil 4u/120u) in place of 96% rppd and 4% rsil, the same 1037 Ohm at tt and 27 C and the same rise to 85 C
:Figure: 1.294 dB at fast and 1.08 V (1.636 dB before), 1.306 dB at ff, bcs, 85 C, 1.08 V (1.651 dB), but 1.534 dB at ss, bcs, 85 C, 1.08 V (1.891 dB). In an ac probe of the macro at 2 MHz the chain read 49.38 dB at ss, bcs, 85 C, 1.08 V and 49.47 dB with wcs passives (48.09 and 50.52 dB before), and 51.04 dB at ff, wcs, 85 C, 1.32 V (52.20 dB).
:Run: signoff sim signoff/atil.toml limiter --corner fast --at vdd=1.08 (extracted core), signoff sim benches/crossings.toml limiter --corner ss_bcs_hot_low,ff_bcs_hot_low (schematic) and ac probe runs of the whole macro (schematic), each on an uncommitted variant on top of commit 44e0786
:Outcome: not in the circuit, because ss, bcs, 85 C, 1.08 V stayed above 1.5 dB
:Recorded in: doc/design_failures.rst, "Flatness at the hot crossings"
