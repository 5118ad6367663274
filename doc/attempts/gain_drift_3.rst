gain_drift, attempt 3: core unit width
======================================

:Row: gain_drift, at most 0.2 dB change of the chain gain at 100 uV from 27 C to -40 C and to 85 C
:Change: constant-gm core units from 25 um to 60 um wide, with the deep-weak-inversion rectifiers
:Figure: a drift between -0.19/-0.98 dB and +0.39/-1.30 dB (-40 C/85 C), against +0.06/-1.13 dB at 40 um
:Run: ac probe run of the whole macro at tt and 1.2 V, schematic
:Outcome: not in the circuit
:Recorded in: doc/design_failures.rst, "Stage changes that did not help the drift"
