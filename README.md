# gilt-downmix

gilt-downmix is a 433.92 MHz current-reuse receiver front end for an energy-harvesting sensor node on SKY130.
A split common-gate LNA sits under a cross-coupled LC pair and shares its 0.5 mA. The pair oscillates and, with
the same current, commutates the LNA's RF current, so the low IF appears across the tank's feed resistors (the
bias-splitting self-oscillating mixer of *RF Front-End for Autonomous Low Power Wireless Sensor Nodes*, Chapter 2
and Section 3.3). A cascode mirror biases the stack from a 10 uA bench current, source followers buffer the IF,
and in test mode a replica-referenced LO detector with a StrongARM comparator is strobed by a SystemVerilog
sequencer that shifts out a pass/fail word.

```
 rf_in ─C_S─┬─ rf_lna ══ M0a ─ sa ─┬─ M1 ─ tank_p ─ L/2 ─ ct_p ─ R_A ─ vdd      ct_p,ct_n ─ ifbuf ─ if_p,if_n
            L_P          M0b ─ sb ─┴─ M2 ─ tank_n ─ L/2 ─ ct_n ─ R_B ─ vdd      tank_p,n ─ lodet ─ strongarm ─ flag
            │        vg ─┘   C_diff ∥ R_s (sa,sb)   trim bank and tank MIM across each L/2   C_byp(ct_p,ct_n)
           vss    bias (10 uA in) ─ vg, vbn            sequencer (1 MHz tester clock) ─ en, det_en, cmp_clk, sdo
```

## Results

Every figure below is from the clean-clone CI run of commit d9b550f (`make check`, which runs
`signoff run signoff/core.toml`, `signoff run signoff/downmix.toml` and `signoff run signoff/quadrature.toml`
whole), unless its row names another run. That run ended in SIGNOFF PASS for the drawn core and the single-phase
front end, with every row met at every corner and the four faults of the front end and the core's layout fault
caught, and in SIGNOFF OPEN for the quadrature front end (below), whose one missed row is on signoff/pending.
531 unit tests passed. The single-phase figures equal
those of the CI run of commit 3a1c7fe, the last before the quadrature front end, but for the model agreement at
ss_1v62_m40, which moves in its fourth digit from run to run (0.5745 dB here, 0.5746 dB then).
The drawn core is simulated as the project's own capacitance extraction (build/layout/core.spice) inside the front
end, whose other blocks (coils, bias, IF buffer, detector, comparator) are schematics; signoff labels such a mixed
netlist "schematic", and signoff/core.toml labels its own row "layout". The worst column is the worst of the five
corners of that run; the run's own tables are build/signoff/*/spec/table.md, and doc/datasheet.md was generated
from it by `make datasheet`.

| row | limit | tt_1v80_27 | worst of the five corners | core as | bench |
|---|---|---|---|---|---|
| conversion gain, EMF to differential IF | >= 6 dB | 9.41 dB | 7.60 dB (ff_1v62_85) | extracted | gain |
| LO amplitude, smallest peak 2 to 3 us | >= 250 mV | 330.1 mV | 305.2 mV (ff_1v62_85) | extracted | lo |
| LO, 20 mismatch samples at their own trimmed code (project row) | >= 250 mV | | 288.3 to 317.0 mV (ff_1v62_85 only) | extracted | lo_mismatch |
| LO at trim code 15 (project row) | >= 275 mV | | 285.7 mV (ff_1v62_85 only) | extracted | lo_code |
| LO at trim code 15, 20 mismatch samples (project row) | >= 250 mV | | 268.6 to 297.1 mV (ff_1v62_85 only) | extracted | lo_code |
| LO start-up to 250 mV | <= 2 us | 0.219 us | 0.264 us (ss_1v62_85) | extracted | lo |
| trim error at the best code | <= 1% | 0.08% (code 9) | 0.52% (ss_1v62_m40, code 6) | extracted | trim |
| S11 at 433.92 MHz | <= -8 dB | -20.3 dB | -12.24 dB (ff_1v98_m40) | extracted | s11 |
| S11, drawn core's own configuration | <= -8 dB | -20.3 dB | -12.24 dB (ff_1v98_m40) | extracted | s11 |
| supply current, LO running | <= 1.2 mA | 0.721 mA | typical only | extracted | idd |
| detector trip, untrimmed | 100 to 220 mV | 161.8 mV | 146.0 and 170.7 mV (ff_1v98_m40, ff_1v62_85) | not used | det |
| detector trip, 20 mismatch samples at tt | 100 to 220 mV | 145.5 to 174.3 mV | | not used | det |
| self-test word | pass | 10101111 twice | pass at all five | extracted | selftest |
| pair DC loop gain (project row) | <= 0.95 | 0.888 | 0.906 (ss_1v62_m40) | extracted | latch |
| pair DC loop gain, 20 mismatch samples at tt and at ss_1v62_m40 | <= 0.95 | 0.882 to 0.892 | 0.900 to 0.910 (ss_1v62_m40) | extracted | latch |
| current of one LNA half (project row) | 225 to 275 uA | 251.1 uA | 244.6 uA (ss_1v62_m40), 255.4 uA (ff_1v98_m40) | extracted | latch |
| LNA half, 20 mismatch samples at tt and at ss_1v62_m40 | 225 to 275 uA | 242.1 to 260.5 uA | 234.8 to 254.9 uA (ss_1v62_m40) | extracted | latch |
| start-up shift without the held imbalance (project row) | >= 0.02 us | | 0.0926 us (ss_1v62_85 only) | schematic | startup |
| model agreement (model less transistors) | <= 1.0 dB | 0.44 dB (model 8.98 dB, transistors 9.41 dB) | 0.72 dB at ss_1v62_85 (model 8.67 dB, transistors 9.40 dB), 0.11 dB at ff_1v98_m40 | model against extracted | model |
| model: LO peak | | 303.9 mV | 293.6 mV (ff_1v62_85), 313.1 mV (ff_1v98_m40) | model | model |
| model: IF offset, sigma of 20 fixed-seed samples | | 5.6 mV | 4.5 mV (ff_1v98_m40), 6.8 mV (ss_1v62_85) | model | model |
| double-sideband noise figure (stretch, estimate) | <= 8 dB | 26.3 dB | 24.2 to 28.4 dB, missed at all five | model | model |
| input 1 dB compression (stretch) | >= -35 dBm | -14.0 dBm | -15.3 dBm (ss_1v62_m40), -12.0 dBm (ff_1v62_85) | model | model |
| sequencer bench failures, outputs unknown after reset | 0, 0 | 0, 0 | | RTL simulation | seqbench |
| sequencer routed: violations, setup slack (slow), hold slack (fast) | 0, >= 0, >= 0 | 0, 297.6 ns, 0.177 ns | | routed layout | seqflow |

The whole CI run took 1213 s on 8 cores and 149.4 CPU-minutes (user and system time of everything it ran,
both printed by .ci/run). The single-phase sign-off runs beside the unit tests and the core's, and the
quadrature front end's after them, because beside the others it stretched every run: the first CI run with it,
of commit 6a92700, took 184.3 CPU-minutes (failure note "CI over its CPU budget with the quadrature sign-off").
The runs share the cores eight at a time, and the CPU time of the same benches moved by up to 18% between two
such runs. The drawn core passes DRC in KLayout's deck and Magic's full rules
with no error and matches its schematic in LVS; it is 0.0991 mm2 (99072 um2).

The noise figure is the model's estimate, because ngspice has no periodic noise analysis. Every noise current
from .noise at the operating point goes into the same conversion matrix that gives the gain, with the source at
290 K, and the datasheet gives each part's share at every corner. About four fifths of the IF noise at tt is the
LNA halves' own noise difference at the IF, which the pair carries to the loads like the signal. The signal meets
the IF return's degeneration D (2.8 at tt) through R_s, which holds the pair out of latch, and taking D out by
analysis still leaves 16.1 dB at tt, so the 8 dB stretch row is out of reach of this architecture. The halves
(now 4 um by L 2 um, with a 30 nH match coil) and the IF followers (four fingers of 10 um at L 1 um, 50 uA) were
enlarged for it, which took 3.5 dB off the estimate at tt on the schematic (model bench of commit 7d82af3); the
failure note "Noise figure far above 8 dB" records the analysis and three attempts. On the transistors with the LO running and seeded noise
sources, `make noise-check` on commit 4f64405 read 22.7 dB at tt on the schematic core over three seeds
(22.2 to 23.2 dB, doc/noise_check.md), against the model's 23.87 dB on the same schematic (model bench of
commit 8bb6d0f); the record explains the difference.

The LO is held at ff_1v62_85, its worst corner, with mismatch. Over the 20 samples the LO's tank offset and the IF
offset both have a sigma of 5.4 mV (lo_mismatch bench, same run), against 19.9 mV before the LNA halves and the
loads were first enlarged (failure note "LO under mismatch at the hot, low-supply corner"). Every sample trims to
code 13 there. Outside CI, `make matching` on commit 1f5c438, with the halves of that time (2 um by L 1 um),
gave 9.31 to 9.72 dB, an LO of 293.7 to 328 mV and an IF offset sigma of 5.48 mV at tt_1v80_27
(doc/matching_tt_1v80_27.md), and 7.62 to 8.02 dB, 272.7 to 304.9 mV and 4.51 mV at ff_1v62_85
(doc/matching_ff_1v62_85.md); it was not run again on the present circuit. The LO figure is the smallest
half-cycle peak, so the offset across the tank takes its full size off it.

Each trim bit's switch loads its coil half, so the LO falls as the code rises. `make trim-codes` on commit 5a2f66a
recorded every code at ss_1v62_85 and ff_1v62_85 (doc/trim_codes.md): at ff_1v62_85 code 13 reads 305.0 mV at
433.46 MHz and code 15 285.7 mV at 424.72 MHz.

The start-up bench runs on the symmetric schematic core; on the extracted core, in the CI run of commit d29f594,
it read 0.0023 us (failure note "Start-up check on the extracted core"). The IF in the gain bench is read at the
tone less the LO measured in the same record. At the three crossings of dev/dev.toml every row was met
(`make crossings` on commit 5a2f66a, doc/crossings.md): the least gain there is 7.31 dB at ss_1v62_85_rclow,
under the 7.5 dB design target and above the 6 dB row, and the highest loop gain of the pair 0.918 at
ff_1v98_m40_rchigh. The split of the gain stage by stage is in the failure note "Conversion gain below its 8 dB
budget", from the halves of that time.

The model's figures are the model's own and are labelled so in its output. Its drive is the halves' RF drain
current read from a block run, since the larger halves work near their f_T (failure note "Model's gain 1.6 dB
under the transistors after the LNA halves grew"). Its compression solves the pair's IF loop in large signal,
and the IF clips where one device can carry no more of the stack (failure note "Model finds no compression
point"). Against transients of the whole front end at tt (doc/model_check.md, `make model-check` on commit
90a4070, before the mismatch fixes) the model's gain was within 1.0 dB from 0.5 to 4 MHz of IF and at every
input level but -20 dBm, where the transistors' gain had risen 1.1 dB, so the slope of the model's gain against IF
in the datasheet is the model's alone. The tone pulls the LO by 1.3 MHz at -15 dBm and to 340 MHz at -10 dBm,
which the model does not hold.

Known gaps: the noise figure stretch row is printed unmet, the model leaves out the LO pulled by a strong tone and
the gain's rise near -20 dBm, and the model check and `make matching` were not run again on the present circuit.
The quadrature front end is not signed off: its pair's loop gain misses 0.95 in one of 20 mismatch samples at
ss_1v62_m40, and every attempt to hold it lost the 6 dB gain row at ff_1v62_85 (failure note "Quadrature pair's
loop gain over 0.95 under mismatch"). It has no test mode and is not drawn, its phase error and image rejection
run with mismatch outside CI only, and its coils draw no mismatch.

![LO start-up at the typical corner](doc/plots/lo_startup_tt.png)

![IF output at the typical corner](doc/plots/if_output_tt.png)

![Drawn core](doc/plots/core_layout.png)

The first two plots were redrawn by `make datasheet` from the same CI run. The layout picture is drawn by
layout/plot.py (`make layout`).

## Quadrature front end

The quadrature front end (design/qfrontend.spice) is a second top cell beside the single-phase one: the full
LNA-mixer-VCO cell of *Single-Stage Low-Power Quadrature RF Receiver Front-End: The LMV Cell*. Two cells, I and Q,
each stack a split common-gate LNA under a cross-coupled LC pair as above, and a second switching pair in each
cell takes its gates from the other cell's tank, so that the two LOs lock 90 degrees apart. Both cells share the
one 50 ohm input, its match and the bias block, and each drives its own pair of IF followers. The sensor node's
low-IF receiver can then reject the image after the front end: for a tone above the LO the Q path's IF leads the
I path's by 90 degrees, and for the image it lags.

```
           ┌─ M0a_I ─ sa_I ─┬─ M1_I (gate tank_n_I) ─┐  tank_p_I ─ L/2 ─ ct_p_I ─ R_A ─ vdd    ct_I ─ qifbuf ─ if_ip, if_in
 rf_in ─C_S┤  M0b_I ─ sb_I ─┴─ M2_I, M3_I, M4_I ────┘  tank_n_I ─ L/2 ─ ct_n_I ─ R_B ─ vdd
  rf_lna   ├─ M0a_Q ─ sa_Q ─┬─ M1_Q ... (as I)           tank_p_Q, tank_n_Q, ct_p_Q, ct_n_Q    ct_Q ─ qifbuf ─ if_qp, if_qn
   L_P     └─ M0b_Q ─ sb_Q ─┴─ M2_Q, M3_Q, M4_Q
   vss      vg (one bias block, one reference)         M3_I, M4_I gates ← C_c ← tank_n_Q, tank_p_Q   (Q into I in phase)
                                                       M3_Q, M4_Q gates ← C_c ← tank_p_I, tank_n_I   (I into Q inverted)
```

Each cell runs at 0.42 mA. The coupling pair's gates sit on C_c (0.1 pF) from the other tank and R_b (2.4 kohm)
to the cell's own centre taps, so at DC and at the IF it is part of the cell's own cross-coupled pair, and at the
LO the high-pass gives the coupling a phase lead that makes the mode with Q lagging I the only stable one. A start
forced into the other mode by bench currents turns back once they are released. The coupling pair is at L 0.25 um
for that lead, and the switching pair stays at L 0.5 um, whose body effect keeps the pair out of latch at the cold
corners. The plan, its review and the failure notes "Quadrature LO held in the wrong mode", "Quadrature gain at
ff_1v62_85 under 6 dB" and "Quadrature phase error under mismatch at ss_1v62_85" give the reasons.

| pin | dir | use |
|---|---|---|
| rf_in | in | antenna side, 50 ohm source |
| if_ip, if_in | out | I path's differential IF |
| if_qp, if_qn | out | Q path's differential IF |
| en, t0..t3, ibias | in | bias enable, the trim code of both cells, 10 uA bench current |
| vdd, vss | | 1.62 V to 1.98 V |

It has no test mode (detector, comparator and sequencer) yet, and it is not drawn: its rows run on the
schematic cells with wire estimates and junction areas, in signoff/quadrature.toml (kind models, the project's
own rows).

### Quadrature results

Every figure below is from the same clean-clone CI run of commit d9b550f, in which `signoff run
signoff/quadrature.toml` ended in SIGNOFF OPEN: every row met at each of its corners but the pair's loop gain over
20 mismatch samples at ss_1v62_m40, which is on signoff/pending, and the planted fault (the I cell's coupling
inputs swapped, so that both cells take the other tank inverted) caught. The quadrature front end is therefore
not signed off. The run's own table is
build/signoff/quadrature/spec/table.md. The gain bench's rows run at tt and at the single-phase front end's worst
corners for gain and LO (ff_1v62_85), start-up (ss_1v62_85) and trim (ss_1v62_m40), the forced start at tt,
ss_1v62_85 and ss_1v62_m40, and the other rows at all five corners. All figures are on the schematic cells with
wire estimates and junction areas.

| row | limit | tt_1v80_27 | worst of its corners | bench |
|---|---|---|---|---|
| gain, I path | >= 6 dB | 8.81 dB | 6.71 dB (ff_1v62_85) | qgain |
| gain, Q path | >= 6 dB | 8.83 dB | 6.72 dB (ff_1v62_85) | qgain |
| image rejection | >= 30 dB | 56.0 dB | 43.9 dB (ss_1v62_85) | qgain |
| phase error | -3 to 3 deg | -0.14 deg | 0.41 deg (ss_1v62_85) | qgain |
| amplitude imbalance | -0.5 to 0.5 dB | 0.018 dB | -0.092 dB (ss_1v62_85) | qgain |
| Q's LO lag behind I, held imbalance | 45 to 135 deg | 90 deg | 90 deg at its four corners | qgain |
| Q's LO lag, imbalance reversed | 45 to 135 deg | 90 deg | 90 deg at all five | qreverse |
| Q's LO lag after a start forced into the wrong mode | 45 to 135 deg | 90 deg | 90 deg at its three corners, turned 0.50 to 0.85 us after release (latest at ss_1v62_m40) | qforce |
| the forced drive holding Q leading before release | -135 to -45 deg | -90 deg | -90 deg at its three corners | qforce |
| LO of each tank, smallest peak 1.4 to 3.5 us | >= 250 mV | 364.0 mV | 338.9 mV (ff_1v62_85) | qgain |
| LO start-up to 250 mV, both tanks | <= 2 us | 0.168 us | 0.218 us (ss_1v62_85) | qgain |
| trim error at the best code | <= 1% | 0.22% (code 8) | 0.62% (ss_1v62_m40, code 5) | qgain |
| S11 at 433.92 MHz | <= -8 dB | -21.9 dB | -15.1 dB (ff_1v98_m40) | qs11 |
| supply current, bias and four followers | <= 1.2 mA | 1.021 mA | typical only | qgain |
| pair DC loop gain | <= 0.95 | 0.891 | 0.932 (ss_1v62_m40) | qlatch |
| pair DC loop gain, 20 mismatch samples at ss_1v62_m40 | <= 0.95 | | **0.9201 to 0.9673, missed by one sample** (19 at most 0.9425) | qlatch |
| hysteresis of the DC sweep | <= 1 mV | 0 mV | 0 mV at all five | qlatch |

The quadrature configuration took 136 s of that run's wall time for its rows and 24 s for its fault,
after the single-phase sign-off, and about 11 CPU-minutes for its rows by the times in its run folders.

Outside CI, `make quadrature-matching` on commit 90d6682 ran 20 fixed-seed mismatch samples at tt and at
ss_1v62_85. At tt the phase error read -1.25 to 1.58 degrees (sigma 0.86), the imbalance -0.06 to 0.08 dB and
the image rejection 37.1 dB at least (doc/quadrature_matching_tt_1v80_27.md). At ss_1v62_85, where the phase
error spreads most, they read -2.40 to 2.52 degrees (sigma 1.22), -0.27 to 0.04 dB and 33.1 dB
(doc/quadrature_matching_ss_1v62_85.md). Every sample met every row that the run judged. The margin of the
phase error and image rejection rows at ss_1v62_85 is under three mismatch sigmas, and no mismatch row runs in
CI, because 20 samples there cost about 27 CPU-minutes (design review row Q8). The coils are lumped models and
draw no mismatch. `make quadrature-crossings` on commit d83a4a5 met every row at the three crossings, with the
least gain 6.65 dB at ss_1v62_85_rclow and the highest loop gain 0.914 at ff_1v98_m40_rchigh
(doc/quadrature_crossings.md).

![I and Q IF at the typical corner](doc/plots/quadrature_if_tt.png)

![Start forced into the wrong mode](doc/plots/quadrature_forced_start.png)

The two plots were drawn by scripts/quadrature_plots.py (`make datasheet`) from the same CI run.

## Use

Two commands do everything on a fresh machine:

| command | what it does |
|---|---|
| `make typ` | the layout and its extraction, then every bench at tt_1v80_27 at once (one run a core) and the start-up bench at ss_1v62_85, then the quadrature front end's benches at tt_1v80_27, printing each figure |
| `make check` | the layout, then `signoff run signoff/downmix.toml` and `signoff run signoff/quadrature.toml` whole beside the unit tests and `signoff run signoff/core.toml`, then the pending list |

Other targets: `make tables` (gm/ID sweeps of nfet_01v8, pfet_01v8 and nfet_01v8_lvt at the corners into
build/tables/), `make sizes` (device sizes from the budgets), `make layout` (the drawn core into
build/layout/core.gds, its extraction build/layout/core.spice and doc/plots/core_layout.png),
`make corners CORNER=ss_1v62_m40`, `make selftest`, `make model CORNER=...` (the model's figures at one corner,
with its own transistor gain run), `make seqbench`, `make sequencer-flow` (the sequencer through the stock
OpenROAD flow on sky130hd), `make datasheet` (doc/datasheet.md from the last `make check`), `make model-check`,
`make crossings`, `make matching`, `make trim-codes` and `make noise-check`. The last five run
outside CI: `make crossings` runs the gain, lo, s11, trim, idd, latch and det benches at the three crossings of
dev/dev.toml and writes doc/crossings.md, `make matching` runs ten mismatch samples of the gain bench at
tt_1v80_27 and ff_1v62_85 on the extracted core and writes doc/matching_tt_1v80_27.md and
doc/matching_ff_1v62_85.md, and `make trim-codes` runs the lo_code bench at every trim code at ss_1v62_85 and
ff_1v62_85 and writes doc/trim_codes.md, and `make noise-check` runs the whole front end at tt with seeded
noise sources and writes doc/noise_check.md. For the quadrature front end, `make quadrature CORNER=...` runs its
benches at one corner, and outside CI `make quadrature-matching` runs 20 mismatch samples of its gain bench at
tt_1v80_27 and ss_1v62_85 into doc/quadrature_matching_CORNER.md and `make quadrature-crossings` runs its
benches at the three crossings into doc/quadrature_crossings.md. `make datasheet` also redraws the quadrature
front end's two plots from its last sign-off run.

The project needs ngspice 45 with d_cosim, Icarus Verilog, Magic, Yosys and OpenROAD with the stock
OpenROAD-flow-scripts under FLOW_HOME (for the sequencer's flow), KLayout and its Python module (found through
PYTHON_EXE, else python3), the SKY130 kit under PDK_ROOT, Python 3.11 or later
with its venv module (python3-venv on Debian), and `signoff`, the project's sign-off command. `make deps`, which
every target that runs Python calls, installs NumPy, pytest and Matplotlib into a virtual environment in
build/venv, and the benches, scripts and tests run from there. Another interpreter can be named with
`make deps SYSTEM_PYTHON=python3.13`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which `make check` prints.

## Layout of the project

| folder | contents |
|---|---|
| design/ | one hand-written SPICE subcircuit a block, with the reason for each size beside the device |
| benches/ | the front-end command benches (one shared fixture in harness.py) and the block decks |
| rtl/ | the test sequencer |
| measure/ | the measurement code that the benches use, with tests in tests/ |
| layout/ | the drawing script of the core, its extraction and its picture |
| scripts/ | gm/ID tables, their lookup, the sizing script, the crossings and matching tables and the plots |
| dev/ | the configurations for runs outside CI: the crossings of both front ends, the detector trip on the whole front end, the gain split, the model check and the noise check |
| signoff/ | the locked rows, the configurations (the single-phase front end, its drawn core and the quadrature front end) and the pending list |
| doc/ | architecture notes, the design review and the failure notes |
