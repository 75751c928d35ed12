// =============================================================================
// sequencer_bench.sv      sequencer against its reference model
// =============================================================================

`timescale 1ns/1ps

module sequencer_bench;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam int HOLD_CYCLES   = 5;
    localparam int SWAP_CYCLES   = 4;
    localparam int SETTLE_CYCLES = 4;
    localparam int LIVE_CYCLES   = 40;
    localparam int MIN_HITS      = 10;
    localparam int MIN_WINDOWS   = 50;
    localparam int HISTORY       = 32;
    localparam int PLAN_SIZE     = 256;
    localparam int REPORT_LIMIT  = 20;
    localparam int SKEW_PS       = 8000;
    localparam int WORD_GAP_PS   = 11000;
    localparam int EDGE_PS       = 5000;
    localparam int WORDS         = 64;

    localparam int KINDS = 4;
    localparam int BINS  = 6;

    // Signal numbers in a stimulus plan (0 to 5 are the phase bits)
    localparam int PIN_DIR   = 10;
    localparam int PIN_PD    = 11;
    localparam int PIN_RESET = 12;

    // -------------------------------------------------------------------------
    // Pins and device
    // -------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n, pd_req, dir_req;
    logic [5:0] phase_req;
    logic       pd, dir, sign_i, sign_q, ready;
    logic [3:0] code_i, code_q;
    logic [9:0] applied;

    assign applied = {sign_i, sign_q, code_i, code_q};

    always #5 clk = ~clk;

    sequencer #(
        .HOLD_CYCLES   (HOLD_CYCLES),
        .SWAP_CYCLES   (SWAP_CYCLES),
        .SETTLE_CYCLES (SETTLE_CYCLES)
    ) dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .pd_req     (pd_req),
        .dir_req    (dir_req),
        .phase      (phase_req),
        .pd         (pd),
        .dir        (dir),
        .code_i     (code_i),
        .code_q     (code_q),
        .sign_i     (sign_i),
        .sign_q     (sign_q),
        .ready      (ready)
    );

    // -------------------------------------------------------------------------
    // Bookkeeping
    // -------------------------------------------------------------------------

    int          failures     = 0;
    int          cycles       = 0;
    int          windows      = 0;
    int          last_change  = 0;
    logic        checking     = 1'b0;
    int unsigned rng;

    int          hits [KINDS][BINS];
    string       kind_name [KINDS] = '{"word", "dir", "pd", "reset"};
    string       bin_name  [BINS]  = '{"hold", "swap", "ramp_down", "ramp_up", "settle", "ready"};

    logic [5:0]  intended [HISTORY];
    int          intended_next = 0;
    real         word_free     = 0.0;

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL %0.3f ns, cycle %0d: %s", $realtime, cycles, what);
    endtask

    task automatic remember_word(input logic [5:0] value);
        intended[intended_next] = value;
        intended_next = (intended_next + 1) % HISTORY;
    endtask

    function automatic logic was_intended(input logic [5:0] value);
        for (int index = 0; index < HISTORY; index++)
            if (intended[index] === value) return 1'b1;
        return 1'b0;
    endfunction

    function automatic int draw(input int low, input int high);
        return $dist_uniform(rng, low, high);
    endfunction

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------

    // Code table entries {sign_i, sign_q, code_i, code_q}, read from the file
    // that bench/logic.py writes from blaps/code_table.csv, so that the model
    // never sees the generated look-up table
    logic [9:0] entry [WORDS];
    int         checked [2][WORDS];

    // Stages of the bias sequence, with the wait counted up from zero
    typedef enum int {S_OFF, S_HOLD, S_SWAP, S_RAMP, S_SETTLE, S_READY} stage_t;

    stage_t     stage;
    int         waited, wait_length;
    logic       in_reset;
    logic [1:0] reset_pipe, pd_pipe, dir_pipe;
    logic [5:0] word_first, word_second, word_third;
    logic       target_dir;
    logic [5:0] target_phase;
    logic [9:0] target_word;
    logic       model_pd, model_dir, model_ready;
    logic [9:0] model_word;
    logic       pd_seen;

    function automatic logic [3:0] toward(input logic [3:0] from, input logic [3:0] goal);
        int distance;
        distance = int'(goal) - int'(from);
        if (distance > 4)  return from + 4'd4;
        if (distance < -4) return from - 4'd4;
        return goal;
    endfunction

    function automatic int bin_of();
        case (stage)
            S_HOLD:   return 0;
            S_SWAP:   return 1;
            S_RAMP:   return (model_dir != target_dir) ? 2 : 3;
            S_SETTLE: return 4;
            S_READY:  return 5;
            default:  return -1;
        endcase
    endfunction

    task automatic record(input int kind);
        int bin;
        bin = bin_of();
        if (checking && bin >= 0) hits[kind][bin]++;
    endtask

    task automatic model_clear();
        stage       = S_OFF;
        waited      = 0;
        wait_length = 0;
        pd_pipe     = 2'b11;
        dir_pipe    = 2'b00;
        word_first  = '0;
        word_second = '0;
        word_third  = '0;
        target_dir   = 1'b0;
        target_phase = '0;
        target_word  = entry[0];
        model_pd    = 1'b1;
        model_dir   = 1'b0;
        model_word  = '0;
        model_ready = 1'b0;
        pd_seen     = 1'b1;
    endtask

    task automatic start_wait(input stage_t next, input int length);
        stage       = next;
        waited      = 0;
        wait_length = length;
    endtask

    // One ramp step: down to zero and across while the direction differs,
    // otherwise towards the target, signs with the step
    task automatic ramp_step();
        logic [3:0] goal_i, goal_q, step_i, step_q;
        if (model_dir != target_dir) begin
            if (model_word[7:0] == 8'd0) begin
                model_dir = target_dir;
                start_wait(S_SWAP, SWAP_CYCLES);
            end else begin
                model_word[7:4] = toward(model_word[7:4], 4'd0);
                model_word[3:0] = toward(model_word[3:0], 4'd0);
                stage           = S_RAMP;
            end
        end else begin
            goal_i     = target_word[7:4];
            goal_q     = target_word[3:0];
            step_i     = toward(model_word[7:4], goal_i);
            step_q     = toward(model_word[3:0], goal_q);
            model_word = {target_word[9:8], step_i, step_q};
            if (step_i == goal_i && step_q == goal_q) start_wait(S_SETTLE, SETTLE_CYCLES);
            else                                      stage = S_RAMP;
        end
    endtask

    task automatic model_edge();
        logic       next_dir;
        logic [5:0] next_phase;

        // Target as it stands after this edge
        next_dir   = dir_pipe[1];
        next_phase = (word_second == word_third) ? word_second : target_phase;

        if (next_phase != target_phase) begin
            record(0);
            if (checking && !was_intended(next_phase))
                fail($sformatf("model captured phase %0d, never presented whole", next_phase));
        end
        if (next_dir != target_dir) record(1);
        if (pd_seen && stage != S_OFF) record(2);

        dir_pipe    = {dir_pipe[0], dir_req};
        word_third  = word_second;
        word_second = word_first;
        word_first  = phase_req;
        target_dir   = next_dir;
        target_phase = next_phase;
        target_word  = entry[next_phase];

        // Sequence
        if (pd_seen) begin
            stage      = S_OFF;
            model_word = '0;
        end else begin
            case (stage)
                S_OFF: begin
                    model_dir = target_dir;
                    start_wait(S_HOLD, HOLD_CYCLES);
                end

                S_HOLD, S_SWAP: begin
                    if (model_dir != target_dir) begin
                        model_dir = target_dir;
                        start_wait(stage, (stage == S_SWAP || SWAP_CYCLES > HOLD_CYCLES)
                                          ? SWAP_CYCLES : HOLD_CYCLES);
                    end else if (waited + 1 < wait_length) begin
                        waited++;
                    end else begin
                        ramp_step();
                    end
                end

                S_RAMP: ramp_step();

                S_SETTLE, S_READY: begin
                    if (model_dir != target_dir) begin
                        ramp_step();
                    end else if (model_word != target_word) begin
                        model_word = target_word;
                        start_wait(S_SETTLE, SETTLE_CYCLES);
                    end else if (stage == S_SETTLE) begin
                        if (waited + 1 < wait_length) waited++;
                        else                          stage = S_READY;
                    end
                end
            endcase
        end

        model_pd    = (stage == S_OFF);
        model_ready = (stage == S_READY);
    endtask

    // Every input is sampled with its value before the edge. The clock gate
    // passes an edge when pd_req is low, pd is low, or a pd_req synchroniser
    // stage holds 0. The synchronisers are stepped at every edge, which is
    // what a stopped synchroniser holding 1 amounts to.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            if (!in_reset) record(3);
            in_reset   = 1'b1;
            reset_pipe = 2'b00;
            model_clear();
        end else begin
            logic released, enabled, pd_sample;
            in_reset   = 1'b0;
            released   = reset_pipe[1];
            enabled    = !pd_req || !model_pd || pd_pipe != 2'b11;
            pd_sample  = pd_req;
            reset_pipe = {reset_pipe[0], 1'b1};
            if (!released) begin
                model_clear();
            end else begin
                pd_seen = pd_pipe[1];
                pd_pipe = {pd_pipe[0], pd_sample};
                if (enabled) model_edge();
            end
        end
    end

    // -------------------------------------------------------------------------
    // Checks, once a cycle at the falling edge
    // -------------------------------------------------------------------------

    logic       last_dir, last_pd;
    logic [9:0] last_applied, last_target;
    logic       last_target_dir;
    int         since_change;
    logic       reset_since_check;
    logic       live_reported = 1'b0;

    // Directed watch: applied word restricted to two values
    logic       watch_active = 1'b0;
    logic [9:0] watch_first, watch_second;

    always @(negedge rst_n) reset_since_check = 1'b1;

    always @(negedge clk) if (checking) begin
        cycles++;

        // Reference model
        if ({pd, dir, applied, ready} !== {model_pd, model_dir, model_word, model_ready})
            fail($sformatf("outputs pd %b dir %b word %03h ready %b, model pd %b dir %b word %03h ready %b",
                           pd, dir, applied, ready, model_pd, model_dir, model_word, model_ready));
        if ({dut.target_dir, dut.target_phase} !== {target_dir, target_phase})
            fail($sformatf("target registers dir %b phase %0d, model dir %b phase %0d",
                           dut.target_dir, dut.target_phase, target_dir, target_phase));

        // Ready invariant
        if ({pd, dir, applied} !== {last_pd, last_dir, last_applied}
            || {target_dir, target_word} !== {last_target_dir, last_target})
            since_change = 0;
        else
            since_change++;

        if (ready === 1'b1) begin
            if (dir !== target_dir)
                fail($sformatf("ready with dir %b, synchronised request %b", dir, target_dir));
            if (applied !== target_word)
                fail($sformatf("ready with word %03h, table entry %03h of phase %0d", applied,
                               target_word, target_phase));
            else if (dir === target_dir && pd === 1'b0)
                checked[target_dir][target_phase]++;
            if (since_change < SETTLE_CYCLES)
                fail($sformatf("ready %0d cycles after a change", since_change));
            if (!was_intended(target_phase))
                fail($sformatf("ready with phase %0d, never presented whole", target_phase));
        end

        // Power-down and reset
        if (pd === 1'b1 && (applied !== '0 || ready !== 1'b0))
            fail($sformatf("pd with word %03h, ready %b", applied, ready));
        if (pd_seen === 1'b1 && pd !== 1'b1)
            fail("synchronised pd_req without pd");
        if (rst_n === 1'b0 && {pd, dir, applied, ready} !== {1'b1, 1'b0, 10'd0, 1'b0})
            fail($sformatf("reset gives pd %b dir %b word %03h ready %b", pd, dir, applied, ready));

        // Direction changes only at zero codes
        if (!reset_since_check && dir !== last_dir
            && (last_applied[7:0] !== 8'd0 || applied[7:0] !== 8'd0))
            fail($sformatf("dir changed with codes %02h before, %02h after", last_applied[7:0], applied[7:0]));

        // Liveness with the inputs held
        if (cycles - last_change == LIVE_CYCLES) begin
            windows++;
            live_reported = 1'b0;
        end
        if (cycles - last_change >= LIVE_CYCLES && !live_reported) begin
            if (rst_n && !pd_req && ready !== 1'b1) begin
                fail($sformatf("no ready %0d cycles after the last input change", cycles - last_change));
                live_reported = 1'b1;
            end
            if ((!rst_n || pd_req) && pd !== 1'b1) begin
                fail($sformatf("no pd %0d cycles after the last input change", cycles - last_change));
                live_reported = 1'b1;
            end
        end

        if (watch_active && applied !== watch_first && applied !== watch_second)
            fail($sformatf("word %03h applied between %03h and %03h", applied, watch_first, watch_second));

        last_pd           = pd;
        last_dir          = dir;
        last_applied      = applied;
        last_target       = target_word;
        last_target_dir   = target_dir;
        reset_since_check = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------

    // Input changes are kept off the rising and falling clock edges, so the
    // model and the device sample the same value.
    task automatic off_edge();
        longint now_ps;
        now_ps = longint'($realtime * 1000.0);
        if (now_ps % EDGE_PS == 0) #0.001;
    endtask

    task automatic drive(input int pin, input logic value);
        off_edge();
        case (pin)
            PIN_DIR:   dir_req  = value;
            PIN_PD:    pd_req   = value;
            PIN_RESET: rst_n    = value;
            default:   phase_req[pin] = value;
        endcase
        last_change = cycles;
    endtask

    // Plan of timed pin changes, played in time order
    real  plan_at [PLAN_SIZE];
    int   plan_pin [PLAN_SIZE];
    logic plan_value [PLAN_SIZE];
    int   plan_count;

    task automatic plan_add(input real at, input int pin, input logic value);
        int index;
        if (plan_count == PLAN_SIZE) $fatal(1, "stimulus plan full");
        index = plan_count;
        while (index > 0 && plan_at[index - 1] > at) begin
            plan_at[index]    = plan_at[index - 1];
            plan_pin[index]   = plan_pin[index - 1];
            plan_value[index] = plan_value[index - 1];
            index--;
        end
        plan_at[index]    = at;
        plan_pin[index]   = pin;
        plan_value[index] = value;
        plan_count++;
    endtask

    task automatic plan_play();
        real start;
        start = $realtime;
        for (int index = 0; index < plan_count; index++) begin
            if (start + plan_at[index] > $realtime) #(start + plan_at[index] - $realtime);
            drive(plan_pin[index], plan_value[index]);
        end
        plan_count = 0;
    endtask

    // Skewed word change: each changed bit at its own time within the skew.
    // Order 1 moves the low bits first, order 2 the high bits first.
    task automatic plan_word(input real at, input logic [5:0] from, input logic [5:0] value,
                             input int skew_ps, input int order, output real done);
        int changed, rank;
        real bit_at;
        changed = 0;
        for (int index = 0; index < 6; index++) changed += (from[index] != value[index]);
        rank = 0;
        done = at;
        for (int index = 0; index < 6; index++) begin
            int position;
            if (from[index] == value[index]) continue;
            position = (order == 2) ? changed - 1 - rank : rank;
            case (order)
                0:       bit_at = at + draw(0, skew_ps) / 1000.0;
                default: bit_at = at + (changed > 1 ? position * skew_ps / (changed - 1) : 0) / 1000.0;
            endcase
            plan_add(bit_at, index, value[index]);
            if (bit_at > done) done = bit_at;
            rank++;
        end
        remember_word(value);
    endtask

    task automatic set_word(input logic [5:0] value, input int skew_ps, input int order);
        real start, done;
        start = $realtime;
        plan_word(0.0, phase_req, value, skew_ps, order, done);
        plan_play();
        word_free = start + done + WORD_GAP_PS / 1000.0;
    endtask

    task automatic cycles_of(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Directed expectation: ready with the table entry of the given phase
    // word and the given direction in time
    task automatic expect_ready(input logic [5:0] word, input logic direction, input string name);
        int count;
        count = 0;
        while ({ready, pd, dir, applied} !== {1'b1, 1'b0, direction, entry[word]} && count < LIVE_CYCLES) begin
            @(negedge clk);
            count++;
        end
        if (count == LIVE_CYCLES)
            fail($sformatf("%s: ready %b word %03h dir %b pd %b, expected phase %0d (%03h) dir %b",
                           name, ready, applied, dir, pd, word, entry[word], direction));
        cycles_of(2);
    endtask

    // -------------------------------------------------------------------------
    // Random stimulus
    // -------------------------------------------------------------------------

    function automatic logic [5:0] next_word(input logic [5:0] word);
        int choice;
        choice = draw(0, 99);
        if (choice < 40) return 6'(draw(0, WORDS - 1));
        if (choice < 55) return word + 6'd1;
        if (choice < 65) return word - 6'd1;
        if (choice < 75) return word ^ (6'd1 << draw(4, 5));
        if (choice < 85) return word ^ 6'd32;
        return word ^ (6'd1 << draw(0, 5));
    endfunction

    function automatic real gap_ns();
        int choice;
        choice = draw(0, 99);
        if (choice < 30) return draw(200, 12000) / 1000.0;
        if (choice < 80) return draw(12000, 60000) / 1000.0;
        return draw(60000, 250000) / 1000.0;
    endfunction

    // A burst of asynchronous changes on every input, planned then played.
    // The first change is of the given kind unless that is negative.
    task automatic burst(input int events, input int first_kind);
        real        at, start_time, dir_free, pd_free, reset_free, done;
        logic [5:0] word;
        logic       direction, power_down;
        int         choice;

        at         = 0.0;
        start_time = $realtime;
        dir_free   = 0.0;
        pd_free    = 0.0;
        reset_free = 0.0;
        word       = phase_req;
        direction  = dir_req;
        power_down = pd_req;

        for (int event_index = 0; event_index < events; event_index++) begin
            if (event_index > 0 || first_kind < 0) at = at + gap_ns();
            choice = draw(0, 99);

            // A pending power-down is usually released first
            if (power_down && event_index == 0 && draw(0, 99) < 70) choice = 80;
            if (event_index == 0 && first_kind >= 0) choice = (first_kind == 0) ? 0
                                                           : (first_kind == 1) ? 50
                                                           : (first_kind == 2) ? 80 : 95;

            // A word change starts at least WORD_GAP_PS after the last bit of
            // the one before, so a partial word is never sampled twice running.
            if (choice < 48) begin
                logic [5:0] value;
                real        start;
                value = next_word(word);
                start = (start_time + at > word_free) ? at : word_free - start_time;
                plan_word(start, word, value, draw(0, SKEW_PS), 0, done);
                word_free = start_time + done + WORD_GAP_PS / 1000.0;
                word      = value;
            end else if (choice < 72) begin
                real start;
                start     = (at > dir_free) ? at : dir_free;
                direction = !direction;
                plan_add(start, PIN_DIR, direction);
                dir_free  = start + 0.001;
            end else if (choice < 90) begin
                real start;
                start = (at > pd_free) ? at : pd_free;
                if (!power_down && draw(0, 99) < 60) begin
                    real width;
                    width = draw(300, 120000) / 1000.0;
                    plan_add(start, PIN_PD, 1'b1);
                    plan_add(start + width, PIN_PD, 1'b0);
                    pd_free = start + width + 0.001;
                end else begin
                    power_down = !power_down;
                    plan_add(start, PIN_PD, power_down);
                    pd_free = start + 0.001;
                end
            end else begin
                real start, width;
                start = (at > reset_free) ? at : reset_free;
                width = draw(200, 40000) / 1000.0;
                plan_add(start, PIN_RESET, 1'b0);
                plan_add(start + width, PIN_RESET, 1'b1);
                reset_free = start + width + 0.001;
            end
        end

        plan_play();
    endtask

    // Provokes a stage of the model with a wake-up or a direction change,
    // waits for it, then starts a short burst inside it with a chosen first
    // change
    task automatic wait_stage(input int bin, input int limit);
        int count;
        count = 0;
        while (bin_of() != bin && count < limit) begin
            @(negedge clk);
            count++;
        end
    endtask

    task automatic chase();
        int bin;
        bin = draw(0, BINS + 1);
        if (bin >= BINS) bin = bin - BINS + 2;

        if (pd_req) drive(PIN_PD, 1'b0);
        if (bin == 0) begin
            #(draw(100, 4900) / 1000.0);
            drive(PIN_PD, 1'b1);
            cycles_of(draw(3, 6));
            drive(PIN_PD, 1'b0);
        end else if (bin <= 3) begin
            wait_stage(5, LIVE_CYCLES);
            #(draw(100, 4900) / 1000.0);
            drive(PIN_DIR, !dir_req);
        end

        wait_stage(bin, LIVE_CYCLES);
        #(draw(100, 4900) / 1000.0);
        burst(draw(1, 3), draw(0, 3));
    endtask

    // -------------------------------------------------------------------------
    // Directed cases
    // -------------------------------------------------------------------------

    localparam logic [5:0] WORD_A  = 6'd12;
    localparam logic [5:0] WORD_B  = 6'd41;
    localparam logic [5:0] WORD_C  = 6'd54;
    localparam logic [5:0] WORD_31 = 6'd31;
    localparam logic [5:0] WORD_32 = 6'd32;

    task automatic start_up();
        rst_n     = 1'b1;
        pd_req    = 1'b1;
        dir_req   = 1'b0;
        phase_req = '0;
        remember_word('0);
        model_clear();
        in_reset = 1'b0;
        #2.3;
        drive(PIN_RESET, 1'b0);
        checking = 1'b1;
        cycles_of(3);
        #2.1;
        drive(PIN_RESET, 1'b1);
        cycles_of(6);
        #3.7;
        drive(PIN_PD, 1'b0);
        set_word(WORD_A, 4000, 0);
        expect_ready(WORD_A, 1'b0, "wake-up");
    endtask

    // Word changes in the ramp down, the swap wait and the ramp up
    task automatic word_during_swap();
        #1.3;
        drive(PIN_DIR, 1'b1);
        #3.0;
        set_word(WORD_B, 6000, 0);
        #27.0;
        set_word(WORD_C, 3000, 2);
        #34.0;
        set_word(WORD_A, 7000, 1);
        expect_ready(WORD_A, 1'b1, "word during direction change");
    endtask

    // dir_req withdrawn in the ramp down and in the ramp up
    task automatic withdraw_dir();
        #2.2;
        drive(PIN_DIR, 1'b0);
        #22.0;
        drive(PIN_DIR, 1'b1);
        expect_ready(WORD_A, 1'b1, "direction withdrawn in ramp down");

        drive(PIN_DIR, 1'b0);
        #88.0;
        drive(PIN_DIR, 1'b1);
        expect_ready(WORD_A, 1'b1, "direction withdrawn in ramp up");
    endtask

    // pd_req pulses in the ramp down, between two edges in the ramp up, and
    // in the wake-up ramp
    task automatic pulse_during_ramp();
        #0.7;
        drive(PIN_DIR, 1'b0);
        #34.0;
        drive(PIN_PD, 1'b1);
        #15.0;
        drive(PIN_PD, 1'b0);
        expect_ready(WORD_A, 1'b0, "pd_req pulse in ramp down");

        drive(PIN_DIR, 1'b1);
        @(posedge clk);
        #122.0;
        drive(PIN_PD, 1'b1);
        #3.0;
        drive(PIN_PD, 1'b0);
        expect_ready(WORD_A, 1'b1, "short pd_req pulse in ramp up");

        drive(PIN_PD, 1'b1);
        cycles_of(10);
        drive(PIN_PD, 1'b0);
        #62.0;
        drive(PIN_PD, 1'b1);
        #12.0;
        drive(PIN_PD, 1'b0);
        expect_ready(WORD_A, 1'b1, "pd_req pulse in wake-up ramp");
    endtask

    // 31 to 32 and back, with a clock edge inside the skew
    task automatic carry_word();
        set_word(WORD_31, 2000, 0);
        expect_ready(WORD_31, 1'b1, "word 31");

        watch_first  = entry[WORD_31];
        watch_second = entry[WORD_32];
        watch_active = 1'b1;
        for (int trial = 0; trial < 4; trial++) begin
            @(posedge clk);
            #(4.0 + trial * 1.5);
            set_word(WORD_32, 6000, 1 + trial % 2);
            expect_ready(WORD_32, 1'b1, "word 31 to 32");
            @(posedge clk);
            #(4.5 + trial * 1.5);
            set_word(WORD_31, 6000, 1 + trial % 2);
            expect_ready(WORD_31, 1'b1, "word 32 to 31");
        end
        watch_active = 1'b0;
    endtask

    // Every phase word in each direction, checked at ready. Forward steps
    // up by one through every carry, backward jumps by 37.
    task automatic sweep_words();
        for (int direction = 0; direction < 2; direction++) begin
            if (dir_req !== direction[0]) begin
                #(draw(100, 4900) / 1000.0);
                drive(PIN_DIR, direction[0]);
            end
            for (int step = 0; step < WORDS; step++) begin
                logic [5:0] value;
                value = (direction == 0) ? 6'(step) : 6'(step * 37 + 5);
                #(draw(100, 4900) / 1000.0);
                set_word(value, draw(0, SKEW_PS), draw(0, 2));
                expect_ready(value, direction[0], direction ? "backward sweep" : "forward sweep");
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        int    planned, choice;
        string table_file;

        if (!$value$plusargs("seed=%d", rng)) $fatal(1, "no +seed given");
        if (!$value$plusargs("cycles=%d", planned)) planned = 25000;
        if (!$value$plusargs("table=%s", table_file)) $fatal(1, "no +table given");
        for (int word = 0; word < WORDS; word++) entry[word] = 'x;
        $readmemh(table_file, entry);
        for (int word = 0; word < WORDS; word++) begin
            if ($isunknown(entry[word])) $fatal(1, "table %s has no entry for phase %0d", table_file, word);
            checked[0][word] = 0;
            checked[1][word] = 0;
        end
        plan_count = 0;
        for (int index = 0; index < HISTORY; index++) intended[index] = 'x;

        start_up();
        word_during_swap();
        withdraw_dir();
        pulse_during_ramp();
        carry_word();
        sweep_words();
        $display("directed cases done at cycle %0d with %0d failures", cycles, failures);

        while (cycles < planned) begin
            choice = draw(0, 99);
            if (choice < 20)      cycles_of(draw(LIVE_CYCLES + 5, 2 * LIVE_CYCLES));
            else if (choice < 55) burst(draw(1, 10), -1);
            else                  chase();
        end

        // Inputs held for the last liveness window
        cycles_of(LIVE_CYCLES + 2);

        $display("coverage, target changes seen by the logic in each stage");
        for (int kind = 0; kind < KINDS; kind++) begin
            string line;
            line = $sformatf("  %-6s", kind_name[kind]);
            for (int bin = 0; bin < BINS; bin++) begin
                line = {line, $sformatf("  %s %0d", bin_name[bin], hits[kind][bin])};
                if (hits[kind][bin] < MIN_HITS)
                    fail($sformatf("coverage: %s change in %s seen %0d times", kind_name[kind],
                                   bin_name[bin], hits[kind][bin]));
            end
            $display("%s", line);
        end
        $display("liveness windows %0d", windows);

        for (int direction = 0; direction < 2; direction++) begin
            int seen;
            seen = 0;
            for (int word = 0; word < WORDS; word++)
                if (checked[direction][word] > 0) seen++;
                else fail($sformatf("coverage: phase %0d never checked at ready, dir %0d", word, direction));
            $display("phase words checked at ready, dir %0d: %0d of %0d", direction, seen, WORDS);
        end
        if (windows < MIN_WINDOWS) fail($sformatf("coverage: %0d liveness windows", windows));

        $display("bench_failures = %0d", failures);
        $display("bench_cycles = %0d", cycles);
        $display("bench_done");
        $finish;
    end

endmodule
