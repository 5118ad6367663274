* a subcircuit with no .ends
.subckt top A B VSS
C1 A VSS 1e-15
