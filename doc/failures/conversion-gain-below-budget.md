# Conversion gain below its 8 dB budget

A development transient of the core, coils, bias and IF buffer (no detector yet) gave 5.7 dB at the IF pins at
tt_1v80_27 (7.3 dB at ct), against a budget of 8.0 dB at the pins and 9.7 dB at ct.

## Cause

Two parts were found. The source followers lost 1.6 dB to body effect. The rest of the gap at ct, about 2.4 dB,
has not been split up yet; the IF pole at ct (3.2 MHz, design review T5) accounts for about 0.4 dB at a 1 MHz
IF, and the pair's gate and source capacitance at sa and sb shunts part of the LNA's RF current.

## Fix

The followers sit in deep n-wells with the body at the source, which gave 7.2 dB in the gain bench at tt (with
placeholder detector loads). Widening the pair to 300 um for
start-up margin took 0.3 dB back, so the gain bench reads 6.9 dB at tt in the sign-off run. The gap at ct stays open and is the
first thing to recover before the cold, low-resistance corners are closed.
