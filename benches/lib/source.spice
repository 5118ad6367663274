* Differential 2 MHz source through 5 kOhm a leg
* AMP is a node whose voltage sets the open-circuit peak differential amplitude in volts.
.subckt atil_source OUTP OUTN AMP PHASE=0
bp sp 0 V = 0.6 + 0.5*v(AMP)*sin(2*3.14159265358979*2e6*time + PHASE)
bn sn 0 V = 0.6 - 0.5*v(AMP)*sin(2*3.14159265358979*2e6*time + PHASE)
rp sp OUTP 5k
rn sn OUTN 5k
.ends atil_source
