.subckt strongarm inp inn clk flag vdd vss

* CLOCK INVERTER
xclk_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL
* The tail is sized for about 3 ns decisions at ss and 1.62 V. A stronger tail pushes the input
* pair into strong inversion, where its low gm/ID lets the latch devices' offset through.
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* INPUT PAIR
* Low-Vt pfets because det and rep sit near 0.45 V, too low for the standard pfet at ss and
* 1.62 V. The low-Vt pfet matches poorly, so the gate takes 70 um2 for 1.8 mV between the pair.
xin_p di_p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=1 nf=1 ad=20.3 as=20.3 pd=140.58 ps=140.58
xin_n di_n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=1 nf=1 ad=20.3 as=20.3 pd=140.58 ps=140.58

* REGENERATION
* The cross-coupled pfets set most of the latch offset, so they are wider than speed needs.
xcross_pp ls_p ls_n di_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcross_pn ls_n ls_p di_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcross_np ls_p ls_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_nn ls_n ls_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRECHARGE TO VSS
xreset_dp di_p clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_dn di_n clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_lp ls_p clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_ln ls_n clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT INVERTERS
* Equal inverters isolate ls_p and ls_n from the latch, whose gate load depends on its state
* and would otherwise favour the stored decision.
xbuf_pn set_b ls_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf_pp set_b ls_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_nn reset_b ls_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf_np reset_b ls_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NAND SR LATCH
xflag_pa flag set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflag_pb flag flagb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflag_na flag set_b flag_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflag_nb flag_a flagb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflagb_pa flagb reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflagb_pb flagb flag vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflagb_na flagb reset_b flagb_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflagb_nb flagb_a flag vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends strongarm
