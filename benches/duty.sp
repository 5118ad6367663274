ATIL output duty cycle at 5 mV
.include cells/atil_core.spice
.include cells/atil_rssi.spice
.include cells/atil_top.spice
.include benches/lib/source.spice
.include benches/lib/demod_load.spice
.include benches/lib/fixture.spice
.param intcode=32 slpcode=16 phase=0

* 5 mV from the operating point
* The couplings hold the previous stages' offsets at the operating point, but in
* steady state they hold the mean of each clipped waveform. The samples run at tt
* alone, where a coupling's time constant is about 9.6 us, so 20 us (two time
* constants) of settling come before the four measured periods.
vamp AMP 0 5m
ven ENS 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 10n 22.5u 20u 10n
let vout = v(outp) - v(outn)
wrdata duty.txt vout
.endc
.end
