* ATIL RSSI transimpedance amplifier
.subckt atil_tia INP INN OUT EN NR VDD VSS

* input pair, weak inversion for a low gate-source drop at 0.67 V inputs
xm1 d1 INN tail VSS sg13_lv_nmos w=20u l=1u ng=2
xm2 n1 INP tail VSS sg13_lv_nmos w=20u l=1u ng=2

* tail of four 2.5 uA units, no cascode because the tail sits near 0.4 V at slow
xmtail tail NR VSS VSS sg13_lv_nmos w=1u l=2u m=4

* mirror load, an eighth of the output device, balanced near 40 uA in xm5
* xm5 carries the 50 uA sink less the feedback current, 30 to 50 uA from 1 to
* 100 mV. At a third of xm5 (balanced near 16 uA) the gate offset of xm5 put
* the sensed summing point 3 mV from VREF at 30 mV.
* Every wide device has fingers of 10 um or less. A single wide finger is
* modelled far from the sum of narrow ones (160 um in one finger needed 0.63 V
* of gate drive for 16 uA, where eight fingers need 0.36 V).
xm3 d1 d1 VDD VDD sg13_lv_pmos w=16u l=0.3u ng=2
xm4 n1 d1 VDD VDD sg13_lv_pmos w=16u l=0.3u ng=2

* output stage. The 50 uA sink takes the 14 uA feedback current at the low end
* and the 4 MHz ripple through the filter capacitor. At 30 uA the ripple cut
* xm5 off once a cycle and moved the sensed summing point by 10 mV.
xm5 OUT n1 VDD VDD sg13_lv_pmos w=128u l=0.3u ng=16
xm6 OUT NR VSS VSS sg13_lv_nmos w=1u l=2u m=20

* Miller compensation with nulling resistor
xrz n1 nz VSS rppd w=1u l=8u b=0
xcc nz OUT cap_cmim w=36u l=36u

* power-down, lift the output gate
xpd n1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u
.ends atil_tia
