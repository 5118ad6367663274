* ATIL limiter and RSSI macro
.subckt atil_top INP INN OUTP OUTN RSSI EN IREF INT0 INT1 INT2 INT3 INT4 INT5
+ SLP0 SLP1 SLP2 SLP3 SLP4 VDD VSS

xcore INP INN OUTP OUTN ISUM VCM FS FSB NB NR NC VDD VSS atil_core
xbias EN IREF NB NR NC VCM FS FSB VDD VSS atil_bias
xrssi ISUM RSSI EN INT0 INT1 INT2 INT3 INT4 INT5 SLP0 SLP1 SLP2 SLP3 SLP4 NR NC VDD VSS atil_rssi

* estimated wire loads, 0.1 fF/um of planned route
* The bias cell sits at the core's left end and the RSSI block below it, so the
* bias lines cross the whole 300 um core row and ISUM runs 150 um to the amplifier.
cw_isum ISUM VSS 15f
cw_vcm VCM VSS 30f
cw_fs FS VSS 30f
cw_fsb FSB VSS 30f
cw_nb NB VSS 30f
cw_nr NR VSS 45f
cw_nc NC VSS 45f
.ends atil_top
