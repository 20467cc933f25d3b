// ============================================================================
// wv_seq_reset_tb.sv   Reset test of the sequencer from unknown registers
// ============================================================================

`timescale 1ns / 1ps

module wv_seq_reset_tb;

    localparam int  COPIES  = 4;
    localparam real PERIOD  = 1000.0;
    localparam real SETTLE  = 0.001;

    // Settling time after RST_N falls
    // With UNIT_DELAY each cell model of the kit delays by 1 ns, and the
    // deepest path from RST_N to an output passes a flip-flop and three gates.
    localparam real RESET_DELAY = 20.0;

    localparam int  RUN_EDGES = 70;

    localparam logic [4:0] OUT_RESET = 5'b01000;

    // Copies of the sequencer
    // 0: clock running from the start, RST_N high, then low between edges,
    //    BURST high and DET and DEEP toggling throughout
    // 1: clock stopped low, RST_N, BURST, DET and DEEP unknown, then RST_N low
    // 2: clock stopped high, RST_N, BURST, DET and DEEP unknown, then RST_N low
    // 3: clock undriven, RST_N, BURST, DET and DEEP unknown, then RST_N low
    //    and never released
    logic [COPIES-1:0] clk;
    logic [COPIES-1:0] rst_n;
    logic [COPIES-1:0] burst;
    logic [COPIES-1:0] det;
    logic [COPIES-1:0] deep;
    wire  [COPIES-1:0] pump_en, hold, weak_on, strong_on, ready;

    bit   [COPIES-1:0] watched = 0;
    bit   [COPIES-1:0] reached_run = 0;
    int   unknown_bits = 0;
    int   samples = 0;
    int   failures = 0;

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        wv_seq dut (
            .CLK     (clk[copy]),
            .RST_N   (rst_n[copy]),
            .BURST   (burst[copy]),
            .DET     (det[copy]),
            .DEEP    (deep[copy]),
            .PUMP_EN (pump_en[copy]),
            .HOLD    (hold[copy]),
            .WEAK    (weak_on[copy]),
            .STRONG  (strong_on[copy]),
            .READY   (ready[copy])
        );

        wire [4:0] outputs = {pump_en[copy], hold[copy], weak_on[copy], strong_on[copy], ready[copy]};

        // Unknown bits on every change
        always @(outputs) begin
            #(SETTLE);
            if (watched[copy])
                count_unknown(copy, outputs);
        end
    end

    task automatic count_unknown(input int copy, input logic [4:0] outputs);
        int found;
        found = 0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if ($isunknown(outputs[bit_index]))
                found++;
        samples++;
        if (found > 0 && unknown_bits < 20)
            $display("copy %0d at %0.3f ns: outputs %b", copy, $realtime, outputs);
        unknown_bits += found;
    endtask

    function automatic logic [4:0] outputs_of(input int copy);
        return {pump_en[copy], hold[copy], weak_on[copy], strong_on[copy], ready[copy]};
    endfunction

    // Periodic samples
    // Outputs that never change after reset are still counted, and every
    // output must show RESET while RST_N is low.
    always #(PERIOD / 4.0) begin
        for (int copy = 0; copy < COPIES; copy++) begin
            if (watched[copy]) begin
                count_unknown(copy, outputs_of(copy));
                if (rst_n[copy] === 1'b0 && outputs_of(copy) !== OUT_RESET) begin
                    if (failures < 20)
                        $display("copy %0d at %0.3f ns: outputs %b under reset, expected %b",
                                 copy, $realtime, outputs_of(copy), OUT_RESET);
                    failures++;
                end
            end
            if (ready[copy] === 1'b1)
                reached_run[copy] = 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Running clock of copy 0
    initial begin
        clk[0] = 1'b0;
        forever #(PERIOD / 2.0) clk[0] = ~clk[0];
    end

    // Copy 0
    // DET moves every 300 ns, so never on a clock edge, and DEEP 150 ns
    // after each move of DET.
    initial begin
        burst[0] = 1'b1;
        det[0] = 1'b0;
        forever #(0.3 * PERIOD) det[0] = ~det[0];
    end

    initial begin
        deep[0] = 1'b0;
        #(0.15 * PERIOD);
        forever #(0.3 * PERIOD) deep[0] = ~deep[0];
    end

    initial begin
        rst_n[0] = 1'b1;
        #(3.25 * PERIOD) rst_n[0] = 1'b0;
        #(RESET_DELAY) watched[0] = 1'b1;
        #(10.0 * PERIOD) rst_n[0] = 1'b1;
    end

    // Copies 1 to 3
    // Copies 1 and 2 are released with their clock still stopped, and their
    // clock is started later to run the sequence through to RUN. BURST, DET
    // and DEEP become known at the release, copy 1 in a burst and copy 2 in
    // continuous mode. PUMP_EN and STRONG come straight from registers, so
    // they show that the registers start unknown.
    initial begin
        clk[1] = 1'b0;
        clk[2] = 1'b1;
        clk[3] = 1'bz;
        rst_n[3:1] = 'x;
        burst[3:1] = 'x;
        det[3:1] = 'x;
        deep[3:1] = 'x;
        #(5.0);
        if (pump_en[3:1] !== 3'bxxx || strong_on[3:1] !== 3'bxxx) begin
            $display("registers did not start unknown, PUMP_EN %b STRONG %b",
                     pump_en[3:1], strong_on[3:1]);
            failures++;
        end
        #(5.0) rst_n[3:1] = '0;
        #(RESET_DELAY) watched[3:1] = '1;
        #(10.0 * PERIOD);
        burst[2:1] = 2'b01;
        det[2:1] = 2'b01;
        deep[2:1] = 2'b10;
        rst_n[2:1] = '1;
        #(3.0 * PERIOD);
        fork
            repeat (2 * RUN_EDGES) #(PERIOD / 2.0) clk[1] = ~clk[1];
            repeat (2 * RUN_EDGES) #(PERIOD / 2.0) clk[2] = ~clk[2];
        join
    end

    // End of test
    initial begin
        #(20.0 * PERIOD + RUN_EDGES * PERIOD);
        if (samples == 0) begin
            $display("no output was sampled");
            failures++;
        end
        for (int copy = 0; copy < 3; copy++) begin
            if (!reached_run[copy]) begin
                $display("copy %0d did not reach RUN after reset", copy);
                failures++;
            end
        end
        if (hold[3] !== 1'b1 || ready[3] !== 1'b0) begin
            $display("copy 3 left reset with no clock");
            failures++;
        end
        $display("samples = %0d", samples);
        $display("unknown_bits = %0d", unknown_bits);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
