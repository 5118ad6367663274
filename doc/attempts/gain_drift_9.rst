gain_drift, attempt 9: core's 4x drains raised
==============================================

:Row: gain_drift, at most 0.2 dB change of the chain gain at 100 uV from 27 C to -40 C and to 85 C
:Change: a booster a tenth as wide on the core's 4x cascode, which held the 4x drains 75 mV above the 1x drain
:Figure: -0.42/0.00 dB at tt and -0.36/-0.15 dB at slow (-40 C/85 C), but at slow and 1.08 V the cascode was left with 6 mV of drain and start-up took 2.32 us against the 2 us row
:Run: signoff sim of the gain bench on uncommitted variants between commits 9a4f059 and b872904, and of the startup bench on variants between commits a984d5a and b872904, schematic
:Outcome: not in the circuit
:Recorded in: doc/design_failures.rst, "Master current followed the supply" and "Chain gain drifts with temperature"
