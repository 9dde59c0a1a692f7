.subckt trim_bank top bot t0 t1 t2 t3 vss

* One bit is MIM, switch, MIM across a coil half. The switch channel is held at vss through res_high_po,
* so a gate at vdd gets the whole supply; with its channel at the centre tap it would never turn on.
* Unit MIM 0.32 pF (two in series: 0.16 pF, about 1.2% of f_LO); R C = 0.2 us for every bit.
* Every switch is 20 um a unit of MIM, so each bit has the same Q. At 10 um a unit the LO at code 15 read
* 15 mV lower at ff_1v62_85 (278.5 against 293.6 mV, schematic core, 1.1 to 1.4 us).

* BIT 0
xc0a top a0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
xs0 a0 t0 b0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=5.8 pd=21.2 ps=42.4
xc0b b0 bot sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
xr0a a0 vss vss sky130_fd_pr__res_high_po_0p35 l=620
xr0b b0 vss vss sky130_fd_pr__res_high_po_0p35 l=620

* BIT 1
xc1a top a1 sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xs1 a1 t1 b1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=8.7 pd=42.4 ps=63.4
xc1b b1 bot sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
xr1a a1 vss vss sky130_fd_pr__res_high_po_0p35 l=310
xr1b b1 vss vss sky130_fd_pr__res_high_po_0p35 l=310

* BIT 2
xc2a top a2 sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xs2 a2 t2 b2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=14.5 pd=84.6 ps=105.8
xc2b b2 bot sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xr2a a2 vss vss sky130_fd_pr__res_high_po_0p35 l=155
xr2b b2 vss vss sky130_fd_pr__res_high_po_0p35 l=155

* BIT 3
* 8 units as two 25.3 um squares a side; switch 160 um gives about 3 ohm, under 2% of R_p
xc3a top a3 sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xc3c top a3 sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xs3 a3 t3 b3 vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=26.2 pd=169.2 ps=190.4
xc3b b3 bot sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xc3d b3 bot sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xr3a a3 vss vss sky130_fd_pr__res_high_po_0p35 l=77
xr3b b3 vss vss sky130_fd_pr__res_high_po_0p35 l=77
.ends trim_bank
