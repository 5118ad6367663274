rssi_temp_drift, attempt 1: temperature term of 10 units
========================================================

:Row: rssi_temp_drift, at most 0.5 dB RSSI change at 1 to 100 mV from 27 C to -40 C and to 85 C, codes fixed at slope 16 and intercept 32
:Change: the linear temperature term from the NB line at 10 units
:Figure: 1.74 dB
:Run: rssi_drift bench at tt with its earlier 2.5 us steps, figure the largest change at 1 to 100 mV, schematic (the record names no commit)
:Outcome: not in the circuit
:Recorded in: doc/design_failures.rst, "Temperature drift left by the chain gain", and signoff/pending
