gain_drift, attempt 8: rsil share of 17% with the boosted core
==============================================================

:Row: gain_drift, at most 0.2 dB change of the chain gain at 100 uV from 27 C to -40 C and to 85 C
:Change: about 17% of each stage load as rsil (0.5u/83u) in series with the rppd, with the boosted cascode on the core's 4x side
:Figure: -0.45/-0.20 dB at tt, -0.48/-0.20 dB at slow and -0.33/-0.56 dB at fast (-40 C/85 C). What is left is a curvature, low at both ends, which no linear tempco in the loads can take out.
:Run: rssi_drift, whole run of commit 8d55b62, schematic. The extracted core reads 0.54, 0.57 and 0.49 dB at tt, slow and fast (rssi_drift, .ci/run of commit 383252a).
:Outcome: in the circuit
:Recorded in: doc/design_failures.rst, "Cascode loss grows with temperature" and "Chain gain drifts with temperature", and signoff/pending
