* ATIL RSSI transfer block bench
.include cells/atil_core.spice
.include benches/lib/source.spice
.include benches/lib/demod_load.spice

* supply and bias stand-ins
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vcm vcm 0 0.65
vcp vcp 0 0.85
vfs fs 0 0
vfsb fsb 0 {vdd}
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

* source, 0.3 mV to 0.95 V in 2.5 dB steps of 3 us
vamp amp 0 pwl(
+ 0 0.0003
+ 3e-06 0.0003
+ 3.01e-06 0.000400056
+ 6e-06 0.000400056
+ 6.01e-06 0.000533484
+ 9e-06 0.000533484
+ 9.01e-06 0.000711412
+ 1.2e-05 0.000711412
+ 1.201e-05 0.000948683
+ 1.5e-05 0.000948683
+ 1.501e-05 0.00126509
+ 1.8e-05 0.00126509
+ 1.801e-05 0.00168702
+ 2.1e-05 0.00168702
+ 2.101e-05 0.00224968
+ 2.4e-05 0.00224968
+ 2.401e-05 0.003
+ 2.7e-05 0.003
+ 2.701e-05 0.00400056
+ 3e-05 0.00400056
+ 3.001e-05 0.00533484
+ 3.3e-05 0.00533484
+ 3.301e-05 0.00711412
+ 3.6e-05 0.00711412
+ 3.601e-05 0.00948683
+ 3.9e-05 0.00948683
+ 3.901e-05 0.0126509
+ 4.2e-05 0.0126509
+ 4.201e-05 0.0168702
+ 4.5e-05 0.0168702
+ 4.501e-05 0.0224968
+ 4.8e-05 0.0224968
+ 4.801e-05 0.03
+ 5.1e-05 0.03
+ 5.101e-05 0.0400056
+ 5.4e-05 0.0400056
+ 5.401e-05 0.0533484
+ 5.7e-05 0.0533484
+ 5.701e-05 0.0711412
+ 6e-05 0.0711412
+ 6.001e-05 0.0948683
+ 6.3e-05 0.0948683
+ 6.301e-05 0.126509
+ 6.6e-05 0.126509
+ 6.601e-05 0.168702
+ 6.9e-05 0.168702
+ 6.901e-05 0.224968
+ 7.2e-05 0.224968
+ 7.201e-05 0.3
+ 7.5e-05 0.3
+ 7.501e-05 0.400056
+ 7.8e-05 0.400056
+ 7.801e-05 0.533484
+ 8.1e-05 0.533484
+ 8.101e-05 0.711412
+ 8.4e-05 0.711412
+ 8.401e-05 0.948683
+ 8.7e-05 0.948683)
xsrc inp inn amp atil_source

* core and demodulator load
xdut inp inn outp outn isum vcas vcm vcp fs fsb nb nr vdd 0 atil_core
xload outp outn vddl 0 atil_demod_load

.option num_threads=1
.options method=gear reltol=1e-4
.control
save i(vsum) v(amp)
+ @n.xdut.xr0.xa1.nsg13_lv_nmos[ids] @n.xdut.xr0.xa2.nsg13_lv_nmos[ids] @n.xdut.xr0.xb1.nsg13_lv_nmos[ids] @n.xdut.xr0.xb2.nsg13_lv_nmos[ids]
+ @n.xdut.xr1.xa1.nsg13_lv_nmos[ids] @n.xdut.xr1.xa2.nsg13_lv_nmos[ids] @n.xdut.xr1.xb1.nsg13_lv_nmos[ids] @n.xdut.xr1.xb2.nsg13_lv_nmos[ids]
+ @n.xdut.xr2.xa1.nsg13_lv_nmos[ids] @n.xdut.xr2.xa2.nsg13_lv_nmos[ids] @n.xdut.xr2.xb1.nsg13_lv_nmos[ids] @n.xdut.xr2.xb2.nsg13_lv_nmos[ids]
+ @n.xdut.xr3.xa1.nsg13_lv_nmos[ids] @n.xdut.xr3.xa2.nsg13_lv_nmos[ids] @n.xdut.xr3.xb1.nsg13_lv_nmos[ids] @n.xdut.xr3.xb2.nsg13_lv_nmos[ids]
+ @n.xdut.xr4.xa1.nsg13_lv_nmos[ids] @n.xdut.xr4.xa2.nsg13_lv_nmos[ids] @n.xdut.xr4.xb1.nsg13_lv_nmos[ids] @n.xdut.xr4.xb2.nsg13_lv_nmos[ids]
+ @n.xdut.xr5.xa1.nsg13_lv_nmos[ids] @n.xdut.xr5.xa2.nsg13_lv_nmos[ids] @n.xdut.xr5.xb1.nsg13_lv_nmos[ids] @n.xdut.xr5.xb2.nsg13_lv_nmos[ids]
echo "running the 87 us amplitude sweep"
tran 5n 87u 0 10n
let steps = 29
let amp_mv = vector(steps)
let isum_ua = vector(steps)
let frac = vector(6 * steps)

* small-device share of each rectifier from its device currents
let sa0 = @n.xdut.xr0.xa2.nsg13_lv_nmos[ids] + @n.xdut.xr0.xb2.nsg13_lv_nmos[ids]
let sl0 = @n.xdut.xr0.xa1.nsg13_lv_nmos[ids] + @n.xdut.xr0.xb1.nsg13_lv_nmos[ids]
let sa1 = @n.xdut.xr1.xa2.nsg13_lv_nmos[ids] + @n.xdut.xr1.xb2.nsg13_lv_nmos[ids]
let sl1 = @n.xdut.xr1.xa1.nsg13_lv_nmos[ids] + @n.xdut.xr1.xb1.nsg13_lv_nmos[ids]
let sa2 = @n.xdut.xr2.xa2.nsg13_lv_nmos[ids] + @n.xdut.xr2.xb2.nsg13_lv_nmos[ids]
let sl2 = @n.xdut.xr2.xa1.nsg13_lv_nmos[ids] + @n.xdut.xr2.xb1.nsg13_lv_nmos[ids]
let sa3 = @n.xdut.xr3.xa2.nsg13_lv_nmos[ids] + @n.xdut.xr3.xb2.nsg13_lv_nmos[ids]
let sl3 = @n.xdut.xr3.xa1.nsg13_lv_nmos[ids] + @n.xdut.xr3.xb1.nsg13_lv_nmos[ids]
let sa4 = @n.xdut.xr4.xa2.nsg13_lv_nmos[ids] + @n.xdut.xr4.xb2.nsg13_lv_nmos[ids]
let sl4 = @n.xdut.xr4.xa1.nsg13_lv_nmos[ids] + @n.xdut.xr4.xb1.nsg13_lv_nmos[ids]
let sa5 = @n.xdut.xr5.xa2.nsg13_lv_nmos[ids] + @n.xdut.xr5.xb2.nsg13_lv_nmos[ids]
let sl5 = @n.xdut.xr5.xa1.nsg13_lv_nmos[ids] + @n.xdut.xr5.xb1.nsg13_lv_nmos[ids]
let r = 0
while r < 6
  let k = 0
  while k < steps
    let t2 = (k + 1) * 3u
    let t1 = t2 - 1u
    meas tran ms avg sa$&r from=$&t1 to=$&t2
    meas tran ml avg sl$&r from=$&t1 to=$&t2
    let frac[r * steps + k] = ms / (ms + ml)
    let k = k + 1
  end
  let r = r + 1
end

* mean ISUM a step, split among the rectifiers by their shares
let k = 0
while k < steps
  let t2 = (k + 1) * 3u
  let t1 = t2 - 1u
  meas tran ia avg i(vsum) from=$&t1 to=$&t2
  meas tran aa avg v(amp) from=$&t1 to=$&t2
  let amp_mv[k] = aa * 1000
  let isum_ua[k] = -ia * 1e6
  let fsum = 0
  let r = 0
  while r < 6
    let fsum = fsum + frac[r * steps + k]
    let r = r + 1
  end
  let i0 = isum_ua[k] * frac[k] / fsum
  let i1 = isum_ua[k] * frac[steps + k] / fsum
  let i2 = isum_ua[k] * frac[2 * steps + k] / fsum
  let i3 = isum_ua[k] * frac[3 * steps + k] / fsum
  let i4 = isum_ua[k] * frac[4 * steps + k] / fsum
  let i5 = isum_ua[k] * frac[5 * steps + k] / fsum
  let am = amp_mv[k]
  let is = isum_ua[k]
  echo "step $&k amp_mv $&am isum_ua $&is rect_ua $&i0 $&i1 $&i2 $&i3 $&i4 $&i5"
  let k = k + 1
end

* tap centre of each rectifier, where its share crosses the midpoint of the ladder's
* lowest and highest shares (rect5 is already rising at the first step, so its own ends would bias it)
let lo = frac[0]
let hi = frac[steps - 1]
let r = 1
while r < 6
  if frac[r * steps] < lo
    let lo = frac[r * steps]
  end
  if frac[r * steps + steps - 1] > hi
    let hi = frac[r * steps + steps - 1]
  end
  let r = r + 1
end
let mid = (lo + hi) / 2
let centre_db = vector(6)
let r = 0
while r < 6
  let k = 1
  let found = 0
  while k < steps
    let f1 = frac[r * steps + k - 1]
    let f2 = frac[r * steps + k]
    if found = 0
      if f2 >= mid
        let x1 = 20 * log10(amp_mv[k - 1])
        let x2 = 20 * log10(amp_mv[k])
        let centre_db[r] = x1 + (mid - f1) / (f2 - f1) * (x2 - x1)
        let found = 1
      end
    end
    let k = k + 1
  end
  let c = centre_db[r]
  let cmv = 10 ^ (c / 20)
  echo "rect $&r centre_mv $&cmv"
  let r = r + 1
end

* spacing of neighbouring taps against 10 dB
let tap_spacing_err_db = 0
let r = 1
while r < 6
  let sp = centre_db[r - 1] - centre_db[r]
  let rm = r - 1
  echo "rect $&rm to rect $&r spacing_db $&sp"
  if abs(sp - 10) > tap_spacing_err_db
    let tap_spacing_err_db = abs(sp - 10)
  end
  let r = r + 1
end

* ISUM slope, least-squares line over 1 to 100 mV
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let np = 0
let k = 0
while k < steps
  if amp_mv[k] >= 0.99
    if amp_mv[k] <= 101
      let x = 20 * log10(amp_mv[k])
      let y = isum_ua[k]
      let sx = sx + x
      let sy = sy + y
      let sxx = sxx + x * x
      let sxy = sxy + x * y
      let np = np + 1
    end
  end
  let k = k + 1
end
let isum_slope_ua_db = (np * sxy - sx * sy) / (np * sxx - sx * sx)
let isum_start_ua = isum_ua[0]
echo "isum_start_ua = $&isum_start_ua"
echo "isum_slope_ua_db = $&isum_slope_ua_db"
echo "tap_spacing_err_db = $&tap_spacing_err_db"
.endc
.end
