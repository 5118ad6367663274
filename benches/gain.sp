ATIL small-signal gain at 2 MHz
.include cells/atil_core.spice
.include cells/atil_rssi.spice
.include cells/atil_top.spice
.include benches/lib/source.spice
.include benches/lib/demod_load.spice
.include benches/lib/fixture.spice
.param intcode=32 slpcode=16 phase=0

* 100 uV from the operating point, macro enabled
vamp AMP 0 100u
ven ENS 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 5n 4u 0 5n
let vout = v(outp) - v(outn)
wrdata gain.txt vout
.endc
.end
