.subckt qcell sa sb tank_p tank_n ct_p ct_n x_p x_n t0 t1 t2 t3 vdd vss

* SWITCHING PAIR
* The single-phase pair at 0.42 mA: W 170 um at L 0.5 um. Its body effect holds the DC loop gain at 0.93 at
* ss_1v62_m40; at L 0.25 um it read 0.96 there and latched, with 0.48 V of hysteresis.
xm1 tank_p tank_n sa vss sky130_fd_pr__nfet_01v8_lvt w=170 l=0.5 nf=20 ad=24.65 as=25.9 pd=175.8 ps=193.4
xm2 tank_n tank_p sb vss sky130_fd_pr__nfet_01v8_lvt w=170 l=0.5 nf=20 ad=24.65 as=25.9 pd=175.8 ps=193.4

* COUPLING PAIR
* Its gates take the other cell's tank through C_c and sit at this cell's centre taps through R_b, so at DC and
* at the IF it is part of the cell's own cross-coupled pair. At the LO the gate sees 0.43 of the other tank,
* 35 degrees ahead of it at tt, and that lead selects the mode with Q lagging I. L 0.25 um gives the gm
* with a fifth of the gate capacitance of L 0.5 um, so C_c stays small and loads the other tank little.
* At L 0.5 um, or with C_c 0.15 pF and R_b 4 kohm, a start forced into the wrong mode stayed there.
xm3 tank_p g3 sa vss sky130_fd_pr__nfet_01v8_lvt w=42 l=0.25 nf=6 ad=6.09 as=8.12 pd=43.7 ps=58.3
xm4 tank_n g4 sb vss sky130_fd_pr__nfet_01v8_lvt w=42 l=0.25 nf=6 ad=6.09 as=8.12 pd=43.7 ps=58.3
* C_c 0.1 pF
xcc3 g3 x_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcc4 g4 x_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* R_b 2.4 kohm. At 3.4 kohm a forced wrong start at ss_1v62_m40 took 0.8 us to turn. Its mismatch moves the
* lead, so it is 2.85 um wide: at 0.69 um ten mismatch samples at ss_1v62_85 read up to 2.75 degrees of
* phase error, and the same samples read up to 2.40 degrees here.
xrg3 g3 ct_n vss sky130_fd_pr__res_high_po_2p85 l=19.4
xrg4 g4 ct_p vss sky130_fd_pr__res_high_po_2p85 l=19.4

* SOURCE TIE
* C_diff 15 pF as two anti-parallel halves, as in the single-phase cell
xcd1 sa sb sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2
xcd2 sb sa sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2
* R_s, fifteen units of the loads' segment: 1.875 R_A
xrs1 sa rs1 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs3 rs2 rs3 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs4 rs3 rs4 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs5 rs4 rs5 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs6 rs5 rs6 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs7 rs6 rs7 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs8 rs7 rs8 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs9 rs8 rs9 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs10 rs9 rs10 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs11 rs10 rs11 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs12 rs11 rs12 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs13 rs12 rs13 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs14 rs13 rs14 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrs15 rs14 sb vss sky130_fd_pr__res_high_po_5p73 l=4.7

* LOADS
* R_A, R_B 2.67 kohm, eight 333 ohm units: 0.56 V at 0.21 mA, for the gain at ff_1v62_85, where six units
* read 5.2 dB. ct sits near 1.05 V at ss_1v62_m40.
xra1 ct_p ra1 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xra2 ra1 ra2 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xra3 ra2 ra3 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xra4 ra3 ra4 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xra5 ra4 ra5 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xra6 ra5 ra6 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xra7 ra6 ra7 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xra8 ra7 vdd vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrb1 ct_n rb1 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po_5p73 l=4.7
xrb8 rb7 vdd vss sky130_fd_pr__res_high_po_5p73 l=4.7

* CENTRE-TAP BYPASS
* 12.4 pF as two anti-parallel halves: C_diff R_s / (2 R_A) less the trim banks' IF capacitance
xcb1 ct_p ct_n sky130_fd_pr__cap_mim_m3_1 w=55.7 l=55.7
xcb2 ct_n ct_p sky130_fd_pr__cap_mim_m3_1 w=55.7 l=55.7

* TANK CAPACITORS
* fixed MIM across each 30 nH coil half; with the pairs, the wiring estimates and mid-scale trim the coupled
* cells run near 433.92 MHz at tt
xct_p tank_p ct_p sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
xct_n tank_n ct_n sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8
xtrim_p tank_p ct_p t0 t1 t2 t3 vss qtrim_bank
xtrim_n tank_n ct_n t0 t1 t2 t3 vss qtrim_bank

.ends qcell
