`timescale 1ns / 1ps

module sequencer_tb;

    // flag model: good, stuck (flag stuck at 1), dead (LO never starts)
    string mode;
    integer runs_wanted;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test_en = 1'b1;   // held high through reset, so the first run starts on its own
    logic en_in = 1'b0;
    logic flag = 1'b1;      // latch starts set
    logic bias_en, det_en, cmp_clk, sdo, done;

    integer failures = 0;
    integer unknown_outputs = 0;
    integer strobes = 0;
    integer disabled_strobes = 0;
    realtime bias_rise = 0.0;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .en_in(en_in), .flag(flag),
        .bias_en(bias_en), .det_en(det_en), .cmp_clk(cmp_clk), .sdo(sdo), .done(done)
    );

    always #500 clk = ~clk;

    // OUTPUTS NEVER UNKNOWN AFTER RESET
    always @(clk or posedge rst_n) begin
        #1;
        if (rst_n && ^{bias_en, det_en, cmp_clk, sdo, done} === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            $display("unknown output at %0.0f ns: %b", $realtime, {bias_en, det_en, cmp_clk, sdo, done});
        end
    end

    always @(posedge bias_en) bias_rise = $realtime;

    // COMPARATOR AND DETECTOR MODEL
    // The LO counts as detected only 3.5 us after the bias enable, so a strobe placed
    // earlier than the planned 4 us reads 0 and shows up in the word.
    always @(posedge cmp_clk) begin
        strobes = strobes + 1;
        if (!det_en)
            disabled_strobes = disabled_strobes + 1;
        if (det_en && bias_en && ($realtime - bias_rise) < 3999.0) begin
            failures = failures + 1;
            $display("strobe %0.0f ns after the bias enable, before 4 us", $realtime - bias_rise);
        end
        #5;
        if (mode == "stuck")
            flag = 1'b1;
        else if (mode == "dead")
            flag = 1'b0;
        else
            flag = det_en && bias_en && ($realtime - bias_rise) >= 3500.0;
    end

    // strobe width, so the comparator gets its reset phase
    realtime strobe_rise_time;
    always @(posedge cmp_clk) strobe_rise_time = $realtime;
    always @(negedge cmp_clk) begin
        if (rst_n && $realtime - strobe_rise_time > 600.0 || $realtime - strobe_rise_time < 400.0) begin
            failures = failures + 1;
            $display("strobe %0.0f ns wide", $realtime - strobe_rise_time);
        end
    end

    // SERIAL WORD
    // The word is framed by the header's leading 1 and read at falling clock edges.
    task automatic read_word(output logic [7:0] word);
        integer bit_index;
        integer waited;
        word = 8'd0;
        waited = 0;
        while (sdo !== 1'b1 && waited < 40) begin
            @(negedge clk);
            waited = waited + 1;
        end
        if (sdo !== 1'b1) begin
            failures = failures + 1;
            $display("sdo never shifted a word");
            word = 8'hxx;
        end else begin
            for (bit_index = 7; bit_index >= 0; bit_index = bit_index - 1) begin
                word[bit_index] = sdo;
                if (bias_en || det_en) begin
                    failures = failures + 1;
                    $display("bias or detector on while shifting at %0.0f ns", $realtime);
                end
                @(negedge clk);
            end
            @(posedge clk);
            #1;
            if (done !== 1'b1) begin
                failures = failures + 1;
                $display("done not asserted after the word");
            end
        end
    endtask

    task automatic run_sequence(input integer run_index);
        logic [7:0] word;
        integer strobes_before;
        integer disabled_before;
        strobes_before = strobes;
        disabled_before = disabled_strobes;
        read_word(word);
        $display("word%0d = %0d (%b)", run_index, word, word);
        if (strobes - strobes_before != 5) begin
            failures = failures + 1;
            $display("run %0d gave %0d strobes", run_index, strobes - strobes_before);
        end
        if (disabled_strobes - disabled_before != 1) begin
            failures = failures + 1;
            $display("run %0d gave %0d strobes with the detector disabled",
                     run_index, disabled_strobes - disabled_before);
        end
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode))
            mode = "good";
        if (!$value$plusargs("runs=%d", runs_wanted))
            runs_wanted = 2;

        // RESET
        #2300;
        if (cmp_clk !== 1'b0 || sdo !== 1'b0 || done !== 1'b0 || det_en !== 1'b0 || bias_en !== 1'b0) begin
            failures = failures + 1;
            $display("outputs not cleared by reset");
        end
        rst_n = 1'b1;

        // FIRST RUN, test_en held high from reset
        run_sequence(1);

        // NORMAL MODE ENABLE PASSES THROUGH
        #3000;
        en_in = 1'b1;
        #10;
        if (bias_en !== 1'b1 || det_en !== 1'b0) begin
            failures = failures + 1;
            $display("en_in does not reach bias_en alone");
        end
        en_in = 1'b0;

        // FURTHER RUNS, one rising edge each, no reset
        for (integer run = 2; run <= runs_wanted; run = run + 1) begin
            test_en = 1'b0;
            #4000;
            test_en = 1'b1;
            run_sequence(run);
        end

        #5000;
        if (done !== 1'b1 || bias_en !== 1'b0 || det_en !== 1'b0 || cmp_clk !== 1'b0) begin
            failures = failures + 1;
            $display("sequencer not idle after the last run");
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #200000;
        $display("time-out");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
