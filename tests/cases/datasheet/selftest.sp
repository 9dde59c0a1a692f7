* made-up self-test deck for tests/test_datasheet.py
.include tests/cases/datasheet/frontend.spice
xfe rf_in if_p if_n vdd 0 frontend
.end
