.subckt trim_bank top bot t0 t1 t2 t3 vss

* One bit is MIM, switch, MIM across a coil half. The switch channel is held at vss through res_high_po,
* so a gate at vdd gets the whole supply; with its channel at the centre tap it would never turn on.
* Unit MIM 0.32 pF (two in series: 0.16 pF, about 1.2% of f_LO); R C = 0.2 us for every bit.

* BIT 0
xc0a top a0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
xs0 a0 t0 b0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xc0b b0 bot sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
xr0a a0 vss vss sky130_fd_pr__res_high_po_0p35 l=620
xr0b b0 vss vss sky130_fd_pr__res_high_po_0p35 l=620

* BIT 1
xc1a top a1 sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xs1 a1 t1 b1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xc1b b1 bot sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xr1a a1 vss vss sky130_fd_pr__res_high_po_0p35 l=310
xr1b b1 vss vss sky130_fd_pr__res_high_po_0p35 l=310

* BIT 2
xc2a top a2 sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xs2 a2 t2 b2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xc2b b2 bot sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xr2a a2 vss vss sky130_fd_pr__res_high_po_0p35 l=155
xr2b b2 vss vss sky130_fd_pr__res_high_po_0p35 l=155

* BIT 3
* 8 units as two 25.3 um squares a side; switch 80 um gives about 6 ohm, under 4% of R_p
xc3a top a3 sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xc3c top a3 sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xs3 a3 t3 b3 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.1 pd=84.6 ps=95.2
xc3b b3 bot sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xc3d b3 bot sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xr3a a3 vss vss sky130_fd_pr__res_high_po_0p35 l=77
xr3b b3 vss vss sky130_fd_pr__res_high_po_0p35 l=77
.ends trim_bank
