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
     - startup bench, project row startup_rests_on_imbalance at ss_1v62_85 (with and without the
       imbalance the start times must differ by at least 20 ns).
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
     - signoff loads the kit once; the search takes two to four runs of 1.4 us.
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
     - Every front-end run uses a 23 ps trapezoidal step, which reads the LO about 0.03% low ((w h)^2/12), so
       each trim error figure carries that bias.
     - None. The bias is 0.03% against a 1% limit, and the search, the tone and the record share the one
       step, so the IF still sits at 1 MHz. A longer step would quadruple the bias.
     - An 11.5 ps run of the tt search at code 8 read 0.024% higher (failure note "Self-test and gain
       benches over their five-minute run time").
