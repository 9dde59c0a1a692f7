.subckt core rf_in rf_lna vg ref tank_p tank_n ct_p ct_n t0 t1 t2 t3 vdd vss
xlna rf_in rf_lna sa sb vg ref vss lna
xsom sa sb tank_p tank_n ct_p ct_n t0 t1 t2 t3 vdd vss som
.ends core
