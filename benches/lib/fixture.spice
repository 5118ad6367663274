* ATIL top-level test fixture
* The deck defines vamp (node AMP, open-circuit peak differential volts), ven
* (node ENS) and the parameters intcode, slpcode and phase (radians).
.param bit(code, k) = floor(code/2**k) - 2*floor(code/2**(k+1))

* supplies
vdd VDD 0 {vdd}
vddl VDDL 0 {vdd}
vref_supply VIREF 0 {vdd}
iref VIREF IREF 10u

* signal source and loads
xsource INP INN AMP atil_source PHASE={phase}
xload OUTP OUTN VDDL 0 atil_demod_load
crssi RSSI 0 2p

* enable and trim drivers, 1 kOhm each
ren ENS EN 1k
vint0 INT0S 0 {vdd*bit(intcode, 0)}
vint1 INT1S 0 {vdd*bit(intcode, 1)}
vint2 INT2S 0 {vdd*bit(intcode, 2)}
vint3 INT3S 0 {vdd*bit(intcode, 3)}
vint4 INT4S 0 {vdd*bit(intcode, 4)}
vint5 INT5S 0 {vdd*bit(intcode, 5)}
rint0 INT0S INT0 1k
rint1 INT1S INT1 1k
rint2 INT2S INT2 1k
rint3 INT3S INT3 1k
rint4 INT4S INT4 1k
rint5 INT5S INT5 1k
vslp0 SLP0S 0 {vdd*bit(slpcode, 0)}
vslp1 SLP1S 0 {vdd*bit(slpcode, 1)}
vslp2 SLP2S 0 {vdd*bit(slpcode, 2)}
vslp3 SLP3S 0 {vdd*bit(slpcode, 3)}
vslp4 SLP4S 0 {vdd*bit(slpcode, 4)}
rslp0 SLP0S SLP0 1k
rslp1 SLP1S SLP1 1k
rslp2 SLP2S SLP2 1k
rslp3 SLP3S SLP3 1k
rslp4 SLP4S SLP4 1k

* macro
xdut INP INN OUTP OUTN RSSI EN IREF INT0 INT1 INT2 INT3 INT4 INT5
+ SLP0 SLP1 SLP2 SLP3 SLP4 VDD 0 atil_top
