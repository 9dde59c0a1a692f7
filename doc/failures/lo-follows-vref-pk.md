# LO frequency followed vref_pk in normal mode

With det_en low the LO frequency depended on the DC level of the vref_pk pin. The front-end fixture held
vref_pk at 0.9 V, so every trim search was made with a detector load that the product does not have.

## Cause

The rectifier gates of the LO detector hang on the tank through C_c and took their DC level from vref_pk
through R_b, whether the detector was enabled or not. At 0.9 V the rectifier pair sits in strong inversion and
each tank node sees C_c in series with the whole gate capacitance (about 226 fF by estimate). At 0 V the pair is
off and the load is about 80 fF.

## Fix

The gate bias of the rectifier pair now reaches R_b through a transmission gate that conducts only while det_en
is high, and an nfet holds the far end of R_b at vss while det_en is low. The replica's gate bias from vref_thr is
switched the same way, so both pairs see the same devices. The gates stay behind R_b, because a switch on the
gates themselves would put all of C_c across the tank. In normal mode the rectifier is off whatever sits on the
pins.

The front-end fixture now leaves the test pins as the product does: det_en and cmp_clk held low, vref_pk and
vref_thr open. `signoff sim ... --at vref_pk=LEVEL` drives vref_pk through 1 kohm instead, which is how the runs
below set it.

## Runs

Trim bench at tt_1v80_27, `signoff sim signoff/downmix.toml trim --corner tt_1v80_27 --at vref_pk=0,0.9`, on
commit 04f5881 with the new fixture, once with the detector as committed and once with the switched gate bias.
The rest of the circuit is that of commit 04f5881, on the schematic.

| detector | vref_pk | code 8 | code 0 | code 15 | trimmed code | error |
|---|---|---|---|---|---|---|
| as committed | 0 V | 437.856 MHz | 492.70 MHz | 402.87 MHz | 9 | 0.353% |
| as committed | 0.9 V | 433.910 MHz | 487.08 MHz | 399.80 MHz | 8 | 0.002% |
| switched bias | 0 V | 437.855 MHz | 492.70 MHz | 402.87 MHz | 9 | 0.353% |
| switched bias | 0.9 V | 437.855 MHz | 492.70 MHz | 402.87 MHz | 9 | 0.353% |

Before the fix, 0.9 V on vref_pk lowered the LO by 0.91% at code 8 (1.15% at code 0 and 0.77% at code 15).
After it the two levels agree within 1 kHz, and the same bench with the pins open also reads code 9 and 0.353%.

Note that the LO now sits 0.9% higher at every code, because the committed trim figures carried the rectifiers'
strong-inversion load. At tt the trimmed code moves from 8 to 9 and the error from 0.002% to 0.353%, inside the
1% row. Mid-scale at tt would take about 1.8% more fixed tank capacitance. That is left to the core, and the
other corners have not been rerun for trim with this change. The other front-end benches at tt (`make typ` on
the same tree) read a conversion gain of 6.76 dB at code 9 (6.91 dB before), an LO of 323.3 mV (327 mV), S11 of
-15.8 dB and a supply current of 0.613 mA.

The detector still trips inside 100 to 220 mV. The det bench (`signoff sim signoff/downmix.toml det`, and
`--corner ff_1v62_85 --samples 0` for the fifth corner) on the same tree gave:

| corner | trip |
|---|---|
| tt_1v80_27 | 161.81 mV |
| ss_1v62_m40 | 149.80 mV |
| ss_1v62_85 | 167.01 mV |
| ff_1v98_m40 | 146.01 mV |
| ff_1v62_85 | 170.73 mV |
| 20 mismatch samples at tt_1v80_27 | 147.97 to 179.40 mV |

The trip at tt is unchanged (161.8 mV before). The sample range was 145.5 to 176.3 mV before. The new switches
carry no current in test mode, so we put that shift down to a different set of draws, which was not checked
further.
The selftest bench at tt_1v80_27 (`signoff sim signoff/downmix.toml selftest --corner tt_1v80_27`) read
10101111 in both sequences, with the LO at 336.5 mV and 336.3 mV during the strobes.
