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

- tests/test_sequencer.py compiles the RTL with tests/sequencer_tb.sv in Icarus and checks the word for
  a good LO, a flag stuck at 1 and a dead LO over three runs, the strobe count, width and timing, and
  that no output is unknown after reset.
- benches/selftest.sp runs the sequencer in ngspice through d_cosim against the front end on
  transistors.
- Yosys (read_slang, synth -top sequencer) maps it to 20 flip-flops with no latch.
