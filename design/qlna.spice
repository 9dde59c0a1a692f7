.subckt qlna rf_in rf_lna sa_i sb_i sa_q sb_q vg ref vss

* SERIES MATCH CAPACITOR
* 3 x 2.3 pF: both cells' halves in parallel with the match coil's loss are about 107 ohm
xcs1 rf_in rf_lna sky130_fd_pr__cap_mim_m3_1 w=33.9 l=33.9
xcs2 rf_in rf_lna sky130_fd_pr__cap_mim_m3_1 w=33.9 l=33.9
xcs3 rf_in rf_lna sky130_fd_pr__cap_mim_m3_1 w=33.9 l=33.9

* COMMON-GATE HALVES
* 0.21 mA each, 20 fingers of 2 um at L 1 um: the single-phase halves' W/L and current density, at half their
* input capacitance, which the 27 nH match coil absorbs with less loss. Written as m=20 single fingers, with
* mult=20 so that mismatch runs draw the whole half.
xm0a_i sa_i vg rf_lna vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=20 mult=20 ad=0.29 as=0.29 pd=2.29 ps=2.29
xm0b_i sb_i vg rf_lna vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=20 mult=20 ad=0.29 as=0.29 pd=2.29 ps=2.29
xm0a_q sa_q vg rf_lna vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=20 mult=20 ad=0.29 as=0.29 pd=2.29 ps=2.29
xm0b_q sb_q vg rf_lna vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=20 mult=20 ad=0.29 as=0.29 pd=2.29 ps=2.29

* MIRROR REFERENCE
* five fingers of the halves carry the bias block's 52.5 uA, so each half is a count of 20 of them
xmref1 ref vg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref2 ref vg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref3 ref vg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref4 ref vg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref5 ref vg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE DECOUPLING
xcg1 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg2 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg3 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends qlna
