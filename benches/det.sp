gilt-downmix LO detector trip, lodet and strongarm behind the tank's impedance

* The replica sits 26 mV above the rectifier's gate bias, which puts the trip near 160 mV at tt.
.param vref_pk=1.15 vref_thr=1.176

* The LO is held for 1 us after the enable, while the tank's common-mode step decays through
* R_b C_c and the bias settles, and then rises at 32 mV/us. Strobes are 0.64 mV apart. It already
* runs at 80 mV before the enable, so a disabled strobe that reads 1 gives a trip below 100 mV.
.param f_lo=433.92e6 r_tank=1.1k ct_drop=0.4
.param amp_start=80m amp_stop=260m
.param t_enable=100n t_hold=1u t_ramp=5.6u
.param t_stop={t_enable+t_hold+t_ramp}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref ibias 0 10u
xbias ibias en vg ref vbn vdd 0 bias
* the LNA's five reference fingers, which the bias block drives in the front end
xmref ref vg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvg vg 0 5p

* ENABLE
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable+200p} {vdd})
ren en_src en 1k

* REFERENCES
vpk vref_pk_src 0 {vref_pk}
rpk vref_pk_src vref_pk 1k
cpk vref_pk 0 10p
vthr vref_thr_src 0 {vref_thr}
rthr vref_thr_src vref_thr 1k
cthr vref_thr 0 10p

* LO SOURCE
* Each side sits behind half the tank's differential R_p. The common mode steps from vdd to
* the centre-tap level at the enable edge, as the tank's does when the stack turns on. The tank's
* common mode also carries a ripple at 2 f_lo, highest at the LO's zero crossings, which cm_ripple
* (peak) adds. It is left at 0, because 10 mV of it moved the trip by only 2.3 mV at tt.
.param cm_ripple=0
vamp amp 0 pwl(0 {amp_start} {t_enable+t_hold} {amp_start} {t_stop} {amp_stop})
vcm cm 0 pwl(0 {vdd} {t_enable} {vdd} {t_enable+10n} {vdd-ct_drop})
blo_p lo_p_src 0 v = v(cm) + {cm_ripple} * cos(4 * pi * f_lo * time) + 0.5 * v(amp) * sin(2 * pi * f_lo * time)
blo_n lo_n_src 0 v = v(cm) + {cm_ripple} * cos(4 * pi * f_lo * time) - 0.5 * v(amp) * sin(2 * pi * f_lo * time)
rlo_p lo_p_src lo_p {r_tank/2}
rlo_n lo_n_src lo_n {r_tank/2}
cw_p lo_p 0 20f
cw_n lo_n 0 20f

* STROBE
* 50 MHz from 50 ohm into a kit buffer, as the sequencer's strobe arrives
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclk clk_src clk_pin 50
cclk clk_pin 0 0.1p
xclkbuf clk_pin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* DETECTOR AND COMPARATOR
xdet lo_p lo_n vref_pk vref_thr det rep vbn en vdd 0 lodet
xcmp det rep clk flag vdd 0 strongarm
xflagbuf flag 0 0 vdd vdd flag_buf sky130_fd_sc_hd__buf_2
cflag flag_buf 0 5f

* The latch starts set, so the strobes before the enable must clear it.
.ic v(flag)={vdd} v(xcmp.flagb)=0

.save v(clk) v(flag) v(lo_p) v(lo_n)
.tran 20p {t_stop} 0 150p
.csparam t_stop={t_stop}

* The run ends three strobe periods after the flag first rises, which is all that the trip needs. Strobes
* that clear the latch at the start are done by 0.2 us, and a flag high during the hold still ends it.
.control
stop when v(flag) > 1.2 when time > 0.2u
run
let t_trip = time[length(time) - 1]
if t_trip < t_stop
  let t_end = t_trip + 60n
  delete all
  stop when time > $&t_end
  resume
end
let lo = v(lo_p) - v(lo_n)
set wr_singlescale
set wr_vecnames
wrdata det_wave.txt v(clk) v(flag) lo
.endc
.end
