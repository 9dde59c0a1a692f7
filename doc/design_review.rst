Design review
=============

The plan in the architecture notes was broken by reviewers who saw only the specification and the plan. The
first review had three readers. The second and third were run after the test mode changed (first LO strobe at
4 us, the disabled detector forcing its outputs, the self-test run twice). Every finding below was worked by
hand from the plan, except T7, which the bench runs showed. The "covered by" column names the bench, row or
test in this project that now exercises it, or says plainly that it is not built yet.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - id
     - failing case
     - fix
     - covered by
   * - R1
     - No IF return between sa and sb: the pair's duty cycle cancels the IF, gain about -5 dB at tt.
     - R_s = 2.2 R_A (res_high_po, loads' width) across C_diff; C_byp >= C_diff R_s / (2 R_A).
     - gain bench, rows conversion_gain_tt and conversion_gain. Not run yet: the core transient that prints
       the 1 MHz parts of v(sa) - v(sb) and i(R_A) - i(R_B), the check that the .op is symmetric and unique at
       ss_1v62_m40 and ff_1v98_m40, and the IF sweep at 0.3 to 10 MHz (see T5: the band cannot be flat to 10 MHz).
   * - R2
     - Trim switch with its channel at the centre tap never turns on; f_LO 11% high, lo_trim fails.
     - MIM, nfet, MIM per bit, channel held at vss through res_high_po, R C 0.2 us for every bit.
     - trim bench prints f at codes 0 and 15 and span_pct at every corner; gain bench prints lo_drift_pct
       (f_LO over 1.5 to 2.5 us against 2.5 to 3.5 us).
   * - R3
     - Gain bench reads the IF at an assumed 1 MHz; a 4 us DFT loses 2.4 dB at 100 kHz off.
     - f_LO from tank zero crossings inside the record, DFT at f_RF - f_LO over whole IF periods, one
       tmax for search and record.
     - tests/test_measure_mixer.py (IF at 0.9 and 1.1 MHz, a wrong assumed frequency, sign swapped); the
       gain bench prints lo_mhz and if_mhz.
   * - R4
     - The 1 mV imbalance is gone before the pair has gain, so start-up rests on round-off.
     - The imbalance is a bench current held 0.6 us after the enable edge.
     - startup bench on the symmetric schematic core, project row startup_rests_on_imbalance at ss_1v62_85
       (with and without the imbalance the start times must differ by at least 20 ns). On the extracted core
       the wiring's own asymmetry starts the LO (failure note "Start-up check on the extracted core").
   * - R5
     - The pass word equals the stuck-at-1 response.
     - A strobe with the detector disabled before the bias comes on, which must read 0; word 101, that
       flag, four LO flags; the latch starts in a defined state.
     - selftest bench (latch started set); tests/test_selftest_fault.py runs the selftest with the strobe
       held low and must not see the pass word.
   * - S1
     - The disabled-detector strobe has no defined comparator input. With both inputs at one level the
       latch keeps its state, so a second run reads 1 and a good part fails.
     - det_en low cuts off both followers, pulls det to vss and rep to vdd.
     - selftest bench: two sequences without a power cycle, latch started set, comparator offset of each
       sign.
   * - S2
     - The first LO strobe at 2 us comes while the enable step at ct still sits on the rectifier gates
       (about 13 mV left, 40 to 50 mV of trip), so a compliant slow part is rejected.
     - First LO strobe 4 us after the bias enable; the 2 us start-up row stays with the lo bench.
     - selftest bench (strobes at 4, 5, 6 and 7 us); tests/test_sequencer.py checks the strobe times.
   * - T1
     - The second sequence of the self-test gets no imbalance, so a symmetric schematic can stay at its
       equilibrium and read 10100000.
     - The bench holds the imbalance after each bias enable.
     - selftest bench.
   * - T2
     - det_en raised on the strobe edge, or rep slewing down from vdd too slowly on its sink, reads all
       LO flags 0.
     - det_en rises with bias_en; the replica's sink and hold capacitor must slew rep to its level well
       inside 4 us.
     - selftest bench (a slow rep reads 0 at the first LO strobe); the seqbench is not built yet.
   * - T3
     - With M0 at L <= 0.25 um the stack current follows sa through r_o; at ss_1v62_m40 the LO falls to
       241 mV.
     - M0 at L 0.5 um; the low-voltage cascode holds the reference drain near the halves' VDS.
     - lo bench at every corner (row lo_amplitude); idd bench at tt.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - id
     - failing case
     - fix
     - covered by
   * - m1
     - Enable step of 0.37 to 0.44 V at the tank common mode reaches the detector pair.
     - R_b C_c <= 0.3 us; the det bench steps its LO source from vdd to ct at enable.
     - det bench.
   * - m2
     - S11 at ff with cap low: -8.3 dB with C_S at -11%.
     - C_S 4.0 pF.
     - s11 bench at ff_1v98_m40. The ff, cap-low crossing outside CI is not run yet.
   * - m3
     - R_p of a series-R coil falls as f^2, so an untrimmed low code reads 10% low.
     - LO benches use the corner's trimmed code; pair L 0.5 um.
     - lo and gain benches run their own trim search.
   * - m4
     - 1 mV of detector offset moves the trip 3.7 mV.
     - Input-referred sigma <= 2.7 mV.
     - det bench with 20 fixed-seed mismatch samples (row detector_trip_mismatch).
   * - m5
     - Ramp lag in the det bench.
     - Slope times settling under 1 mV.
     - det bench.
   * - m6
     - CPU: every ngspice call pays the kit load, trim searches repeat.
     - signoff loads the kit once; the search takes one to four runs of 1.4 us.
     - CI prints its wall time.
   * - T4
     - An offset source in series between lodet and strongarm is an ideal source between blocks.
     - The offset is a bench capacitor on one integrating node of the comparator, never a source.
     - selftest bench.
   * - T5
     - The IF pole at ct, 1/(2 pi R_A 2 C_byp), is 3.2 MHz at tt and 2.5 MHz at ss_1v62_85, so the band
       cannot be flat to 10 MHz.
     - None for the rows, which sit at a 1 MHz IF. The model must carry both IF poles.
     - The IF band is not a row; the model is not built yet.
   * - T6
     - The CPU budget is understated: about 100 CPU-minutes with faults and extracted runs, and a
       selftest that saves every node holds gigabytes.
     - Save only the nets that each bench reads.
     - CI prints its wall time; every bench saves only the vectors it reads.
   * - T7
     - Every front-end run uses a 30 ps trapezoidal step, which reads the LO about 0.06% low ((w h)^2/12), so
       each trim error figure carries that bias.
     - None. The bias is 0.06% against a 1% limit, and the search, the tone and the record share the one
       step, so the IF still sits at 1 MHz. A 46 ps step would more than double the bias.
     - An 11.5 ps run of the tt search at code 8 read 0.024% higher than 23 ps (failure note "Self-test and
       gain benches over their five-minute run time"); 30 ps read 0.023% lower than 23 ps at tt_1v80_27 and
       ff_1v62_85, with the same trim codes (failure note "Front-end step limit").

Review of the first circuit on transistors
------------------------------------------

The landed circuit was read and run at added corners. G1 to G5 are serious, G6 to G8 minor. Every row here
was worked on the circuit or by a run, not by hand alone.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - id
     - failing case
     - fix
     - covered by
   * - G1
     - The gain follows the poly's absolute value and falls when hot, and the slow corners carried res high:
       ff, 1.62 V, 85 C, res and cap low gave 4.79 dB against the 6 dB row.
     - The loss split stage by stage (failure note "Conversion gain below its 8 dB budget"). The IF return
       through R_s cost 4.7 dB; R_s 1.8 R_A, C_byp 11.5 pF, loads 1.6 kohm and a low-Vt pair took the gain
       to 7.8 dB at ff_1v62_85 on the schematic.
     - Fifth locked corner ff_1v62_85 on every row; gain bench (conversion_gain); split bench in
       dev/dev.toml; make crossings (doc/crossings.md).
   * - G2
     - Each coil half carries about 3 mA of resonant current through the core's straps, which a
       capacitance-only extraction leaves out; 1.5 ohm a half would take about 70 mV off the LO.
     - Straps at most 0.5 ohm a half; layout/core.py prints their resistance from the drawn widths and
       lengths, and the coil model's lead carries it (design/frontend.spice, lead=0.2).
     - lo bench at every corner (lo_amplitude) with the leads in place; the planted fault
       tank_lead_hundredfold.
   * - G3
     - With det_en low the rectifier gates took their DC level from vref_pk through R_b, so the LO at code 8
       ran 0.91% lower with 0.9 V on vref_pk than with 0 V.
     - The gate biases reach R_b through switches that conduct only with det_en high, and the far end of R_b
       is held at vss otherwise; the fixture leaves the test pins as the product does.
     - Trim bench at vref_pk 0 V and 0.9 V, which agree within 1 kHz (failure note "LO frequency followed
       vref_pk in normal mode"); det bench at every corner and 20 samples; selftest bench.
   * - G4
     - The detector trip was judged against an ideal differential sine, without the tank's 2f common-mode
       ripple.
     - None needed: on the whole front end the trip read 165.8 mV against 161.8 mV on the det bench at tt,
       inside the 10 mV that would have called for a common-mode source.
     - det_frontend bench in dev/dev.toml, run once at tt (doc/detector-trip.md).
   * - G5
     - Ideal wire-load capacitors inside the cells to be drawn fail LVS, and the estimates left out the MIM
       bottom plates.
     - design/core_wires.spice holds the estimates with the bottom plates, on the front end's nets, for
       schematic runs only; the harness leaves it out for an extracted core.
     - signoff/core.toml LVS; every front-end row on the extracted core.
   * - G6
     - det.sp and selftest.sp named the kit's standard cells by an absolute path, and make deps installed into
       the system Python, which PEP 668 systems refuse.
     - The cells come through [spice] include with $PDK_ROOT; the Python packages go into build/venv, which
       needs Python 3.11 or later.
     - CI on a clean clone with an empty HOME.
   * - G7
     - The LNA mirror's 1.16 um reference and 5 um fingers fall in different model bins, with a width tuned
       at tt.
     - Halves of 25 single 1 um fingers copy five such fingers, drawn among them in the core.
     - latch bench, rows lna_half_current and lna_half_current_mismatch; the planted fault
       bias_diode_tenfold_wide.
   * - G8
     - The gain record held one whole IF period where its comment said two.
     - The record runs from 1.4 us to 3.5 us, which holds two whole periods for any IF above 0.95 MHz.
     - gain bench.

Review of the gain recovery
---------------------------

The changed plan (R_s at 1.8 R_A, C_byp matched to it, the reference finger in the core) was given to a
reviewer with the specification alone. U1 and U2 are serious.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - id
     - failing case
     - fix
     - covered by
   * - U1
     - The kit's model does not add up an nf=25 device of 1 um fingers: it carries 10 to 26% more than 25
       single fingers, while the layout extracts as single fingers.
     - Halves written as m=25 single fingers (mult=25 for the mismatch draw); the extraction merges equal
       parallel fingers into one device with m=N, never into a wider device.
     - latch bench, row lna_half_current at every corner on the extracted core.
   * - U2
     - A single 1 x 0.5 um reference sets the whole core current with a sigma of 7%, and the LO falls with
       it (a -2 sigma part reads about 245 mV).
     - Five reference fingers at 52.5 uA from the bias block; sigma about 3%.
     - row lna_half_current_mismatch (20 samples); the ten-sample gain run on the extracted core, outside
       CI, which records each sample's LO.
   * - U3
     - The reference's source node was not stated. At vss it misses the 6 mV that the shunt coil's series
       loss puts under the halves (5% of current); at rf_lna it takes RF current.
     - Reference at vss, and the bias block's copy 5% above 50 uA.
     - row lna_half_current.
   * - U4
     - The pair's DC loop is worst at the ff, -40 C, res-high crossing, and mismatch of R_s against the loads
       was not run.
     - The latch bench runs at the crossings and with 20 mismatch samples; the plan states that the pair's
       body is at vss.
     - rows pair_no_latch and pair_no_latch_mismatch; make crossings, where ff_1v98_m40_rchigh reads 0.934,
       the highest of all corners and crossings (doc/crossings.md).
   * - U5
     - The plan's IF bracket and its loop-gain figure disagreed on the body-effect factor.
     - The plan quotes the measured IF return and loop gain; the model must take eta and G from the pair's
       operating point at each corner.
     - split bench; the model bench takes G and G_s from the pair's 2-D sweep along its LO cycle at each corner.
   * - U6
     - The trim banks' MIMs reach vss at the IF through their bias resistors and lengthen the time constant at
       ct by 8 to 22%.
     - C_byp 11.5 pF instead of 13.5 pF.
     - split bench (pole at ct), gain bench.
   * - U7
     - Per-finger devices multiply a transient's CPU time by four to five.
     - The project's own extraction merges equal fingers (m=N), which signoff simulates through the cell's
       extracted key.
     - CI prints its wall time.

Model and logic
---------------

These were found while the model, the sequencer's bench and its flow were built, and checked by runs, not by a
separate reader.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - id
     - failing case
     - fix
     - covered by
   * - M1
     - Block runs with the tank held at AC ground miss the tank's common-mode swing, so the model's gain was 1.2
       to 3 dB above the transistors'.
     - Tank free for the common mode, sources' capacitance to ground and to the gates, R_in in place (failure
       note "Model's conversion gain far above the transistors'").
     - row model_agreement at every corner (model bench).
   * - M2
     - The model's compression from the LNA's and the pair's sweeps alone found no 1 dB point below +15 dBm at
       three corners, because the IF swing that the pair can carry was left out.
     - The pair's IF loop in large signal, clipped where one device carries no more of the stack (failure note
       "Model finds no compression point"). Still left out: the LNA drains' headroom, the IF poles in large
       signal, the follower, and the LO pulled by a strong tone, which the transients show at -10 dBm.
     - row compression at every corner (model bench); make model-check rows at -15 and -10 dBm;
       tests/test_model.py known answers for the pair's slow current, the clipped IF and the lifted stack.
   * - M3
     - A slip in the match coil moves the model and the front end together, so only a row on the transistors
       catches it.
     - Fault match_coil_tenfold_small.
     - row s11 under that fault.
   * - L1
     - The strobe's copy register clocked on the rising edge makes every strobe a clock wide; the LO strobes
       merge and the StrongARM gets no reset phase, while a good part still gives the pass word.
     - None needed; the RTL keeps the falling-edge copy.
     - seqbench strobe count and edge checks; fault strobe_copy_on_rising_edge (row sequencer_bench).
   * - L2
     - With en_in unknown during reset, bias_en is unknown, because it is en_in or the sequence's enable.
     - None, by design.
     - seqbench reset test, which judges bias_en once en_in is driven (row sequencer_reset).
   * - S1
     - The stock flow's timing report takes the worst of both corners at once.
     - Time the routed design once per corner with that corner's Liberty alone and the 5% derate.
     - seqflow bench, rows sequencer_setup_slack and sequencer_hold_slack.
   * - S2
     - Tester inputs may change at the clock edge, so hold fails at the fast corner without repair.
     - HOLD_SLACK_MARGIN of 0.1 ns; the flow delays rst_n, test_en and flag.
     - row sequencer_hold_slack (0.177 ns).

Review of the signed-off front end
----------------------------------

The signed-off tree was read again against its own sign-off run, the matching and crossings tables and the
failure notes. V1 to V5 are serious, V6 to V9 minor. V1 was confirmed by running the lo bench over 20 mismatch
samples at ff_1v62_85 before the fix (244.8 to 305.7 mV). V10, minor, was found in the sign-off run of the fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - id
     - failing case
     - fix
     - covered by
   * - V1
     - The LO had 34 mV of margin at ff_1v62_85, and the halves' current mismatch sits across the tank as an
       IF offset that takes its full size off the smallest peak (sigma 19.9 mV at tt). One of 20 mismatch
       samples there read below 250 mV.
     - Halves at four times the gate area (2 um by 1 um fingers, since enlarged to 4 um by 2 um for noise, V3);
       loads and R_s from one unit 5.73 um wide and 4.7 um long, which halves the loads' mismatch; trim
       switches twice as wide and the tank recentred, which lifts the trimmed LO at ff_1v62_85 (failure note
       "LO under mismatch at the hot, low-supply corner").
     - Row lo_amplitude_mismatch (lo_mismatch bench, 20 fixed-seed samples at ff_1v62_85, each at its own
       trimmed code): 277.8 to 315.1 mV in the clean-clone CI run of commit b05dd4e and 288.3 to 317.0 mV
       with the halves enlarged for noise (run of commit 5a2f66a); `make matching` at
       tt_1v80_27 and ff_1v62_85 (doc/matching_*.md, IF offset sigma 5.48 mV at tt); the model bench prints
       the offset's sigma from the loads, the halves and the pair alone.
   * - V2
     - The noise estimate leaves out the halves and the pair at the IF, takes signal and noise from two pair
       models, and refers the source to the corner's temperature.
     - Every noise current from .noise at the operating point is injected into the conversion matrix that gives
       the gain, at its sideband: the LNA's (source at 290 K, match coil, halves) at the sources, R_s between
       them, each pair device following its LO cycle, the loads at the centre taps, the coils' and trim bank's
       loss across the halves, the followers at the pins. The halves' IF noise, mostly flicker, proved the
       largest part (85% of the IF noise on the schematic of the signed-off design).
     - Model bench at every corner (row noise_figure, stretch, and the datasheet's noise budget): 24.2 to 28.4 dB in
       the clean-clone CI run of commit 5a2f66a; unit tests of the injections against the closed-form IF
       loop (tests/test_model.py). The check on the transistors with the LO running (`make noise-check`,
       doc/noise_check.md) reads 22.7 dB over three seeds on the schematic core (model 23.9 dB on the same schematic) at tt against the model's 26.3 dB.
   * - V3
     - The noise failure note names the pair's IF loop as the cost, where the degeneration through R_s is, and
       the 8 dB row has a floor in this architecture.
     - Note rewritten (failure note "Noise figure far above 8 dB") with D, the floor at D = 1 and three recorded
       attempts: R_s of eight units (latches the pair), halves at four times the gate area with a 30 nH match
       coil (kept, -3.2 dB), quieter followers (kept, -0.3 dB). The row stays printed as missed.
     - Model bench prints D and the figure at D = 1 at every corner (16.1 dB at tt in the run of commit
       5a2f66a); the attempts' runs are named in the note.
   * - V4
     - The ratio of R_s to the loads, which holds the pair out of latch, was drawn from unlike segments far apart
       without dummies, so heads, bodies and gradients moved it.
     - R_A, R_B and R_s are 5, 5 and 9 units of one segment in one array with end dummies, interleaved with
       their centroids on the core's axis; the ratio is a count.
     - signoff/core.toml (DRC, LVS); rows pair_no_latch at every corner and pair_no_latch_mismatch. A gradient
       across the array is not simulated, because the extraction holds capacitance only.
   * - V5
     - The cap-low corners trim near the top of the bank, where every switch loads its coil half and the LO
       falls with the code; code 15 at ff_1v62_85 read 256 mV.
     - Switches 20 um a unit of MIM, the tank MIM one bank step smaller (failure note "LO falling with the
       trim code at the hot corners").
     - Row lo_amplitude_top_code (code 15 at ff_1v62_85, at least 275 mV): 281.6 mV in the clean-clone CI run
       of commit b05dd4e and 285.7 mV in that of commit 5a2f66a; over 20 mismatch samples outside CI 259.0 to
       295.4 mV on the earlier halves and 268.6 to 297.1 mV on commit 5a2f66a (failure note "LO falling with
       the trim code at the hot corners"), and row lo_amplitude_top_code_mismatch runs those 20 samples in CI
       against the 250 mV LO limit; `make trim-codes` records every code at ss_1v62_85 and ff_1v62_85 (doc/trim_codes.md).
   * - V6
     - The pair's units sat in two orientations, so any direction-dependent asymmetry became a pair offset.
     - Every unit in one orientation.
     - signoff/core.toml LVS; the core picture (doc/plots/core_layout.png).
   * - V7
     - The datasheet's model gain against IF had no caveat, while the model check found it 0.49 dB low at
       0.5 MHz and 0.99 dB high at 4 MHz.
     - The caveat stands under the curve.
     - tests/test_datasheet.py checks that the page carries it.
   * - V8
     - The sign-off cost 166 CPU-minutes, about an hour and a half on a machine of two cores, and grows with
       every row.
     - .ci/run prints its wall and CPU time; benches reach their figures with fewer and shorter transients:
       a 30 ps step limit chosen by a recorded comparison of the figures at 23 to 46 ps (failure note
       "Front-end step limit"), a trim search that stops at a code within a quarter step of the target, the
       trim bench's span runs of 0.9 us, and the tank-lead fault aimed at the one-run top-code bench.
     - The clean-clone CI run's printed wall and CPU time: 999 s on 8 cores and 125.1 CPU-minutes for
       commit b05dd4e, against 1759 s and 166 CPU-minutes before. The search's probe, the shorter windows of
       the top-code and mismatch benches and the detector bench that ends at its trip are recorded in the
       failure note "Front-end step limit".
   * - V9
     - The plan's text lagged the design (one reference finger at 10 uA).
     - doc/architecture.md follows the design.
     - doc/architecture.md.
   * - V10
     - The LNA half current ran with mismatch at tt only. At ss_1v62_m40 it reads 241.7 uA, 2.4 mismatch sigmas
       (7.1 uA) above its 225 uA bound, and the pair's loop gain is highest there.
     - No design change. The latch bench's two mismatch rows also run at ss_1v62_m40, where the worst of 20
       samples read 228 uA and a loop gain of 0.930 (`signoff sim signoff/downmix.toml latch --corner
       ss_1v62_m40 --samples 20` on commit 6720ecf).
     - Rows lna_half_current_mismatch and pair_no_latch_mismatch at tt_1v80_27 and ss_1v62_m40.

Review of the quadrature plan
-----------------------------

The quadrature front end's plan was reviewed by a reader who saw only the specification and the plan. The reader
worked the cases by hand and with a two-cell model in ngspice (the plan's pairs, tanks and coupling network on
the kit's devices, ideal tail currents in place of the LNA halves). Q1 and Q2 are serious, Q3 to Q5 minor.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - id
     - failing case
     - fix
     - covered by
   * - Q1
     - The C_c, R_b phase lead favours the mode below the tanks' resonance, with Q leading I in the plan's
       wiring, not the mode above it. Every start in the two-cell model at all five corners ended with Q leading
       by 90 degrees, 2.4% below resonance.
     - The wiring is swapped (Q into I in phase, I into Q inverted), so the mode that the phase lead favours has Q
       lagging I, and the plan no longer counts on the coils' loss for the direction.
     - Rows quadrature_direction on qgain and quadrature_direction_reversed on qreverse; the fault
       coupling_inverted_in_both_cells.
   * - Q2
     - Both modes are stable with the coupling pair at L 0.5 um: a start forced into either mode stayed there at
       ss_1v62_85 and tt, with C_c 0.15 or 0.3 pF and R_b 2 or 4 kohm. Only R_b 1 kohm and C_c 0.3 pF turned a
       forced start, at 259 mV of LO.
     - The coupling pair at L 0.25 um (42 um), C_c 0.1 pF, R_b 2.4 kohm. The phase lead costs the other tank about
       omega C_c for each unit of the coupling's in-phase part g_c, and the shorter devices give g_c with a fifth
       of the gate capacitance (failure note "Quadrature LO held in the wrong mode"). On the whole front end a
       forced start turns 0.38 to 0.93 us after its release at the five corners.
     - Rows quadrature_direction_forced and forced_start_held on qforce at every corner; qforce prints turn_us.
   * - Q3
     - The plan's coupling strength and lead left out the coupling gate's own capacitance (0.19 pF for 85 um at
       L 0.5 um): the gate saw 0.43 of the other tank with a 15 degree lead, not 0.85 and 25 degrees.
     - The plan counts C_c against the gate's capacitance; with the coupling pair at L 0.25 um the gate saw 0.49
       of the other tank with a 29 degree lead in the two-cell model at R_b 3 kohm.
     - qgain's phase error, LO and gain figures at every corner.
   * - Q4
     - The phase error and imbalance rows (3 degrees, 0.5 dB) allow 28.2 dB of image rejection, under its 30 dB
       row. A 0.1% tank difference gave 3.3 degrees and 0.48 dB in the plan's cell, and the coils' own mismatch
       is in no budget.
     - The budget is set from the image rejection (2 degrees and 0.3 dB give 32.1 dB). With coupling pairs of
       42 to 52 um at L 0.25 um the two-cell model gave 1.2 to 1.6 degrees and 0.1 dB for 0.1%. The coils draw
       no mismatch in simulation, which the plan states.
     - Row image_rejection at every corner; `make quadrature-matching` on commit 90d6682 (20 fixed-seed
       samples a corner): at tt phase error -1.25 to 1.58 degrees (sigma 0.86), imbalance -0.06 to 0.08 dB,
       image rejection 37.1 dB at least (doc/quadrature_matching_tt_1v80_27.md). Coil mismatch is not covered.
   * - Q5
     - The plan's CPU figures did not add up: 150 CPU-minutes less the 136.4 of the last CI run leaves 13.6,
       and a forced start needs about 3 us.
     - The budget is 170 CPU-minutes. A qgain run takes 70 to 90 CPU-seconds a corner on the transistors. The
       first whole CI run with the quadrature sign-off took 184.3 CPU-minutes, so the quadrature sign-off now
       runs after the others, its fault reruns only the 1.2 us reversed start, its gain rows run at four corners
       and the forced start at three, and the LO mismatch row's search starts at its corner's code (failure note
       "CI over its CPU budget with the quadrature sign-off").
     - .ci/run prints the wall and CPU time of the whole CI run: 1290 s and 158.6 CPU-minutes for commit
       4311bca.
   * - Q6
     - Found on the first runs, not by the reader: with both pairs at L 0.25 um and loads of eight units, the
       DC loop gain read 0.964 at ss_1v62_m40 with 479 mV of hysteresis, a second DC state. A larger R_s that
       cured it cost 1 to 2 dB at ff_1v62_85.
     - The switching pair back at L 0.5 um (170 um), whose body effect keeps the loop gain flat over the corners
       (failure note "Quadrature gain at ff_1v62_85 under 6 dB").
     - Rows pair_no_latch and pair_unique_op on qlatch at every corner.
   * - Q7
     - Found on the first runs: the forced start's drive at 433.92 MHz did not pull the LOs into the wrong mode
       at ff_1v98_m40, where mid-scale runs 9% away, so the forced row passed without testing anything.
     - The drive runs at the LO frequency that the reversed start measured at the same code.
     - Row forced_start_held on qforce at every corner.
   * - Q8
     - Found on the mismatch runs: at ss_1v62_85 the phase error spreads most, and 20 samples on commit e3bc1f5
       read -3.54 to 3.52 degrees and an image rejection down to 30.15 dB. The nominal margin there is under
       three mismatch sigmas.
     - The gain bench reads two IF periods from 1.4 us, past the IF's settling DC, and R_b is 2.85 um wide
       (failure note "Quadrature phase error under mismatch at ss_1v62_85"). No mismatch row in CI: 20 samples
       cost about 27 CPU-minutes, over what the 170 CPU-minute budget leaves.
     - `make quadrature-matching` on commit 90d6682 at ss_1v62_85: phase error -2.40 to 2.52 degrees (sigma
       1.22), imbalance -0.27 to 0.04 dB, image rejection 33.1 dB at least, every sample within the rows
       (doc/quadrature_matching_ss_1v62_85.md). Outside CI only.
   * - Q9
     - Found on the last review pass: the pair's loop gain at ss_1v62_m40 (0.932) sits 0.018 under its 0.95
       row, under three mismatch sigmas (0.0105), and one of 20 samples reads 0.9673.
     - None that keeps the gain: a larger R_s, the coupling pair out of the loop and larger LNA halves each hold
       the loop gain under 0.95 and lose the 6 dB gain row at ff_1v62_85 (failure note "Quadrature pair's loop
       gain over 0.95 under mismatch"). No sample shows a second DC state.
     - Row pair_no_latch_mismatch on qlatch, 20 samples at ss_1v62_m40, on signoff/pending with its figure.
