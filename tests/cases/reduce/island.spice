* two floating nodes that touch only each other
.subckt top A VSS
C1 F1 F2 1e-15
C2 A VSS 1e-15
Rfloat0 F1 0 1e15
Rfloat1 F2 0 1e15
.ends top
