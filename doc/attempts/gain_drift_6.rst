gain_drift, attempt 6: core units at the pairs' length
======================================================

:Row: gain_drift, at most 0.2 dB change of the chain gain at 100 uV from 27 C to -40 C and to 85 C
:Change: constant-gm core units of 20u/0.3u, at the stage pairs' length and current density, in place of 40u/1u
:Figure: +0.16/-0.51 dB at tt, +0.45/-0.86 dB at slow and +0.19/-0.42 dB at fast (-40 C/85 C). Units of 30u/0.5u, and pairs of 53.3u/0.4u with matching core units, were worse.
:Run: signoff sim of the gain bench on uncommitted variants between commits 9a4f059 and a984d5a, schematic
:Outcome: in the circuit
:Recorded in: doc/design_failures.rst, "Core gm/ID apart from the pairs'"
