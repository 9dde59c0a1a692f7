.subckt bias ibias en vg ref vbn vdd vss

* ENABLE
* en low turns the mirror off and pulls vg, vcas and vbn to vss
xmpi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpoff ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdg vg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc vcas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdb vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PFET MIRROR
* the 10 uA bench current sinks from ibias; L 1 um for output resistance
xmp0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Five units of 4.2 um give the LNA reference 52.5 uA. The 5% over 50 uA makes up the 6 mV that the shunt
* coil's series loss resistance lifts the halves' sources by, which the reference at vss does not see.
xmp1a vg ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xmp1b vg ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xmp1c vg ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xmp1d vg ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xmp1e vg ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xmp2 vcas ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3 vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LNA REFERENCE CASCODE
* The reference finger itself sits in the LNA, beside the halves that copy it.
* W 20 um keeps its VGS low enough that ref sits within 60 mV of sa at tt
xmc vg vcas ref vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CASCODE BIAS
* 5 uA in a weak diode gives vcas about 0.6 V above the cascode's VGS
xmv vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* FOLLOWER AND DETECTOR BIAS
* 5 uA in W 2 um L 2 um; sinks copy it at 2 um of W per 5 uA
xmb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias
