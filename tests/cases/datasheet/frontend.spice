.subckt frontend rf_in if_p if_n vdd vss
xcore rf_in if_p if_n vdd vss core
.ends frontend
