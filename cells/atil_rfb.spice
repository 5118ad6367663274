* ATIL RSSI slope-trim feedback network
.subckt atil_rfb ISUM SENSE OUT OUTSENSE SLP0 SLP1 SLP2 SLP3 SLP4 VDD VSS

* fine segments at the output end, 364.5 Ohm or 1.4 % of 26 kOhm each
xrfine2 OUT fine2 VSS rppd w=2u l=2.55u b=0
xrfine1 fine2 fine1 VSS rppd w=2u l=2.55u b=0
xrfine0 fine1 fine0 VSS rppd w=2u l=2.55u b=0

* base resistor, code 0 gives 0.78 of the nominal 26 kOhm
* About 15% of the string is rhigh. Its negative temperature coefficient
* holds the slope over temperature, which otherwise rises about 0.04%/K.
xrbase fine0 base VSS rppd w=1u l=63.4u b=0
xrbaseh base tap0 VSS rhigh w=2u l=5.74u b=0

* coarse segments, a tap every four
xrseg0 tap0 tap1 VSS rppd w=2u l=2.55u b=0
xrseg1 tap1 tap2 VSS rppd w=2u l=2.55u b=0
xrseg2 tap2 tap3 VSS rppd w=2u l=2.55u b=0
xrseg3 tap3 tap4 VSS rppd w=2u l=2.55u b=0
xrseg4 tap4 tap5 VSS rppd w=2u l=2.55u b=0
xrseg5 tap5 tap6 VSS rppd w=2u l=2.55u b=0
xrseg6 tap6 tap7 VSS rppd w=2u l=2.55u b=0
xrseg7 tap7 tap8 VSS rppd w=2u l=2.55u b=0
xrseg8 tap8 tap9 VSS rppd w=2u l=2.55u b=0
xrseg9 tap9 tap10 VSS rppd w=2u l=2.55u b=0
xrseg10 tap10 tap11 VSS rppd w=2u l=2.55u b=0
xrseg11 tap11 tap12 VSS rppd w=2u l=2.55u b=0
xrseg12 tap12 tap13 VSS rppd w=2u l=2.55u b=0
xrseg13 tap13 tap14 VSS rppd w=2u l=2.55u b=0
xrseg14 tap14 tap15 VSS rppd w=2u l=2.55u b=0
xrseg15 tap15 tap16 VSS rppd w=2u l=2.55u b=0
xrseg16 tap16 tap17 VSS rppd w=2u l=2.55u b=0
xrseg17 tap17 tap18 VSS rppd w=2u l=2.55u b=0
xrseg18 tap18 tap19 VSS rppd w=2u l=2.55u b=0
xrseg19 tap19 tap20 VSS rppd w=2u l=2.55u b=0
xrseg20 tap20 tap21 VSS rppd w=2u l=2.55u b=0
xrseg21 tap21 tap22 VSS rppd w=2u l=2.55u b=0
xrseg22 tap22 tap23 VSS rppd w=2u l=2.55u b=0
xrseg23 tap23 tap24 VSS rppd w=2u l=2.55u b=0
xrseg24 tap24 tap25 VSS rppd w=2u l=2.55u b=0
xrseg25 tap25 tap26 VSS rppd w=2u l=2.55u b=0
xrseg26 tap26 tap27 VSS rppd w=2u l=2.55u b=0
xrseg27 tap27 ISUM VSS rppd w=2u l=2.55u b=0

* first filter pole across the whole string, 16 pF with 32.5 kOhm
xcf OUT ISUM cap_cmim w=103.3u l=103.3u

* buffer the code inputs
xib0n SLP0B SLP0 VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xib0p SLP0B SLP0 VDD VDD sg13_lv_pmos w=1u l=0.2u
xit0n SLP0T SLP0B VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xit0p SLP0T SLP0B VDD VDD sg13_lv_pmos w=1u l=0.2u
xib1n SLP1B SLP1 VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xib1p SLP1B SLP1 VDD VDD sg13_lv_pmos w=1u l=0.2u
xit1n SLP1T SLP1B VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xit1p SLP1T SLP1B VDD VDD sg13_lv_pmos w=1u l=0.2u
xib2n SLP2B SLP2 VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xib2p SLP2B SLP2 VDD VDD sg13_lv_pmos w=1u l=0.2u
xit2n SLP2T SLP2B VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xit2p SLP2T SLP2B VDD VDD sg13_lv_pmos w=1u l=0.2u
xib3n SLP3B SLP3 VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xib3p SLP3B SLP3 VDD VDD sg13_lv_pmos w=1u l=0.2u
xit3n SLP3T SLP3B VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xit3p SLP3T SLP3B VDD VDD sg13_lv_pmos w=1u l=0.2u
xib4n SLP4B SLP4 VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xib4p SLP4B SLP4 VDD VDD sg13_lv_pmos w=1u l=0.2u
xit4n SLP4T SLP4B VSS VSS sg13_lv_nmos w=0.5u l=0.2u
xit4p SLP4T SLP4B VDD VDD sg13_lv_pmos w=1u l=0.2u

* Output sense, SLP1 and SLP0 pick a fine tap. It feeds only the second
* filter pole, so no DC current flows and the gate resistance adds to that
* pole's resistor. The taps span 0.25 to 0.95 V, hence transmission gates,
* at most 3.5 kOhm each at slow, -40 C and 1.08 V (near 0.55 V).
* The gates are drawn in 8 um fingers. As single fingers of 32 um and 16 um
* the model gave each gate 72 kOhm at 0.66 V there, which slowed the second
* pole at that RSSI level about twofold.
xf0p fine0 SLP0T fsel0 VDD sg13_lv_pmos w=32u l=0.13u ng=4
xf0n fine0 SLP0B fsel0 VSS sg13_lv_nmos w=16u l=0.13u ng=2
xf1p fine1 SLP0B fsel0 VDD sg13_lv_pmos w=32u l=0.13u ng=4
xf1n fine1 SLP0T fsel0 VSS sg13_lv_nmos w=16u l=0.13u ng=2
xf2p fine2 SLP0T fsel1 VDD sg13_lv_pmos w=32u l=0.13u ng=4
xf2n fine2 SLP0B fsel1 VSS sg13_lv_nmos w=16u l=0.13u ng=2
xf3p OUT SLP0B fsel1 VDD sg13_lv_pmos w=32u l=0.13u ng=4
xf3n OUT SLP0T fsel1 VSS sg13_lv_nmos w=16u l=0.13u ng=2
xf4p fsel0 SLP1T OUTSENSE VDD sg13_lv_pmos w=32u l=0.13u ng=4
xf4n fsel0 SLP1B OUTSENSE VSS sg13_lv_nmos w=16u l=0.13u ng=2
xf5p fsel1 SLP1B OUTSENSE VDD sg13_lv_pmos w=32u l=0.13u ng=4
xf5n fsel1 SLP1T OUTSENSE VSS sg13_lv_nmos w=16u l=0.13u ng=2

* Input sense, SLP4 to SLP2 pick a coarse tap. The path carries no current
* and sits at the reference, where a lone PMOS conducts at every corner and
* an NMOS is off at slow. Each gate is about 3.4 kOhm at slow, so the three
* in series with the amplifier's input leave their pole far above crossover.
xc2_0 tap0 SLP2T csel2_0 VDD sg13_lv_pmos w=4u l=0.13u
xc2_1 tap4 SLP2B csel2_0 VDD sg13_lv_pmos w=4u l=0.13u
xc2_2 tap8 SLP2T csel2_1 VDD sg13_lv_pmos w=4u l=0.13u
xc2_3 tap12 SLP2B csel2_1 VDD sg13_lv_pmos w=4u l=0.13u
xc2_4 tap16 SLP2T csel2_2 VDD sg13_lv_pmos w=4u l=0.13u
xc2_5 tap20 SLP2B csel2_2 VDD sg13_lv_pmos w=4u l=0.13u
xc2_6 tap24 SLP2T csel2_3 VDD sg13_lv_pmos w=4u l=0.13u
xc2_7 ISUM SLP2B csel2_3 VDD sg13_lv_pmos w=4u l=0.13u
xc3_0 csel2_0 SLP3T csel3_0 VDD sg13_lv_pmos w=4u l=0.13u
xc3_1 csel2_1 SLP3B csel3_0 VDD sg13_lv_pmos w=4u l=0.13u
xc3_2 csel2_2 SLP3T csel3_1 VDD sg13_lv_pmos w=4u l=0.13u
xc3_3 csel2_3 SLP3B csel3_1 VDD sg13_lv_pmos w=4u l=0.13u
xc4_0 csel3_0 SLP4T SENSE VDD sg13_lv_pmos w=4u l=0.13u
xc4_1 csel3_1 SLP4B SENSE VDD sg13_lv_pmos w=4u l=0.13u

* While SLP4 is low, short tap12 to the summing node. The switch lies beyond
* every tap it serves, so it stays out of the gain and only halves the
* summing-node excursion.
xforce tap12 SLP4T ISUM VDD sg13_lv_pmos w=8u l=0.13u
.ends atil_rfb
