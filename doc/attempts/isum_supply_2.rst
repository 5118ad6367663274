isum_supply, attempt 2: large side's cascodes 2 um long
=======================================================

:Row: isum_supply, at most 0.1 uA of zero-input rectifier current over 1.08 to 1.32 V at tt
:Change: the cascodes of each rectifier's large side 2 um long
:Figure: 0.149 uA, against 0.155 uA without the change. Their lower gate drop put the large drains 44 mV above the small ones and moved the rest current from 17.8 uA to 16.9 uA.
:Run: isum bench at tt, schematic, on the chain before its stage cascodes (the record names no commit)
:Outcome: not in the circuit
:Recorded in: doc/design_failures.rst, "Rectifier quiescent current follows the supply"
