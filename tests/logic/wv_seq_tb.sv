// ============================================================================
// wv_seq_tb.sv   Self-checking bench of the start-up sequencer
// ============================================================================

`timescale 1ns / 1ps

module wv_seq_tb;

    // Output codes {PUMP_EN, HOLD, WEAK, STRONG, READY}
    localparam logic [4:0] OUT_RESET  = 5'b01000;
    localparam logic [4:0] OUT_CHARGE = 5'b11000;
    localparam logic [4:0] OUT_GAP    = 5'b10000;
    localparam logic [4:0] OUT_WEAK   = 5'b10100;
    localparam logic [4:0] OUT_RUN    = 5'b10111;
    localparam logic [4:0] OUT_PARKED = 5'b00111;

    localparam logic [2:0] ST_RESET   = 3'b000;
    localparam logic [2:0] ST_CHARGE  = 3'b001;
    localparam logic [2:0] ST_GAP     = 3'b011;
    localparam logic [2:0] ST_WEAK    = 3'b010;
    localparam logic [2:0] ST_RUN     = 3'b110;

    // Phase lengths in clock cycles
    // RESET counts the two edges that the release takes through the
    // synchroniser; the third edge after release enters CHARGE.
    localparam int SYNC_CYCLES   = 2;
    localparam int CHARGE_CYCLES = 16;
    localparam int GAP_CYCLES    = 1;
    localparam int WEAK_CYCLES   = 32;
    localparam int RUN_FIRST     = SYNC_CYCLES + CHARGE_CYCLES + GAP_CYCLES + WEAK_CYCLES + 1;
    localparam int RUN_CYCLES    = 8;

    localparam real PERIOD  = 1000.0;
    localparam real QUARTER = PERIOD / 4.0;
    localparam real SETTLE  = 0.001;

    localparam int MAX_MESSAGES = 30;

    logic CLK;
    logic RST_N;
    logic BURST;
    logic DET;
    logic DEEP;
    wire  PUMP_EN, HOLD, WEAK, STRONG, READY;
    wire  [4:0] outputs = {PUMP_EN, HOLD, WEAK, STRONG, READY};

    int failures;
    int checks;
    int cases_done;
    int edges_since_release;
    bit armed;
    logic [2:0] forced_code;

    wv_seq dut (
        .CLK     (CLK),
        .RST_N   (RST_N),
        .BURST   (BURST),
        .DET     (DET),
        .DEEP    (DEEP),
        .PUMP_EN (PUMP_EN),
        .HOLD    (HOLD),
        .WEAK    (WEAK),
        .STRONG  (STRONG),
        .READY   (READY)
    );

    // ------------------------------------------------------------------------
    // Reporting
    // ------------------------------------------------------------------------

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_MESSAGES)
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        else if (failures == MAX_MESSAGES + 1)
            $display("further failures not shown");
    endtask

    task automatic expect_outputs(input logic [4:0] expected, input string where);
        checks++;
        if (outputs !== expected)
            fail($sformatf("%s: outputs %b, expected %b", where, outputs, expected));
    endtask

    function automatic string phase_name(input logic [4:0] code);
        case (code)
            OUT_RESET:  return "RESET";
            OUT_CHARGE: return "CHARGE";
            OUT_GAP:    return "GAP";
            OUT_WEAK:   return "WEAK";
            OUT_RUN:    return "RUN";
            OUT_PARKED: return "RUN parked";
            default:    return $sformatf("%b", code);
        endcase
    endfunction

    function automatic logic [4:0] expected_after(input int edges);
        if (edges <= SYNC_CYCLES)
            return OUT_RESET;
        if (edges <= SYNC_CYCLES + CHARGE_CYCLES)
            return OUT_CHARGE;
        if (edges <= SYNC_CYCLES + CHARGE_CYCLES + GAP_CYCLES)
            return OUT_GAP;
        if (edges < RUN_FIRST)
            return OUT_WEAK;
        return OUT_RUN;
    endfunction

    // ------------------------------------------------------------------------
    // Reference of PUMP_EN
    // ------------------------------------------------------------------------

    logic [1:0] burst_model;
    logic       pump_model;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            burst_model <= 2'b00;
        else
            burst_model <= {burst_model[0], BURST};
    end

    always @(negedge CLK or negedge RST_N) begin
        if (!RST_N)
            pump_model <= 1'b0;
        else
            case (dut.state)
                ST_CHARGE, ST_GAP, ST_WEAK: pump_model <= 1'b1;
                ST_RUN:                     pump_model <= !burst_model[1] || DET || DEEP;
                default:                    pump_model <= 1'b0;
            endcase
    end

    // PUMP_EN may move with CLK high only when RST_N clears it. The check
    // runs at the instant of the change, so a move on the rising edge is
    // seen with CLK already high.
    always @(PUMP_EN) begin
        if (armed) begin
            checks++;
            if (CLK !== 1'b0 && RST_N !== 1'b0)
                fail($sformatf("PUMP_EN moved to %b with CLK %b", PUMP_EN, CLK));
        end
    end

    // ------------------------------------------------------------------------
    // Checks on every change
    // ------------------------------------------------------------------------
    // Each check runs 1 ps after a change, once every zero-delay update of
    // that instant has settled. The bench never moves two inputs within 1 ps.
    // Checks start with the first assertion of RST_N.

    always @(PUMP_EN, HOLD, WEAK, STRONG, READY, RST_N, dut.state, pump_model) begin
        #(SETTLE);
        if (armed)
            check_decode();
    end

    task automatic check_decode();
        logic [2:0] state;
        state = dut.state;
        checks++;
        if ($isunknown(outputs))
            fail($sformatf("unknown output %b", outputs));
        if (HOLD === 1'b1 && (WEAK === 1'b1 || STRONG === 1'b1))
            fail($sformatf("HOLD with a bulk switch, outputs %b, state %b", outputs, state));
        if (READY !== (state === ST_RUN))
            fail($sformatf("READY %b in state %b", READY, state));
        if (RST_N === 1'b0) begin
            if (outputs !== OUT_RESET)
                fail($sformatf("outputs %b under reset, expected %b", outputs, OUT_RESET));
        end else begin
            // PUMP_EN is registered on the falling edge, so only the other
            // four outputs follow the state at once.
            if (PUMP_EN !== pump_model)
                fail($sformatf("PUMP_EN %b, reference %b, state %b", PUMP_EN, pump_model, state));
            case (state)
                ST_RESET:  if (outputs[3:0] !== OUT_RESET[3:0])  fail($sformatf("outputs %b in RESET", outputs));
                ST_CHARGE: if (outputs[3:0] !== OUT_CHARGE[3:0]) fail($sformatf("outputs %b in CHARGE", outputs));
                ST_GAP:    if (outputs[3:0] !== OUT_GAP[3:0])    fail($sformatf("outputs %b in GAP", outputs));
                ST_WEAK:   if (outputs[3:0] !== OUT_WEAK[3:0])   fail($sformatf("outputs %b in WEAK", outputs));
                ST_RUN:    if (outputs[3:0] !== OUT_RUN[3:0])    fail($sformatf("outputs %b in RUN", outputs));
                default:
                    if ({WEAK, STRONG, READY} !== 3'b000)
                        fail($sformatf("outputs %b in unused state %b", outputs, state));
            endcase
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // A cycle is a rising edge a quarter period in, a falling edge at three
    // quarters and a sample an eighth later, once PUMP_EN has taken the
    // falling edge. RST_N, BURST, DET and DEEP move only between cycles or,
    // with the clock held high, at the half.

    task automatic clock_cycle(output logic [4:0] sample);
        #(QUARTER) CLK = 1'b1;
        edges_since_release++;
        #(2.0 * QUARTER) CLK = 1'b0;
        #(QUARTER / 2.0) sample = outputs;
        #(QUARTER / 2.0);
    endtask

    task automatic advance(input int cycles, input string label);
        logic [4:0] sample;
        repeat (cycles) begin
            clock_cycle(sample);
            checks++;
            if (sample !== expected_after(edges_since_release))
                fail($sformatf("%s: edge %0d after release gave %s, expected %s", label,
                               edges_since_release, phase_name(sample),
                               phase_name(expected_after(edges_since_release))));
        end
    endtask

    task automatic release_reset();
        RST_N = 1'b1;
        edges_since_release = 0;
        #(SETTLE) expect_outputs(OUT_RESET, "at release");
    endtask

    // Asserts RST_N and holds it for four periods. Mode 0 keeps the clock
    // running, mode 1 stops it low and mode 2 stops it high.
    task automatic assert_reset(input int mode, input string label);
        logic [4:0] sample;
        if (mode == 2) begin
            #(QUARTER) CLK = 1'b1;
            edges_since_release++;
            #(QUARTER);
        end
        RST_N = 1'b0;
        #(SETTLE);
        checks++;
        if (HOLD !== 1'b1)
            fail($sformatf("%s: HOLD %b at once after RST_N fell", label, HOLD));
        expect_outputs(OUT_RESET, {label, ", at once after RST_N fell"});

        // The BURST synchroniser shows at no output before RUN, so it is
        // read inside the design.
        checks++;
        if (dut.burst_sync !== 2'b00)
            fail($sformatf("%s: BURST synchroniser %b at once after RST_N fell", label,
                           dut.burst_sync));
        if (mode == 0) begin
            #(PERIOD - SETTLE);
            repeat (4) begin
                clock_cycle(sample);
                checks++;
                if (sample !== OUT_RESET)
                    fail($sformatf("%s: %s under reset with the clock running", label,
                                   phase_name(sample)));
            end
        end else begin
            #(4.0 * PERIOD);
            expect_outputs(OUT_RESET, {label, ", under reset with the clock stopped"});
        end
    endtask

    // Releases RST_N in the given clock mode and checks the whole sequence by
    // the counted length of each phase, ending in run_code. With the clock
    // stopped the outputs must stay in RESET until it restarts.
    task automatic check_sequence(input int mode, input logic [4:0] run_code, input string label);
        logic [4:0] sample;
        logic [4:0] codes   [0:15];
        int         lengths [0:15];
        int         phases;
        logic [4:0] run_count;

        release_reset();
        if (mode != 0) begin
            #(3.0 * PERIOD);
            expect_outputs(OUT_RESET, {label, ", released with the clock stopped"});
            if (mode == 2) begin
                #(QUARTER) CLK = 1'b0;
                #(3.0 * QUARTER);
            end
        end

        phases = 0;
        repeat (RUN_FIRST - 1 + RUN_CYCLES) begin
            clock_cycle(sample);
            if (phases > 0 && codes[phases - 1] === sample)
                lengths[phases - 1]++;
            else if (phases < 16) begin
                codes[phases] = sample;
                lengths[phases] = 1;
                phases++;
            end
            if (sample === run_code) begin
                if (lengths[phases - 1] == 1)
                    run_count = dut.count;
                else if (dut.count !== run_count)
                    fail($sformatf("%s: counter moved in RUN", label));
            end
        end

        checks++;
        if (phases != 5
            || codes[0] !== OUT_RESET  || lengths[0] != SYNC_CYCLES
            || codes[1] !== OUT_CHARGE || lengths[1] != CHARGE_CYCLES
            || codes[2] !== OUT_GAP    || lengths[2] != GAP_CYCLES
            || codes[3] !== OUT_WEAK   || lengths[3] != WEAK_CYCLES
            || codes[4] !== run_code   || lengths[4] != RUN_CYCLES) begin
            fail($sformatf("%s: sequence after release", label));
            for (int index = 0; index < phases; index++)
                $display("    %-7s %0d cycles", phase_name(codes[index]), lengths[index]);
        end
    endtask

    // ------------------------------------------------------------------------
    // Unused state codes
    // ------------------------------------------------------------------------
    // The code is forced onto the state register between edges and released
    // at once, so the register keeps it until the next edge.

    task automatic check_unused(input logic [2:0] code, input int context_edges,
                                input bit reset_in_code);
        logic [4:0] sample;
        string      label;
        label = $sformatf("unused code %b after %0d edges", code, context_edges);

        assert_reset(0, {label, ", preparation"});
        release_reset();
        advance(context_edges, label);
        forced_code = code;
        force dut.state = forced_code;
        #(SETTLE) release dut.state;
        #(SETTLE);
        checks++;
        if (dut.state !== code)
            fail($sformatf("%s: state did not take the code", label));

        if (reset_in_code) begin
            assert_reset(1, {label, ", reset"});
            return;
        end

        clock_cycle(sample);
        checks++;
        if (dut.state !== ST_RESET || sample !== OUT_RESET)
            fail($sformatf("%s: next state %b, outputs %s", label, dut.state, phase_name(sample)));
        clock_cycle(sample);
        checks++;
        if (dut.state !== ST_CHARGE || sample !== OUT_CHARGE)
            fail($sformatf("%s: second state %b, outputs %s", label, dut.state, phase_name(sample)));

        // The counter keeps its value through the recovery, so CHARGE can be
        // shorter or longer than 16 cycles here. Only the arrival in RUN is
        // checked.
        begin
            int cycles;
            cycles = 0;
            while (READY !== 1'b1 && cycles < 2 * RUN_FIRST) begin
                clock_cycle(sample);
                cycles++;
            end
            checks++;
            if (READY !== 1'b1)
                fail($sformatf("%s: RUN not reached after recovery", label));
        end
    endtask

    // ------------------------------------------------------------------------
    // Burst mode
    // ------------------------------------------------------------------------

    // Resets, then runs the sequence with BURST low into RUN.
    task automatic enter_run(input string label);
        assert_reset(0, {label, ", preparation"});
        BURST = 1'b0;
        DET = 1'b1;
        DEEP = 1'b0;
        release_reset();
        advance(RUN_FIRST + 1, label);
    endtask

    // Runs whole cycles and checks PUMP_EN after the last one.
    task automatic cycles_then_pump(input int cycles, input logic expected, input string label);
        logic [4:0] sample;
        repeat (cycles) clock_cycle(sample);
        checks++;
        if (sample !== {expected, OUT_RUN[3:0]})
            fail($sformatf("%s: outputs %b, expected PUMP_EN %b in RUN", label, sample, expected));
    endtask

    // One cycle in RUN with BURST synchronised. DET takes det_value at
    // det_time into the cycle and DEEP takes deep_value at deep_time. PUMP_EN
    // must hold its value up to the falling edge, then show DET or DEEP as
    // they were at that edge for the rest of the cycle.
    task automatic det_cycle(input logic det_value, input real det_time,
                             input logic deep_value, input real deep_time, input string label);
        logic held;
        logic taken;
        logic det_at_edge;
        logic deep_at_edge;
        held = PUMP_EN;
        det_at_edge = (det_time < 3.0 * QUARTER) ? det_value : DET;
        deep_at_edge = (deep_time < 3.0 * QUARTER) ? deep_value : DEEP;
        fork
            #(det_time) DET = det_value;
            #(deep_time) DEEP = deep_value;
            begin
                #(QUARTER) CLK = 1'b1;
                edges_since_release++;
                #(2.0 * QUARTER - SETTLE);
                checks++;
                if (PUMP_EN !== held)
                    fail($sformatf("%s: PUMP_EN %b before the falling edge, was %b", label,
                                   PUMP_EN, held));
                #(SETTLE) CLK = 1'b0;
                #(SETTLE) taken = PUMP_EN;
                checks++;
                if (taken !== (det_at_edge || deep_at_edge))
                    fail($sformatf("%s: PUMP_EN %b after the falling edge, DET was %b, DEEP %b",
                                   label, taken, det_at_edge, deep_at_edge));
                #(QUARTER - 2.0 * SETTLE);
                checks++;
                if (PUMP_EN !== taken || READY !== 1'b1)
                    fail($sformatf("%s: PUMP_EN %b READY %b at the end of the cycle", label,
                                   PUMP_EN, READY));
            end
        join
    endtask

    // BURST passes two rising edges, then PUMP_EN follows DET or DEEP on
    // every falling edge, including an edge of either just before or just
    // after it. Lowering BURST brings back PUMP_EN after the same two edges,
    // whatever DET and DEEP do.
    task automatic check_burst_run();
        localparam int PATTERN_CYCLES = 24;
        logic [PATTERN_CYCLES-1:0] pattern;
        logic [PATTERN_CYCLES-1:0] deep_pattern;
        real  det_times [0:3];
        real  deep_times [0:2];
        string label;
        label = "burst in RUN";
        pattern = 24'b1011_0010_1110_0100_0110_1001;
        deep_pattern = 24'b0110_1100_0011_0101_1000_1110;
        det_times = '{2.0 * QUARTER, 3.0 * QUARTER - 10.0, 3.5 * QUARTER, 0.5 * QUARTER};
        deep_times = '{3.0 * QUARTER - 5.0, 3.0 * QUARTER + 5.0, 1.5 * QUARTER};

        enter_run(label);
        DET = 1'b0;
        cycles_then_pump(1, 1'b1, {label, ", first edge after BURST rose"});
        BURST = 1'b1;
        cycles_then_pump(1, 1'b1, {label, ", first edge after BURST rose"});
        cycles_then_pump(1, 1'b0, {label, ", second edge after BURST rose"});
        cycles_then_pump(3, 1'b0, {label, ", parked"});

        for (int index = 0; index < PATTERN_CYCLES; index++)
            det_cycle(pattern[index], det_times[index % 4], deep_pattern[index],
                      deep_times[index % 3], $sformatf("%s, DET and DEEP cycle %0d", label, index));

        DET = 1'b0;
        DEEP = 1'b0;
        cycles_then_pump(1, 1'b0, {label, ", DET and DEEP low"});
        BURST = 1'b0;
        cycles_then_pump(1, 1'b0, {label, ", first edge after BURST fell"});
        cycles_then_pump(1, 1'b1, {label, ", second edge after BURST fell"});
        cycles_then_pump(3, 1'b1, {label, ", BURST low with DET low"});
        DEEP = 1'b1;
        cycles_then_pump(2, 1'b1, {label, ", BURST low with DEEP high"});
        DEEP = 1'b0;
    endtask

    // With BURST high from before release, CHARGE, GAP and WEAK must run as
    // in continuous mode while DET and DEEP toggle, and RUN then parks the
    // pump.
    task automatic check_burst_start(input bit toggle, input string label);
        assert_reset(0, {label, ", preparation"});
        BURST = 1'b1;
        DET = 1'b0;
        DEEP = 1'b0;
        fork
            check_sequence(0, OUT_PARKED, label);
            if (toggle) begin
                // Every 300 ns keeps each move at least 50 ns from a clock
                // edge, and DET and DEEP are low again before the first
                // falling edge in RUN. Every third move is DEEP's.
                int moves;
                moves = 0;
                forever begin
                    #(0.3 * PERIOD);
                    if (dut.state === ST_RUN)
                        break;
                    if (moves % 3 == 2)
                        DEEP = !DEEP;
                    else
                        DET = !DET;
                    moves++;
                end
                DET = 1'b0;
                DEEP = 1'b0;
            end
        join
    endtask

    // RST_N in RUN with BURST high, parked or in a burst, in each clock
    // mode. The sequence that follows keeps BURST and DET where they were.
    task automatic check_burst_reset(input int mode, input bit parked);
        string label;
        label = $sformatf("reset in mode %0d while %s", mode, parked ? "parked" : "in a burst");
        enter_run(label);
        BURST = 1'b1;
        DET = !parked;
        DEEP = 1'b0;
        cycles_then_pump(3, !parked, label);
        assert_reset(mode, label);
        check_sequence(mode, parked ? OUT_PARKED : OUT_RUN, label);
        BURST = 1'b0;
        DET = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------

    localparam int STOPS = 12;
    localparam int CONTEXTS = 4;
    localparam int CASES_PLANNED = 2 + 3 * STOPS + 3 * CONTEXTS + 3 + 1 + 2 + 6;

    int stop_edges [0:STOPS-1];
    int context_edges [0:CONTEXTS-1];

    initial begin
        string label;
        stop_edges = '{0, 1, 2, 3, 10, 18, 19, 20, 36, 51, 52, 58};
        context_edges = '{10, 19, 30, 60};
        failures = 0;
        checks = 0;
        cases_done = 0;
        edges_since_release = 0;
        CLK = 1'b0;
        BURST = 1'b0;
        DET = 1'b1;
        DEEP = 1'b0;

        // Power-up with no clock
        // RST_N is low from the first nanosecond and the clock has not
        // started, so HOLD must be asserted from the gates alone.
        #(1.0) RST_N = 1'b0;
        armed = 1'b1;
        #(SETTLE);
        checks++;
        if (HOLD !== 1'b1)
            fail($sformatf("HOLD %b at power-up with no clock", HOLD));
        #(4.0 * PERIOD);
        expect_outputs(OUT_RESET, "power-up with no clock");
        cases_done++;

        // First sequence
        check_sequence(0, OUT_RUN, "first sequence");
        cases_done++;

        // Reset in every phase
        // Each stop is a number of edges after release. Mode 0 keeps the
        // clock running through reset, modes 1 and 2 stop it low and high.
        for (int mode = 0; mode < 3; mode++) begin
            for (int stop = 0; stop < STOPS; stop++) begin
                label = $sformatf("reset in mode %0d after %0d edges", mode, stop_edges[stop]);
                assert_reset(0, {label, ", preparation"});
                release_reset();
                advance(stop_edges[stop], label);
                assert_reset(mode, label);
                check_sequence(mode, OUT_RUN, label);
                cases_done++;
            end
        end

        // Unused state codes from CHARGE, GAP, WEAK and RUN
        for (int code = 4; code < 8; code++) begin
            if (code == ST_RUN)
                continue;
            for (int index = 0; index < CONTEXTS; index++) begin
                check_unused(code[2:0], context_edges[index], 1'b0);
                cases_done++;
            end
        end

        // Reset while in an unused code, with no clock
        for (int code = 4; code < 8; code++) begin
            if (code == ST_RUN)
                continue;
            check_unused(code[2:0], 60, 1'b1);
            cases_done++;
        end

        // Burst mode
        check_burst_run();
        cases_done++;
        check_burst_start(1'b0, "BURST high from release, DET low");
        cases_done++;
        check_burst_start(1'b1, "BURST high from release, DET and DEEP toggling");
        cases_done++;
        for (int mode = 0; mode < 3; mode++) begin
            check_burst_reset(mode, 1'b1);
            cases_done++;
            check_burst_reset(mode, 1'b0);
            cases_done++;
        end

        checks++;
        if (cases_done != CASES_PLANNED)
            fail($sformatf("%0d of %0d cases ran", cases_done, CASES_PLANNED));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Time-out
    initial begin
        #(2.0e7);
        fail("time-out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
