.subckt ifbuf in_p in_n out_p out_n vbn vdd vss

* FOLLOWERS
* weak inversion at 25 uA: gm about 0.5 mS, so the pole with 10 pF sits near 8 MHz.
* Each sits in its own deep n-well with the body at the source, which removes the body effect's 1.5 dB.
xmfp vdd in_p out_p out_p sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xmfn vdd in_n out_n out_n sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2

* CURRENT SINKS
* 25 uA each, five times the vbn diode
xmtp out_p vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmtn out_n vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
.ends ifbuf
