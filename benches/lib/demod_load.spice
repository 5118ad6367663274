* Demodulator input pair load
.subckt atil_demod_load INP INN VDDL VSS

* wire to the demodulator
cwp INP VSS 25f
cwn INN VSS 25f

* input pair and loads
xm1 d1 INP tail VSS sg13_lv_nmos w=4u l=0.13u
xm2 d2 INN tail VSS sg13_lv_nmos w=4u l=0.13u
xr1 VDDL d1 VSS rppd w=1u l=19u b=0
xr2 VDDL d2 VSS rppd w=1u l=19u b=0

* mirrored 40 uA tail
iref VDDL ref 10u
xmref ref ref VSS VSS sg13_lv_nmos w=2u l=1u
xmtail tail ref VSS VSS sg13_lv_nmos w=2u l=1u m=4
.ends atil_demod_load
