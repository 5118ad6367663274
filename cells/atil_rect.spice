* ATIL full-wave rectifier
.subckt atil_rect INP INN IOUT NR NC VDD VSS ldeg=4u wsm=8u lm=0.5u

* unbalanced pair a, 4:1, large device on INP
* Weak inversion alone puts the tap centre near 0.17 V, so the degeneration stays light.
xa1 da INP sa1 VSS sg13_lv_nmos w={4*wsm} l={lm} ng=4
xa2 ea INN sa2 VSS sg13_lv_nmos w={wsm} l={lm}
xra1 sa1 taila VSS rppd w=4u l={ldeg} b=0
xra2 sa2 taila VSS rppd w=1u l={ldeg} b=0

* unbalanced pair b, large device on INN
xb1 db INN sb1 VSS sg13_lv_nmos w={4*wsm} l={lm} ng=4
xb2 eb INP sb2 VSS sg13_lv_nmos w={wsm} l={lm}
xrb1 sb1 tailb VSS rppd w=4u l={ldeg} b=0
xrb2 sb2 tailb VSS rppd w=1u l={ldeg} b=0

* cascodes with their gates on the summing node
* Both drains of each pair then sit at the same VSS-referred level. With the large drains on VDD,
* DIBL moved the quiescent split by about 9 uA/V of supply. Equal current density in the
* cascodes keeps the 4:1 split exact, and the width keeps the pair's drains above saturation.
xka VDD IOUT da VSS sg13_lv_nmos w={8*wsm} l=0.3u ng=8
xkb VDD IOUT db VSS sg13_lv_nmos w={8*wsm} l=0.3u ng=8
xla IOUT IOUT ea VSS sg13_lv_nmos w={2*wsm} l=0.3u ng=2
xlb IOUT IOUT eb VSS sg13_lv_nmos w={2*wsm} l=0.3u ng=2

* tails, three NR/NC stacks a pair (7.5 uA)
* The stacks use m=3, so they share one mismatch draw, which overstates the tail spread slightly.
xca taila NC ka VSS sg13_lv_nmos w=2u l=0.5u m=3
xua ka NR VSS VSS sg13_lv_nmos w=1u l=2u m=3
xcb tailb NC kb VSS sg13_lv_nmos w=2u l=0.5u m=3
xub kb NR VSS VSS sg13_lv_nmos w=1u l=2u m=3
.ends atil_rect
