isum_supply, attempt 4: large side's cascodes 4 um long, twice as wide
======================================================================

:Row: isum_supply, at most 0.1 uA of zero-input rectifier current over 1.08 to 1.32 V at tt
:Change: the cascodes of each rectifier's large side 4 um long at twice the width
:Figure: 0.128 uA, against 0.156 uA without the change
:Run: isum bench at tt, commit 119fa0d (the cascoded chain), schematic
:Outcome: not in the circuit, because it multiplies the rectifiers' largest devices in the drawn core
:Recorded in: doc/design_failures.rst, "Rectifier quiescent current follows the supply", and signoff/pending
