`timescale 1ns / 1ps

module seqbench_tb;

    localparam realtime PERIOD      = 1000.0;  // 1 MHz tester clock
    localparam int      WINDOW      = 24;      // clocks judged from each start edge
    localparam int      CYCLE_LIMIT = 1000;

    // flag sources
    localparam int UNKNOWN    = 0;
    localparam int GOOD       = 1;
    localparam int DEAD       = 2;
    localparam int WEAK       = 3;
    localparam int LATE       = 4;
    localparam int STUCK_ONE  = 5;
    localparam int STUCK_ZERO = 6;

    // expected words
    localparam logic [7:0] PASS_WORD  = 8'b1010_1111;
    localparam logic [7:0] NO_LO_WORD = 8'b1010_0000;
    localparam logic [7:0] LATE_WORD  = 8'b1010_0111;
    localparam logic [7:0] STUCK_WORD = 8'b1011_1111;

    int strobe_steps [5] = '{1, 6, 7, 8, 9};  // after the start edge

    logic clk     = 1'bx;
    logic rst_n   = 1'bx;
    logic test_en = 1'bx;
    logic en_in   = 1'bx;
    logic flag;
    logic bias_en, det_en, cmp_clk, sdo, done;

    int         source = UNKNOWN;
    logic [6:1] model_flags;

    int      failures = 0;
    int      unknown_outputs = 0;
    int      cycles = 0;
    realtime strobe_rises [$];
    realtime strobe_falls [$];

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .en_in(en_in), .flag(flag),
        .bias_en(bias_en), .det_en(det_en), .cmp_clk(cmp_clk), .sdo(sdo), .done(done)
    );

    // FRONT-END MODELS
    seqbench_model good_part (
        .bias_en(bias_en), .det_en(det_en), .cmp_clk(cmp_clk), .flag(model_flags[GOOD])
    );
    seqbench_model #(.FINAL_MV(0.0)) dead_lo (
        .bias_en(bias_en), .det_en(det_en), .cmp_clk(cmp_clk), .flag(model_flags[DEAD])
    );
    seqbench_model #(.FINAL_MV(120.0)) weak_lo (
        .bias_en(bias_en), .det_en(det_en), .cmp_clk(cmp_clk), .flag(model_flags[WEAK])
    );
    seqbench_model #(.START_DELAY_NS(4500.0), .GROWTH_NS(100.0)) late_lo (
        .bias_en(bias_en), .det_en(det_en), .cmp_clk(cmp_clk), .flag(model_flags[LATE])
    );
    seqbench_model #(.STUCK(1'b1), .STUCK_LEVEL(1'b1)) stuck_one (
        .bias_en(bias_en), .det_en(det_en), .cmp_clk(cmp_clk), .flag(model_flags[STUCK_ONE])
    );
    seqbench_model #(.STUCK(1'b1), .STUCK_LEVEL(1'b0)) stuck_zero (
        .bias_en(bias_en), .det_en(det_en), .cmp_clk(cmp_clk), .flag(model_flags[STUCK_ZERO])
    );

    assign flag = (source == UNKNOWN) ? 1'bx : model_flags[source];

    // CLOCK
    // Unknown through the first part of the reset test, then rising edges on whole microseconds.
    initial begin
        #1500;
        forever begin
            clk = 1'b0;
            #(PERIOD / 2);
            clk = 1'b1;
            #(PERIOD / 2);
        end
    end

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "cycle limit of %0d clocks reached", CYCLE_LIMIT);
    end

    always @(posedge cmp_clk) strobe_rises.push_back($realtime);
    always @(negedge cmp_clk) strobe_falls.push_back($realtime);

    // HELPERS
    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    task automatic wait_until(input realtime moment);
        if (moment > $realtime)
            #(moment - $realtime);
    endtask

    function automatic logic [4:0] outputs();
        return {bias_en, det_en, cmp_clk, sdo, done};
    endfunction

    // reset and idle values, with bias_en following en_in
    function automatic bit at_rest();
        return outputs() === {en_in, 4'b0000};
    endfunction

    // RESET TEST
    // Every input starts unknown. det_en, cmp_clk, sdo and done come from registers and must be known as soon
    // as rst_n falls, with the clock, test_en, en_in and flag unknown. bias_en is en_in OR a reset register, so
    // it is judged once en_in is driven. After the release, with test_en and en_in low and the flag still
    // unknown, all five must stay known.
    string output_names [5] = '{"done", "sdo", "cmp_clk", "det_en", "bias_en"};
    logic [4:0] unknown_seen = '0;
    bit         reset_values_wrong = 0;

    task automatic judge_known(input logic [4:0] judged);
        logic [4:0] levels;
        levels = outputs();
        for (int index = 0; index < 5; index++) begin
            if (judged[index] && $isunknown(levels[index]) && !unknown_seen[index]) begin
                unknown_seen[index] = 1'b1;
                $display("reset: %s is %b at %0.0f ns", output_names[index], levels[index], $realtime);
            end
            if (judged[index] && !$isunknown(levels[index]) && !$isunknown(en_in) &&
                levels[index] !== (index == 4 ? en_in : 1'b0) && !reset_values_wrong) begin
                reset_values_wrong = 1;
                $display("reset: %s is %b at %0.0f ns, not its reset value", output_names[index],
                         levels[index], $realtime);
            end
        end
    endtask

    task automatic reset_test();
        #200;
        rst_n = 1'b0;
        #1;
        judge_known(5'b01111);
        $display("reset: bias_en is %b while en_in is %b", bias_en, en_in);

        // clock starts, other inputs unknown
        while ($realtime < 5400.0) begin
            #250;
            judge_known(5'b01111);
        end

        // en_in driven, still in reset
        wait_until(5500.0);
        en_in = 1'b0;
        repeat (2) begin
            #250;
            judge_known(5'b11111);
        end
        en_in = 1'b1;
        repeat (2) begin
            #250;
            judge_known(5'b11111);
        end
        en_in = 1'b0;
        test_en = 1'b0;

        // released, flag still unknown
        @(negedge clk);
        rst_n = 1'b1;
        repeat (16) begin
            #250;
            judge_known(5'b11111);
        end

        unknown_outputs = $countones(unknown_seen);
        if (reset_values_wrong)
            fail("reset test: an output left its reset value");
        $display("reset test: %0d outputs unknown after reset", unknown_outputs);
    endtask

    // STARTS
    task automatic clear_strobes();
        strobe_rises.delete();
        strobe_falls.delete();
    endtask

    task automatic start_from_reset(input int flag_source, output realtime start_edge);
        @(negedge clk);
        source = flag_source;
        test_en = 1'b1;
        rst_n = 1'b0;
        #1;
        if (!at_rest())
            fail($sformatf("reset with test_en high: outputs %b", outputs()));
        @(negedge clk);
        clear_strobes();
        rst_n = 1'b1;
        @(posedge clk);
        start_edge = $realtime;
    endtask

    task automatic start_by_edge(input int flag_source, output realtime start_edge);
        @(negedge clk);
        source = flag_source;
        test_en = 1'b0;
        repeat (2) @(negedge clk);
        clear_strobes();
        test_en = 1'b1;
        @(posedge clk);
        start_edge = $realtime;
    endtask

    // SEQUENCE CHECK
    // Outputs are sampled a quarter and three quarters into every clock from the start edge, and the strobe
    // edges are compared with their exact times.
    task automatic check_sequence(input string name, input logic [7:0] expected_word, input bit enable_held,
                                  input realtime start_edge);
        logic [7:0] word;
        logic       bit_level;
        string      first_miss [4];  // bias_en, det_en, sdo, done
        logic [3:0] expected;
        logic [3:0] seen;
        int         case_failures;
        bit         times_right;

        case_failures = failures;
        word = 'x;
        for (int index = 0; index < 4; index++)
            first_miss[index] = "";

        for (int step = 0; step < WINDOW; step++) begin
            for (int half = 0; half < 2; half++) begin
                wait_until(start_edge + step * PERIOD + (half == 0 ? 250.0 : 750.0));
                seen = {bias_en, det_en, sdo, done};

                expected[3] = enable_held || (step >= 2 && step <= 9);
                expected[2] = step >= 2 && step <= 9;
                expected[0] = step >= 19;
                if (step >= 11 && step <= 18) begin
                    if (half == 0) begin
                        bit_level = sdo;
                        word[18 - step] = sdo;
                    end
                    expected[1] = bit_level;
                end else begin
                    expected[1] = 1'b0;
                end

                for (int index = 0; index < 4; index++)
                    if (seen[index] !== expected[index] && first_miss[index] == "")
                        first_miss[index] = $sformatf("%b in step %0d.%0d, expected %b", seen[index], step,
                                                      half == 0 ? 25 : 75, expected[index]);
            end
        end

        if (word !== expected_word)
            fail($sformatf("%s: word %b, expected %b", name, word, expected_word));

        if (strobe_rises.size() != 5)
            fail($sformatf("%s: %0d strobes, expected 5", name, strobe_rises.size()));

        times_right = strobe_rises.size() == 5 && strobe_falls.size() == 5;
        for (int index = 0; index < 5 && times_right; index++)
            times_right = strobe_rises[index] == start_edge + strobe_steps[index] * PERIOD &&
                          strobe_falls[index] == start_edge + strobe_steps[index] * PERIOD + PERIOD / 2;
        if (!times_right) begin
            fail($sformatf("%s: strobe edges not at steps 1, 6, 7, 8 and 9, each half a clock wide", name));
            foreach (strobe_rises[index])
                $display("  strobe rises in step %0.2f", (strobe_rises[index] - start_edge) / PERIOD);
            foreach (strobe_falls[index])
                $display("  strobe falls in step %0.2f", (strobe_falls[index] - start_edge) / PERIOD);
        end

        if (first_miss[3] != "")
            fail($sformatf("%s: bias_en %s", name, first_miss[3]));
        if (first_miss[2] != "")
            fail($sformatf("%s: det_en %s", name, first_miss[2]));
        if (first_miss[1] != "")
            fail($sformatf("%s: sdo %s", name, first_miss[1]));
        if (first_miss[0] != "")
            fail($sformatf("%s: done %s", name, first_miss[0]));

        $display("%s: word %b, %0d strobes, %0d failed checks", name, word, strobe_rises.size(),
                 failures - case_failures);
    endtask

    task automatic run_case(input string name, input int flag_source, input logic [7:0] expected_word);
        realtime start_edge;
        start_by_edge(flag_source, start_edge);
        check_sequence(name, expected_word, 1'b0, start_edge);
    endtask

    // RESET IN A SEQUENCE
    // The reset comes in the middle of a clock, and the outputs that it must clear are checked high first.
    task automatic reset_in_sequence(input string name, input int step, input logic [4:0] high_before);
        realtime start_edge;
        bit      stayed;

        start_by_edge(GOOD, start_edge);
        wait_until(start_edge + step * PERIOD + 200.0);
        if ((outputs() & high_before) !== high_before)
            fail($sformatf("%s: outputs %b before the reset, expected %b high", name, outputs(), high_before));

        rst_n = 1'b0;
        test_en = 1'b0;
        #1;
        if (!at_rest())
            fail($sformatf("%s: outputs %b just after rst_n fell", name, outputs()));

        stayed = 1;
        repeat (8) begin
            #250;
            stayed &= at_rest();
        end
        @(negedge clk);
        rst_n = 1'b1;
        repeat (8) begin
            #250;
            stayed &= at_rest();
        end
        if (!stayed)
            fail($sformatf("%s: outputs left their reset values in or after the reset", name));
        $display("%s: outputs cleared", name);
    endtask

    // CASES
    initial begin
        realtime start_edge;

        reset_test();

        start_from_reset(GOOD, start_edge);
        check_sequence("good part, test_en high through reset", PASS_WORD, 1'b0, start_edge);
        run_case("good part, second run", GOOD, PASS_WORD);
        run_case("dead LO", DEAD, NO_LO_WORD);
        run_case("weak LO", WEAK, NO_LO_WORD);
        run_case("LO starting after the first LO strobe", LATE, LATE_WORD);
        run_case("flag stuck at 1", STUCK_ONE, STUCK_WORD);
        run_case("flag stuck at 0", STUCK_ZERO, NO_LO_WORD);

        // test_en rises again in the LO strobes and in the shift
        start_by_edge(GOOD, start_edge);
        fork
            check_sequence("test_en raised again in the sequence", PASS_WORD, 1'b0, start_edge);
            begin
                wait_until(start_edge + 4.5 * PERIOD);
                test_en = 1'b0;
                wait_until(start_edge + 5.5 * PERIOD);
                test_en = 1'b1;
                wait_until(start_edge + 13.5 * PERIOD);
                test_en = 1'b0;
                wait_until(start_edge + 14.5 * PERIOD);
                test_en = 1'b1;
            end
        join

        reset_in_sequence("reset in the strobe of step 7", 7, 5'b11100);
        reset_in_sequence("reset in the first shifted bit", 11, 5'b00010);
        run_case("good part after the resets", GOOD, PASS_WORD);

        // en_in high from before the start to after done
        @(negedge clk);
        en_in = 1'b1;
        start_by_edge(GOOD, start_edge);
        check_sequence("en_in high through the test", PASS_WORD, 1'b1, start_edge);
        en_in = 1'b0;
        #1;
        if (bias_en !== 1'b0)
            fail("en_in falling after the test does not clear bias_en");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
