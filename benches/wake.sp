ATIL wake-up from power-down
.include cells/atil_core.spice
.include cells/atil_rssi.spice
.include cells/atil_top.spice
.include benches/lib/source.spice
.include benches/lib/demod_load.spice
.include benches/lib/fixture.spice
.param intcode=32 slpcode=16 phase=0

* source on from the start, EN rising at ten
.param ampl=2m ten=1u
vamp AMP 0 {ampl}
ven ENS 0 PWL(0 0 {ten} 0 {ten+1n} {vdd})

.control
set wr_singlescale
set wr_vecnames
save outp outn rssi
let run = 0
foreach ampl 2m 100m
  foreach ten 1u 1.125u 1.25u 1.375u
    alterparam ampl = $ampl
    alterparam ten = $ten
    reset
    tran 10n 16u 0 10n
    let vout = v(outp) - v(outn)
    let run = run + 1
    wrdata wake_$&run vout v(rssi)
    echo "wake run $&run: amplitude $ampl, enable at $ten"
  end
end
.endc
.end
