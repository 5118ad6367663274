* ATIL RSSI amplifier loop gain

* supply and bias
vdd vdd 0 {vdd}
ven EN 0 {vdd}
vref VREF 0 0.67
biref 0 NR I = 10u
xbu1 bs1 NR 0 0 sg13_lv_nmos w=1u l=2u
xbc1 NR NC bs1 0 sg13_lv_nmos w=2u l=0.5u
xbu2 bs2 NR 0 0 sg13_lv_nmos w=1u l=2u
xbc2 NR NC bs2 0 sg13_lv_nmos w=2u l=0.5u
xbu3 bs3 NR 0 0 sg13_lv_nmos w=1u l=2u
xbc3 NR NC bs3 0 sg13_lv_nmos w=2u l=0.5u
xbu4 bs4 NR 0 0 sg13_lv_nmos w=1u l=2u
xbc4 NR NC bs4 0 sg13_lv_nmos w=2u l=0.5u
bnc NC 0 V = v(NR) + 0.25

* Start the operating point near its solution, because gmin and source
* stepping both fail at slow with the loop closed through the 1 TH break.
.nodeset v(AOUT)=0.45 v(FB)=0.45 v(SENSE)=0.67 v(ISUM)=0.72 v(NR)=0.47 v(NC)=0.72

* summing node: net DC current of DAC and rectifiers, their capacitance
* (rectifiers 0.5 pF, DAC output devices 0.35 pF from an ac run of them alone)
inet 0 ISUM dc 14u
cisum ISUM 0 0.85p

* slope code
vslp0 SLP0 0 0
vslp1 SLP1 0 0
vslp2 SLP2 0 0
vslp3 SLP3 0 0
vslp4 SLP4 0 0

* amplifier
xtia VREF SENSE AOUT EN NR vdd 0 atil_tia

* Replica of the feedback network as the amplifier's ac load, because the
* break below hides the real one. It draws no DC current through 1 GOhm.
* The second pole and pin load hang on its output sense, as in atil_rssi.
xrep RISUM RSENSE AOUT ROUTSENSE SLP0 SLP1 SLP2 SLP3 SLP4 vdd 0 atil_rfb
crisum RISUM 0 0.85p
rrisum RISUM ISUM 1G
xr2 ROUTSENSE RSSI 0 rppd w=0.5u l=157.3u b=0
xc2 RSSI 0 cap_cmim w=55.4u l=55.4u
cload RSSI 0 2p

* loop broken at the amplifier output
lbreak AOUT FB 1T
cbreak FB INJ 1T
vinj INJ 0 dc 0 ac 1
xrfb ISUM SENSE FB OUTSENSE SLP0 SLP1 SLP2 SLP3 SLP4 vdd 0 atil_rfb

.control
let vsup = @vdd[dc]
set pm0 = 1000
set pm15 = 1000
set pm16 = 1000
set pm31 = 1000
set ugf0 = 0
set ugf15 = 0
set ugf16 = 0
set ugf31 = 0

* Both slope ends and both sides of the SLP4 step, where the force switch
* changes the summing node's impedance. Output low (1 mV) and high (300 mV).
foreach code 0 15 16 31
  let rest = $code
  let bit0 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let bit1 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let bit2 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let bit3 = rest - 2*floor(rest/2)
  let bit4 = floor(rest/2)
  let level0 = bit0*vsup
  let level1 = bit1*vsup
  let level2 = bit2*vsup
  let level3 = bit3*vsup
  let level4 = bit4*vsup
  set level0 = $&level0
  set level1 = $&level1
  set level2 = $&level2
  set level3 = $&level3
  set level4 = $&level4

  * net current that puts the output at 0.25 V (1 mV) at this code
  let ilow = (0.67 - 0.25)/(27e3*(0.784 + 0.0135*$code))
  set ilow = $&ilow
  foreach inet $ilow -5.6e-6
    alter vslp0 dc = $level0
    alter vslp1 dc = $level1
    alter vslp2 dc = $level2
    alter vslp3 dc = $level3
    alter vslp4 dc = $level4
    alter inet dc = $inet
    echo "rssi_loop: slope code $code, net summing current $inet A"
    ac dec 40 1k 1g
    let gain = -v(AOUT)/v(FB)
    let mag = abs(gain)
    let phase = real(cph(gain)*180/pi)
    let above = mag gt 1
    let count = mean(above)*length(above)
    if count lt 1
      echo "rssi_loop: no unity-gain crossing"
      quit 1
    end
    if count gt length(above) - 1
      echo "rssi_loop: no unity-gain crossing"
      quit 1
    end
    let index = count - 1
    let f1 = real(frequency[index])
    let f2 = real(frequency[index + 1])
    let m1 = log10(mag[index])
    let m2 = log10(mag[index + 1])
    let share = m1/(m1 - m2)
    let fu_mhz = 10^(log10(f1) + share*(log10(f2) - log10(f1)))/1e6
    let pm_now = 180 + phase[index] + share*(phase[index + 1] - phase[index])
    echo "rssi_loop: ugf $&fu_mhz MHz, margin $&pm_now deg"
    if $code = 0
      let worst = $pm0
      if pm_now lt worst
        set pm0 = $&pm_now
        set ugf0 = $&fu_mhz
      end
    end
    if $code = 15
      let worst = $pm15
      if pm_now lt worst
        set pm15 = $&pm_now
        set ugf15 = $&fu_mhz
      end
    end
    if $code = 16
      let worst = $pm16
      if pm_now lt worst
        set pm16 = $&pm_now
        set ugf16 = $&fu_mhz
      end
    end
    if $code = 31
      let worst = $pm31
      if pm_now lt worst
        set pm31 = $&pm_now
        set ugf31 = $&fu_mhz
      end
    end
    destroy all
  end
end

* report the smallest margin
let pm_deg = 1000
let ugf_mhz = 0
let margin = $pm0
if margin lt pm_deg
  let pm_deg = margin
  let ugf_mhz = $ugf0
end
let margin = $pm15
if margin lt pm_deg
  let pm_deg = margin
  let ugf_mhz = $ugf15
end
let margin = $pm16
if margin lt pm_deg
  let pm_deg = margin
  let ugf_mhz = $ugf16
end
let margin = $pm31
if margin lt pm_deg
  let pm_deg = margin
  let ugf_mhz = $ugf31
end
echo "pm_slp0_deg = $pm0"
echo "pm_slp15_deg = $pm15"
echo "pm_slp16_deg = $pm16"
echo "pm_slp31_deg = $pm31"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
