ATIL core small-signal gain, extracted core biased by atil_bias
* atil_bias is included here rather than listed as a cell, so that the row is judged on
* the drawn core alone
.include cells/atil_bias.spice
.include benches/lib/source.spice
.include benches/lib/demod_load.spice

* supplies, reference and enable
vdd VDD 0 {vdd}
vddl VDDL 0 {vdd}
vref_supply VIREF 0 {vdd}
iref VIREF IREF 10u
ven EN 0 {vdd}

* stand-ins for the RSSI block, which holds the summing node and the cascode line
vsum ISUM 0 0.75
vcas VCAS 0 0.83

* 100 uV from the operating point through 5 kOhm a leg
vamp AMP 0 100u
xsource INP INN AMP atil_source
xload OUTP OUTN VDDL 0 atil_demod_load

* core and its bias
xcore INP INN OUTP OUTN ISUM VCAS VCM VCP FS FSB NB NR VDD 0 atil_core
xbias EN IREF NB NR NC VCM VCP FS FSB VDD 0 atil_bias

.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 5n 4u 0 5n
let vout = v(outp) - v(outn)
wrdata gain.txt vout
.endc
.end
