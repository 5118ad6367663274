* ATIL full-wave rectifier
.subckt atil_rect INP INN IOUT VCAS NR VDD VSS wsm=8u lp=0.2u wcas=40u

* unbalanced pair a, 4:1, large device on INP
* Both devices run at an inversion coefficient near 0.06 at rest, so the tap
* centre is a fixed multiple of nUT. No degeneration, for the same reason.
xa1 da INP taila VSS sg13_lv_nmos w={4*wsm} l={lp} ng=4
xa2 ea INN taila VSS sg13_lv_nmos w={wsm} l={lp}

* unbalanced pair b, large device on INN
xb1 db INN tailb VSS sg13_lv_nmos w={4*wsm} l={lp} ng=4
xb2 eb INP tailb VSS sg13_lv_nmos w={wsm} l={lp}

* cascodes on the fixed VCAS line
* Equal current density keeps both drains of a pair at one level, so the 4:1
* split holds. The long channel keeps VDD on the large drains out of the split.
xka VDD VCAS da VSS sg13_lv_nmos w={4*wcas} l=2u ng=8
xkb VDD VCAS db VSS sg13_lv_nmos w={4*wcas} l=2u ng=8
xla IOUT VCAS ea VSS sg13_lv_nmos w={wcas} l=2u ng=2
xlb IOUT VCAS eb VSS sg13_lv_nmos w={wcas} l=2u ng=2

* tails, three NR units a pair (7.5 uA)
* No cascode: the pair's sources sit near 0.2 V at -40 C, where a cascode from
* NC leaves the unit devices in triode. The sources do not follow VDD.
* The units use m=3, so they share one mismatch draw, which overstates the tail spread slightly.
xua taila NR VSS VSS sg13_lv_nmos w=1u l=2u m=3
xub tailb NR VSS VSS sg13_lv_nmos w=1u l=2u m=3
.ends atil_rect
