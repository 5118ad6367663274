isum_supply, attempt 1: cascodes on the fixed VCAS line
=======================================================

:Row: isum_supply, at most 0.1 uA of zero-input rectifier current over 1.08 to 1.32 V at tt
:Change: the large drains' cascodes gated from the fixed VCAS line in place of VDD, 1 um long
:Figure: 0.194 uA, against 0.155 uA without the change
:Run: isum bench at tt, schematic, on the chain before its stage cascodes (the record names no commit)
:Outcome: worse, not in the circuit
:Recorded in: doc/design_failures.rst, "Rectifier quiescent current follows the supply"
