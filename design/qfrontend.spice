.subckt qfrontend rf_in if_ip if_in if_qp if_qn en t0 t1 t2 t3 ibias vdd vss

* LNA
xlna rf_in rf_lna sa_i sb_i sa_q sb_q vg ref vss qlna

* I AND Q CELLS
* Q drives I in phase and I drives Q inverted, so the mode that the coupling's lead selects has Q lagging I
xi sa_i sb_i tank_ip tank_in ct_ip ct_in tank_qn tank_qp t0 t1 t2 t3 vdd vss qcell
xq sa_q sb_q tank_qp tank_qn ct_qp ct_qn tank_ip tank_in t0 t1 t2 t3 vdd vss qcell

* COILS
* the match coil absorbs the four halves' input capacitance; each tank half carries a 0.2 ohm strap estimate
xlp rf_lna vss coil l=27n
xltip tank_ip ct_ip coil l=30n lead=0.2
xltin tank_in ct_in coil l=30n lead=0.2
xltqp tank_qp ct_qp coil l=30n lead=0.2
xltqn tank_qn ct_qn coil l=30n lead=0.2

* BIAS AND IF BUFFERS
xbias ibias en vg ref vbn vdd vss bias
xifi ct_ip ct_in if_ip if_in vbn vdd vss qifbuf
xifq ct_qp ct_qn if_qp if_qn vbn vdd vss qifbuf
.ends qfrontend
