* ATIL RSSI amplifier, filter and intercept trim
.subckt atil_rssi ISUM RSSI EN INT0 INT1 INT2 INT3 INT4 INT5 SLP0 SLP1 SLP2 SLP3 SLP4 NR NC VDD VSS

* buffer the enable
xenbn ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xenbp ENB EN VDD VDD sg13_lv_pmos w=1u l=0.2u
xenin ENI ENB VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xenip ENI ENB VDD VDD sg13_lv_pmos w=1u l=0.2u

* amplifier and feedback network
xtia VREF SENSE OUT ENI NR VDD VSS atil_tia
xrfb ISUM SENSE OUT OUTSENSE SLP0 SLP1 SLP2 SLP3 SLP4 VDD VSS atil_rfb

* second filter pole, 80 kOhm into 4.6 pF plus the 2 pF pin load
xr2 OUTSENSE RSSI VSS rppd w=0.5u l=157.3u b=0
xc2 RSSI VSS cap_cmim w=55.4u l=55.4u

* pull the output low in power-down
xrpd RSSI ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* PMOS mirror input, four 2.5 uA stacks
xdsn1 dsc NC ds1 VSS sg13_lv_nmos w=2u l=0.5u
xdsu1 ds1 NR VSS VSS sg13_lv_nmos w=1u l=2u
xdsn2 dsc NC ds2 VSS sg13_lv_nmos w=2u l=0.5u
xdsu2 ds2 NR VSS VSS sg13_lv_nmos w=1u l=2u
xdsn3 dsc NC ds3 VSS sg13_lv_nmos w=2u l=0.5u
xdsu3 ds3 NR VSS VSS sg13_lv_nmos w=1u l=2u
xdsn4 dsc NC ds4 VSS sg13_lv_nmos w=2u l=0.5u
xdsu4 ds4 NR VSS VSS sg13_lv_nmos w=1u l=2u

* Cascode the four stacks once more from NC. Their drains then sit near
* 0.39 V instead of VDD minus a gate drop, so the offset current no longer
* moves with supply. Wide for a small gate drop at slow.
xdsx pgate NC dsc VSS sg13_lv_nmos w=20u l=0.5u

* low-voltage cascode mirror, wide units for about 0.1 V of saturation each
* because the outputs see only VDD minus 0.7 V at 1.08 V supply
xpdm pdx pgate VDD VDD sg13_lv_pmos w=8u l=2u m=4
xpdc pgate PC pdx VDD sg13_lv_pmos w=8u l=0.5u m=4

* cascode gate bias from one 2.5 uA stack
xbsn PC NC bs1 VSS sg13_lv_nmos w=2u l=0.5u
xbsu bs1 NR VSS VSS sg13_lv_nmos w=1u l=2u
xbp PC PC VDD VDD sg13_lv_pmos w=2u l=2u

* summing-node reference, 5 uA into 140 kOhm
xrfm rfx pgate VDD VDD sg13_lv_pmos w=8u l=2u m=2
xrfc VREF PC rfx VDD sg13_lv_pmos w=8u l=0.5u m=2
xrref VREF VSS VSS rppd w=0.5u l=275.4u b=0
xcref VREF VSS cap_cmim w=26u l=26u

* fixed offset current, 14 units of 2.5 uA, cancels the rectifiers' 17 uA of
* quiescent current and sets 0.25 V at 1 mV with the intercept code at 32
xofm ofx pgate VDD VDD sg13_lv_pmos w=8u l=2u m=14
xofc ISUM PC ofx VDD sg13_lv_pmos w=8u l=0.5u m=14

* intercept reference, one cascoded stack into 34 units for a 73.5 nA step
xlsn lsc NC ls1 VSS sg13_lv_nmos w=2u l=0.5u
xlsx PL NC lsc VSS sg13_lv_nmos w=5u l=0.5u
xlsu ls1 NR VSS VSS sg13_lv_nmos w=1u l=2u
xlpd PL PL VDD VDD sg13_lv_pmos w=1u l=4u m=34

* power-down, lift the mirror gates
xpupd pgate ENI VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xpupc PC ENI VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xpupl PL ENI VDD VDD sg13_lv_pmos w=0.5u l=0.5u

* intercept bits, steered into ISUM or dumped to VSS
xint0bn INT0B INT0 VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xint0bp INT0B INT0 VDD VDD sg13_lv_pmos w=1u l=0.2u
xint0tn INT0T INT0B VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xint0tp INT0T INT0B VDD VDD sg13_lv_pmos w=1u l=0.2u
xdac0 dac0 PL VDD VDD sg13_lv_pmos w=1u l=4u m=1
xdac0sn dac0 INT0T ISUM VSS sg13_lv_nmos w=0.5u l=0.13u
xdac0sp dac0 INT0B ISUM VDD sg13_lv_pmos w=1u l=0.13u
xdac0dn dac0 INT0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u

xint1bn INT1B INT1 VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xint1bp INT1B INT1 VDD VDD sg13_lv_pmos w=1u l=0.2u
xint1tn INT1T INT1B VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xint1tp INT1T INT1B VDD VDD sg13_lv_pmos w=1u l=0.2u
xdac1 dac1 PL VDD VDD sg13_lv_pmos w=1u l=4u m=2
xdac1sn dac1 INT1T ISUM VSS sg13_lv_nmos w=0.5u l=0.13u
xdac1sp dac1 INT1B ISUM VDD sg13_lv_pmos w=1u l=0.13u
xdac1dn dac1 INT1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u

xint2bn INT2B INT2 VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xint2bp INT2B INT2 VDD VDD sg13_lv_pmos w=1u l=0.2u
xint2tn INT2T INT2B VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xint2tp INT2T INT2B VDD VDD sg13_lv_pmos w=1u l=0.2u
xdac2 dac2 PL VDD VDD sg13_lv_pmos w=1u l=4u m=4
xdac2sn dac2 INT2T ISUM VSS sg13_lv_nmos w=0.5u l=0.13u
xdac2sp dac2 INT2B ISUM VDD sg13_lv_pmos w=1u l=0.13u
xdac2dn dac2 INT2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u

xint3bn INT3B INT3 VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xint3bp INT3B INT3 VDD VDD sg13_lv_pmos w=1u l=0.2u
xint3tn INT3T INT3B VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xint3tp INT3T INT3B VDD VDD sg13_lv_pmos w=1u l=0.2u
xdac3 dac3 PL VDD VDD sg13_lv_pmos w=1u l=4u m=8
xdac3sn dac3 INT3T ISUM VSS sg13_lv_nmos w=0.5u l=0.13u
xdac3sp dac3 INT3B ISUM VDD sg13_lv_pmos w=1u l=0.13u
xdac3dn dac3 INT3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u

xint4bn INT4B INT4 VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xint4bp INT4B INT4 VDD VDD sg13_lv_pmos w=1u l=0.2u
xint4tn INT4T INT4B VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xint4tp INT4T INT4B VDD VDD sg13_lv_pmos w=1u l=0.2u
xdac4 dac4 PL VDD VDD sg13_lv_pmos w=1u l=4u m=16
xdac4sn dac4 INT4T ISUM VSS sg13_lv_nmos w=0.5u l=0.13u
xdac4sp dac4 INT4B ISUM VDD sg13_lv_pmos w=1u l=0.13u
xdac4dn dac4 INT4B VSS VSS sg13_lv_nmos w=0.5u l=0.13u

xint5bn INT5B INT5 VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xint5bp INT5B INT5 VDD VDD sg13_lv_pmos w=1u l=0.2u
xint5tn INT5T INT5B VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xint5tp INT5T INT5B VDD VDD sg13_lv_pmos w=1u l=0.2u
xdac5 dac5 PL VDD VDD sg13_lv_pmos w=1u l=4u m=32
xdac5sn dac5 INT5T ISUM VSS sg13_lv_nmos w=0.5u l=0.13u
xdac5sp dac5 INT5B ISUM VDD sg13_lv_pmos w=1u l=0.13u
xdac5dn dac5 INT5B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends atil_rssi
