* ATIL loss stage
.subckt atil_loss INP INN OUTP OUTN NB VDD VSS

* pair, degenerated so it stays linear past 300 mV
* The gain is set near -1 dB, not -10 dB. A 4:1 weak-inversion rectifier cannot take a centre
* 10 dB below the others, so rect0 uses the same cell and its tap is placed by this gain.
xm1 OUTN INP sp VSS sg13_lv_nmos w=4u l=0.5u
xm2 OUTP INN sn VSS sg13_lv_nmos w=4u l=0.5u
xrd sp sn VSS rppd w=1u l=38.5u b=0

* loads, 0.4 V of differential swing before the pair runs out of current
xrl1 VDD OUTN VSS rppd w=1u l=38.5u b=0
xrl2 VDD OUTP VSS rppd w=1u l=38.5u b=0

* split tail, two NB copies a side
xtp sp NB VSS VSS sg13_lv_nmos w=4u l=2u m=2
xtn sn NB VSS VSS sg13_lv_nmos w=4u l=2u m=2
.ends atil_loss
