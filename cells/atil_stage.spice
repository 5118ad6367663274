* ATIL gain stage
.subckt atil_stage INP INN GP GN OUTP OUTN VCM VCP FS FSB NB VDD VSS

* input coupling, top plate on the gate, 3 pF into 3.2 MOhm keeps the corner below 30 kHz at fast
xcp GP INP cap_cmim w=44.7u l=44.7u
xcn GN INN cap_cmim w=44.7u l=44.7u
xrbp GP VCM VSS rhigh w=0.5u l=1000u b=0
xrbn GN VCM VSS rhigh w=0.5u l=1000u b=0

* fast-settle switches, rppd for a settling constant that spreads only with rppd and cap_cmim
xsnp GP FS fsp VSS sg13_lv_nmos w=2u l=0.13u
xspp GP FSB fsp VDD sg13_lv_pmos w=2u l=0.13u
xrfp fsp VCM VSS rppd w=0.5u l=237u b=0
xsnn GN FS fsn VSS sg13_lv_nmos w=2u l=0.13u
xspn GN FSB fsn VDD sg13_lv_pmos w=2u l=0.13u
xrfn fsn VCM VSS rppd w=0.5u l=237u b=0

* input pair, wide for weak inversion (gm/ID about 24 /V in place at tt)
xm1 dn GP tail VSS sg13_lv_nmos w=40u l=0.3u
xm2 dp GN tail VSS sg13_lv_nmos w=40u l=0.3u

* cascodes on the fixed VCP line, so the pairs' drain voltage no longer takes the supply
xc1 OUTN VCP dn VSS sg13_lv_nmos w=40u l=0.2u
xc2 OUTP VCP dp VSS sg13_lv_nmos w=40u l=0.2u

* loads, 40 uA times RL sets the limited level
* About 17% of each load is rsil. Its positive tempco makes up the fall of the
* pairs' gm/ID against the core's and the cascode's output conductance, both
* of which grow with temperature.
xrl1 VDD ln VSS rppd w=1u l=22.13u b=0
xrl2 VDD lp VSS rppd w=1u l=22.13u b=0
xrs1 ln OUTN VSS rsil w=0.5u l=83u b=0
xrs2 lp OUTP VSS rsil w=0.5u l=83u b=0

* tail, four copies of the NB reference
* m=4 shares one mismatch draw and keeps the core's transient cheap.
xt tail NB VSS VSS sg13_lv_nmos w=4u l=2u m=4
.ends atil_stage
