gain_drift, attempt 5: NB reference at the tails' drain voltage
===============================================================

:Row: gain_drift, at most 0.2 dB change of the chain gain at 100 uV from 27 C to -40 C and to 85 C
:Change: tails and NB reference 6 um long, then a reference unit four times wider, then a regulated NB line (a core copy into a pair replica whose source holds the reference unit's drain at the tails' drain voltage, with a source follower on NB)
:Figure: 6 um long moved the tails' error by only a quarter, and the wider unit made it worse. With the regulated line the tail ratio is 4.013, 4.018 and 4.022 at -40, 27 and 85 C, and the gain still fell 0.87 dB at -40 C at tt with the core units at 40u/1u.
:Run: the tail figures from operating-point probes of the gain bench's deck at tt, on uncommitted variants between commits 9a4f059 and a984d5a, schematic. The record names no run for the 0.87 dB.
:Outcome: the regulated NB line is in the circuit
:Recorded in: doc/design_failures.rst, "Tail copies off their reference when cold" and "Core gm/ID apart from the pairs'"
