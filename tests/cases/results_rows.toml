# rows for tests/test_results.py
[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 30
unit   = "dB"

[[spec]]
name   = "q"
figure = "qcode.q_loaded"
min    = 60
max    = 100

[[spec]]
name   = "snr"
figure = "model.snr_db"
min    = 10
unit   = "dB"
