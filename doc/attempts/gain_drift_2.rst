gain_drift, attempt 2: longer stage pairs
=========================================

:Row: gain_drift, at most 0.2 dB change of the chain gain at 100 uV from 27 C to -40 C and to 85 C
:Change: stage pairs of 53u/0.4u and of 50u/0.5u in place of 40u/0.3u
:Figure: 0.15 to 0.3 dB of gain lost a stage in the couplings, and the drift was not flattened
:Run: ac probe run of the whole macro at tt and 1.2 V, schematic
:Outcome: not in the circuit
:Recorded in: doc/design_failures.rst, "Stage changes that did not help the drift"
