* ATIL RSSI block bench
.include cells/atil_rssi.spice

* supply and enable
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin EN 1k

* IREF mirror stand-in, four unit stacks with NC 0.25 V above NR
biref 0 NR I = 10u*(v(enin) > 0.5*{vdd})
bnroff NR 0 I = 1m*v(NR)*(v(enin) < 0.5*{vdd})
xbu1 bs1 NR 0 0 sg13_lv_nmos w=1u l=2u
xbc1 NR NC bs1 0 sg13_lv_nmos w=2u l=0.5u
xbu2 bs2 NR 0 0 sg13_lv_nmos w=1u l=2u
xbc2 NR NC bs2 0 sg13_lv_nmos w=2u l=0.5u
xbu3 bs3 NR 0 0 sg13_lv_nmos w=1u l=2u
xbc3 NR NC bs3 0 sg13_lv_nmos w=2u l=0.5u
xbu4 bs4 NR 0 0 sg13_lv_nmos w=1u l=2u
xbc4 NR NC bs4 0 sg13_lv_nmos w=2u l=0.5u
bnc NC 0 V = (v(NR) + 0.25)*(v(enin) > 0.5*{vdd})

* Rectifier stand-in. The DC part is v(iq) uA. At 5 us a step of v(istep) uA
* of mean current is added, of which the share v(rip) is a full-wave rectified
* 4 MHz sine. A 20 dB step with v(rip) at 0.5 is one tap saturated and the next
* one rectifying a sine. It sinks nothing in power-down, as the real tails do.
viq iq 0 37.8
vistep istep 0 9
vrip rip 0 0.5
vstep stepw 0 pwl(0 0 5u 0 5.01u 1)
brect ISUM 0 I = (v(enin) > 0.5*{vdd})*1e-6*(v(iq) + v(istep)*v(stepw)*(v(rip)*1.5707963*abs(sin(2*3.14159265*2e6*time)) + 1 - v(rip)))
cisum ISUM 0 0.5p

* trim codes through 1 kOhm, slope 16 and intercept 32
vslp0 s0 0 0
vslp1 s1 0 0
vslp2 s2 0 0
vslp3 s3 0 0
vslp4 s4 0 {vdd}
rslp0 s0 SLP0 1k
rslp1 s1 SLP1 1k
rslp2 s2 SLP2 1k
rslp3 s3 SLP3 1k
rslp4 s4 SLP4 1k
vint0 i0 0 0
vint1 i1 0 0
vint2 i2 0 0
vint3 i3 0 0
vint4 i4 0 0
vint5 i5 0 {vdd}
rint0 i0 INT0 1k
rint1 i1 INT1 1k
rint2 i2 INT2 1k
rint3 i3 INT3 1k
rint4 i4 INT4 1k
rint5 i5 INT5 1k

* block under test and the ADC sampling load
* coupling common mode and NB line of the bias cell, cascode line load
bvcm VCM 0 V = 0.65*(v(enin) > 0.5*{vdd})
binb 0 NB I = 10u*(v(enin) > 0.5*{vdd})
xnb NB NB 0 0 sg13_lv_nmos w=4u l=2u
ccas VCAS 0 0.5p

xrssi ISUM VCAS RSSI EN INT0 INT1 INT2 INT3 INT4 INT5 SLP0 SLP1 SLP2 SLP3 SLP4 VCM NB NR NC vdd 0 atil_rssi
cload RSSI 0 2p

.options method=gear reltol=1e-4
.control
let vsup = @vdd[dc]
let failed = 0

* step of 20 dB with ripple at mid codes
echo "rssi_block: mid codes, 20 dB step with 4 MHz ripple"
tran 2n 14u 0 5n
let before = -1e9
let final = -1e9
let vsum = -1e9
let idd = -1e9
let ripple = -1e9
meas tran before avg v(RSSI) from=4u to=5u
meas tran final avg v(RSSI) from=13u to=14u
meas tran vsum avg v(ISUM) from=4u to=5u
meas tran idd avg i(vdd) from=4u to=5u
meas tran ripple pp v(RSSI) from=13u to=14u
let outside = (abs(v(RSSI) - final) gt 0.012)*(time gt 5e-6)
let settle = (vecmax(time*outside) - 5e-6)*1e6
set before = $&before
set final = $&final
set vsum = $&vsum
set idd = $&idd
set ripple = $&ripple
set settle = $&settle
destroy all

* slope at code 0
echo "rssi_block: slope code 0"
alter vslp4 dc = 0
alter vrip dc = 0
tran 5n 10u 0 10n
let b0 = -1e9
let f0 = -1e9
meas tran b0 avg v(RSSI) from=4u to=5u
meas tran f0 avg v(RSSI) from=9u to=10u
set b0 = $&b0
set f0 = $&f0
destroy all

* slope at code 31
echo "rssi_block: slope code 31"
alter vslp0 dc = $&vsup
alter vslp1 dc = $&vsup
alter vslp2 dc = $&vsup
alter vslp3 dc = $&vsup
alter vslp4 dc = $&vsup
tran 5n 10u 0 10n
let b31 = -1e9
let f31 = -1e9
meas tran b31 avg v(RSSI) from=4u to=5u
meas tran f31 avg v(RSSI) from=9u to=10u
set b31 = $&b31
set f31 = $&f31
destroy all

* intercept ends at slope 16, 20 dB above 1 mV
echo "rssi_block: intercept codes 0 and 63"
alter vslp0 dc = 0
alter vslp1 dc = 0
alter vslp2 dc = 0
alter vslp3 dc = 0
alter vslp4 dc = $&vsup
alter viq dc = 46.8
alter vistep dc = 0
alter vint5 dc = 0
tran 5n 4u 0 10n
let r0 = -1e9
meas tran r0 avg v(RSSI) from=3u to=4u
set r0 = $&r0
destroy all
alter vint0 dc = $&vsup
alter vint1 dc = $&vsup
alter vint2 dc = $&vsup
alter vint3 dc = $&vsup
alter vint4 dc = $&vsup
alter vint5 dc = $&vsup
tran 5n 4u 0 10n
let r63 = -1e9
meas tran r63 avg v(RSSI) from=3u to=4u
set r63 = $&r63
destroy all

* power-down with every trim input high
echo "rssi_block: power-down"
alter ven dc = 0
tran 5n 6u 0 10n
let rpd = -1e9
let ipd = -1e9
meas tran rpd avg v(RSSI) from=5u to=6u
meas tran ipd avg i(vdd) from=5u to=6u

* report
set rpd = $&rpd
set ipd = $&ipd
foreach value $before $final $vsum $idd $ripple $b0 $f0 $b31 $f31 $r0 $r63 $rpd $ipd
  let check = abs($value)
  if check gt 1e8
    echo "rssi_block: a measurement failed"
    quit 1
  end
end
let slope_mid = ($final - $before)/9
let slope_mv_per_ua = slope_mid*1000
let slope_lo_pct = (($f0 - $b0)/9/slope_mid - 1)*100
let slope_hi_pct = (($f31 - $b31)/9/slope_mid - 1)*100
let int_step_mv = ($r0 - $r63)/63*1000
let ripple_mv = $ripple*1000
let idd_ua = -$idd*1e6
let idd_pd_ua = -$ipd*1e6
echo "vsum_v = $vsum"
echo "rssi_1mv_v = $before"
echo "slope_mv_per_ua = $&slope_mv_per_ua"
echo "slope_lo_pct = $&slope_lo_pct"
echo "slope_hi_pct = $&slope_hi_pct"
echo "int_step_mv = $&int_step_mv"
echo "settle_us = $settle"
echo "ripple_mv = $&ripple_mv"
echo "idd_ua = $&idd_ua"
echo "rssi_pd_v = $rpd"
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
