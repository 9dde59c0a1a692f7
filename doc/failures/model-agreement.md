# Model's conversion gain far above the transistors'

The first model put the stages of the split bench in a row: the RF current from the match, the commutation's
fundamental at the LO, the IF return through R_s with the pair's gains averaged over the LO, the pole at ct and the
follower. Each was taken from block runs with the core's ports held at their DC levels. Three attempts, each run
at tt_1v80_27 on the extracted core against its own transistor gain run (9.34 dB), were recorded:

| attempt | model | transistors | difference |
|---|---|---|---|
| stages in a row, pair averaged over the LO, tank and centre taps held at AC ground | 12.38 dB | 9.34 dB | 3.04 dB |
| the same, with the trim banks' MIMs at the IF counted whole at ct | 11.34 dB | 9.34 dB | 2.00 dB |
| the pair as a time-varying conductance (conversion matrix over 25 sidebands), source capacitance from the core | 10.55 dB | 9.34 dB | 1.21 dB |
| that, with the tank's common mode free and the LNA's R_in taken as it sits in the front end | 8.96 dB | 9.34 dB | -0.38 dB |

## Cause

For the common mode the cross-coupled pair is two diode-connected devices. The RF current of the halves enters
the tank's common mode, which only the loads and the wiring hold, so the drains, the gates and the sources all
move with it (0.81 V at sa per volt of EMF in an .ac of the front end at its operating point). Part of the RF
current then charges the sources' capacitance instead of reaching the pair, and the LNA sees a higher R_in (188
instead of 177 ohm). Holding the tank at AC ground in the block runs removed exactly that.

## Fix

The model bench drives the core with its tank free for the common mode (a run with 1 H chokes on the ports), takes
the capacitance of the sources to ground and to the gates from two held runs, and takes R_in from an .ac of the
front end at its operating point. The pair is a time-varying conductance along its periodic LO cycle with those
capacitances. The difference was 0.38 dB at tt_1v80_27 and 0.37 dB at ff_1v62_85 while it was written, and 0.21
to 0.81 dB over the five corners in the clean-clone CI run of commit f050791.

## Against transients at tt

The model check (doc/model_check.md, `make model-check` on commit 90a4070) shows what is still missing. The
model's gain falls more slowly with the IF than the transistors' does: 0.49 dB low at 0.5 MHz and 0.99 dB high at
4 MHz. Scaling the pair's gains in the conversion matrix moves the whole curve without changing its shape, so the
difference lies in the IF network or in the pair's IF loop, not in the commutation. At -20 dBm the transistors'
gain is 1.1 dB above its -50 dBm figure and the model misses by 1.48 dB, while the tone has pulled the LO by 75
kHz. Neither has a fix yet. Both stay inside the model agreement row at 1 MHz and -50 dBm, which is where the row
is judged.
