* a bipolar device line that the reduction does not know
.subckt top A B VSS
Q1 A B VSS npn
C1 A VSS 1e-15
.ends top
