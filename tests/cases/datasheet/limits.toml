# Made-up rows and corners for tests/test_datasheet.py.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt_1v80_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_1v62_85"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_1v98_m40"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "conversion_gain"
figure = "gain.cg_db"
min = 6.0
unit = "dB"
about = "gain"

[[spec]]
name = "if_offset"
figure = "gain.if_offset_mv"
min = -50.0
max = 50.0
unit = "mV"
about = "offset"

[[spec]]
name = "s11"
figure = "s11.s11_db"
max = -8.0
unit = "dB"
about = "match"

[[spec]]
name = "selftest"
figure = "selftest.pass"
min = 1
corners = ["tt_1v80_27"]
reason = "one corner"
about = "word"

[[spec]]
name = "detector_trip_mismatch"
figure = "det.trip_mv"
min = 100.0
max = 220.0
unit = "mV"
samples = 4
about = "trip, samples"

[[spec]]
name = "model_agreement"
figure = "model.cg_error_db"
max = 1.0
unit = "dB"
about = "agreement"

[[spec]]
name = "noise_figure"
figure = "model.nf_dsb_db"
max = 8.0
unit = "dB"
stretch = true
about = "noise"

[[spec]]
name = "compression"
figure = "model.p1db_dbm"
min = -35.0
unit = "dBm"
stretch = true
about = "compression"

[[spec]]
name = "sequencer_bench"
figure = "seqbench.failures"
max = 0
corners = ["tt_1v80_27"]
reason = "logic"
about = "failures"

[[spec]]
name = "sequencer_setup_slack"
figure = "seqflow.setup_slack_ns"
min = 0.0
unit = "ns"
corners = ["tt_1v80_27"]
reason = "flow"
about = "setup"
