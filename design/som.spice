.subckt som sa sb tank_p tank_n ct_p ct_n t0 t1 t2 t3 vdd vss

* CROSS-COUPLED PAIR
* W 300 um, L 0.5 um: gm about 4.5 mS each at ss_1v62_85 (2.5 x 2/R_p), gds under 2% of R_p. Low-Vt devices
* lift sa by 0.1 V, which keeps the LNA halves 0.3 V out of triode at ss_1v62_m40 with 1.6 kohm loads.
xm1 tank_p tank_n sa vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=309 ps=329
xm2 tank_n tank_p sb vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=309 ps=329

* SOURCE TIE
* C_diff 15 pF as two anti-parallel halves; 41 mS at the LO
xcd1 sa sb sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2
xcd2 sb sa sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2
* R_s, the IF return path between the sources: nine units of the loads' segment in series, so R_s / R_A is
* exactly 9/5 at every corner. The pair's body effect degenerates it by (gm + gmb) R_s / 2, so its DC loop
* gain stays near 0.92 at the worst corner (ss_1v62_m40).
xrs1 sa rs1 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs3 rs2 rs3 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs4 rs3 rs4 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs5 rs4 rs5 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs6 rs5 rs6 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs7 rs6 rs7 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs8 rs7 rs8 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs9 rs8 sb vss sky130_fd_pr__res_high_po_5p73 l=4.7

* LOADS
* R_A, R_B 1.67 kohm carry 0.25 mA each and give the IF; ct stays near 1.17 V at ss_1v62_m40 (1.191 V at
* 1.57 kohm, 1.159 V at 1.70 kohm, latch bench), and 1.67 rather than 1.57 kohm is 0.4 dB of gain at ff_1v62_85.
* Five 333 ohm units each, the unit that R_s is built from. Their difference is the largest part of the IF
* offset, so the unit is the 5.73 um width (l 4.7 um): 7 ohm sigma of R_A - R_B against 18 ohm at 2.85 um.
xra1 ct_p ra1 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xra2 ra1 ra2 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xra3 ra2 ra3 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xra4 ra3 ra4 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xra5 ra4 vdd vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrb1 ct_n rb1 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrb5 rb4 vdd vss sky130_fd_pr__res_high_po_5p73 l=4.7

* CENTRE-TAP BYPASS
* 11.5 pF as two anti-parallel halves. C_diff R_s / (2 R_A) would be 13.5 pF, but the trim banks' MIMs reach vss
* through their bias resistors at the IF and add about 2 pF at each ct, so this keeps the pole at ct and the one
* at the sources on one time constant.
xcb1 ct_p ct_n sky130_fd_pr__cap_mim_m3_1 w=53.6 l=53.6
xcb2 ct_n ct_p sky130_fd_pr__cap_mim_m3_1 w=53.6 l=53.6

* TANK CAPACITORS
* fixed MIM across each coil half; with the pair, the extracted wiring and mid-scale trim the half resonates at
* 433.92 MHz at tt
xct_p tank_p ct_p sky130_fd_pr__cap_mim_m3_1 w=41.45 l=41.45
xct_n tank_n ct_n sky130_fd_pr__cap_mim_m3_1 w=41.45 l=41.45
xtrim_p tank_p ct_p t0 t1 t2 t3 vss trim_bank
xtrim_n tank_n ct_n t0 t1 t2 t3 vss trim_bank

.ends som
