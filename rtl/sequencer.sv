// Self-test sequencer for the LO detector, clocked by the 1 MHz tester clock.

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic en_in,
    input  logic flag,
    output logic bias_en,
    output logic det_en,
    output logic cmp_clk,
    output logic sdo,
    output logic done
);

    // STEP PLAN (one step per clock)
    localparam logic [4:0] STEP_OFF_STROBE = 5'd1;   // detector disabled, bias off
    localparam logic [4:0] STEP_BIAS_ON    = 5'd2;
    localparam logic [4:0] STEP_LO_FIRST   = 5'd6;   // 4 us after the bias enable
    localparam logic [4:0] STEP_LO_LAST    = 5'd9;
    localparam logic [4:0] STEP_BIAS_OFF   = 5'd10;
    localparam logic [4:0] STEP_SHIFT      = 5'd11;
    localparam logic [4:0] STEP_DONE       = 5'd19;  // eight bits shifted out

    logic       test_en_q;
    logic       running;
    logic [4:0] step;
    logic [4:0] step_next;
    logic       bias_test;
    logic [7:0] word;
    logic       strobe_rise;
    logic       strobe_fall;
    logic       strobe_now;
    logic       capture_now;
    logic       start;

    assign start       = test_en & ~test_en_q & ~running;
    assign step_next   = step + 5'd1;
    assign strobe_now  = running && (step_next == STEP_OFF_STROBE ||
                         (step_next >= STEP_LO_FIRST && step_next <= STEP_LO_LAST));
    assign capture_now = running && (step == STEP_OFF_STROBE ||
                         (step >= STEP_LO_FIRST && step <= STEP_LO_LAST));

    assign bias_en = en_in | bias_test;

    // COMPARATOR STROBE
    // Strobes come every clock, so each must end half a period after it starts to give the
    // StrongARM its reset phase. A rising-edge toggle and a falling-edge copy are combined by
    // XOR, and only one of them changes at any clock edge, so the strobe cannot glitch.
    assign cmp_clk = strobe_rise ^ strobe_fall;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe_rise <= 1'b0;
        else if (strobe_now)
            strobe_rise <= ~strobe_rise;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe_fall <= 1'b0;
        else
            strobe_fall <= strobe_rise;
    end

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_en_q <= 1'b0;
            running   <= 1'b0;
            step      <= 5'd0;
            bias_test <= 1'b0;
            det_en    <= 1'b0;
            word      <= 8'd0;
            sdo       <= 1'b0;
            done      <= 1'b0;
        end else begin
            test_en_q <= test_en;

            if (start) begin
                running <= 1'b1;
                step    <= 5'd0;
                word    <= 8'b0000_0101;                // header, flags shift in below it
                sdo     <= 1'b0;
                done    <= 1'b0;
            end else if (running) begin
                step <= step_next;

                // flag of the strobe that ends in this step
                if (capture_now)
                    word <= {word[6:0], flag};

                if (step_next == STEP_BIAS_ON) begin
                    bias_test <= 1'b1;
                    det_en    <= 1'b1;
                end

                if (step_next == STEP_BIAS_OFF) begin
                    bias_test <= 1'b0;
                    det_en    <= 1'b0;
                end

                // serial word, MSB first
                if (step_next >= STEP_SHIFT && step_next < STEP_DONE) begin
                    sdo  <= word[7];
                    word <= {word[6:0], 1'b0};
                end

                if (step_next == STEP_DONE) begin
                    sdo     <= 1'b0;
                    done    <= 1'b1;
                    running <= 1'b0;
                end
            end
        end
    end

endmodule
