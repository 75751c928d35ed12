// =============================================================================
// sequencer.sv      bias sequencer with gated clock
// =============================================================================

`timescale 1ns/1ps

module sequencer #(
    parameter int HOLD_CYCLES   = 5,
    parameter int SWAP_CYCLES   = 4,
    parameter int SETTLE_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd_req,
    input  logic       dir_req,
    input  logic [5:0] phase,
    output logic       pd,
    output logic       dir,
    output logic [3:0] code_i,
    output logic [3:0] code_q,
    output logic       sign_i,
    output logic       sign_q,
    output logic       ready
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam int RAMP_STEP    = 4;
    localparam int HOLD_RESTART = (HOLD_CYCLES > SWAP_CYCLES) ? HOLD_CYCLES : SWAP_CYCLES;
    localparam int COUNT_MAX    = (HOLD_RESTART > SETTLE_CYCLES) ? HOLD_RESTART : SETTLE_CYCLES;
    localparam int COUNT_WIDTH  = $clog2(COUNT_MAX + 1);

    typedef logic [COUNT_WIDTH-1:0] count_t;

    typedef enum logic [2:0] {OFF, HOLD, SWAP, RAMP, SETTLE, READY} state_t;

    if (HOLD_CYCLES < 1 || SWAP_CYCLES < 1 || SETTLE_CYCLES < 1) begin : count_check
        $error("sequencer: every count must be at least one cycle");
    end

    function automatic logic [3:0] step_toward(logic [3:0] code, logic [3:0] goal);
        if (goal > code)
            return (goal - code > RAMP_STEP) ? code + 4'(RAMP_STEP) : goal;
        else
            return (code - goal > RAMP_STEP) ? code - 4'(RAMP_STEP) : goal;
    endfunction

    // -------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------

    // Every flip-flop runs on gclk, so that only the gate sees clk in
    // power-down. The raw pd_req opens the gate so that the gated
    // synchronisers are flushed while pd_sync is still high. A late or short
    // first pulse is harmless because OFF is a fixed point while pd_sync is
    // high. The gate stays open until both synchronisers hold 1, so that a
    // stopped synchroniser holds what a free-running one would.
    logic gclk, gate_enable;
    logic rst_meta, rst_sync_n;
    logic pd_meta, pd_sync;

    assign gate_enable = !pd_req || !pd || !pd_meta || !pd_sync || !rst_sync_n;

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gclk),
        .CLK  (clk),
        .GATE (gate_enable)
    );

    // -------------------------------------------------------------------------
    // Reset and power-down synchronisers
    // -------------------------------------------------------------------------

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
        else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};

    always_ff @(posedge gclk or negedge rst_sync_n)
        if (!rst_sync_n) {pd_sync, pd_meta} <= 2'b11;
        else             {pd_sync, pd_meta} <= {pd_meta, pd_req};

    // -------------------------------------------------------------------------
    // Target capture
    // -------------------------------------------------------------------------

    logic       dir_meta, dir_sync;
    logic [5:0] phase_meta, phase_sync, phase_last;
    logic       target_dir;
    logic [5:0] target_phase;
    logic       next_dir;
    logic [5:0] next_phase;

    assign next_dir   = dir_sync;
    assign next_phase = (phase_sync == phase_last) ? phase_sync : target_phase;

    always_ff @(posedge gclk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            {dir_sync, dir_meta}                 <= 2'b00;
            {phase_last, phase_sync, phase_meta} <= '0;
            target_dir                           <= 1'b0;
            target_phase                         <= '0;
        end else begin
            {dir_sync, dir_meta}                 <= {dir_meta, dir_req};
            {phase_last, phase_sync, phase_meta} <= {phase_sync, phase_meta, phase};
            target_dir                           <= next_dir;
            target_phase                         <= next_phase;
        end

    // Target codes and signs, one table for both directions
    logic       goal_sign_i, goal_sign_q;
    logic [3:0] goal_code_i, goal_code_q;

    phase_lut table_entry (
        .phase  (next_phase),
        .sign_i (goal_sign_i),
        .sign_q (goal_sign_q),
        .code_i (goal_code_i),
        .code_q (goal_code_q)
    );

    // -------------------------------------------------------------------------
    // Ramp step
    // -------------------------------------------------------------------------

    // Down to zero and across to the new direction, or up to the target
    state_t     state;
    count_t     count;
    state_t     ramp_state;
    count_t     ramp_count;
    logic       ramp_dir, ramp_sign_i, ramp_sign_q;
    logic [3:0] ramp_code_i, ramp_code_q;

    always_comb begin
        ramp_state  = RAMP;
        ramp_count  = count;
        ramp_dir    = dir;
        ramp_code_i = code_i;
        ramp_code_q = code_q;
        ramp_sign_i = sign_i;
        ramp_sign_q = sign_q;

        if (dir != next_dir) begin
            if (code_i == '0 && code_q == '0) begin
                ramp_dir   = next_dir;
                ramp_state = SWAP;
                ramp_count = count_t'(SWAP_CYCLES - 1);
            end else begin
                ramp_code_i = step_toward(code_i, 4'd0);
                ramp_code_q = step_toward(code_q, 4'd0);
            end
        end else begin
            ramp_code_i = step_toward(code_i, goal_code_i);
            ramp_code_q = step_toward(code_q, goal_code_q);
            ramp_sign_i = goal_sign_i;
            ramp_sign_q = goal_sign_q;
            if (ramp_code_i == goal_code_i && ramp_code_q == goal_code_q) begin
                ramp_state = SETTLE;
                ramp_count = count_t'(SETTLE_CYCLES - 1);
            end
        end
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // Every decision is taken against the target as it will stand after this
    // edge, so ready, dir, codes and signs agree with the target registers in
    // the same cycle.
    state_t     state_next;
    count_t     count_next;
    logic       dir_next, sign_i_next, sign_q_next;
    logic [3:0] code_i_next, code_q_next;
    logic       applied, take_ramp;

    assign applied = (code_i == goal_code_i) && (code_q == goal_code_q)
                  && (sign_i == goal_sign_i) && (sign_q == goal_sign_q);

    always_comb begin
        state_next  = state;
        count_next  = count;
        dir_next    = dir;
        code_i_next = code_i;
        code_q_next = code_q;
        sign_i_next = sign_i;
        sign_q_next = sign_q;
        take_ramp   = 1'b0;

        if (pd_sync) begin
            state_next  = OFF;
            count_next  = '0;
            code_i_next = '0;
            code_q_next = '0;
            sign_i_next = 1'b0;
            sign_q_next = 1'b0;
        end else begin
            case (state)
                OFF: begin
                    state_next = HOLD;
                    dir_next   = next_dir;
                    count_next = count_t'(HOLD_CYCLES - 1);
                end

                HOLD, SWAP: begin
                    if (dir != next_dir) begin
                        dir_next   = next_dir;
                        count_next = (state == HOLD) ? count_t'(HOLD_RESTART - 1)
                                                     : count_t'(SWAP_CYCLES - 1);
                    end else if (count != '0) begin
                        count_next = count - 1'b1;
                    end else begin
                        take_ramp = 1'b1;
                    end
                end

                RAMP: take_ramp = 1'b1;

                SETTLE, READY: begin
                    if (dir != next_dir) begin
                        take_ramp = 1'b1;
                    end else if (!applied) begin
                        code_i_next = goal_code_i;
                        code_q_next = goal_code_q;
                        sign_i_next = goal_sign_i;
                        sign_q_next = goal_sign_q;
                        state_next  = SETTLE;
                        count_next  = count_t'(SETTLE_CYCLES - 1);
                    end else if (state == SETTLE) begin
                        if (count != '0) count_next = count - 1'b1;
                        else             state_next = READY;
                    end
                end

                default: state_next = OFF;
            endcase

            if (take_ramp) begin
                state_next  = ramp_state;
                count_next  = ramp_count;
                dir_next    = ramp_dir;
                code_i_next = ramp_code_i;
                code_q_next = ramp_code_q;
                sign_i_next = ramp_sign_i;
                sign_q_next = ramp_sign_q;
            end
        end
    end

    always_ff @(posedge gclk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            state  <= OFF;
            count  <= '0;
            pd     <= 1'b1;
            dir    <= 1'b0;
            code_i <= '0;
            code_q <= '0;
            sign_i <= 1'b0;
            sign_q <= 1'b0;
            ready  <= 1'b0;
        end else begin
            state  <= state_next;
            count  <= count_next;
            pd     <= (state_next == OFF);
            dir    <= dir_next;
            code_i <= code_i_next;
            code_q <= code_q_next;
            sign_i <= sign_i_next;
            sign_q <= sign_q_next;
            ready  <= (state_next == READY);
        end

endmodule
