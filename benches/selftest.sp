gilt-downmix self-test, front end on transistors with the sequencer co-simulated in Icarus
.include design/core.spice
.include design/frontend.spice

.param vref_pk=1.15 vref_thr=1.176
.param c_offset=3f
.param i_imbalance=0.33u

* The tester raises test_en twice. The sequence starts at the next rising clock edge and enables
* the bias two clocks later, so the bias comes on at 4.5 us and 26.5 us.
.param t_test1=2u t_test2=24u t_swap=23u t_stop=45u
.param t_bias1=4.5u t_bias2=26.5u

* SUPPLY
vdd vdd 0 {vdd}

* FRONT END
xfe rf_in if_p if_n en t0 t1 t2 t3 ibias det_en cmp_clk vref_pk vref_thr flag vdd 0 frontend

rsource rf_in 0 50
cif_p if_p 0 10p
rif_p if_p 0 100k
cif_n if_n 0 10p
rif_n if_n 0 100k
iibias ibias 0 10u

* mid-scale trim, 1000
rt3 vdd t3 10k
rt2 t2 0 10k
rt1 t1 0 10k
rt0 t0 0 10k

* detector references
vpk vref_pk_src 0 {vref_pk}
rpk vref_pk_src vref_pk 1k
cpk vref_pk 0 10p
vthr vref_thr_src 0 {vref_thr}
rthr vref_thr_src vref_thr 1k
cthr vref_thr 0 10p

* START-UP IMBALANCE
* 1 mV across the tank (0.33 uA into the 3 kohm between tank_p and tank_n through the loads),
* held for the first 0.5 us of each bias enable while the mirror charges the LNA gate.
i_imbalance xfe.tank_n xfe.tank_p pwl(0 0 {t_bias1-10n} 0 {t_bias1} {i_imbalance} {t_bias1+0.5u} {i_imbalance}
+ {t_bias1+0.51u} 0 {t_bias2-10n} 0 {t_bias2} {i_imbalance} {t_bias2+0.5u} {i_imbalance} {t_bias2+0.51u} 0)

* STEP MARKERS
* ngspice's truncation control takes long steps on a 1 mV LO, and the growth is then far too slow.
* An idle RC driven by a sine at the LO frequency, decaying in 0.25 us from each bias enable, holds
* LO-rate steps while the LO grows. Pulse-train breakpoints did the same at twice the CPU.
vstep1 step1 0 sin(0 1 433.92e6 {t_bias1} 4e6)
rstep1 step1 step1_c 1k
cstep1 step1_c 0 1p
vstep2 step2 0 sin(0 1 433.92e6 {t_bias2} 4e6)
rstep2 step2 step2_c 1k
cstep2 step2_c 0 1p

* COMPARATOR OFFSET
* A small capacitor slows one integrating node. It sits on di_p for the first sequence and is
* moved to di_n between the sequences, so each sign of offset is run. With the 70 um2 pfet pair
* 3 fF gives about -8 mV on di_p and +9 mV on di_n, three times the detector's offset budget.
c_offset_p xfe.xcmp.di_p 0 {c_offset}
c_offset_n xfe.xcmp.di_n 0 1a

* TESTER
* 1 MHz clock from 50 ohm with 2 ns edges, into a kit buffer as the clock pad would see it
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk_pin 50
cclk clk_pin 0 0.5p
xclkbuf clk_pin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

vrst rst_src 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rst_src rst_n 1k
crst rst_n 0 0.5p

vtest test_src 0 pwl(0 0 {t_test1} 0 {t_test1+2n} {vdd} {t_test1+2u} {vdd} {t_test1+2u+2n} 0
+ {t_test2} 0 {t_test2+2n} {vdd} {t_test2+2u} {vdd} {t_test2+2u+2n} 0)
rtest test_src test_en 1k
ctest test_en 0 0.5p

ren_in en_in 0 10k

rsdo sdo 0 1meg
csdo sdo 0 5p
rdone done 0 1meg
cdone done 0 5p

* SEQUENCER
* Single-threshold bridges: a window between in_low and in_high gives an unknown state, which
* Icarus takes as an extra clock edge.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

xflagbuf flag 0 0 vdd vdd flag_buf sky130_fd_sc_hd__buf_2
ain [clk rst_n test_en en_in flag_buf] [d_clk d_rst_n d_test_en d_en_in d_flag] to_logic
aseq [d_clk d_rst_n d_test_en d_en_in d_flag] [d_bias_en d_det_en d_cmp_clk d_sdo d_done] sequencer
aout [d_bias_en d_det_en d_cmp_clk d_sdo d_done] [bias_a det_a cmp_a sdo_a done_a] to_analog

xbias_buf bias_a 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xdet_buf det_a 0 0 vdd vdd det_en sky130_fd_sc_hd__buf_2
xcmp_buf cmp_a 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xsdo_buf sdo_a 0 0 vdd vdd sdo sky130_fd_sc_hd__buf_2
xdone_buf done_a 0 0 vdd vdd done sky130_fd_sc_hd__buf_2

* latch starts set, so the disabled strobe must clear it
.ic v(flag)={vdd}

.save v(sdo) v(done) v(vdd) v(xfe.tank_p) v(xfe.tank_n)

.csparam t_test1={t_test1} t_test2={t_test2} t_swap={t_swap} t_stop={t_stop}
.csparam t_bias1={t_bias1} t_bias2={t_bias2} c_offset={c_offset}

.control
* ngspice lowers trtol from 7 to 1 for the whole circuit when it holds an XSPICE device. Against a
* run with a 23 ps step limit (largest LO 333.7 mV at 7 to 8 us, tt), trtol 1 gives 335.1 mV, 3 gives
* 336.2 mV in two thirds of the time, and 7 gives 341.1 mV.
set xtrtol=3
stop when time > $&t_swap
tran 20n $&t_stop
alter c_offset_p c=1a
alter c_offset_n c=$&c_offset
delete all
resume

* LO AT THE STROBES
let lo = v(xfe.tank_p) - v(xfe.tank_n)
let first = t_bias1 + 4u
let last = t_bias1 + 7u
meas tran lo_max1 max lo from=$&first to=$&last
let first = t_bias2 + 4u
let last = t_bias2 + 7u
meas tran lo_max2 max lo from=$&first to=$&last
let lo_mv1 = lo_max1 * 1000
let lo_mv2 = lo_max2 * 1000
echo "lo_mv1 = $&lo_mv1"
echo "lo_mv2 = $&lo_mv2"

.include benches/selftest_words.ctl

.endc
.end
