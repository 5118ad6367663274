| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| chain gain over 30 fixed-seed mismatch samples at fast, judged as mean +/- 3 sigma | at least 48, at most 52 | 46.871 | dB | fast | 49.012 | 51.377 | missed on the schematic |
| largest change of the chain gain \| at 100 uV | at most 0.2 | 0.5413 | dB | slow | 0.4911 | 0.5413 | missed on the schematic |
| isum_regulation | at most 2 | 1.3127 | mV | slow | 1.0702 | 1.3127 | met on the schematic |
