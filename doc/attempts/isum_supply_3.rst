isum_supply, attempt 3: both sides' cascodes 2 um long
======================================================

:Row: isum_supply, at most 0.1 uA of zero-input rectifier current over 1.08 to 1.32 V at tt
:Change: the cascodes of both sides of each rectifier 2 um long, at equal current density
:Figure: 0.155 uA, no change
:Run: isum bench at tt, schematic, on the chain before its stage cascodes (the record names no commit)
:Outcome: not in the circuit
:Recorded in: doc/design_failures.rst, "Rectifier quiescent current follows the supply"
