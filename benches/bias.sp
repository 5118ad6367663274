* ATIL bias block bench
.options method=gear reltol=1e-4

* supplies
vdd vddcell 0 {vdd}
vload vddload 0 {vdd}
vrefsup irefsup 0 {vdd}

* enable through 1 kOhm
ven ensrc 0 pulse(0 {vdd} 1u 1n 1n 19u 40u)
ren ensrc en 1k

* reference current on its own supply
iref irefsup iref dc 10u

xdut en iref nb nr nc vcm vcp fs fsb vddcell 0 atil_bias

* VCP users: the ten stage cascode gates
cvcpload vcp 0 1p

* NB users
rnbload vddload nbdrain 1k
xnbload nbdrain nb 0 0 sg13_lv_nmos w=4u l=2u m=24

* NR and NC users
rnrload vddload nrdrain 5k
xcasload nrdrain nc nrmid 0 sg13_lv_nmos w=2u l=0.5u m=24
xunitload nrmid nr 0 0 sg13_lv_nmos w=1u l=2u m=24

* coupling bias resistors against a 2 MHz square
vsquare square 0 pulse(0.55 0.75 0 5n 5n 245n 500n)
rbias vcm square 187.5k
cvcm vcm 0 2p

* fast-settle resistors charging the coupling nodes
sfast vcm fastnode fs 0 fastswitch
.model fastswitch sw vt=0.5 vh=0.05 ron=6.25k roff=1e12
rslow vcm gatenode 187.5k
rfast fastnode gatenode 1
cgate gatenode 0 48p

* switch gate loads
cfs fs 0 0.3p
cfsb fsb 0 0.3p

* resistance reference, the core's degeneration resistor in its three parts
ical 0 rcal dc 10u
xrcal rcal rcalh 0 rppd w=10.66u l=28.83u b=0
xrcalh rcalh rcals 0 rhigh w=40u l=3.67u b=0
xrcals rcals 0 0 rsil w=4u l=134.40u b=0

* copy of the NB device at the NB drain voltage
ecopy copydrain 0 nb 0 1
vcopy copydrain copyd 0
xcopy copyd nb 0 0 sg13_lv_nmos w=4u l=2u

.control
set num_threads=1
save v(en) v(vcm) v(fs) v(fsb) v(xdut.rb) v(rcal) i(vdd) i(vcopy) v(nb) v(nr) v(nc) v(iref) v(xdut.unit1)
echo "running bias transient"
tran 5n 50u 0 10n

* initial values mark a failed measurement
let failed = 0
let rb_v = -1
let rcal_v = -1
let vcm_v = -1
let fs_rise = -1
let fs_fall = -1
let fs2_rise = -1
let fs2_fall = -1
let idd_active = 1
let idd_pd = 1
let icopy = 1
let vcm_max = -1
let vcm_min = -1
let nr_v = -1
let nc_v = -1
let iref_v = -1
let drain_v = -1
let vcm_fs_min = -1

echo "measuring"
meas tran rb_v avg v(xdut.rb) from=15u to=20u
meas tran rcal_v avg v(rcal) from=15u to=20u
meas tran vcm_v avg v(vcm) from=15u to=20u
meas tran vcm_max max v(vcm) from=15u to=20u
meas tran vcm_min min v(vcm) from=15u to=20u
meas tran vcm_fs_min min v(vcm) from=1.5u to=4.5u
meas tran icopy avg i(vcopy) from=15u to=20u
meas tran nr_v avg v(nr) from=15u to=20u
meas tran nc_v avg v(nc) from=15u to=20u
meas tran iref_v avg v(iref) from=15u to=20u
meas tran drain_v avg v(xdut.unit1) from=15u to=20u
meas tran fs_rise when v(fs)=0.5 rise=1
meas tran fs_fall when v(fs)=0.5 fall=1
meas tran fs2_rise when v(fs)=0.5 rise=2
meas tran fs2_fall when v(fs)=0.5 fall=2
meas tran idd_active avg i(vdd) from=12u to=20u
meas tran idd_pd avg i(vdd) from=32u to=40u

if rb_v < 0 or rcal_v < 0 or vcm_v < 0 or iref_v < 0 or fs_fall < 0 or fs2_fall < 0
  let failed = 1
end

let inb_ua = rb_v / (rcal_v / 10u) * 1e6
let inb_copy_ua = icopy * 1e6
let fs_us = (fs_fall - 1u) * 1e6
let fs2_us = (fs2_fall - 41u) * 1e6
let idd_active_ua = -idd_active * 1e6
let idd_pd_ua = -idd_pd * 1e6
let vcm_pp_mv = (vcm_max - vcm_min) * 1e3
let vcm_fs_drop_mv = (vcm_v - vcm_fs_min) * 1e3
let unit_drain_v = drain_v

echo "failed = $&failed"
echo "inb_ua = $&inb_ua"
echo "inb_copy_ua = $&inb_copy_ua"
echo "vcm_v = $&vcm_v"
echo "vcm_pp_mv = $&vcm_pp_mv"
echo "vcm_fs_drop_mv = $&vcm_fs_drop_mv"
echo "nr_v = $&nr_v"
echo "nc_v = $&nc_v"
echo "iref_v = $&iref_v"
echo "unit_drain_v = $&unit_drain_v"
echo "fs_us = $&fs_us"
echo "fs2_us = $&fs2_us"
echo "idd_active_ua = $&idd_active_ua"
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
