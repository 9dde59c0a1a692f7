# Front-end step limit

Every front-end transient runs on a fixed step limit, which sets most of its cost. At 23 ps a 1.4 us search run
took about 55 s and a 3 us record about 2 minutes, and the gain, lo, trim and model benches each ran two to four
search runs a corner. The step only moves the figures through the trapezoidal rule, which reads an LC period long
by about (w h)^2/12 (0.033% at 23 ps, 0.056% at 30 ps, 0.13% at 46 ps), so we compared steps on the benches
themselves.

## Comparison

The gain, lo and trim benches ran at tt_1v80_27 and ff_1v62_85 on commit 08f8268, with everything but the step
equal, by `signoff sim signoff/downmix.toml BENCH --corner CORNER --samples 0 --at step_ps=N` (23 ps without
`--at`), three runs at a time. CPU is user and system time of each `signoff sim` from bash's `time`.

| corner | step | code | cg_db | lo_mv (gain) | amp_mv (lo) | start_us | f_mhz | error_pct | CPU gain, lo, trim |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 23 ps | 8 | 9.335 | 311.4 | 317.53 | 0.2091 | 435.44 | 0.3507 | 219, 208, 231 s |
| tt_1v80_27 | 30 ps | 8 | 9.301 | 311.4 | 317.45 | 0.2114 | 435.34 | 0.3278 | 190, 163, 164 s |
| tt_1v80_27 | 35 ps | 8 | 9.400 | 311.3 | 317.39 | 0.2114 | 435.26 | 0.3079 | 136, 149, 160 s |
| tt_1v80_27 | 46 ps | 8 | 9.495 | 311.1 | 317.21 | 0.2115 | 435.02 | 0.2532 | 115, 103, 99 s |
| ff_1v62_85 | 23 ps | 12 | 7.695 | 279.1 | 284.15 | 0.2437 | 434.62 | 0.1619 | 275, 295, 269 s |
| ff_1v62_85 | 30 ps | 12 | 7.727 | 279.0 | 284.09 | 0.2437 | 434.52 | 0.1391 | 232, 204, 196 s |
| ff_1v62_85 | 35 ps | 12 | 7.768 | 278.9 | 284.02 | 0.2437 | 434.44 | 0.1191 | 180, 197, 187 s |
| ff_1v62_85 | 46 ps | 12 | 7.765 | 278.8 | 283.86 | 0.2438 | 434.20 | 0.0646 | 134, 127, 121 s |

We held a step to these tolerances against 23 ps: the same trim code, the gain within 0.05 dB, the smallest LO
peak within 1% and the trim error within 0.1 percentage point. The code and the LO peak hold at every step. The
trim error falls by 0.023 points at 30 ps and 0.097 points at 46 ps, as the bias predicts. The gain moves by
0.065 and 0.073 dB at 35 ps and by 0.16 dB at tt at 46 ps, so only 30 ps meets every tolerance.

The gain does not move smoothly with the step. At tt it read 9.362, 9.279 and 9.251 dB at 22, 25 and 28 ps, so
25 and 28 ps would have failed the 0.05 dB tolerance where 30 ps passed. We therefore ran the gain bench at the
other three corners as well.

| corner | cg_db at 23 ps | cg_db at 30 ps | change | CPU at 23 and 30 ps |
|---|---|---|---|---|
| tt_1v80_27 | 9.335 | 9.301 | -0.034 dB | 219, 190 s |
| ss_1v62_m40 | 10.680 | 10.655 | -0.025 dB | 323, 237 s |
| ss_1v62_85 | 8.968 | 8.989 | +0.021 dB | 333, 245 s |
| ff_1v98_m40 | 9.578 | 9.539 | -0.039 dB | 323, 237 s |
| ff_1v62_85 | 7.695 | 7.727 | +0.032 dB | 275, 232 s |

## Cause of the scatter

The scatter comes from ngspice's default reltol of 1e-3, not from the step. ngspice accepts a time point once no
node moves by more than reltol times its voltage between Newton iterations, which is 1 to 2 mV on these nodes
against an IF of about 6 mV peak. With `[spice] options = "reltol=1e-4"` in a
configuration outside signoff/ that includes signoff/downmix.toml, the gain bench at tt read 9.460 dB at 23, 28,
30 and 35 ps and 9.461 dB at 46 ps, and took 244 s at 23 ps and 109 s at 46 ps.

The sign-off's gain figures therefore carry about 0.1 dB of solver error at the default reltol (9.335 against
9.460 dB at tt), far inside the 1.7 dB margin of the gain row. A tighter reltol with a 46 ps step would make the
gain independent of the step at less CPU than today, but it moves every gain figure by about 0.1 dB and the trim
error by 0.1 point, so it is left for a separate decision.

## Choice

The front end runs at 30 ps. The LO reads 0.056% low there (0.023% below 23 ps), which the trim error carries
against its 1% limit. The search, the tone and the record still share the one step, so the IF stays at 1 MHz
(design review T7). The lo bench's start-up moved from 0.2091 to 0.2114 us at tt.

## Trim search

The search starts at code 8 and stopped only when two adjacent codes bracketed 433.92 MHz or the target lay off
an end of the bank, so most corners took three runs. It now also stops when the nearest code measured lies within
a quarter of the local step from the target. The local step is read from the nearest other measured code, or is
the nominal 1.2% while only one code is measured. A neighbour can then be nearer only where its own step is under
half of that estimate. The bank's bits are MIM areas in ratios within 1% of binary, and its step changes across
the bank mainly because f goes as the inverse square root of C, so a step under half its estimate would mean a
broken bit. On a bank of 1.1% steps with one step at half the others, a sweep of 4965 target positions and
places of the odd step gave a farther code once. With the odd step at 0.6 or 1.8 times the others it never did,
which the unit tests check.

The 23 ps trim runs above show what the rule saves. The estimated step is the one the rule reads at the code it
stops on, and the actual step is to the neighbour on the target's side.

| corner | codes run before | codes run now | distance at the stop | estimated step | actual step |
|---|---|---|---|---|---|
| tt_1v80_27 | 8, 9 | 8, 9 | (bracket) | | 1.12% |
| ss_1v62_m40 | 8, 5, 6 | 8, 5 | 0.18% | 1.44% | 1.43% |
| ss_1v62_85 | 8, 4, 5 | 8, 4, 5 | (bracket) | | 1.31% |
| ff_1v98_m40 | 8, 13, 12 | 8, 13 | 0.06% | 1.18% | 0.99% |
| ff_1v62_85 | 8, 12, 13 | 8, 12 | 0.16% | 1.19% | 0.97% |

tests/test_trim_search.py runs the search on a frequency for each code in place of ngspice: banks of equal steps
with the target at several places between codes, a bank with one odd step, the target at and beyond either end,
and no LO at the first code (NoOscillation, which the lo bench reports as a dead LO) or at a later one (a
failure).

## Span runs of the trim bench

The trim bench also runs codes 0 and 15, only to print the bank's span (design review R2), and these runs took
half of its CPU. They now stop at 0.9 us and read the LO over 0.6 to 0.9 us. The LO at code 15, ss_1v62_85, the
latest to start, reaches 99% of its amplitude at 0.42 us. Read from the 1.4 us code 0 and 15 runs of the trim
bench at 23 ps (commit 08f8268), the shorter window moves each end and the span by no more than this:

| corner | code 0 | code 15 | span_pct, 1.1 to 1.4 us | span_pct, 0.6 to 0.9 us |
|---|---|---|---|---|
| tt_1v80_27 | -0.012% | -0.004% | 21.563 | 21.553 |
| ss_1v62_m40 | -0.022% | -0.007% | 22.359 | 22.340 |
| ss_1v62_85 | -0.022% | -0.004% | 22.044 | 22.023 |
| ff_1v98_m40 | -0.005% | -0.002% | 21.104 | 21.101 |
| ff_1v62_85 | -0.003% | -0.001% | 20.477 | 20.475 |

R2 asks for codes 0 and 15 at least 15% apart at the ss and ff corners, which the span meets by more than 5 points
either way.

## Probe of the search's first code

The clean-clone CI run of commit 41c9e7f took 155.3 CPU-minutes against a budget of 150, and 88 search runs of
1.4 us made 69 of them. The search always starts at code 8, and that run only points it to the next code, so it
now stops at 0.9 us and reads 0.6 to 0.9 us, like the span runs. Read from the code 8 search runs of that CI run,
the shorter window moves the frequency by no more than this, a tenth of the quarter step that the search stops on,
and no first guess changes:

| corner | code 8, 0.6 to 0.9 us against 1.1 to 1.4 us |
|---|---|
| tt_1v80_27 | -0.015% |
| ss_1v62_m40 | -0.024% |
| ss_1v62_85 | -0.027% |
| ff_1v98_m40 | -0.006% |
| ff_1v62_85 | -0.006% (24 runs, 20 of them mismatch samples) |

A probed code is run again in full when it ends nearest the target, or within 0.1% of the nearest code's
distance, so the trim error is always read from a full run. tests/test_trim_search.py runs the probed search with
the probe reading 0.03% low and high, on banks where the probe alone would pick the wrong neighbour.

## Window of the top-code and mismatch benches

The lo_mismatch bench spent 30 of the same run's CPU-minutes on its 40 search runs. It and the lo_code bench
read only the LO of one run at a code, so their runs now stop at 1.1 us and are read over 0.8 to 1.1 us. On the
runs of that CI run the earlier window moves the figures by no more than this:

| figure | 0.8 to 1.1 us against 1.1 to 1.4 us |
|---|---|
| smallest LO peak, every search run of the five corners | within 0.29 mV |
| frequency, the same runs | within 0.012% |
| lo_mismatch, 20 samples at code 13: smallest peak | -0.17 to +0.24 mV |
| lo_mismatch: tank and IF offsets | +0.13 to +0.19 mV |
| lo_code, code 15 at ff_1v62_85 | -0.11 mV |

The gain, lo and trim benches keep their 1.4 us search runs. At ss_1v62_85 the LO still drifts by 0.012% over
those 0.3 us, and the gain bench places its tone from the search's frequency, so an earlier window would move its
IF, already 0.973 MHz there, below the 0.95 MHz that its record's two IF periods allow.

## Detector bench ends at the trip

With the latch bench's mismatch rows added at ss_1v62_m40, the clean-clone CI run of commit e52e6c4 took 145.8
CPU-minutes, and the CPU time of unchanged benches moved by up to 16% between that run and the one before it on
the same machine. The det bench ramped its LO to 260 mV in every run, although the trip, 146 to 175 mV, comes
about halfway. Its deck now ends the transient three strobe periods after the flag first rises above 1.2 V
(ngspice's stop and resume), and a run whose flag never rises still runs to the end of the ramp and fails. Run by
`signoff sim signoff/downmix.toml det --corner CORNER --samples 0` on the working tree after e52e6c4, the trip read
161.81 mV at tt_1v80_27 and 170.73 mV at ff_1v62_85, the same as in that CI run, in about 20 s a run against
about 40 s.
