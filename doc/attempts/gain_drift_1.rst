gain_drift, attempt 1: pair cascodes gated from VDD
===================================================

:Row: gain_drift, at most 0.2 dB change of the chain gain at 100 uV from 27 C to -40 C and to 85 C
:Change: a cascode on each stage pair with its gate on VDD, with the weak-inversion core and the first cut's rectifiers
:Figure: the gain fell 1.37 dB at -40 C and rose 0.43 dB at 85 C. The tail copies of NB ran with 0.30 V of drain at -40 C against 0.38 V on the NB diode and lost 3.5% of their current a stage, which the pairs' output conductance had been hiding.
:Run: ac probe run of the whole macro at tt and 1.2 V, schematic
:Outcome: not in the circuit
:Recorded in: doc/design_failures.rst, "Stage changes that did not help the drift"
