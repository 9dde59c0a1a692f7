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

## Results at the typical corner

Every figure below is from one `signoff run signoff/downmix.toml` of this tree, on the schematic (the core
is not drawn yet), with the blocks on transistors and the logic co-simulated. The run's own table is
build/signoff/downmix/spec/table.md; the "worst corner" column gives the worst of the four corners in that run.

| row | limit | tt_1v80_27 | worst corner | bench |
|---|---|---|---|---|
| conversion gain, EMF to differential IF | >= 6 dB | 6.91 dB | 6.53 dB (ss_1v62_85) | gain |
| LO amplitude, smallest peak 2 to 3 us | >= 250 mV | 327 mV | 322 mV (ff_1v98_m40) | lo |
| LO start-up to 250 mV | <= 2 us | 0.66 us | 0.70 us (ss_1v62_85) | lo |
| trim error at the best code | <= 1% | 0.002% (code 8) | 0.70% (ss_1v62_m40, code 4) | trim |
| S11 at 433.92 MHz | <= -8 dB | -15.8 dB | -9.9 dB (ff_1v98_m40) | s11 |
| supply current, LO running | <= 1.2 mA | 0.613 mA | typical only | idd |
| detector trip, untrimmed | 100 to 220 mV | 161.8 mV | 147.9 mV (ff_1v98_m40) | det |
| detector trip, 20 mismatch samples at tt | 100 to 220 mV | 145.5 to 176.3 mV | | det |
| self-test word | pass | 10101111 twice | pass at all four | selftest |
| model agreement, sequencer bench and flow | | not built | | |

The IF in the gain bench is read at the tone less the LO measured in the same record (0.9985 MHz at tt). The LO
reads 327 mV against its 285 mV budget because the budget takes the tank at its 1.0 kohm floor and a 0.9
switching factor; with the coils' own 1.10 kohm the same formula, (2/pi) 0.5 mA R_p 0.9, gives 315 mV. The
trim bank spans 21.8% from code 0 to code 15 at tt. The self-test runs its sequence twice without a power cycle,
with the latch started set and a comparator offset of each sign, and reads 10101111 both times at every corner.

Known gaps, all on the pending list: the core is not drawn, so no figure is from an extracted layout yet; the
Python model, the sequencer's own bench and its OpenROAD flow, the datasheet and the layout and logic faults are
not built; the block benches have not been run at the crossings outside CI. The conversion gain sits about 1 dB
below its 8 dB budget at tt (failure note "Conversion gain below its 8 dB budget").

![LO start-up at the typical corner](doc/plots/lo_startup_tt.png)

![IF output at the typical corner](doc/plots/if_output_tt.png)

The plots are drawn by scripts/plots.py from the lo and gain runs of the same `signoff run`.

## Use

Two commands do everything on a fresh machine:

| command | what it does |
|---|---|
| `make typ` | the layout and its extraction, then every bench at tt_1v80_27 at once (one run a core) and the start-up bench at ss_1v62_85, printing each figure |
| `make check` | the layout, then `signoff run signoff/downmix.toml` whole beside the unit tests and `signoff run signoff/core.toml`, then the pending list |

Other targets: `make tables` (gm/ID sweeps of nfet_01v8, pfet_01v8 and nfet_01v8_lvt at the corners into
build/tables/), `make sizes` (device sizes from the budgets), `make layout` (the drawn core into
build/layout/core.gds, its extraction build/layout/core.spice and doc/plots/core_layout.png),
`make corners CORNER=ss_1v62_m40`, `make selftest`, `make crossings` and `make matching`. The last two run
outside CI: `make crossings` runs the gain, lo, s11, trim, idd, latch and det benches at the three crossings of
dev/dev.toml and writes doc/crossings.md, and `make matching` runs ten mismatch samples of the gain bench at tt on
the extracted core and writes doc/matching.md. The model and the datasheet are not built yet, so `make model` and
`make datasheet` do not exist; they are listed in signoff/pending.

The project needs ngspice 45 with d_cosim, Icarus Verilog, Magic, KLayout's Python module (found through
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
