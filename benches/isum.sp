* ATIL zero-input ISUM block bench
.include cells/atil_core.spice
.include benches/lib/demod_load.spice

* supply and bias stand-ins
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vcm vcm 0 0.65
vcp vcp 0 0.85
vfs fs 0 0
vfsb fsb vdd 0
inb vdd nb 10u
xnb nb nb 0 0 sg13_lv_nmos w=4u l=2u
inr vdd nr 10u
xcr1 nr nc kr1 0 sg13_lv_nmos w=2u l=0.5u
xur1 kr1 nr 0 0 sg13_lv_nmos w=1u l=2u
xcr2 nr nc kr2 0 sg13_lv_nmos w=2u l=0.5u
xur2 kr2 nr 0 0 sg13_lv_nmos w=1u l=2u
xcr3 nr nc kr3 0 sg13_lv_nmos w=2u l=0.5u
xur3 kr3 nr 0 0 sg13_lv_nmos w=1u l=2u
xcr4 nr nc kr4 0 sg13_lv_nmos w=2u l=0.5u
xur4 kr4 nr 0 0 sg13_lv_nmos w=1u l=2u
vnc nc nr 0.25

* summing node and cascode line at their 27 C levels
vsum isum 0 0.75
vcas vcas 0 0.83

* inputs at the source's common mode, no signal
vinp inp 0 0.6
vinn inn 0 0.6

* core and demodulator load
xdut inp inn outp outn isum vcas vcm vcp fs fsb nb nr vdd 0 atil_core
xload outp outn vddl 0 atil_demod_load

.option num_threads=1
.options method=gear reltol=1e-4
.control
save i(vsum) i(vdd)

* ISUM at three supplies, mean over a short transient from the operating point
let isum_min = 1e3
let isum_max = -1e3
foreach supply 1.08 1.2 1.32
  alter vdd dc = $supply
  alter vddl dc = $supply
  alter vfsb dc = $supply
  echo "running at $supply V"
  tran 10n 2u 0 10n
  meas tran isum avg i(vsum) from=1u to=2u
  meas tran ivdd avg i(vdd) from=1u to=2u
  let isum_ua = -isum * 1e6
  let icore_ua = -ivdd * 1e6 - 20
  let isum_min = min(isum_min, isum_ua)
  let isum_max = max(isum_max, isum_ua)
  if $supply = 1.08
    echo "isum_ua_1v08 = $&isum_ua"
    echo "icore_ua_1v08 = $&icore_ua"
  end
  if $supply = 1.2
    echo "isum_ua_1v2 = $&isum_ua"
    echo "icore_ua_1v2 = $&icore_ua"
  end
  if $supply = 1.32
    echo "isum_ua_1v32 = $&isum_ua"
    echo "icore_ua_1v32 = $&icore_ua"
  end
end
let isum_spread_ua = isum_max - isum_min
echo "isum_spread_ua = $&isum_spread_ua"
.endc
.end
