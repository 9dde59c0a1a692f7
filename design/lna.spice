.subckt lna rf_in rf_lna sa sb vg vss

* SERIES MATCH CAPACITOR
* 2 x 2.0 pF: 4.0 pF keeps the ff, cap-low match near -10 dB
xcs1 rf_in rf_lna sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcs2 rf_in rf_lna sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* COMMON-GATE HALVES
* 0.25 mA each, 25 units of the bias reference, gm/ID about 9 at L 0.5 um: 1/(gm+gmb) of both about 190 ohm
xm0a sa vg rf_lna vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7
xm0b sb vg rf_lna vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.7 ps=31.7

* GATE DECOUPLING
* 5.4 pF holds vg at RF; the bias mirror charges it in about 0.5 us
xcg1 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg2 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg3 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lna
