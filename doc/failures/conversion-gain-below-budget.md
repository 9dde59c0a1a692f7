# Conversion gain below its 8 dB budget

The first circuit on transistors gave 6.9 dB at tt_1v80_27 against a budget of 8.0 dB, and 4.8 dB at
ff_1v62_85 (ff, 1.62 V, 85 C, res and cap low), below the 6 dB row. The gap at ct was left unexplained at the
time, apart from 1.6 dB of body effect in the followers, which the deep n-well followers took back.

## Where the gain went

The split bench (benches/split.py, `signoff sim dev/dev.toml split --schematic --corner CORNER`) runs the trim
search and one gain record with zero-volt probes on the LNA halves, the pair and the loads. It compares the IF
at the pins with the ideal (2/pi) i_rf R_A, where i_rf = EMF / (2 sqrt(50 x 250)) is the current that the
available -50 dBm delivers into a lossless match to 250 ohm, and R_A is the load's value at the corner, from its
DC drop. Each stage is the ratio of one probe to the one before it, so the stages add up to the gain exactly.
The commutation stage is the fundamental of the pair's incremental steering (from a DC sweep of the pair with two
tails 5 uA apart) at the LO amplitude measured in the record, against a hard switch. The IF return is the rest
of the ratio between the pair's differential IF drain current and the commutated RF current.

The first columns are the circuit as it landed, with the wiring estimates of the core moved to
design/core_wires.spice and the MIM bottom plates added to them (6.34 dB at tt against 6.91 dB in the landed
sign-off run, which had neither the bottom plates nor the code-9 trim that they bring). The last columns are the
circuit after the fixes below.

| stage | tt, as landed | ff_1v62_85, as landed | tt, fixed | ff_1v62_85, fixed |
|---|---|---|---|---|
| ideal (2/pi) i_rf R_A | 12.60 dB (R_A 1499 ohm) | 11.53 dB (R_A 1325 ohm) | 13.17 dB (R_A 1600 ohm) | 12.09 dB (R_A 1414 ohm) |
| power delivered into the LNA against -50 dBm | -0.80 dB | -0.90 dB | -0.90 dB | -0.86 dB |
| RF current into the LNA against i_rf | +0.58 dB (R_in 182 ohm) | -0.09 dB (R_in 208 ohm) | +0.24 dB (R_in 193 ohm) | +0.09 dB (R_in 201 ohm) |
| LNA drains against sources | -0.16 dB | -0.17 dB | -0.16 dB | -0.14 dB |
| pair sources against LNA drains (sa, sb) | -0.90 dB | -0.93 dB | -0.89 dB | -0.87 dB |
| commutation at the LO amplitude | -0.39 dB (325 mV) | -0.75 dB (275 mV) | -0.42 dB (303 mV) | -0.69 dB (277 mV) |
| IF return through R_s | -4.73 dB | -4.52 dB | -1.63 dB | -1.74 dB |
| pole at ct | -0.44 dB | -0.63 dB | -0.45 dB | -0.58 dB |
| follower | -0.22 dB | -0.23 dB | -0.22 dB | -0.24 dB |
| gain at the IF pins | 6.34 dB | 4.21 dB | 9.63 dB | 7.92 dB |

The power delivered into the LNA is shown for reference; the RF current row already carries it.

## Cause

The IF return through R_s was the largest loss by far: the IF voltage across R_s shifts the pair's duty cycle
against the IF, and the feedback from the drains through the opposite gates, which the plan counted on to
cancel it, falls short by the pair's body effect. At R_s = 2.2 R_A the bracket of the IF loop was 1.7 where the
plan had 1.15. Reducing R_s in the landed circuit, with nothing else changed, gave at tt (split bench, one run a value):

| R_s / R_A | 2.20 | 2.12 | 2.04 | 1.80 | 1.65 |
|---|---|---|---|---|---|
| IF return | -4.73 dB | -4.39 dB | -3.93 dB | -2.62 dB | -1.81 dB |
| gain | 6.34 dB | 6.71 dB | 7.08 dB | 8.28 dB | 9.13 dB |
| pair DC loop gain (latch bench) | 0.73 | | | | 0.93 |

The gain comes back as R_s approaches 2 R_A / (1 + eta), but the pair's DC loop gain rises towards 1 on the
same path, so R_s cannot simply go lower.

The rest of the gap between tt and ff_1v62_85 is the loads' absolute value (1.1 dB from res low and 85 C),
the higher input resistance when hot, and the smaller LO, which commutates less sharply.

## Fix

Each comparison below is a split-bench run at the named corner on a copy of the tree that differs in that one
change.

- R_s = 1.8 R_A. The latch bench puts the DC loop gain at 0.87 to 0.93 over the five corners on the schematic
  (worst at ss_1v62_m40), against a project row of at most 0.95.
- C_byp 11.5 pF rather than 13.5 pF, because the trim banks add about 2 pF at each ct at the IF. At ff_1v62_85
  this gave 8.04 dB against 7.86 dB.
- R_A and R_B 1.6 kohm (two segments each, so they can be interleaved), which is 0.56 dB.
- The pair in nfet_01v8_lvt, which lifts sa by 0.1 V at ss_1v62_m40 (0.52 V against 0.42 V at the latch bench's
  operating point) and so pays for the loads' extra drop in headroom. At ff_1v62_85 it gave 7.86 dB against
  7.27 dB with nfet_01v8 and the same loads.

A narrower pair (200 um) did not shrink the loss at sa and sb (-0.88 dB against -0.85 dB) and was not kept. The
loss at the sources is mostly the C_diff bottom plates, the wiring and the pair's junctions, which the pair's
width hardly moves.

## Still open

On the schematic the gain bench reads 7.80 dB at ff_1v62_85 (`signoff sim signoff/downmix.toml gain lo
--corner ff_1v62_85`, before the core was drawn), just above the 7.5 dB design target, and the LO 279.4 mV,
just below the 280 mV target at that corner. The figures on the extracted core are in the README.
