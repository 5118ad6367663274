rssi_temp_drift, attempt 4: temperature term of 6 units
=======================================================

:Row: rssi_temp_drift, at most 0.5 dB RSSI change at 1 to 100 mV from 27 C to -40 C and to 85 C, codes fixed at slope 16 and intercept 32
:Change: the linear temperature term from the NB line at 6 units, with 44 offset fingers holding the intercept code near 32 at tt
:Figure: 0.57 dB. With the 6 us steps of today's bench the RSSI moves 0.55 dB at tt, 0.67 dB at slow and 0.50 dB at fast (rssi_drift, commit e88f116, schematic), and 0.63, 0.63 and 0.58 dB on the extracted core (rssi_drift, .ci/run of commit 383252a).
:Run: rssi_drift bench at tt with its earlier 2.5 us steps, figure the largest change at 1 to 100 mV, schematic (the record names no commit)
:Outcome: in the circuit. The chain gain's curvature lowers the readings at both temperature ends, and a linear term can only tilt them.
:Recorded in: doc/design_failures.rst, "Temperature drift left by the chain gain", and signoff/pending
