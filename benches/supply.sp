ATIL supply current, active and powered down
.include cells/atil_core.spice
.include cells/atil_rssi.spice
.include cells/atil_top.spice
.include benches/lib/source.spice
.include benches/lib/demod_load.spice
.include benches/lib/fixture.spice

* every trim input high, the largest intercept current
.param intcode=63 slpcode=31 phase=0

* no input to 2 us, 300 mV to 5 us, then power-down at 5 us
vamp AMP 0 PWL(0 0 2u 0 2.001u 300m)
ven ENS 0 PWL(0 {vdd} 5u {vdd} 5.001u 0)

.control
set wr_singlescale
set wr_vecnames
save vdd#branch
tran 10n 30u 0 10n
let idd = -i(vdd)
wrdata supply.txt idd
.endc
.end
