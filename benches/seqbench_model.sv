// Behavioural test path of the front end: LO envelope, detector and the StrongARM's SR latch.

`timescale 1ns / 1ps

module seqbench_model #(
    parameter real   START_DELAY_NS = 1000.0,  // bias enable to the start of LO growth
    parameter real   GROWTH_NS      = 300.0,   // envelope time constant
    parameter real   FINAL_MV       = 400.0,   // differential LO peak once grown
    parameter real   THRESHOLD_MV   = 160.0,   // detector trip
    parameter bit    STUCK          = 1'b0,    // flag held at STUCK_LEVEL
    parameter bit    STUCK_LEVEL    = 1'b0,
    parameter real   DECISION_NS    = 2.0      // strobe edge to latched flag
) (
    input  logic bias_en,
    input  logic det_en,
    input  logic cmp_clk,
    output logic flag
);

    realtime enable_time = 0.0;
    logic    latch = 1'b1;  // starts set, the state that a missed disabled strobe would pass on

    always @(posedge bias_en) enable_time = $realtime;

    function automatic real lo_peak_mv();
        real grown_ns;
        if (bias_en !== 1'b1)
            return 0.0;
        grown_ns = $realtime - enable_time - START_DELAY_NS;
        if (grown_ns <= 0.0)
            return 0.0;
        return FINAL_MV * (1.0 - $exp(-grown_ns / GROWTH_NS));
    endfunction

    // DETECTOR AND LATCH
    // With det_en low the detector outputs are forced apart, so the strobe always resolves to 0.
    always @(posedge cmp_clk)
        latch <= #(DECISION_NS) (det_en === 1'b1) && (lo_peak_mv() > THRESHOLD_MV);

    assign flag = STUCK ? STUCK_LEVEL : latch;

endmodule
