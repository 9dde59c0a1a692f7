.subckt qtrim_bank top bot t0 t1 t2 t3 vss

* The single-phase bank scaled to the 30 nH tank half: every unit MIM at two thirds of its area, the switches at
* the same 62.5 um a pF and the bias resistors at the same R C, so the LSB stays about 1.2% of f_LO and every
* bit keeps one Q.

* BIT 0
xc0a top a0 sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3
xs0 a0 t0 b0 vss sky130_fd_pr__nfet_01v8 w=13.2 l=0.15 nf=3 ad=2.52 as=2.52 pd=18.2 ps=18.2
xc0b b0 bot sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3
xr0a a0 vss vss sky130_fd_pr__res_high_po_0p35 l=930
xr0b b0 vss vss sky130_fd_pr__res_high_po_0p35 l=930

* BIT 1
xc1a top a1 sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xs1 a1 t1 b1 vss sky130_fd_pr__nfet_01v8 w=26.4 l=0.15 nf=6 ad=3.83 as=4.98 pd=28.3 ps=37.4
xc1b b1 bot sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xr1a a1 vss vss sky130_fd_pr__res_high_po_0p35 l=465
xr1b b1 vss vss sky130_fd_pr__res_high_po_0p35 l=465

* BIT 2
xc2a top a2 sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
xs2 a2 t2 b2 vss sky130_fd_pr__nfet_01v8 w=53.6 l=0.15 nf=12 ad=7.77 as=9.07 pd=56.9 ps=66.3
xc2b b2 bot sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
xr2a a2 vss vss sky130_fd_pr__res_high_po_0p35 l=232
xr2b b2 vss vss sky130_fd_pr__res_high_po_0p35 l=232

* BIT 3
xc3a top a3 sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
xc3c top a3 sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
xs3 a3 t3 b3 vss sky130_fd_pr__nfet_01v8 w=107 l=0.15 nf=24 ad=15.5 as=16.8 pd=113 ps=123
xc3b b3 bot sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
xc3d b3 bot sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
xr3a a3 vss vss sky130_fd_pr__res_high_po_0p35 l=116
xr3b b3 vss vss sky130_fd_pr__res_high_po_0p35 l=116
.ends qtrim_bank
