.subckt lna rf_in rf_lna sa sb vg ref vss

* SERIES MATCH CAPACITOR
* 2 x 2.0 pF: 4.0 pF keeps the ff, cap-low match near -10 dB
xcs1 rf_in rf_lna sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcs2 rf_in rf_lna sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* COMMON-GATE HALVES
* 0.25 mA each, 25 fingers of 4 um at L 2 um, gm/ID about 9: 1/(gm+gmb) of both about 210 ohm. The halves'
* current difference is the IF offset at the centre taps, and their noise difference reaches the IF the same
* way, where flicker is most of it at 1 MHz. W and L are four times those of a minimum-area half at the same
* W/L: sixteen times the gate area quarters the difference, and at 1 MHz a half's drain noise falls from
* 4.3e-22 to 1.8e-22 A^2/Hz against 2 um at L 1 um. The shunt coil absorbs the added Cgs.
* Each half is written as m=25 single fingers because the kit's model does not add up an nf=25 device: at one
* VGS it carries 29 times the current of one finger instead of 25. mult=25 scales the kit's mismatch draw to
* the whole half, which m alone leaves at that of one finger.
xm0a sa vg rf_lna vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 m=25 mult=25 ad=0.58 as=0.58 pd=4.29 ps=4.29
xm0b sb vg rf_lna vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 m=25 mult=25 ad=0.58 as=0.58 pd=4.29 ps=4.29

* MIRROR REFERENCE
* Five fingers of the halves carry the bias block's 52.5 uA, so each half is an exact count of 25 of them and is
* drawn among them. Five fingers rather than one keep the core current's mismatch near 3%. Each is its own line,
* so that mismatch runs draw them apart.
xmref1 ref vg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref2 ref vg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref3 ref vg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref4 ref vg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref5 ref vg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GATE DECOUPLING
* 5.4 pF holds vg at RF; the bias mirror charges it in about 0.5 us. The halves' 2.4 pF of Cgs still moves
* vg with the RF, which the model's drive run keeps (vg on this decoupling, not held).
xcg1 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg2 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg3 vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lna
