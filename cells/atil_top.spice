* ATIL limiter and RSSI macro
.subckt atil_top INP INN OUTP OUTN RSSI EN IREF INT0 INT1 INT2 INT3 INT4 INT5
+ SLP0 SLP1 SLP2 SLP3 SLP4 VDD VSS

xcore INP INN OUTP OUTN ISUM VCAS VCM VCP FS FSB NB NR VDD VSS atil_core
xbias EN IREF NB NR NC VCM VCP FS FSB VDD VSS atil_bias
xrssi ISUM VCAS RSSI EN INT0 INT1 INT2 INT3 INT4 INT5 SLP0 SLP1 SLP2 SLP3 SLP4 VCM NB NR NC VDD VSS atil_rssi

* estimated wire loads, 0.1 fF/um of planned route, 2 fF minimum
* atil_core carries the lines along its own 300 um row. These are the hops
* between blocks: the bias cell abuts the core's left end (about 20 um), and
* the RSSI block sits 150 um below it, reached by ISUM, VCAS, VCM, NB, NR and NC.
cw_isum ISUM VSS 15f
cw_vcas VCAS VSS 15f
cw_vcm VCM VSS 15f
cw_fs FS VSS 2f
cw_fsb FSB VSS 2f
cw_nb NB VSS 15f
cw_nr NR VSS 15f
cw_nc NC VSS 15f
.ends atil_top
