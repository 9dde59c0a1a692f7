* Estimated wiring and MIM bottom plates of the drawn core, on the nets of the front end instance xfe. Schematic
* runs only: the extracted core carries its own, so benches leave this file out once the core is drawn.

* RF INPUT
* 30 fF of wiring and the series MIM's 36 fF bottom plate
cw_rf_lna xfe.rf_lna 0 66f

* TANK
cw_tank_p xfe.tank_p 0 40f
cw_tank_n xfe.tank_n 0 40f

* PAIR SOURCES
* 30 fF of wiring and 57 fF from one half of C_diff
cw_sa xfe.xcore.sa 0 87f
cw_sb xfe.xcore.sb 0 87f

* CENTRE TAPS
* C_byp's 62 fF and the tank MIM's 33 fF bottom plates
cw_ct_p xfe.ct_p 0 95f
cw_ct_n xfe.ct_n 0 95f
