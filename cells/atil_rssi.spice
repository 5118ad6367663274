* ATIL RSSI amplifier, filter and intercept trim
.subckt atil_rssi ISUM VCAS RSSI EN INT0 INT1 INT2 INT3 INT4 INT5 SLP0 SLP1 SLP2 SLP3 SLP4 VCM NB NR NC VDD VSS
+ rdelta=106u rdrain=160u noff=44 nptat=6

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
xdsx pgate NC dsc VSS sg13_lv_nmos w=20u l=0.5u ng=2

* mirror input with its drain near VREF
* The outputs are single PMOS devices, because a cascode does not fit above
* the summing node at 1.08 V. Holding the input drain at about the outputs'
* drain level makes both follow VDD together, so the copies do not move with
* supply. xpdx takes its gate from the reference replica's source node.
xpdm pdx pgate VDD VDD sg13_lv_pmos w=32u l=8u ng=4 m=4
xpdx pdx vrs pgate VDD sg13_lv_pmos w=16u l=0.5u ng=2

* rectifier replica for the reference and the cascode line
* Each branch copies a pair device at its rest current density (gate on VCM)
* and a cascode above it, with a resistor drop between them. VREF follows
* VCM, and VCAS places the pairs' drains the drop above their sources,
* whatever the process and temperature do to the gate drops. The
* replica pair devices are cascoded from VCAS as in the rectifier, because
* their short channel otherwise passes VDD on to VREF.
* rdelta and rdrain share the headroom of the summing node. The offset source
* above it runs out at zero input, where ISUM sits up to 0.1 V above VREF
* through the unsensed end of the feedback string, and the rectifier cascodes
* run out at full signal. Both keep at least 50 mV at ss, 1.08 V and zero
* input from -40 C to 85 C.
xvrp VREF pgate VDD VDD sg13_lv_pmos w=32u l=8u ng=4
xvrc VREF VREF vry VSS sg13_lv_nmos w=60u l=2u ng=3
xvrr vry vrs VSS rppd w=0.5u l={rdelta} b=0
xvrs vrd VCM vrs VSS sg13_lv_nmos w=16u l=0.2u ng=2
xvrk VDD VCAS vrd VSS sg13_lv_nmos w=60u l=2u ng=3
xvrn vrs NR VSS VSS sg13_lv_nmos w=1u l=2u m=2
xcref VREF VSS cap_cmim w=26u l=26u

xvcp VCAS pgate VDD VDD sg13_lv_pmos w=32u l=8u ng=4
xvcc VCAS VCAS vcy VSS sg13_lv_nmos w=60u l=2u ng=3
xvcr vcy vcs VSS rppd w=0.5u l={rdrain} b=0
xvcs vcd VCM vcs VSS sg13_lv_nmos w=16u l=0.2u ng=2
xvck VDD VCAS vcd VSS sg13_lv_nmos w=60u l=2u ng=3
xvcn vcs NR VSS VSS sg13_lv_nmos w=1u l=2u m=2
xccas VCAS VSS cap_cmim w=26u l=26u

* offset current in 0.625 uA fingers
* It cancels the rectifiers' rest current and sets 0.25 V at 1 mV with the
* intercept code at 32. The 8 um length keeps the current from following the
* summing node, which moves with the slope code.
xof ISUM pgate VDD VDD sg13_lv_pmos w=8u l=8u m={noff}

* temperature term, a PTAT current from the NB line into ISUM
* VREF follows VCM, which rises about 0.7 mV/K. This current takes that back
* at the RSSI, so the RSSI holds over temperature at fixed codes. Eight units
* are one more than VREF's rise alone needs, because the trimmed RSSI still
* read high when hot at fast and low when cold at slow. The input drain is
* held near VREF as in the mirror above, so the copies do not move with
* supply.
xpsc ptg NC psc VSS sg13_lv_nmos w=4u l=0.5u
xpsn psc NB VSS VSS sg13_lv_nmos w=4u l=2u
xppm ppx ptg VDD VDD sg13_lv_pmos w=16u l=8u ng=2 m=8
xppx ppx vrs ptg VDD sg13_lv_pmos w=16u l=0.5u ng=2
xptc ISUM ptg VDD VDD sg13_lv_pmos w=16u l=8u ng=2 m={nptat}

* intercept reference, one cascoded stack into 17 units for a 147 nA step
* The step is about 3.9 mV at the RSSI, so the 6 bits span the 120 mV spread of
* the untrimmed intercept between the slow and fast corners.
xlsn lsc NC ls1 VSS sg13_lv_nmos w=2u l=0.5u
xlsx PL NC lsc VSS sg13_lv_nmos w=5u l=0.5u
xlsu ls1 NR VSS VSS sg13_lv_nmos w=1u l=2u
xlpd PL PL VDD VDD sg13_lv_pmos w=1u l=4u m=17

* power-down, lift the mirror gates
xpupd pgate ENI VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xpupl PL ENI VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xpupt ptg ENI VDD VDD sg13_lv_pmos w=0.5u l=0.5u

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
