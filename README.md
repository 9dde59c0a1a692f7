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

Every figure below is from the clean-clone CI run of commit 3bda780 (`make check`, which runs
`signoff run signoff/core.toml` and `signoff run signoff/downmix.toml` whole), unless its row names another run.
The drawn core is simulated as the project's own capacitance extraction (build/layout/core.spice) inside the front
end, whose other blocks (coils, bias, IF buffer, detector, comparator) are schematics; signoff labels such a mixed
netlist "schematic", and signoff/core.toml labels its own row "layout". The worst column is the worst of the five
corners of that run; the run's own tables are build/signoff/*/spec/table.md.

| row | limit | tt_1v80_27 | worst of the five corners | core as | bench |
|---|---|---|---|---|---|
| conversion gain, EMF to differential IF | >= 6 dB | 9.34 dB | 7.70 dB (ff_1v62_85) | extracted | gain |
| LO amplitude, smallest peak 2 to 3 us | >= 250 mV | 317.5 mV | 284.2 mV (ff_1v62_85) | extracted | lo |
| LO start-up to 250 mV | <= 2 us | 0.209 us | 0.264 us (ss_1v62_85) | extracted | lo |
| trim error at the best code | <= 1% | 0.35% (code 8) | 0.36% (ss_1v62_85) | extracted | trim |
| S11 at 433.92 MHz | <= -8 dB | -18.0 dB | -10.96 dB (ff_1v98_m40) | extracted | s11 |
| S11, drawn core's own configuration | <= -8 dB | -18.0 dB | -10.96 dB (ff_1v98_m40) | extracted | s11 |
| supply current, LO running | <= 1.2 mA | 0.659 mA | typical only | extracted | idd |
| detector trip, untrimmed | 100 to 220 mV | 161.8 mV | 145.9 and 170.7 mV (ff_1v98_m40, ff_1v62_85) | not used | det |
| detector trip, 20 mismatch samples at tt | 100 to 220 mV | 145.5 to 174.3 mV | | not used | det |
| self-test word | pass | 10101111 twice | pass at all five | extracted | selftest |
| pair DC loop gain (project row) | <= 0.95 | 0.899 | 0.927 (ss_1v62_m40) | extracted | latch |
| pair DC loop gain, 20 mismatch samples at tt | <= 0.95 | 0.893 to 0.908 | | extracted | latch |
| current of one LNA half (project row) | 225 to 275 uA | 252.0 uA | 242.6 uA (ss_1v62_m40), 260.6 uA (ff_1v98_m40) | extracted | latch |
| LNA half, 20 mismatch samples at tt | 225 to 275 uA | 239.6 to 268.8 uA | | extracted | latch |
| start-up shift without the held imbalance (project row) | >= 0.02 us | | 0.0908 us (ss_1v62_85 only) | schematic | startup |
| model agreement (model less transistors) | <= 1.0 dB | 0.38 dB (model 8.96 dB, transistors 9.34 dB) | 0.81 dB at ss_1v62_85 (model 8.16 dB, transistors 8.97 dB), 0.21 dB at ff_1v98_m40 | model against extracted | model |
| model: LO peak | | 300.4 mV | 279.8 mV (ss_1v62_85), 316.8 mV (ff_1v98_m40) | model | model |
| model: IF offset, sigma of 20 fixed-seed samples | | 19.2 mV | 15.2 mV (ff_1v62_85), 23.7 mV (ss_1v62_m40) | model | model |
| double-sideband noise figure (stretch, estimate) | <= 8 dB | 18.9 dB | 18.4 to 20.2 dB, missed at all five | model | model |
| input 1 dB compression (stretch) | >= -35 dBm | -14.1 dBm | -15.2 dBm (ss_1v62_m40), -12.3 dBm (ff_1v62_85) | model | model |
| sequencer bench failures, outputs unknown after reset | 0, 0 | 0, 0 | | RTL simulation | seqbench |
| sequencer routed: violations, setup slack (slow), hold slack (fast) | 0, >= 0, >= 0 | 0, 297.6 ns, 0.177 ns | | routed layout | seqflow |

The start-up bench runs on the symmetric schematic core; on the extracted core, in the CI run of commit d29f594,
it read 0.0023 us (failure note "Start-up check on the extracted core"). The whole CI run took 1160 s on 8 cores,
of which the front end's sign-off took 1119 s beside the unit tests and the core's. The drawn core passes DRC in KLayout's deck and Magic's full rules with
no error and matches its schematic in LVS (SIGNOFF PASS of signoff/core.toml in the same run); it is 0.183 mm2
with 5.55 pF of extracted wiring capacitance. The layout fault and both circuit faults were caught in that run.

The IF in the gain bench is read at the tone less the LO measured in the same record. The design targets of the
gain recovery were 7.5 dB at every corner and crossing and 280 mV of LO at ff_1v62_85. The corners meet them on
the extracted core (7.70 dB and 284.2 mV at ff_1v62_85); the crossing ss_1v62_85_rclow reads 7.08 dB
(doc/crossings.md, `make crossings` on commit 3058cc0), above the 6 dB row but short of that target. The split of
the gain stage by stage is in the failure note "Conversion gain below its 8 dB budget".

Outside CI, ten fixed-seed mismatch samples of the gain bench at tt on the extracted core (doc/matching.md,
`make matching` on commit e992909) gave 9.14 to 9.63 dB, the smallest LO peak 263 to 334 mV and an IF offset of
-41.5 to 33.1 mV (sigma 19.9 mV). The LO figure is the smallest half-cycle peak, so the IF offset, which also
sits across the tank, takes its full size off it.

The model and sequencer rows come from the clean-clone CI run of commit 9c41be9, which ended in SIGNOFF PASS for
both configurations with every binding row met at every corner and the four faults of the front end caught (293
tests passed, CI wall 1673 s on 8 cores). doc/datasheet.md was generated from it by `make datasheet`. The model's
figures are the model's own and are labelled so in its output. The expected 0.5 dB agreement holds at tt and the
ff corners; the ss corners read 0.68 and 0.81 dB. Its compression solves the pair's IF loop in large signal, and
the IF clips where one device can carry no more of the stack (failure note "Model finds no compression point").
Against transients of the whole front end at tt (doc/model_check.md, `make model-check` on commit 90a4070) the
model's gain is within 1.0 dB from 0.5 to 4 MHz of IF and at every input level but -20 dBm, where the transistors'
gain has risen 1.1 dB. The tone pulls the LO by 1.3 MHz at -15 dBm and to 340 MHz at -10 dBm, which the model does
not hold. The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis, and it
misses the stretch row by a wide margin (failure note "Noise figure estimate far above 8 dB").

Known gaps: the noise figure stretch row is printed unmet, and the model leaves out the LO pulled by a strong
tone and the gain's rise near -20 dBm.

![LO start-up at the typical corner](doc/plots/lo_startup_tt.png)

![IF output at the typical corner](doc/plots/if_output_tt.png)

![Drawn core](doc/plots/core_layout.png)

The first two plots were redrawn by `make datasheet` from the CI run of commit 9c41be9. The layout picture is drawn by layout/plot.py (`make layout`).

## Use

Two commands do everything on a fresh machine:

| command | what it does |
|---|---|
| `make typ` | the layout and its extraction, then every bench at tt_1v80_27 at once (one run a core) and the start-up bench at ss_1v62_85, printing each figure |
| `make check` | the layout, then `signoff run signoff/downmix.toml` whole beside the unit tests and `signoff run signoff/core.toml`, then the pending list |

Other targets: `make tables` (gm/ID sweeps of nfet_01v8, pfet_01v8 and nfet_01v8_lvt at the corners into
build/tables/), `make sizes` (device sizes from the budgets), `make layout` (the drawn core into
build/layout/core.gds, its extraction build/layout/core.spice and doc/plots/core_layout.png),
`make corners CORNER=ss_1v62_m40`, `make selftest`, `make model CORNER=...` (the model's figures at one corner,
with its own transistor gain run), `make seqbench`, `make sequencer-flow` (the sequencer through the stock
OpenROAD flow on sky130hd), `make datasheet` (doc/datasheet.md from the last `make check`), `make model-check`,
`make crossings` and `make matching`. The last two run
outside CI: `make crossings` runs the gain, lo, s11, trim, idd, latch and det benches at the three crossings of
dev/dev.toml and writes doc/crossings.md, and `make matching` runs ten mismatch samples of the gain bench at tt on
the extracted core and writes doc/matching.md.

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
| dev/ | the configuration for runs outside CI: the crossings, the detector trip on the whole front end and the gain split |
| signoff/ | the locked rows, the configuration and the pending list |
| doc/ | architecture notes, the design review and the failure notes |
