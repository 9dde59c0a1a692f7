.subckt core rf_in rf_lna vg tank_p tank_n ct_p ct_n t0 t1 t2 t3 vdd vss
xlna rf_in rf_lna sa sb vg vss lna
xsom sa sb tank_p tank_n ct_p ct_n t0 t1 t2 t3 vdd vss som

* WIRE LOADS
cw_rf_lna rf_lna vss 30f
.ends core
