rssi_temp_drift, attempt 6: rhigh in the feedback string
========================================================

:Row: rssi_temp_drift, at most 0.5 dB RSSI change at 1 to 100 mV from 27 C to -40 C and to 85 C, codes fixed at slope 16 and intercept 32
:Change: about 15% of the feedback string's base resistor as rhigh, against the rppd tempco that made the slope rise about 0.04%/K at mid codes
:Figure: the tilt at tt within 0.3 dB at both temperature ends, against -1.1 dB at -40 C and +1.2 dB at 85 C before
:Run: rssi_drift bench at tt, schematic (the record names no commit)
:Outcome: in the circuit
:Recorded in: doc/design_failures.rst, "Slope rose with temperature"
