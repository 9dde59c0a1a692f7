# Test sequencer

The sequencer (rtl/sequencer.sv) runs the LO self-test from the tester's 1 MHz clock. A rising edge on
test_en, or test_en already high when reset is released, starts one sequence. Further rising edges
start it again without a reset, and an edge during a sequence is ignored. In normal mode en_in reaches
bias_en directly.

## Sequence

Steps count rising clock edges from the edge that sees test_en rise.

| step | action |
|---|---|
| 1 | strobe with the detector disabled and the bias off |
| 2 | capture that flag, enable the bias and the detector |
| 6, 7, 8, 9 | strobe (4, 5, 6 and 7 us after the bias enable) |
| 7, 8, 9, 10 | capture the flag of the previous strobe |
| 10 | bias and detector off |
| 11 to 18 | shift the word out on sdo, MSB first |
| 19 | sdo low, done asserted until the next start |

The word is 101, the disabled-detector flag, then the four LO flags. The pass word is 10101111. A flag
stuck at 1 gives 10111111 and a dead LO gives 10100000.

The first LO strobe waits 4 us because the enable step at the centre tap reaches the rectifier gates
through the coupling capacitors and needs that long to decay.

## Strobe

Strobes come every clock, so each one must end half a period after it starts to leave the StrongARM its
reset phase. cmp_clk is the XOR of a toggle register on the rising edge and a copy of it on the falling
edge. Only one of the two changes at any clock edge, so the strobe is 0.5 us wide and cannot glitch, but
it is not the output of a single register.

## Registers

| register | clock | reset |
|---|---|---|
| test_en_q, running, step[4:0], bias_test, det_en, word[7:0], sdo, done | rising | 0 |
| strobe_rise | rising | 0 |
| strobe_fall | falling | 0 |

All are reset asynchronously by rst_n low.

## Verification

### Self-checking bench

The sign-off bench seqbench (`make seqbench`) compiles the RTL in Icarus with benches/seqbench_tb.sv and a
behavioural front end, benches/seqbench_model.sv. In the model the LO peak stays at 0 until a start delay after
bias_en rises, then grows exponentially towards its final amplitude, and drops to 0 with bias_en. At each
rising edge of cmp_clk the flag is set if det_en is high and the peak is above the threshold, and cleared
otherwise. Between strobes it holds, as the StrongARM's SR latch does, and it starts set. Each case below
selects one model instance for the flag. The good part starts its LO 1 us after the bias enable with a 300 ns
time constant, towards 400 mV against a 160 mV threshold.

| case | model | word |
|---|---|---|
| good part, test_en high through reset | good | 10101111 |
| good part, second run from a test_en edge | good | 10101111 |
| dead LO | final amplitude 0 | 10100000 |
| weak LO | final amplitude 120 mV | 10100000 |
| LO starting after the first LO strobe | start 4.5 us, 100 ns time constant | 10100111 |
| flag stuck at 1 | stuck | 10111111 |
| flag stuck at 0 | stuck | 10100000 |
| test_en falls and rises again in steps 4 to 5 and 13 to 14 | good | 10101111 |
| reset in the strobe of step 7, then in the first shifted bit, then a new sequence | good | 10101111 |
| en_in high from 3 clocks before the start until after done | good | 10101111 |

For 24 clocks from the start edge the bench samples the outputs a quarter and three quarters into each
clock, and judges every sequence on these checks:

- the word read from sdo in steps 11 to 18
- exactly five strobes
- strobe edges, rising at steps 1, 6, 7, 8 and 9 and falling half a clock later
- bias_en and det_en high from step 2 to step 10 only (bias_en high throughout while en_in is high)
- sdo low outside the shift and steady within each bit
- done low from the start edge to step 19 and high after it, so a restart shows too

Each reset in a sequence is applied in the middle of a clock, after the bench has seen the outputs that it
must clear (cmp_clk, bias_en and det_en, or sdo) high. All outputs must be at their reset values 1 ns later,
through two clocks of reset and two clocks after the release. Every failed check adds one to the printed
`failures`. The bench stops with an error after 1000 clocks, and benches/seqbench.py fails the run when a
tool is missing, compilation or vvp fails, either tool runs past 120 s, or a count is missing, garbled or
printed twice.

### Reset test

The reset test runs at the start of the same simulation. Every input starts unknown, and "after reset" means
the following for each output.

| phase | inputs | outputs judged |
|---|---|---|
| rst_n low, clock unknown, then running for 4 clocks | test_en, en_in and flag unknown | det_en, cmp_clk, sdo, done |
| rst_n low, en_in driven 0 then 1 | test_en and flag unknown | all five |
| rst_n released at a falling clock edge, 4 clocks | test_en and en_in low, flag unknown | all five |

bias_en is en_in OR a reset register, so it follows an unknown en_in by design and is judged only once en_in
is driven, as the gilt-downmix architecture (section Blocks and ports) defines it. After the release test_en
must be driven, because a sequence starts when test_en is high at the release. The flag is left unknown
throughout, since an idle sequencer must not pass it on. `unknown_outputs` is the number of outputs found
unknown (X or Z, by `$isunknown`) at any judged sample. A known output away from its reset value counts in
`failures`.

### Results

`signoff sim signoff/downmix.toml seqbench` on the RTL of commit c61061b printed `failures = 0` and
`unknown_outputs = 0`, so rows sequencer_bench and sequencer_reset are met. It runs in under a second.

The planted fault strobe_copy_on_rising_edge clocks the strobe's copy register on the rising edge. In a
patched copy the bench printed `failures = 21` and `unknown_outputs = 0`. Every sequence showed two strobes
instead of five, and the late LO read 10100000, while the good part still gave the pass word.
tests/test_seqbench_fault.py repeats this on a copy. In the same way, each of these slips raised `failures`
in a copy: the word's flags shifted in reversed, a restart allowed during a sequence, the first LO strobe
one step early, the bias left on at step 10, done kept high at a start, and bias_en without en_in. Leaving
out the reset of det_en, sdo, bias_test, strobe_rise or strobe_fall raised `unknown_outputs` to 1 each.

### Other checks

- tests/test_sequencer.py compiles the RTL with tests/sequencer_tb.sv in Icarus and checks the word for
  a good LO, a flag stuck at 1 and a dead LO over three runs, the strobe count, width and timing, and
  that no output is unknown after reset.
- benches/selftest.sp runs the sequencer in ngspice through d_cosim against the front end on
  transistors.
- Yosys (read_slang, synth -top sequencer) maps it to 20 flip-flops with no latch, and Verilator's lint
  (-Wall) gives no warning.

## Implementation

The sequencer goes through the stock OpenROAD flow (ORFS, platform sky130hd) from flow/run.sh, with the
configuration in flow/sequencer/. The script needs FLOW_HOME and PDK_ROOT, runs the flow up to 6_final.odb
in its own folder under build/, then times the routed design once for each corner. The sign-off bench
seqflow (benches/seqflow.py) runs it and reads the reports, and `make sequencer-flow` runs that bench alone.

### Flow settings

| setting | value |
|---|---|
| die, core | 80 x 80 um, core 60 x 60 um from (10, 10) |
| placement density | 0.50 |
| RTL front end | read_slang |
| CORNERS | slow: sky130_fd_sc_hd__ss_100C_1v60, fast: sky130_fd_sc_hd__ff_n40C_1v95 |
| HOLD_SLACK_MARGIN | 0.1 ns |
| NUM_CORES | 2 |

The two Liberty files are the kit's nearest to our ss 1.62 V, 85 C and ff 1.98 V, -40 C corners. Synthesis
uses the platform's typical Liberty, as the flow always does.

### Constraints

flow/sequencer/constraint.sdc holds the tester's clock and the tester's timing:

| constraint | value | reason |
|---|---|---|
| clk period | 1000 ns | 1 MHz tester clock |
| clock uncertainty | 0.2 ns setup, 0.05 ns hold | tester clock jitter |
| input delay, max | 200 ns (20% of the period) | the tester drives inputs no later than 20% into the cycle |
| input delay, min | 0 | an input may change at the clock edge itself |
| output delay, max | 200 ns | the tester compares outputs from 20% of the period before the next edge |
| output delay, min | 0 | outputs must hold until the edge |
| driver, load | sky130_fd_sc_hd__buf_2, 10 fF | the buffers that couple each port to the front end in the selftest bench |
| derate | -early 0.95, -late 1.05 | 5% on cell and net delays, data and clock |

flag is an input like the others. It follows a strobe that starts at a rising edge and settles within a few
ns, far inside the 200 ns budget. The falling-edge register strobe_fall is timed as any other register,
with no exception. Its input from strobe_rise has half a period, and cmp_clk, the XOR of the two
registers, leaves from the falling edge with about 300 ns of slack against the tester's output budget.

The derate is in the SDC, so every step of the flow works with it, and the flow's rewritten SDCs
(6_final.sdc) keep it. The bench does not read the flow's combined timing report, which takes the worst of
both corners. flow/sequencer/sta.tcl opens 6_final.odb in OpenROAD with one corner's Liberty, reads the
committed SDC and the flow's extraction (6_final.spef, nominal RC), propagates the clock and writes
report_checks for setup and recovery, then hold and removal, to sta_slow.rpt and sta_fast.rpt beside the
flow's own reports.

### Figures

The bench prints three figures:

| figure | source |
|---|---|
| route_violations | the detailed router's remaining violations plus nets that break the antenna rule, from its metrics (5_2_route.json), which must agree with the entries of 5_route_drc.rpt |
| setup_slack_ns | worst max path in sta_slow.rpt, setup and recovery |
| hold_slack_ns | worst min path in sta_fast.rpt, hold and removal |

A missing, empty or unreadable report, a report with no paths, or a failed flow stops the bench with an
error, never a figure. tests/test_seqflow.py checks the parsers on excerpts in tests/cases/seqflow/.

`signoff sim signoff/downmix.toml seqflow` on the RTL of commit c61061b printed the figures below, so rows
sequencer_route, sequencer_setup_slack and sequencer_hold_slack are met.

| figure | value |
|---|---|
| route_violations | 0 |
| setup_slack_ns | 297.619 |
| hold_slack_ns | 0.177 |

The worst setup path runs from strobe_fall to cmp_clk at the slow corner. The worst hold check is the removal
of rst_n at word[1] at the fast corner. The flow placed a delay cell (dlygate4sd3_1) behind each of rst_n,
test_en and flag to meet hold against the clock tree's 0.2 ns to 0.6 ns latency. The routed block has 100
cells besides taps and fillers, and the flow reports 1180 um² of cells at 35% utilization. The flow took 68 s
to 82 s of wall time on 8 shared cores with two threads, and the bench allows 10 minutes.

![Routed sequencer](plots/sequencer_layout.png)

The picture is the flow's own final image (final_all), reduced by `flow/run.sh build/seqflow/layout
doc/plots/sequencer_layout.png`. That run gave the same three figures.
