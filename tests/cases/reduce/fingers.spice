* two fingers of one device, the second with drain and source swapped, a wider device and a dummy
.subckt top D G S VSS
X0 D G S VSS sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=4u l=0.2u
X1 S G D VSS sg13_lv_nmos ad=1p pd=5u as=3p ps=12u w=4u l=0.2u
X2 D G S VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=8u l=0.2u
X3 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.2u
.ends top
