.subckt frontend rf_in if_p if_n en t0 t1 t2 t3 ibias det_en cmp_clk vref_pk vref_thr flag vdd vss

* DRAWN CORE
xcore rf_in rf_lna vg ref tank_p tank_n ct_p ct_n t0 t1 t2 t3 vdd vss core

* COILS
* shunt match coil absorbs the LNA input capacitance at 433.92 MHz; 30 nH since the halves are 4 um at L 2 um
xlp rf_lna vss coil l=30n
* each tank half also carries the core's straps from its pins to the tank MIM and trim bank (layout/core.py)
xltp tank_p ct_p coil l=20n lead=0.2
xltn tank_n ct_n coil l=20n lead=0.2

* BIAS AND IF BUFFER
xbias ibias en vg ref vbn vdd vss bias
xifbuf ct_p ct_n if_p if_n vbn vdd vss ifbuf

* LO DETECTOR
xdet tank_p tank_n vref_pk vref_thr det rep vbn det_en vdd vss lodet
xcmp det rep cmp_clk flag vdd vss strongarm

* WIRE LOADS
* tank taps to the detector and centre taps to the IF buffer
cw_det_p tank_p vss 20f
cw_det_n tank_n vss 20f
cw_if_p ct_p vss 20f
cw_if_n ct_n vss 20f
.ends frontend
