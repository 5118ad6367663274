ATIL limited output over input level
.include cells/atil_core.spice
.include cells/atil_rssi.spice
.include cells/atil_top.spice
.include benches/lib/source.spice
.include benches/lib/demod_load.spice
.include benches/lib/fixture.spice
.param intcode=32 slpcode=16 phase=0

* step 2, 5, 10, 30, 100 and 300 mV, 3 us each, at zero crossings of the source
vamp AMP 0 PWL(0 2m 3u 2m 3.001u 5m 6u 5m 6.001u 10m 9u 10m 9.001u 30m
+ 12u 30m 12.001u 100m 15u 100m 15.001u 300m 18u 300m)
ven ENS 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 5n 18u 0 5n
let vout = v(outp) - v(outn)
wrdata limiter.txt vout
.endc
.end
