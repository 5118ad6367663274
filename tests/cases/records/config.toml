# Records configuration for tests/test_records.py
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "gain_mismatch_fast"
figure = "gain.gain_db"
min = 48
max = 52
unit = "dB"
samples = 30
statistic = "3sigma"
corners = ["fast"]
about = "chain gain over 30 fixed-seed mismatch samples at fast, judged as mean +/- 3 sigma"

[[spec]]
name = "gain_drift"
figure = "rssi_drift.gain_drift_db"
max = 0.2
unit = "dB"
about = "largest change of the chain gain | at 100 uV"

[[spec]]
name = "isum_regulation"
figure = "rssi_trim.isum_err_mv"
max = 2
unit = "mV"
