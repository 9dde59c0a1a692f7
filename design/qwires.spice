* Estimated wiring and MIM bottom plates of the quadrature cells, on the nets of the front end instance xfe.

* RF INPUT
* 40 fF of wiring to four halves and the series MIM's 62 fF bottom plate
cw_rf_lna xfe.rf_lna 0 102f

* TANKS
* 40 fF of wiring and the coupling MIM's bottom plate to the other cell
cw_tank_ip xfe.tank_ip 0 45f
cw_tank_in xfe.tank_in 0 45f
cw_tank_qp xfe.tank_qp 0 45f
cw_tank_qn xfe.tank_qn 0 45f

* COUPLING GATES
cw_g3_i xfe.xi.g3 0 5f
cw_g4_i xfe.xi.g4 0 5f
cw_g3_q xfe.xq.g3 0 5f
cw_g4_q xfe.xq.g4 0 5f

* PAIR SOURCES
* 30 fF of wiring and 57 fF from one half of C_diff
cw_sa_i xfe.sa_i 0 87f
cw_sb_i xfe.sb_i 0 87f
cw_sa_q xfe.sa_q 0 87f
cw_sb_q xfe.sb_q 0 87f

* CENTRE TAPS
* C_byp's 65 fF and the tank MIM's 31 fF bottom plates, and the wire to the follower
cw_ct_ip xfe.ct_ip 0 116f
cw_ct_in xfe.ct_in 0 116f
cw_ct_qp xfe.ct_qp 0 116f
cw_ct_qn xfe.ct_qn 0 116f
