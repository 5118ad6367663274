* floating node between A and B, unequal capacitors
.subckt top A B VSS
C1 A F 1e-15
C2 F B 3e-15
C3 F VSS 2e-15
C4 A VSS 1e-15
Rfloat0 F 0 1e15
.ends top
