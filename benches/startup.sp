* ATIL bias start-up
.options method=gear reltol=1e-4

* supply ramp and enable, set per case
.param supplystart=1 rampdelay=1u ramptime=1u enablestart=0 enabletime=2u
vramp ramp 0 pwl(0 {supplystart} {rampdelay} {supplystart} {rampdelay+ramptime} 1)
bsupply vddcell 0 v = {vdd}*v(ramp)
venable enablecontrol 0 pwl(0 {enablestart} {enabletime} {enablestart} {enabletime+1n} 1)
benable ensrc 0 v = v(vddcell)*v(enablecontrol)
ren ensrc en 1k

* reference current on its own supply
vrefsup irefsup 0 {vdd}
iref irefsup iref dc 10u

xdut en iref nb nr nc vcm vcp fs fsb vddcell 0 atil_bias

* VCP users: the ten stage cascode gates
cvcpload vcp 0 1p

* macro loads
vload vddload 0 {vdd}
rnbload vddload nbdrain 1k
xnbload nbdrain nb 0 0 sg13_lv_nmos w=4u l=2u m=24
rnrload vddload nrdrain 5k
xcasload nrdrain nc nrmid 0 sg13_lv_nmos w=2u l=0.5u m=24
xunitload nrmid nr 0 0 sg13_lv_nmos w=1u l=2u m=24
rbias vcm 0 187.5k
cvcm vcm 0 2p
cfs fs 0 0.3p
cfsb fsb 0 0.3p

* resistance reference, the core's degeneration resistor in its three parts
ical 0 rcal dc 10u
xrcal rcal rcalh 0 rppd w=10.66u l=28.83u b=0
xrcalh rcalh rcals 0 rhigh w=40u l=3.67u b=0
xrcals rcals 0 0 rsil w=4u l=134.40u b=0

.control
set num_threads=1
save v(xdut.rb) v(rcal) v(vddcell)

* EN rising after a long power-down
echo "case en: EN rising at 2 us"
alterparam supplystart=1
alterparam enablestart=0
alterparam enabletime=2u
reset
tran 5n 12u 0 10n
let tsettle = 1
let final = -1
let ohms = -1
meas tran final avg v(xdut.rb) from=11u to=12u
meas tran ohms avg v(rcal) from=11u to=12u
let ohms = ohms / 10u
let ibias = final / ohms
if ibias > 0.1u
  let error = abs(v(xdut.rb) / ohms / ibias - 1)
  meas tran tsettle when error=0.02 cross=last
end
let settle = (tsettle - 2u) * 1e6
if settle < 0
  let settle = 0
end
set settle_en = $&settle
set ibias_en = $&ibias
echo "settle_en_us = $&settle"

* supply ramp of 1 us with EN high
* A current already within 2% when VDD reaches 95% counts as zero.
echo "case ramp1: VDD ramp from 1 us to 2 us"
alterparam supplystart=0
alterparam enablestart=1
alterparam rampdelay=1u
alterparam ramptime=1u
reset
tran 5n 12u 0 10n
let tsettle = 1
let final = -1
let ohms = -1
meas tran final avg v(xdut.rb) from=11u to=12u
meas tran ohms avg v(rcal) from=11u to=12u
let ohms = ohms / 10u
let ibias = final / ohms
if ibias > 0.1u
  let error = abs(v(xdut.rb) / ohms / ibias - 1)
  meas tran tsettle when error=0.02 cross=last
end
let settle = (tsettle - 1.95u) * 1e6
if settle < 0
  let settle = 0
end
set settle_ramp1 = $&settle
set ibias_ramp1 = $&ibias
echo "settle_ramp1_us = $&settle"

* supply ramp of 100 us with EN high
echo "case ramp100: VDD ramp from 1 us to 101 us"
alterparam ramptime=100u
reset
tran 10n 111u 0 50n
let tsettle = 1
let final = -1
let ohms = -1
meas tran final avg v(xdut.rb) from=110u to=111u
meas tran ohms avg v(rcal) from=110u to=111u
let ohms = ohms / 10u
let ibias = final / ohms
if ibias > 0.1u
  let error = abs(v(xdut.rb) / ohms / ibias - 1)
  meas tran tsettle when error=0.02 cross=last
end
let settle = (tsettle - 96u) * 1e6
if settle < 0
  let settle = 0
end
set settle_ramp100 = $&settle
set ibias_ramp100 = $&ibias
echo "settle_ramp100_us = $&settle"

let cases = vector(3)
let cases[0] = $settle_en
let cases[1] = $settle_ramp1
let cases[2] = $settle_ramp100
let settle_us = vecmax(cases)
let currents = vector(3)
let currents[0] = $ibias_en
let currents[1] = $ibias_ramp1
let currents[2] = $ibias_ramp100
let ibias_ua = vecmin(currents) * 1e6
echo "settle_us = $&settle_us"
echo "ibias_ua = $&ibias_ua"
.endc
.end
