# gilt-downmix architecture

gilt-downmix is a 433.92 MHz receiver front end for an energy-harvesting sensor node on SKY130. One stack of
transistors does three jobs on 0.5 mA: a split common-gate LNA sits under a cross-coupled LC pair, the pair
oscillates, and the same pair commutates the LNA current, so the low IF appears across the tank's feed resistors
(the bias-splitting self-oscillating mixer of *RF Front-End for Autonomous Low Power Wireless Sensor Nodes*,
Chapter 2 and Section 3.3). The RF reaches both LNA halves in common mode, while the LO at the pair's sources is
differential, so LO leakage cancels at the input.

```
 rf_in ─C_S─┬─ rf_lna ══ M0a ─ sa ─┬─ M1 ─ tank_p ─ L/2 ─ ct_p ─ R_A ─ vdd      ct_p,ct_n ─ ifbuf ─ if_p,if_n
            L_P          M0b ─ sb ─┴─ M2 ─ tank_n ─ L/2 ─ ct_n ─ R_B ─ vdd      tank_p,n ─ lodet ─ strongarm ─ flag
            │        vg ─┘   C_diff ∥ R_s (sa,sb)   trim bank and tank MIM across each L/2   C_byp(ct_p,ct_n)
           vss    bias (10 uA in) ─ vg, vbn            sequencer (1 MHz tester clock) ─ en, det_en, cmp_clk, sdo
```

## Operation

- M0a and M0b (nfet_01v8) share source and gate. Each is 25 single fingers of 4 um at L 2 um and copies five
  such fingers, the reference, which carry 52.5 uA from the bias block, so each half carries 0.25 mA. The
  reference fingers are drawn among the halves in the core, and the bias block's cascode holds their drain (ref)
  near the halves' VDS. The drains feed the pair's sources sa and sb. The gate area is sixteen times that of
  1 um by 0.5 um fingers at the same W/L, because the halves' current difference is the IF offset (below) and
  their noise difference at the IF is the largest part of the noise figure (Noise, below).
- C_diff (cap_mim_m3_1, 15 pF as two anti-parallel halves) ties sa to sb at the LO. Its 41 mS is far above the
  pair's Gm (about 5 to 10 mS), so the pair oscillates as if its sources were joined.
- Over a LO period the whole RF current flows through whichever pair device is on. Each side's IF current is
  (eta/pi) i_rf with eta about 0.9, and it flows in its 1.67 kohm res_high_po load. The IF is taken
  differentially at ct_p and ct_n and buffered by nfet source followers into the IF load (10 pF in parallel with
  100 kohm on each pin to vss).
- The loads and R_s are built from one unit, a 333 ohm res_high_po segment (l 4.7 um at the 5.73 um width):
  five units a load and nine for R_s, drawn in one array. Their ratio is then a count, whatever the contact
  heads and the body do over corners and temperature.
- The IF loop carries the DC mismatch as well. The loads' difference, the halves' current difference and the pair's
  offset sit across the centre taps as an IF offset, and because each coil half carries its own side's DC, the same
  offset lies across the tank and comes off the smallest half-cycle peak of the LO. The model bench at tt on the
  schematic of commit 1f5c438 gives a sigma of 7.4 mV over its 20 fixed-seed samples: 4.8 mV from the loads alone,
  5.5 mV from the halves and 1.5 mV from the pair (`signoff sim signoff/downmix.toml model --corner tt_1v80_27
  --schematic`), and ten samples of the gain bench on the extracted core read 5.5 mV (`make matching`,
  doc/matching_tt_1v80_27.md). The same split on the schematic of commit a748b8a, before the
  halves and the loads were enlarged, gave 19.7 mV, 14.2 mV of it from the halves. The halves' gate area and the
  loads' unit width are set by this, and the row lo_amplitude_mismatch holds the LO with it at ff_1v62_85.
  With the halves enlarged again for noise (4 um by L 2 um), the model bench at tt on the extracted core gives
  5.6 mV: 4.9 mV from the loads, 2.6 mV from the halves and 1.5 mV from the pair (clean-clone CI run of commit
  5a2f66a).
- That IF current must return between sa and sb, where the LNA halves are current sources and C_diff is 10.6 kohm
  at 1 MHz. Without a path the pair's duty cycle shifts and cancels it (15 dB lost). R_s (res_high_po, the loads'
  width so the ratio tracks) across C_diff is that path. The IF voltage across R_s still moves the duty cycle
  against the IF, while the drains' IF voltage reaches the opposite gates through the coils and moves it back, so
  the loss falls as R_s approaches 2 R_A / (1 + eta), with eta = gmb/gm of the pair. The same approach raises the
  pair's DC loop gain, gm R_A / (1 + (gm + gmb) R_s / 2), towards 1, where the symmetric operating point stops
  being the only DC state. The pair's body is at vss, and the margin rests on its body effect: with the body at
  the source the loop gain would exceed 1. R_s = 1.8 R_A keeps the loop gain at or below 0.92 at every corner
  and 0.918 at the ff, 1.98 V, -40 C, res-high crossing (latch bench, `make crossings` on commit 5a2f66a), and
  costs 1.6 dB of IF at tt, against 4.7 dB at 2.2 R_A (split bench, failure note "Conversion gain below its 8 dB
  budget").
- The pair is nfet_01v8_lvt. Its lower threshold lifts sa by about 0.1 V, which keeps the LNA halves about
  0.3 V above VDSsat at ss_1v62_m40 with the 1.67 kohm loads.
- C_byp, 11.5 pF, gives the pole at ct and the pole at the sources about one time constant, C_diff R_s / 2 against
  R_A (2 C_byp + C_trim), where C_trim is the trim banks' MIM reaching vss through their bias resistors at the
  IF (about 2 pF at each ct). The bracket's two terms then stay in phase across the IF band.
- The tank coil is two 20 nH halves (40 nH differential). The fixed tank MIM and the trim bank are placed across
  each half (tank_p to ct_p, tank_n to ct_n), never across tank_p to tank_n or to vss. The resonant current then
  circulates inside each half, and C_byp carries only the pair's net LO current. A bypass in series with the
  resonant current would cut R_p by up to a third and the LO with it.
- Each trim bit is unit MIM, nfet switch, unit MIM across its coil half. The switch channel is held at vss through
  res_high_po (equal R C for every bit, 0.13 to 0.3 us), so the gate sees the full vdd. A switch with its channel at
  ct would see 0.3 V of gate drive and never turn on. Every bit has 20 um of switch for each unit of MIM, so all
  bits have the same Q and the bank's loss grows with the code. The cap-low corners trim near the top of the bank,
  so the switch width is set there (table "LO against trim code" in doc/trim_codes.md). Wider switches than
  20 um a unit add off capacitance without raising the LO at the trimmed frequency.
- Every coil is a lumped model outside the core, L in series with R = 2 pi 433.92 MHz L / 10 (design/coil.spice).
  The series-R form carries the DC current of the shunt coil and the tank feed.
- Test mode is run by the sequencer at 1 MHz. It first strobes the comparator once with the detector disabled
  (the flag must read 0), then enables the bias, strobes four times from 4 us after the enable, switches the bias
  off and shifts out an 8-bit word: header 101, the disabled-detector flag, the four flags. The pass word is
  10101111, which a flag stuck at 1 cannot give.
- With det_en low both detector followers are cut off, det is pulled to vss and rep to vdd, so the disabled strobe
  always resolves to flag = 0 whatever the comparator's offset or the latch's previous state. The gate bias of both
  pairs is then switched off vref_pk and vref_thr and held at vss behind R_b, so the tank's load in normal mode
  does not depend on the reference pins. Before this switch the LO at code 8 ran 0.9% lower with 0.9 V on vref_pk
  than with 0 V. det_en rises with bias_en, never on a strobe edge, and the replica's sink must bring rep from vdd
  to its level well inside the 4 us before the first LO strobe.
- The first LO strobe waits 4 us, not 2 us, because the enable step at ct (about 0.37 V) reaches the rectifier
  gates through C_c and decays with R_b C_c. Strobing at 2 us leaves up to about 13 mV there, which moves the trip
  by 40 to 50 mV. The 2 us start-up row is judged by the lo bench, not by the self-test.

## Noise

The noise figure is an estimate from the model, because ngspice has no periodic noise analysis, and it misses the
8 dB stretch row by far: 24.2 to 28.4 dB double-sideband over the five corners in the clean-clone CI run of commit
5a2f66a, 26.3 dB at tt. The datasheet gives each part's share at every corner.

- The largest part, about four fifths at tt, is the LNA halves' own noise at the IF. The halves are two separate
  current sources into sa and sb, so their noise difference is a differential IF current at the pair's sources.
  The pair carries it to the loads like the down-converted signal, and only what R_s returns is lost. At 1 MHz a
  half's drain noise is about 1.8e-22 A^2/Hz, half of it flicker (.noise of
  one half at its operating point, in the sizing of doc/noise_check.md).
- The loads, R_s and the followers follow, at a few percent each, then the pair's own channel.
- The signal meets the IF return's degeneration D = 1 + G_s Z_s / 2 (2.8 at tt) through R_s and the loads' noise
  does not, while R_s's and the halves' IF noise enter only through Z_s. D is what holds the pair's DC loop gain
  G R_A / D under 0.95. Taking D out by analysis leaves 16.1 dB at tt, so the row is out of reach of this
  architecture (failure note "Noise figure far above 8 dB", which records three attempts).
- The halves at 4 um by L 2 um and the followers at four fingers of 10 um at L 1 um and 50 uA are sized for this.
- `make noise-check` runs the whole front end at tt on transistors with seeded noise sources sized from .noise
  (doc/noise_check.md), outside CI.

## Blocks and ports

| block | file | subcircuit ports | notes |
|---|---|---|---|
| split CG LNA | design/lna.spice | rf_in rf_lna sa sb vg ref vss | C_S about 4.0 pF MIM, two halves of 25 fingers, the reference finger, MIM gate decoupling >= 5 pF |
| trim bank, one half | design/trim_bank.spice | top bot t0 t1 t2 t3 vss | MIM, nfet, MIM per bit; channel to vss through res_high_po |
| mixer core | design/som.spice | sa sb tank_p tank_n ct_p ct_n t0 t1 t2 t3 vdd vss | M1 M2, C_diff, R_s, R_A R_B, C_byp, tank MIM, two trim_bank |
| drawn core | design/core.spice | rf_in rf_lna vg ref tank_p tank_n ct_p ct_n t0 t1 t2 t3 vdd vss | lna and som, the one drawn block |
| bias | design/bias.spice | ibias en vg ref vbn vdd vss | cascode mirror onto the LNA's reference finger, en pulls vg and vbn to vss |
| IF buffer | design/ifbuf.spice | in_p in_n out_p out_n vbn vdd vss | nfet followers; deep n-well with body at source is allowed for gain |
| LO detector | design/lodet.spice | lo_p lo_n vref_pk vref_thr det rep vbn en vdd vss | AC-coupled rectifier pair (R_b C_c <= 0.3 us) and identical replica pair; en low holds det at vss, rep at vdd and both gate biases at vss |
| comparator | design/strongarm.spice | inp inn clk flag vdd vss | StrongARM with a transistor SR latch |
| coil | design/coil.spice | a b (l) | lumped, Q 10 at 433.92 MHz |
| front end | design/frontend.spice | see the pin table | core, bias, ifbuf, lodet, strongarm and the three coils |
| sequencer | rtl/sequencer.sv | clk rst_n test_en en_in flag bias_en det_en cmp_clk sdo done | synthesisable; cmp_clk is the XOR of a rising-edge toggle register and its falling-edge copy, so a strobe every clock is 0.5 us wide and cannot glitch |

| front-end pin | dir | use |
|---|---|---|
| rf_in | in | antenna side, 50 ohm source |
| if_p, if_n | out | differential IF |
| en | in | bias enable (the sequencer's bias_en = en_in or the test sequence) |
| t0..t3 | in | LO trim code, binary weighted, t3 the MSB; mid-scale at the typical corner |
| ibias | in | 10 uA bench current, sunk |
| det_en, cmp_clk | in | detector enable and comparator strobe, test mode only |
| vref_pk, vref_thr | in | bench threshold: the detector pair is biased at vref_pk, the replica at vref_thr |
| flag | out | latched comparator decision |
| vdd, vss | | 1.62 V to 1.98 V |

## Drawn core

The core (lna and som with both trim banks) is drawn by layout/core.py, which places the kit's device
generators from Magic and wires them with klayout.db. `make layout` writes build/layout/core.gds, our own
capacitance extraction build/layout/core.spice and the picture doc/plots/core_layout.png. The core is 553.0 um
by 179.2 um, 0.0991 mm2 (layout/core.py prints it): the two tank halves along the top edge, the resistor array,
C_byp, the pair and the LNA down the axis between them, and C_gate, C_diff and C_s in one row along the bottom.

- R_A, R_B and R_s are 5, 5 and 9 units of one res_high_po_5p73 segment (l 4.7 um) in one row at the top of
  the axis, in the order S B A S A S B S B S A S A S B S B A S with a dummy at each end. The units stand at a
  7.0 um pitch, which keeps the rpm spacing between neighbours, so the row is 146.1 um wide and about 18 um tall
  with its straps. A and B mirror each other about the axis and all three have their centroid on it, so a
  linear gradient moves them alike; no two neighbours belong to one resistor. Metal2 straps above and below the
  row join each resistor's units in series. ct_p and ct_n drop on metal3 into the bypass planes, and vdd leaves
  at the top edge.
- The straps, risers and vias add about 26 ohm to R_A and to R_B and 38 ohm to R_s (1.6% and 1.3%), estimated
  from the drawn lengths and the kit's sheet and via resistances in Magic. The capacitance-only extraction leaves
  them out. They are equal for A and B, and they move R_s / R_A by 0.3%.
- The pair is twelve units in ABBA order about the core's axis, all in one orientation, so M1 and M2 each have
  18 fingers one way and 12 the other. M1's gate contacts are above the row and M2's below.
- The LNA is one diffusion in six islands of 8, 8, 9, 9, 8 and 8 fingers (2 um by 1 um), with the five
  reference fingers between the islands and one at the centre, and dummies at both ends.
- Every dummy (resistor array, pair and LNA) is tied to vss by metal: metal2 lines beside the bypass run from the
  resistor array down to the tank halves' supply return, and the pair's and the LNA's substrate ties join them
  on metal1. The array's end dummies lie under those lines and reach them through via1.
- C_diff and C_byp are anti-parallel halves, so sa, sb, ct_p and ct_n each carry one bottom plate. C_byp stands
  in two rows under the resistor array, C_diff in one row under the LNA.
- The two tank halves with their trim banks are one cell, mirrored, so tank_p and tank_n route as a pair. The
  coil pins are on metal5 at the top edge beside their capacitors. Each trim switch has a substrate tap on both
  sides, because the widest (160 um as 32 fingers) is too long for one.
- The straps from the coil pins to the tank MIM and trim bank come to at most 0.193 ohm a half (layout/core.py
  prints it from the drawn widths and lengths), against a budget of 0.5 ohm. The coil model carries 0.2 ohm in
  its lead, because the extraction is capacitance only.

The extraction (layout/extract.tcl) merges parallel fingers with the same terminals into one device with m=N
and mult=N, never into one wider device: the kit's model gives an nf=25 device of 1 um fingers 17% more current
than 25 single fingers, while m=N is exact. With every finger apart, as in signoff's own extraction, a front-end
transient ran four to five times slower than the schematic; merged, a single run is 1.2 to 1.3 times slower
(lo and trim benches at tt, two at a time, failure note "Extracted core five times slower than its schematic").

## Model

The model (model/frontend.py) is built by the model bench (benches/model_figures.py) at each corner from block runs
at the trim code that its own transistor gain run finds. Its stages are:

- The match: the core's input two-port (C_S and its bottom plate, held runs), the shunt coil's block run, and
  R_in of the halves as they sit in the front end at its operating point (1/R_in is the halves' RF current per
  volt at rf_lna).
- The pair: a 2-D DC sweep of one device over the tank voltage and its source voltage, with a body-step copy for
  gmb. Its periodic LO cycle is solved with the sources' capacitance, C_diff and R_s, and the pair is then a
  time-varying conductance in a conversion matrix over 25 sidebands. The tank is free for its common mode (a run
  with chokes on the ports), because the cross-coupled pair is diode-connected for the common mode and the
  halves' RF current lifts tank, gates and sources together.
- LO amplitude from the tail-held sweep's fundamental against R_p of a half (coil, strap and trim bank).
- The IF network: loads from the core's DC drop, the bypass, the trim banks' IF admittance and the follower, each
  from block .ac runs over 0.1 to 10 MHz.
- IF offset from 20 fixed-seed mismatch copies of the loads, the LNA halves and the pair.
- The drive: the halves' RF drain current per volt of EMF, from the core with the pair's sources held and vg on
  its own decoupling (failure note "Model's gain 1.6 dB under the transistors after the LNA halves grew").
- Noise, an estimate (Noise, above): every noise current from .noise at the operating point is injected into the
  conversion matrix at the sideband where it flows, and the output densities at the IF are summed. The LNA's
  drain noise (the source at 290 K, the match coil and the halves) comes from the same held core, at the IF and
  at the LO's first five harmonics on both sides; R_s and one load from their units with both ends held;
  one pair device from 64 copies held at points of its periodic cycle, each device's noise then following the
  cycle (a cyclostationary source, white at the LO and flicker at the IF); the coils' and trim bank's loss from
  the tank's parameters; the followers at the pins. The noise factor is the total over the source's part, which
  counts at every sideband that reaches the IF.
- Compression from the LNA's sweep and the pair's 2-D sweep. The halves' large-signal conductance sets the RF
  current in the match, and their square law lifts the stack current with the drive. The pair's IF loop is then
  solved in large signal at each IF phase: its slow current X puts -R_A X between the tank halves and R_s X / 2
  between the sources, the LO settles where R_p returns the pair's fundamental with those offsets, and the RF
  must supply X less the pair's own answer. Because R_s is near 2 R_A, the offsets on gate and source nearly
  cancel and the LO barely moves. The IF stops where one device, its drain pulled down and its source pushed up,
  can carry no more of the stack, near X = 0.3 mA (about 0.5 V peak between the centre taps at tt). Past that
  the IF is clipped. The large-signal part takes the IF network at DC and the halves' drains above saturation.

In the clean-clone CI run of commit 5a2f66a the model was within 0.11 to 0.72 dB of the transistors over the
five corners, worst at ss_1v62_85.

Against transients of the whole front end at tt (doc/model_check.md, `make model-check` on commit 90a4070) the
model's gain is within 1.0 dB from 0.5 to 4 MHz of IF and up to -25 dBm, and again at -15 dBm. At -20 dBm the
transistors' gain has risen 1.1 dB above its -50 dBm figure, which the model does not show. The tone pulls the LO
by 75 kHz at -20 dBm and by 1.3 MHz at -15 dBm, and at -10 dBm the LO runs at 340 MHz, so the front end has no IF
there. The model's 1 dB point in that run is -14.1 dBm, with the IF first clipped at -15 dBm. Neither the
expansion nor the pulling is in the model.

## Budgets (typical unless named)

| item | budget | basis |
|---|---|---|
| input match | C_S about 4.0 pF in series, L_P 30 nH shunt at rf_lna (absorbs C_in of the 4 um by L 2 um halves), Q = 2 | R_in = Rs(1 + Q^2) = 250 ohm; C_S above 3.7 pF keeps ff with cap low near -10 dB |
| LNA input resistance 1/(gm+gmb), both halves | 200 ohm (gm+gmb about 5 mS) | S11 -14.7 dB with the coil's 1.25 kohm loss; more RF current than 250 ohm |
| RF current into the LNA | 4.6 mS x source EMF | Thevenin of the match: 1.86 EMF behind 208 ohm |
| tank | 3.36 pF differential (6.73 pF across each half), R_p 1.10 kohm from the coils less 0.2 ohm of straps a half, >= 1.0 kohm in all | coils Q 10; straps at most 0.5 ohm a half |
| trim | LSB about 1.2% of f_LO, range about +/-9% | MIM area cap +/-11.5% between corners, device and wiring caps |
| LO amplitude | (2/pi) 0.5 mA x 1.0 kohm x 0.9 = 285 mV peak differential, at the corner's trimmed code | >= 250 mV; R_p of a series-R coil falls as f^2, so untrimmed low codes read low |
| LO start-up | pair gm >= 2.5 x 2/R_p at ss_1v62_85; bias settled <= 1 us after en | growth from 1 mV takes about 30 ns; the mirror charges vg at 52.5 uA, so the LO starts within about 0.3 us |
| conversion gain | ideal (2/pi) i_rf R_A with i_rf = EMF / (2 sqrt(50 x 250)): 13.2 dB at tt; input +0.2 dB (R_in 190 ohm), LNA drains -0.2 dB, source nodes -0.9 dB, commutation at the LO amplitude -0.4 dB, IF return -1.6 dB, pole at ct -0.5 dB, follower -0.2 dB: 9.6 dB at tt on the schematic (split bench) | >= 6 dB; ff_1v62_85 loses 1.1 dB of R_A (res low, hot) and 0.3 dB of commutation, so it sits about 1.7 dB below tt; the extracted core's wiring costs more |
| headroom | ct about 1.17 V at ss_1v62_m40 with the 1.67 kohm loads (latch bench, extracted core, commit 447fb52); sa about 0.76 V at tt and 0.52 V at ss_1v62_m40 with the low-Vt pair (operating point of the latch bench, schematic); M0a VDS >= 0.3 V above VDSsat; M0 L >= 0.5 um so the stack current does not follow sa through r_o | ss_1v62_m40 has the highest Vth |
| supply current | core 500 uA, bias 70 uA (bench reference and the LNA reference's 52.5 uA counted), IF buffer 2 x 50 uA plus IF load 16 uA, detector and logic off < 2 uA: 0.69 mA | <= 1.2 mA |
| detector | trip 160 mV differential peak; corners +/-25 mV; comparator and rectifier offset sigma <= 2.7 mV input-referred | 100 mV to 220 mV, untrimmed; the rectifier's slope is only about 0.27 near 160 mV |
| IF band | the pole at ct, 1/(2 pi R_A (2 C_byp + C_trim)), sits near 3.7 MHz (3.0 MHz at ss_1v62_85); follower pole with 10 pF near 16 MHz | IF = 1 MHz; the model carries both poles and the trim banks' IF admittance |
| pair DC loop | gm R_A / (1 + (gm + gmb) R_s / 2) <= 0.95 at every corner, crossing and mismatch sample (0.906 at ss_1v62_m40 and at most 0.910 over its 20 mismatch samples there, extracted core, clean-clone CI run of commit 5a2f66a; 0.918 at the ff_1v98_m40_rchigh crossing, `make crossings` on commit 5a2f66a) | below 1 the symmetric operating point is the only DC state |

The LO budget is the tightest. Every tank loss counts against the coils' 1.10 kohm, so trim switches, bias
resistors, the pair's output conductance (L about 0.5 um or more) and detector coupling together may cost at most
10% of it.

## Benches and CPU

The front-end benches are commands that share one fixture (source, loads, bench current, trim pins, enable edge),
and the block benches are plain ngspice decks. The fixture leaves the test pins as the product does: det_en and
cmp_clk held low by the sequencer, vref_pk and vref_thr open. Transients start from the enable edge with a
1 mV differential imbalance that is held until the pair has gain (the tank rings down in 7 ns, the bias takes about
0.4 us), so the start never rests on round-off. A bench with more than one enable edge holds the imbalance after each of
them. Benches with the LO running use the corner's trimmed code, found by their own search. It probes code 8 with
a 0.9 us run read from 0.6 to 0.9 us, then runs 1.4 us a code, read from 1.1 to 1.4 us, taking the next code from
the slope of the codes run so far. It stops once the two codes on either side of 433.92 MHz are run or a code lies
within a quarter step of it, and a probed code that ends nearest is run again in full. The time step
is at most 30 ps, chosen by a recorded comparison of the figures at 23 to 46 ps (failure note "Front-end step
limit"). Each run simulates
one corner and sample on one thread and saves only the vectors it reads. The self-test's comparator offset is a
bench capacitor on one integrating node of the StrongARM, never a source between blocks.

| bench | figures | what it runs | CPU per corner |
|---|---|---|---|
| gain (command) | cg_db, code, lo_mhz, if_mhz, lo_drift_pct, lo_mv, if_offset_mv | trim search, then -50 dBm (2 mV EMF) at f_LO + 1 MHz; f_LO measured inside the record, IF by DFT at f_RF - f_LO over the whole IF periods in 1.4 to 3.5 us; one tmax for every run | 3.5 min |
| lo (command) | amp_mv, start_us | trim search, then 3 us from the enable edge | 3.1 min |
| lo_mismatch (command) | amp_mv, code, lo_mhz, tank_offset_mv, if_offset_mv | trim search of each sample, which the row starts at code 13 (the corner's code without mismatch) with no probe; its search runs stop at 1.1 us, and every figure is read from 0.8 to 1.1 us in the trimmed code's own run, so no run is repeated | about 35 s, ff_1v62_85 only, x 20 samples |
| lo_code (command) | amp_mv, f_mhz, code | one 1.1 us run at code 15 (or at the code that `--at code=N` names), read from 0.8 to 1.1 us; a dead LO gets the largest excursion there | 33 s, x 20 samples + 1, ff_1v62_85 only |
| trim (command) | error_pct, code, f_mhz, span_pct | the search's runs, then 0.9 us runs at codes 0 and 15 where the search did not reach them, read from 0.6 to 0.9 us | 2.2 min |
| s11 | s11_db | .op and .ac, front end, LO at its symmetric equilibrium | 1 s |
| idd | idd_ma | 3 us at mid-scale trim, average over whole LO periods from 2 us | 1.4 min, typical only |
| latch (command) | loop_gain, hysteresis_mv, half_ua | three DC sweeps of a differential current into the tank, up and down with the stack on and once with it off | 10 s, x 5 corners + 40 samples (20 at tt_1v80_27, 20 at ss_1v62_m40) |
| startup (command) | shift_us | two 3 us starts at mid-scale, with and without the held imbalance, on the schematic core | 1.9 min, ss_1v62_85 only |
| det | trip_mv | lodet and strongarm, LO source behind the tank's impedance stepping from vdd to ct at enable, amplitude rising slowly enough that lag stays under 1 mV, strobe at 50 MHz, ending three strobe periods after the flag first rises | 18 s, x 5 corners + 20 samples |
| selftest | pass | frontend with the sequencer co-simulated (d_cosim, Icarus) through kit buffer cells, the sequence run twice without a power cycle, with comparator offset of each sign held at its inputs, LO running for about 10 us in each sequence | 3.7 min |
| model (command) | cg_error_db, nf_dsb_db, p1db_dbm | block .op/.ac/.noise/.dc at the corner, the model, one transistor gain run | 3.5 min |
| seqbench (command, no corners) | failures, unknown_outputs | self-checking sequencer bench around a front-end model, reset test in Icarus | 10 s |
| seqflow (command, no corners) | route_violations, setup_slack_ns, hold_slack_ns | stock OpenROAD flow on sky130hd, slow and fast corners, 5% derate | 5 min |
| split (command, outside CI) | the gain stage by stage | trim search, one probed gain record and a DC sweep of the pair, schematic core | 5 min |
| noise_check (command, outside CI) | nf_dsb_db | whole front end at tt on the schematic core with seeded noise sources sized from .noise (amplitudes times 10), three seeds each with every source on and with the source's alone, 8 us records after 1.6 us, and the floor and linearity checks | 49 CPU-minutes in all (`make noise-check` on commit 4f64405), typical only |
| det_frontend (command, outside CI) | trip_mv, cm_ripple_mv | whole front end at mid-scale in test mode, LO from the tank pulled down to about 120 mV by a differential bench load, then let rise at about 32 mV/us, strobed as in det | 3 min, typical only |

The CPU column is the time of each bench's ngspice runs at one corner, read from the run folders of the
clean-clone CI run of commit b05dd4e, where eight runs share the cores. The clean-clone CI run of commit
3a1c7fe, with the larger LNA halves, the complete noise estimate and code 15 over 20 mismatch samples, took
1093 s on 8 cores and 136.4 CPU-minutes in all, both printed by .ci/run. With the quadrature front end's
sign-off after the others, the run of commit 4311bca took 1290 s and 158.6 CPU-minutes (failure note "CI over
its CPU budget with the quadrature sign-off"). The budget is 30 minutes on 8 cores and 170 CPU-minutes, so that
a machine of two cores finishes in about an hour and a half. `make typ` runs its eight benches at once, one run a core
from nproc, so the self-test sets its wall time. A bench that grows past its line here is shortened, not given
more time. No fault is aimed at the 20-sample detector row.

## Corners and build order

The corners are tt_1v80_27, ss_1v62_m40 (headroom, trim-switch drive), ss_1v62_85 (lowest gm, start-up),
ff_1v98_m40 (lowest input resistance and load, highest LO frequency) and ff_1v62_85 (lowest conversion gain and LO
amplitude). Passives follow the process at the first four (res and cap high at ss, low at ff) and are low at
ff_1v62_85. The fifth corner was added once the first circuit ran: the IF is the commutated RF current times R_A,
so the gain follows the poly's absolute value (2.2 dB from res low to res high) and falls about 1.9 dB from -40 C
to 85 C, and the slow corners with res high had hidden both.

Before the corners count as closed, `make crossings` runs each block's shortest bench (s11 for the LNA, trim for
the mixer core and trim bank, idd for the bias and IF buffer, det for the detector and comparator) and the gain,
lo and s11 benches once at each crossing below, outside CI. The crossings live in dev/dev.toml, which includes
signoff/downmix.toml, so CI never runs them. The figures, misses included, go to doc/crossings.md with the
command, configuration and commit of the run.

| crossing | process | vdd | temperature | res and cap |
|---|---|---|---|---|
| ss_1v62_m40_rclow | ss | 1.62 V | -40 C | low |
| ss_1v62_85_rclow | ss | 1.62 V | 85 C | low |
| ff_1v98_m40_rchigh | ff | 1.98 V | -40 C | high |

We build in three steps. First the whole circuit on transistors at the typical corner, with a bench for every row.
Then corners and mismatch, and the drawn core (lna and som, common-centroid pair and LNA halves, anti-parallel
C_diff and C_byp, mirrored trim banks) with its own analog configuration. Last the model, the sequencer's bench and
flow, and the datasheet.

## Quadrature front end

The quadrature front end (qfrontend) is a second top cell beside the single-phase one, which stays as it is. It
is the full LNA-mixer-VCO cell of *Single-Stage Low-Power Quadrature RF Receiver Front-End: The LMV Cell*: two
cells, I and Q, each a split common-gate LNA under a cross-coupled LC pair as above, plus a second switching pair
in each cell whose gates are driven from the other cell's tank, so that the two LOs lock 90 degrees apart. Both
cells hang from the one 50 ohm input. Its rows are the project's own and run on transistors with the schematic
cells, their wire estimates and junction areas, in signoff/quadrature.toml.

```
           ┌─ M0a_I ─ sa_I ─┬─ M1_I (gate tank_n_I) ─┐  tank_p_I ─ L/2 ─ ct_p_I ─ R_A ─ vdd    ct_I ─ qifbuf ─ if_ip, if_in
 rf_in ─C_S┤  M0b_I ─ sb_I ─┴─ M2_I, M3_I, M4_I ────┘  tank_n_I ─ L/2 ─ ct_n_I ─ R_B ─ vdd
  rf_lna   ├─ M0a_Q ─ sa_Q ─┬─ M1_Q ... (as I)           tank_p_Q, tank_n_Q, ct_p_Q, ct_n_Q    ct_Q ─ qifbuf ─ if_qp, if_qn
   L_P     └─ M0b_Q ─ sb_Q ─┴─ M2_Q, M3_Q, M4_Q
   vss      vg (one bias block, one reference)         M3_I, M4_I gates ← C_c ← tank_n_Q, tank_p_Q   (Q into I in phase)
                                                       M3_Q, M4_Q gates ← C_c ← tank_p_I, tank_n_I   (I into Q inverted)
```

### Cell

- Each cell (qcell) is the single-phase mixer core at 0.42 mA (0.21 mA a half) with a coupling pair M3, M4
  beside the switching pair M1, M2. M3's drain is tank_p and its source sa, M4's drain tank_n and its source sb,
  so the LNA current at the sources is commutated by all four devices.
- The switching pair is the single-phase pair scaled to the current: 170 um at L 0.5 um. Its body effect keeps
  the DC loop gain flat over the corners. At L 0.25 um it read 0.964 at ss_1v62_m40 and latched (failure note
  "Quadrature gain at ff_1v62_85 under 6 dB").
- The coupling pair is 42 um at L 0.25 um. Its gates are AC-coupled: M3's gate takes the other tank through C_c
  (0.1 pF MIM) and is held at ct_n of its own cell through R_b (2.4 kohm of res_high_po), M4's through ct_p. At DC
  and at the IF it is then part of the cell's own cross-coupled pair, and the other cell's IF reaches its gates
  only through C_c, about 1.6 Mohm at 1 MHz against R_b. R_b is 2.85 um wide, because its mismatch moves the
  lead and with it the phase between the cells (failure note "Quadrature phase error under mismatch at
  ss_1v62_85").
- The loads are eight 333 ohm units (R_A 2.67 kohm, 0.56 V at 0.21 mA) and R_s fifteen (1.875 R_A), with C_diff
  15 pF and C_byp 12.4 pF. The larger drop than the single-phase cell's 0.42 V is for the gain at ff_1v62_85.
- The tank coil is two 30 nH halves (60 nH differential, R_p 1.64 kohm), against 40 nH in the single-phase
  cell, because each cell carries less current. The tank MIM is 2.7 pF a half, and the trim bank (qtrim_bank) is
  the single-phase bank with each unit MIM at two thirds of its area, its switches at the same width a pF and its
  bias resistors at the same R C, so the LSB stays about 1.2% of f_LO. tt trims to code 8, ss_1v62_85 to 4 and
  ff_1v62_85 to 13 (qgain bench in the clean-clone CI run of commit 18cabba).

### Quadrature and its direction

- The I cell's coupling pair is driven by the Q tank in phase (M3_I's gate from tank_n_Q) and the Q cell's by
  the I tank inverted (M3_Q's gate from tank_p_I). Two modes then satisfy the coupled tanks, one with Q lagging I
  by 90 degrees and one with Q leading, on either side of the tanks' resonance.
- The C_c, R_b high-pass gives the coupling a phase lead. At tt the gate sees 0.43 of the other tank, 35 degrees
  ahead of it (the reversed-start run at tt with the coupling gates saved, on commit 6a92700). The in-phase part
  of the coupling current then feeds the mode with Q lagging and loads the other, so Q lags I. The series-R coils
  favour the other mode, which lies higher in frequency, and the phase lead must outweigh them.
- The network loads the driving tank by about omega C_c for each unit of the coupling's in-phase part g_c, so the
  lead pays only while g_c / (omega C_c) is large. The coupling pair at L 0.25 um gives its gm with a fifth of the
  gate capacitance of L 0.5 um, so C_c can be 0.1 pF. With the coupling pair at L 0.5 um both modes were stable
  (failure note "Quadrature LO held in the wrong mode").
- A start forced into the wrong mode turns to Q lagging 0.45 to 0.93 us after the drive is released, latest at
  ss_1v62_m40 (turn_us of the forced-start bench at the five corners, clean-clone CI run of commit 6a92700).
- For a tone above the LO, the Q path's IF leads the I path's by 90 degrees, and for the image it lags. The
  sensor node's low-IF receiver separates them after the front end.
- The trim code is shared: the same four pins drive all four banks. A per-cell code could correct the phase error
  that tank mismatch leaves, but only with an I/Q measurement, which the front end does not have.
- In the review's two-cell model, a 0.1% difference between the tanks' resonances gave 1.2 to 1.6 degrees of
  phase error and 0.1 dB of amplitude imbalance with coupling pairs of 42 to 52 um. The tank MIM, the trim bank
  and the pairs' capacitance are the terms that mismatch samples draw. The coils are lumped models and draw none,
  so a coil mismatch is outside the rows.
- The image rejection, (1 + 2 g cos e + g^2) / (1 - 2 g cos e + g^2) for an amplitude ratio g and phase error e,
  sets the budget: 2 degrees and 0.3 dB give 32.1 dB against the 30 dB row. The 3 degree and 0.5 dB rows alone
  allow 28.2 dB, so the image rejection row binds.

### Input and bias

- The four LNA halves share rf_lna and vg. Each is 20 fingers of 2 um at L 1 um, the single-phase halves' W/L
  and density at 10.5 uA a finger, and five more such fingers are the reference that the unchanged bias block
  feeds with 52.5 uA. The quadrature LNA (qlna) holds C_S, the halves, the reference and vg's decoupling.
- Both cells' halves in parallel give R_in near 120 ohm. With the match coil's own 740 ohm of loss the match is
  to about 107 ohm: C_S 6.9 pF and L_P 27 nH. The four halves' input capacitance is about 1.3 pF, against 2.4 pF
  for halves of 4 um at L 2 um, which would have needed an 18 nH coil with 490 ohm of loss.
- Each cell gets half the RF current. The ideal gain per path is (2/pi) (EMF / (4 sqrt(50 x 125))) R_A, 14.6 dB
  at tt with the 2.67 kohm loads; the transistors read 8.8 dB there (qgain bench, clean-clone CI run of
  commit 18cabba).
- The IF buffer (qifbuf) is the single-phase follower with its sink at 25 uA, one unit of the two, so that four
  followers fit in the current budget. The follower's pole with 10 pF stays near 11 MHz.

### Budget

| item | budget |
|---|---|
| stack current | 2 x 0.42 mA = 0.84 mA (0.197 mA a half at tt, qlatch bench in the clean-clone CI run of commit 18cabba) |
| bias | 73 uA (bench reference, LNA reference 52.5 uA, cascode and vbn diodes) |
| followers | 4 x 25 uA |
| IF loads | 4 x about 6 uA (100 kohm at about 0.6 V) |
| total at tt | about 1.05 mA, against 1.2 mA (1.021 mA, qgain bench at tt in the clean-clone CI run of commit 18cabba) |
| headroom | ct 1.05 V at ss_1v62_m40 and 1.02 V at ss_1v62_85 (qlatch bench in the clean-clone CI run of commit 18cabba); by estimate the LNA halves keep about 0.2 V above VDSsat at ss_1v62_m40 |
| pair DC loop | gm R_A / (1 + (gm + gmb) R_s / 2) at most 0.932 (ss_1v62_m40) over the five corners, qlatch bench in the clean-clone CI run of commit 18cabba; 0.9201 to 0.9673 over 20 mismatch samples there, over the 0.95 row in one (failure note "Quadrature pair's loop gain over 0.95 under mismatch") |

### Ports

| qfrontend pin | dir | use |
|---|---|---|
| rf_in | in | antenna side, 50 ohm source |
| if_ip, if_in | out | I path's differential IF |
| if_qp, if_qn | out | Q path's differential IF; leads the I path by 90 degrees for a tone above the LO |
| en | in | bias enable |
| t0..t3 | in | LO trim code of both cells |
| ibias | in | 10 uA bench current, sunk |
| vdd, vss | | 1.62 V to 1.98 V |

The quadrature front end has no test mode (detector, comparator and sequencer) yet.

### Benches and rows

Every row is in signoff/quadrature.toml, on the schematic with wire estimates. The qgain rows run at tt and at
the single-phase front end's worst corners for gain and LO (ff_1v62_85), start-up (ss_1v62_85) and trim
(ss_1v62_m40), the forced start at tt, ss_1v62_85 and ss_1v62_m40, and the other rows at all five corners. The fixture is the single-phase one with four IF loads and the held 1 mV imbalance across the I tank
alone; the Q tank starts from the coupling.

| bench | figures | what it runs | CPU per corner |
|---|---|---|---|
| qgain | gain of each path, phase error, amplitude imbalance, image rejection, Q's LO lag, LO of each tank and its start-up, trim error, supply current | trim search on the I tank with the single-phase search's runs, then one 3.5 us record from the enable edge with a -50 dBm tone 1 MHz above the LO; the IF phasors by DFT at the tone less the LO measured in the record, over whole IF periods from 1.4 us | 70 to 90 s |
| qreverse | Q's LO lag after a start from the reversed imbalance | 1.2 us at mid-scale | about 20 s |
| qforce | Q's LO lag before and after a start forced into the wrong mode, and the time that it takes to turn | at mid-scale: a 0.9 us probe of the LO's frequency, then 2.5 us with both tanks driven with Q leading by 200 uA bench currents at that frequency until 0.5 us | about 55 s |
| qlatch | the I cell's DC loop gain, hysteresis, ct | three DC sweeps, as the single-phase latch bench | about 10 s |
| qs11 | S11 | .op and .ac | about 2 s |

- Rows: each path's gain at least 6 dB; image rejection at least 30 dB; phase error within 3 degrees and
  amplitude imbalance within 0.5 dB; Q lagging I by 45 to 135 degrees in every run, and the forced drive holding
  Q leading before its release; the smallest LO peak of each tank at least 250 mV and 250 mV reached within
  2 us; trim within 1%; S11 at most -8 dB; supply current at most 1.2 mA at tt; the pair's DC loop gain at most
  0.95 without hysteresis, also over 20 mismatch samples at ss_1v62_m40 (missed by one sample, on
  signoff/pending).
- Twenty fixed-seed mismatch samples of qgain at tt and at ss_1v62_85, where the phase error spreads most, each
  at its own trimmed code, run outside CI (`make quadrature-matching`, about 27 CPU-minutes a corner) and are
  recorded in doc/quadrature_matching_tt_1v80_27.md and doc/quadrature_matching_ss_1v62_85.md. A mismatch row in
  CI would not fit the CPU budget beside the single-phase sign-off.
- `make quadrature-crossings` runs the four benches at the three crossings of the single-phase plan, outside CI,
  into doc/quadrature_crossings.md.
- The planted fault drives the I cell's coupling pair from the Q tank inverted, as the Q cell's is. The cells
  then lock in antiphase, and the direction row on qreverse catches it (180 degrees at tt).
- CPU: by the times in its run folders the quadrature configuration took about 11 CPU-minutes in the clean-clone
  CI run of commit 4311bca, and its fault under 2 more. Its sign-off runs after the single-phase one and the unit
  tests, because beside them it stretched every run (failure note "CI over its CPU budget with the quadrature
  sign-off").
