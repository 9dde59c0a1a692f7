[[spec]]
name = "gain"
figure = "gain.cg_db"
min = 6.0
unit = "dB"
about = "conversion gain"

[[spec]]
name = "trip"
figure = "det.trip_mv"
min = 100.0
max = 220.0
unit = "mV"
about = "detector trip"

[[spec]]
name = "trip_mismatch"
figure = "det.trip_mv"
min = 100.0
max = 220.0
unit = "mV"
samples = 20
about = "detector trip, mismatch samples"

[[spec]]
name = "model_agreement"
figure = "model.cg_error_db"
max = 1.0
unit = "dB"
about = "model against transistors"
