.subckt qifbuf in_p in_n out_p out_n vbn vdd vss

* FOLLOWERS
* as in the single-phase buffer, each in its own deep n-well with the body at the source
xmfp vdd in_p out_p out_p sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmfn vdd in_n out_n out_n sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* CURRENT SINKS
* 25 uA each, five times the vbn diode, so that four followers fit in the supply budget; gm about 0.7 mS keeps
* the pole with 10 pF near 11 MHz
xmtp out_p vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmtn out_n vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
.ends qifbuf
