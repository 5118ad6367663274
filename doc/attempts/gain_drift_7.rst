gain_drift, attempt 7: rsil share of 5% in the stage loads
==========================================================

:Row: gain_drift, at most 0.2 dB change of the chain gain at 100 uV from 27 C to -40 C and to 85 C
:Change: 5% of each stage load as rsil (+3100 ppm/K) in series with the rppd, before the core's cascode was boosted
:Figure: -0.27/-0.15 dB at tt and +0.01/-0.50 dB at slow (-40 C/85 C), against +0.16/-0.51 dB and +0.45/-0.86 dB with loads of rppd alone
:Run: signoff sim of the gain bench on uncommitted variants between commits 9a4f059 and b872904, schematic
:Outcome: replaced by the 17% share
:Recorded in: doc/design_failures.rst, "Chain gain drifts with temperature"
