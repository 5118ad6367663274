isum_supply, attempt 6: both sides' cascodes 4 um long
======================================================

:Row: isum_supply, at most 0.1 uA of zero-input rectifier current over 1.08 to 1.32 V at tt
:Change: the cascodes of both sides of each rectifier 4 um long
:Figure: 0.130 uA, against 0.156 uA without the change
:Run: isum bench at tt, commit 119fa0d (the cascoded chain), schematic
:Outcome: not in the circuit, because it multiplies the rectifiers' largest devices in the drawn core
:Recorded in: doc/design_failures.rst, "Rectifier quiescent current follows the supply", and signoff/pending
