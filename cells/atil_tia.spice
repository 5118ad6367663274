* ATIL RSSI transimpedance amplifier
.subckt atil_tia INP INN OUT EN NR VDD VSS

* input pair, weak inversion for a low gate-source drop at 0.7 V inputs
xm1 d1 INN tail VSS sg13_lv_nmos w=20u l=1u ng=2
xm2 n1 INP tail VSS sg13_lv_nmos w=20u l=1u ng=2

* tail of four 2.5 uA units, no cascode because the tail sits near 0.4 V at slow
xmtail tail NR VSS VSS sg13_lv_nmos w=1u l=2u m=4

* mirror load, a tenth of the output device so the stages balance at 5 uA and 50 uA
xm3 d1 d1 VDD VDD sg13_lv_pmos w=16u l=0.3u ng=2
xm4 n1 d1 VDD VDD sg13_lv_pmos w=16u l=0.3u ng=2

* output stage. The 50 uA sink takes the 17 uA feedback current at the low end
* and still leaves xm5 enough current for its pole.
xm5 OUT n1 VDD VDD sg13_lv_pmos w=48u l=0.3u ng=6
xm6 OUT NR VSS VSS sg13_lv_nmos w=1u l=2u m=20

* Miller compensation with nulling resistor near 1/gm of xm5
xrz n1 nz VSS rppd w=1u l=8u b=0
xcc nz OUT cap_cmim w=36u l=36u

* power-down, lift the output gate
xpd n1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u
.ends atil_tia
