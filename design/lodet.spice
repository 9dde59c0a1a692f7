.subckt lodet lo_p lo_n vref_pk vref_thr det rep vbn en vdd vss

* ENABLE INVERTER
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE BIAS SWITCH
* With en low the gate bias is taken off the pin and held at vss, so the rectifier is off and the
* tank's load does not follow whatever sits on vref_pk. The gates stay behind R_b, because a switch
* on the gates themselves would put all of C_c across the tank.
xpk_n vref_pk en bias_pk vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpk_p vref_pk enb bias_pk vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpk_off bias_pk enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* COUPLING AND GATE BIAS
* R_b C_c = 100 kohm x 1.5 pF = 0.15 us, so the tank's step at enable is gone within 2 us.
xcc_p lo_p gate_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcc_n lo_n gate_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xrb_p gate_p bias_pk vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb_n gate_n bias_pk vss sky130_fd_pr__res_high_po w=0.35 l=100

* RECTIFIER
* W/L 30 at 2.5 uA a device gives gm/ID about 24, near weak inversion, where the rise of det
* with LO amplitude is steepest. Each sink is two parallel stacks of two bias units (5 uA), so
* four units of area set its mismatch. With en low the drain switch cuts the pair off and det
* is pulled to vss.
xsw_det drain_det enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrect_p drain_det gate_p det vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrect_n drain_det gate_n det vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsink_det_a1 sink_det vbn stack_det_a vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_det_a2 stack_det_a vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_det_b1 sink_det vbn stack_det_b vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_det_b2 stack_det_b vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon_det det en sink_det vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_det det enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2 pF on det and on rep keeps the LO ripple and the comparator's kickback small at the strobe.
* With 1 pF the trip moved by 4.7 mV between a ramp of 32 mV/us and one of 8 mV/us.
xcf_det det vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* REPLICA
* Dummy coupling caps to vss give the replica gates the same impedance as the rectifier's, and
* its gate bias is switched like the rectifier's. With en low rep is pulled to vdd, so a disabled
* strobe always reads 0.
xthr_n vref_thr en bias_thr vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xthr_p vref_thr enb bias_thr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthr_off bias_thr enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcq_p gate_rp vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq_n gate_rn vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xrq_p gate_rp bias_thr vss sky130_fd_pr__res_high_po w=0.35 l=100
xrq_n gate_rn bias_thr vss sky130_fd_pr__res_high_po w=0.35 l=100
xsw_rep drain_rep enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_p drain_rep gate_rp rep vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrep_n drain_rep gate_rn rep vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsink_rep_a1 sink_rep vbn stack_rep_a vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_rep_a2 stack_rep_a vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_rep_b1 sink_rep vbn stack_rep_b vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_rep_b2 stack_rep_b vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon_rep rep en sink_rep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_rep rep en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcf_rep rep vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.ends lodet
