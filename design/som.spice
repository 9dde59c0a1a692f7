.subckt som sa sb tank_p tank_n ct_p ct_n t0 t1 t2 t3 vdd vss

* CROSS-COUPLED PAIR
* W 300 um, L 0.5 um: gm about 4.5 mS each at ss_1v62_85 (2.5 x 2/R_p), gds under 2% of R_p
xm1 tank_p tank_n sa vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=309 ps=329
xm2 tank_n tank_p sb vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=309 ps=329

* SOURCE TIE
* C_diff 15 pF as two anti-parallel halves; 41 mS at the LO
xcd1 sa sb sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2
xcd2 sb sa sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2
* R_s 2.2 R_A at the loads' width: the IF return path between the sources, loop gain below 0.91
xrs sa sb vss sky130_fd_pr__res_high_po w=2 l=19.1

* LOADS
* R_A, R_B 1.5 kohm carry 0.25 mA each and give the IF
xra ct_p vdd vss sky130_fd_pr__res_high_po w=2 l=8.0
xrb ct_n vdd vss sky130_fd_pr__res_high_po w=2 l=8.0

* CENTRE-TAP BYPASS
* 16.5 pF as two anti-parallel halves, at least C_diff R_s / (2 R_A)
xcb1 ct_p ct_n sky130_fd_pr__cap_mim_m3_1 w=64.2 l=64.2
xcb2 ct_n ct_p sky130_fd_pr__cap_mim_m3_1 w=64.2 l=64.2

* TANK CAPACITORS
* fixed MIM across each coil half; with the pair, wiring and mid-scale trim the half resonates at 433.92 MHz
xct_p tank_p ct_p sky130_fd_pr__cap_mim_m3_1 w=44.9 l=44.9
xct_n tank_n ct_n sky130_fd_pr__cap_mim_m3_1 w=44.9 l=44.9
xtrim_p tank_p ct_p t0 t1 t2 t3 vss trim_bank
xtrim_n tank_n ct_n t0 t1 t2 t3 vss trim_bank

* WIRE LOADS
* estimated RF and LO routing to substrate, until the core is drawn
cw_tank_p tank_p vss 40f
cw_tank_n tank_n vss 40f
cw_sa sa vss 30f
cw_sb sb vss 30f
.ends som
