gain_drift, attempt 4: pairs cascoded on VCP
============================================

:Row: gain_drift, at most 0.2 dB change of the chain gain at 100 uV from 27 C to -40 C and to 85 C
:Change: each stage pair cascoded (40u/0.2u) with its gate on the VCP line, about 0.2 V above VCM, so that the pairs keep about 0.2 V of drain at any supply and temperature
:Figure: the gain fell 1.83 dB at -40 C and rose 0.74 dB at 85 C at tt. The stage tails then ran 3.4% below four times the NB reference when cold and 1.5% above when hot.
:Run: the tail figures from operating-point probes of the gain bench's deck at tt, on uncommitted variants between commits 9a4f059 and a984d5a, schematic. The record names no run for the gain figure.
:Outcome: in the circuit, for the supply
:Recorded in: doc/design_failures.rst, "Pairs' drain voltage took the supply" and "Tail copies off their reference when cold"
