* rhigh segments: one joint inside a section, one at a port, one pair too long to join
.subckt top A B C E VSS
X0 A M VSS rhigh l=40u w=0.5u
X1 M B VSS rhigh l=120u w=0.5u
X2 B N VSS rhigh l=40u w=0.5u
X3 C K VSS rhigh l=120u w=0.5u
X4 K E VSS rhigh l=120u w=0.5u
X5 N VSS VSS rppd l=10u w=1u
C1 M VSS 4e-15
.ends top
