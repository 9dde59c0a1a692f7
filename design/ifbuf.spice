.subckt ifbuf in_p in_n out_p out_n vbn vdd vss

* FOLLOWERS
* weak inversion at 50 uA: gm about 1 mS, so the pole with 10 pF sits near 16 MHz. Four fingers of 10 um at
* L 1 um rather than 20 um at L 0.5 um: four times the gate area quarters their flicker, most of their noise at
* 1 MHz, and the followers' share of the front end's noise figure with it.
* Each sits in its own deep n-well with the body at the source, which removes the body effect's 1.5 dB.
xmfp vdd in_p out_p out_p sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmfn vdd in_n out_n out_n sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* CURRENT SINKS
* 50 uA each, ten times the vbn diode; twice the current also doubles the followers' gm, which lowers the
* sinks' noise at the IF pins
xmtp out_p vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmtn out_n vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
.ends ifbuf
