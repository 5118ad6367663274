* ATIL bias generator
.subckt atil_bias EN IREF NB NR NC VCM VCP FS FSB VDD VSS

* enable buffer
* l=0.2u on every logic device for low leakage when hot
xenbn en_b EN VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xenbp en_b EN VDD VDD sg13_lv_pmos w=1u l=0.2u
xenin en_i en_b VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xenip en_i en_b VDD VDD sg13_lv_pmos w=1u l=0.2u

* constant-gm core
* Every stage tail copies this current, so its mismatch moves five stage gains
* together. The 1x side is eight 20u/0.6u units, drawn as four instances of
* two fingers. K = 16 and this area give about 0.4 mV of dVT against 87 mV
* across RB, where one 0.3 um unit and K = 4 gave 1.6 mV against 42 mV. The
* core runs at 80 uA.
* The units run at twice the stage pairs' inversion coefficient. Where the
* current density rises (ss, bcs passives, 85 C) the pairs' gm/ID falls, and
* the voltage across RB of a core nearer moderate inversion rises with it,
* which holds their product. At the pairs' 0.3 um the chain read 1.7 dB more
* at fast than at ss, bcs, 85 C and 1.08 V, and at 0.6 um 0.9 dB more.
xcore1a ng ng VSS VSS sg13_lv_nmos w=40u l=0.6u ng=2
xcore1b ng ng VSS VSS sg13_lv_nmos w=40u l=0.6u ng=2
xcore1c ng ng VSS VSS sg13_lv_nmos w=40u l=0.6u ng=2
xcore1d ng ng VSS VSS sg13_lv_nmos w=40u l=0.6u ng=2
* 16x side, 128 units in four instances of 32 fingers
xcore2a casc ng rb VSS sg13_lv_nmos w=640u l=0.6u ng=32
xcore2b casc ng rb VSS sg13_lv_nmos w=640u l=0.6u ng=32
xcore2c casc ng rb VSS sg13_lv_nmos w=640u l=0.6u ng=32
xcore2d casc ng rb VSS sg13_lv_nmos w=640u l=0.6u ng=32
* The 16x side is cascoded at the drain voltage of the 1x side. Without it,
* drain-induced barrier lowering moves the master current by about 45 %/V.
* The cascode's gain is boosted by a device on its own 10 uA copy, which holds
* the 16x drains near a gate drop whatever VDD does to the top. The booster is
* 8 um, not a 20 um unit, so that it holds them about 25 mV higher. The 16x
* sources sit about 87 mV up on RB, and with a 20 um booster the 16x side lost drain
* voltage when hot, which took 3% off the tails and 1.1 dB off the chain at fast.
xcorecas1 cg cg ng VSS sg13_lv_nmos w=320u l=2u ng=8
xcorecas2 cut cgb casc VSS sg13_lv_nmos w=320u l=2u ng=8
xboost cgb casc VSS VSS sg13_lv_nmos w=8u l=0.3u
xmir6 cgb pg VDD VDD sg13_lv_pmos w=24u l=6u
xcboost cgb VSS cap_cmim w=10u l=10u
* series switch, so the off cascode never holds the full supply and leaks
* Minimum length, which leaks the least for its conductance at ff and 85 C. As
* 64u/0.5u it passed 1.1 uA from pg through the wide 16x side in power-down at
* fast, and as 128u/2u 2.2 uA. As 16u/0.13u it passes 0.13 uA.
xcut pg en_i cut VSS sg13_lv_nmos w=16u l=0.13u ng=2
* l=6u for output resistance, so the mirror ratio moves little with VDD
* 24u/6u for each 10 uA in every copy, under 0.1% of mismatch at these areas
xmir1 cg pg VDD VDD sg13_lv_pmos w=192u l=6u ng=8
xmir2 pg pg VDD VDD sg13_lv_pmos w=192u l=6u ng=8
* about 1 kOhm sets 80 uA at tt and 27 C, wide for its own matching
* RB is 66% rppd, 12% rhigh and 22% rsil, so it spreads about 12.5% over the
* resistor corners where the stage loads spread 10.5%. At bcs the couplings
* lose more against the gate nodes and the loads' rsil share falls further
* than rppd, and the extra master current makes up for both. rhigh
* (-2300 ppm/K) and rsil (+3100 ppm/K) also set the master current's tempco,
* which the chain gain's drift from 27 C to -40 C and 85 C needs.
xrb rb rbh VSS rppd w=10.66u l=28.83u b=0
xrbh rbh rbs VSS rhigh w=40u l=3.67u b=0
xrbs rbs VSS VSS rsil w=4u l=134.40u b=0
xcpg pg VDD cap_cmim w=6u l=6u

* start-up
* The sense copy (1/4 of the 1x unit) outweighs the 0.1 to 0.2 uA pull-up as soon
* as the core runs. The pull-up is off in power-down, so the kick never fights the clamps.
xkickp kick en_b VDD VDD sg13_lv_pmos w=0.15u l=40u
xsense kick ng VSS VSS sg13_lv_nmos w=5u l=0.6u
xkick pg kick VSS VSS sg13_lv_nmos w=0.5u l=1u
xkickoff kick en_b VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* VCM reference
xmir3 vref pg VDD VDD sg13_lv_pmos w=24u l=6u
* About 26 kOhm lifts the VCM reference 0.26 V above an NB unit's gate drop.
* Half of it is rhigh, whose negative tempco cancels half of the PTAT rise.
xrvhigh vref vmid VSS rhigh w=0.5u l=4.3u b=0
xrvpoly vmid nbs VSS rppd w=0.5u l=23.5u b=0
xnb nbs nbs VSS VSS sg13_lv_nmos w=4u l=2u

* NB line
* The reference unit runs at the stage tails' drain voltage, which a pair
* replica on VCM sets, so the tails copy it exactly from -40 C to 85 C. A
* diode-connected unit sits 0.08 V above the tails when cold and 0.06 V below
* when hot, which moved the chain gain by 1.5 dB. The follower lets NB sit
* below the replica's drain.
* Twelve separate reference units at the tails' 10 uA each bring the NB line's
* share of every tail's current to 0.4%, which all five stages take together.
* The replica and the PMOS copy are twelve units wide to keep their densities.
xmir5 ny pg VDD VDD sg13_lv_pmos w=288u l=6u ng=12
xnbq ny VCM nx VSS sg13_lv_nmos w=240u l=0.3u ng=12
xnbr1 nx NB VSS VSS sg13_lv_nmos w=4u l=2u
xnbr2 nx NB VSS VSS sg13_lv_nmos w=4u l=2u
xnbr3 nx NB VSS VSS sg13_lv_nmos w=4u l=2u
xnbr4 nx NB VSS VSS sg13_lv_nmos w=4u l=2u
xnbr5 nx NB VSS VSS sg13_lv_nmos w=4u l=2u
xnbr6 nx NB VSS VSS sg13_lv_nmos w=4u l=2u
xnbr7 nx NB VSS VSS sg13_lv_nmos w=4u l=2u
xnbr8 nx NB VSS VSS sg13_lv_nmos w=4u l=2u
xnbr9 nx NB VSS VSS sg13_lv_nmos w=4u l=2u
xnbr10 nx NB VSS VSS sg13_lv_nmos w=4u l=2u
xnbr11 nx NB VSS VSS sg13_lv_nmos w=4u l=2u
xnbr12 nx NB VSS VSS sg13_lv_nmos w=4u l=2u
xnbf nbd ny NB VSS sg13_lv_nmos w=40u l=0.3u
* The follower leaked 1.5 uA from VDD in power-down at ff and 85 C.
xnbfs nbd en_b VDD VDD sg13_lv_pmos w=4u l=0.13u
* 20 uA of NR units keep the follower fast against the tail gates on NB
xnbs NB NR VSS VSS sg13_lv_nmos w=1u l=2u m=8
* 8 pF sets the dominant pole of the NB loop. With twelve reference units the
* loop has twelve times the gain of one, and 2 pF left 33 degrees at fast.
xcny ny VSS cap_cmim w=73u l=73u

* stage cascode line, 2.5 uA into about 80 kOhm above VCM, so the stage
* pairs keep about 0.2 V of drain at any supply
* The source is a wide PMOS on a diode of its own, fed by an NB unit. A copy
* from pg needs 0.3 V of drain at ss and 85 C, left saturation at 1.08 V and
* took 0.35 dB off the chain there.
xvcpn pv NB VSS VSS sg13_lv_nmos w=4u l=2u
xvcpd pv pv VDD VDD sg13_lv_pmos w=80u l=1u ng=4
xmir4 VCP pv VDD VDD sg13_lv_pmos w=20u l=1u
xrvcp VCP VCM VSS rhigh w=0.5u l=29u b=0
xcvcp VCP VSS cap_cmim w=30u l=30u

* VCM buffer input stage
* 5 uA tail (half an NB copy), pair in weak inversion
xtail tail NB VSS VSS sg13_lv_nmos w=2u l=2u
xina drv vref tail VSS sg13_lv_nmos w=4u l=1u
xinb mir VCM tail VSS sg13_lv_nmos w=4u l=1u
xlda drv mir VDD VDD sg13_lv_pmos w=2u l=1u
xldb mir mir VDD VDD sg13_lv_pmos w=2u l=1u

* VCM buffer output stage
* The source device can deliver about 100 uA to charge the couplings at wake-up.
xsrc VCM drv VDD VDD sg13_lv_pmos w=8u l=0.5u
xsink VCM NB VSS VSS sg13_lv_nmos w=4u l=2u
* Miller compensation, 0.6 pF with a 15 kOhm zero resistor
* 5 kOhm, below 1/gm of xsrc (8 kOhm at fast), left the zero in the right
* half-plane and 44.5 degrees of phase margin at fast. 15 kOhm puts it in the
* left half-plane, at 33 to 45 MHz, and gives 59 to 65 degrees over the corners
* (bias_loops). A larger capacitor would also do, but slows the buffer's
* recovery from the fast-settle load.
xrz drv zero VSS rppd w=0.5u l=30u b=0
xcc zero VCM cap_cmim w=20u l=20u

* power-down clamps
xoffng ng en_b VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xoffcg cg en_b VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xoffcgb cgb en_b VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xoffpg pg en_i VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xoffpv pv en_i VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xoffnb NB en_b VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xoffny ny en_b VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xoffdrv drv en_i VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xoffvcm VCM en_b VSS VSS sg13_lv_nmos w=1u l=0.5u

* IREF mirror input
* About 19 kOhm puts NC far enough above NR that the unit drains sit near 0.25 V.
xrc IREF nr_in VSS rppd w=0.5u l=38u b=0
xunit1 unit1 nr_in VSS VSS sg13_lv_nmos w=1u l=2u
xunit2 unit2 nr_in VSS VSS sg13_lv_nmos w=1u l=2u
xunit3 unit3 nr_in VSS VSS sg13_lv_nmos w=1u l=2u
xunit4 unit4 nr_in VSS VSS sg13_lv_nmos w=1u l=2u
xcas1 nr_in IREF unit1 VSS sg13_lv_nmos w=2u l=0.5u
xcas2 nr_in IREF unit2 VSS sg13_lv_nmos w=2u l=0.5u
xcas3 nr_in IREF unit3 VSS sg13_lv_nmos w=2u l=0.5u
xcas4 nr_in IREF unit4 VSS sg13_lv_nmos w=2u l=0.5u

* NR and NC line switches
* IREF keeps flowing in power-down, so the lines are cut from the diode
* stack and pulled low instead of shorting the stack.
xgrn nr_in en_i NR VSS sg13_lv_nmos w=1u l=0.13u
xgrp nr_in en_b NR VDD sg13_lv_pmos w=1u l=0.13u
xgcn IREF en_i NC VSS sg13_lv_nmos w=1u l=0.13u
xgcp IREF en_b NC VDD sg13_lv_pmos w=1u l=0.13u
xoffnr NR en_b VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xoffnc NC en_b VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* fast-settle timer
* 1.1 MOhm and 5 pF trip the gate after about 4 us. The resistor hangs from
* the buffered EN, so no VDD path through it remains in power-down.
xrt en_i timer VSS rppd w=0.5u l=2100u b=0
xct timer VSS cap_cmim w=58u l=58u
xrearm timer en_b VSS VSS sg13_lv_nmos w=1u l=0.5u

* pulse gate
xnorp1 norm timer VDD VDD sg13_lv_pmos w=2u l=0.2u
xnorp2 fsn en_b norm VDD sg13_lv_pmos w=2u l=0.2u
xnorn1 fsn timer VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xnorn2 fsn en_b VSS VSS sg13_lv_nmos w=0.5u l=0.2u

* FS and FSB drivers
* sized for about 24 transmission gates of 10 fF each
xfsbn FSB fsn VSS VSS sg13_lv_nmos w=1u l=0.2u
xfsbp FSB fsn VDD VDD sg13_lv_pmos w=2u l=0.2u
xfsn FS FSB VSS VSS sg13_lv_nmos w=1u l=0.2u
xfsp FS FSB VDD VDD sg13_lv_pmos w=2u l=0.2u

.ends atil_bias
