// ============================================================================
// wv_seq.sv   Start-up sequencer of the back-bias generator
// ============================================================================

module wv_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic BURST,
    input  logic DET,
    input  logic DEEP,
    output logic PUMP_EN,
    output logic HOLD,
    output logic WEAK,
    output logic STRONG,
    output logic READY
);

    // State codes
    // Gray sequence, so one state bit changes on each step and the output
    // decode below cannot glitch on a clocked transition.
    localparam logic [2:0] ST_RESET  = 3'b000;
    localparam logic [2:0] ST_CHARGE = 3'b001;
    localparam logic [2:0] ST_GAP    = 3'b011;
    localparam logic [2:0] ST_WEAK   = 3'b010;
    localparam logic [2:0] ST_RUN    = 3'b110;

    localparam logic [4:0] COUNT_LAST = 5'd15;

    (* fsm_encoding = "none" *) logic [2:0] state;
    logic [2:0] state_next;
    logic [4:0] count;
    logic [1:0] release_sync;
    logic       released;
    logic [1:0] burst_sync;
    logic       burst_on;
    logic       pump_next;
    logic       count_enable;
    logic       count_done;

    // Reset release and BURST synchronisers
    // RST_N itself is the release stage's D input. While RST_N is low the
    // stage is held in reset anyway, so no tie cell is needed.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            release_sync <= 2'b00;
            burst_sync   <= 2'b00;
        end else begin
            release_sync <= {release_sync[0], RST_N};
            burst_sync   <= {burst_sync[0], BURST};
        end
    end

    assign released = release_sync[1];
    assign burst_on = burst_sync[1];

    // Cycle counter
    // The count is never cleared. CHARGE runs it from 0 to 15 and leaves 16,
    // GAP holds it, and WEAK runs 16 to 31 and wraps through 0 to 15, so both
    // phases end on the same terminal count after 16 and 32 cycles.
    assign count_enable = (state == ST_CHARGE) || (state == ST_WEAK);
    assign count_done   = (count == COUNT_LAST);

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            count <= '0;
        else if (count_enable)
            count <= count + 5'd1;
    end

    // Next state
    always_comb begin
        case (state)
            ST_RESET:  state_next = released   ? ST_CHARGE : ST_RESET;
            ST_CHARGE: state_next = count_done ? ST_GAP    : ST_CHARGE;
            ST_GAP:    state_next = ST_WEAK;
            ST_WEAK:   state_next = count_done ? ST_RUN    : ST_WEAK;
            ST_RUN:    state_next = ST_RUN;
            default:   state_next = ST_RESET;
        endcase
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            state <= ST_RESET;
        else
            state <= state_next;
    end

    // Pump enable
    // The register runs on the falling edge, so PUMP_EN changes only while
    // CLK is low and the clock gate of the positive driver never passes a
    // shortened high phase. DET and DEEP are sampled here with no
    // synchroniser. The clock gate ignores its enable while CLK is low, so a
    // metastable PUMP_EN has half a period to settle before it is used.
    // DEEP runs the pump after a supply fall has carried VOUT past -VDD,
    // since the inverter then carries charge back out of VOUT.
    always_comb begin
        case (state)
            ST_CHARGE, ST_GAP, ST_WEAK: pump_next = 1'b1;
            ST_RUN:                     pump_next = !burst_on || DET || DEEP;
            default:                    pump_next = 1'b0;
        endcase
    end

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N)
            PUMP_EN <= 1'b0;
        else
            PUMP_EN <= pump_next;
    end

    // Output decode
    // HOLD and WEAK take RST_N directly. HOLD is then asserted from the start
    // of reset without a clock, and WEAK cannot pulse while bits 1 and 0 fall
    // together on a reset out of GAP. STRONG is decoded from all three bits,
    // so the unused code 111 turns on neither STRONG nor READY, and HOLD and
    // a bulk switch are never on together in any code.
    assign HOLD    = !RST_N || !state[1];
    assign WEAK    = RST_N && state[1] && !state[0];
    assign STRONG  = state[2] && state[1] && !state[0];
    assign READY   = STRONG;

endmodule
