// =============================================================================
// reset_bench.sv      known outputs from the first edge after reset
// =============================================================================

`timescale 1ns/1ps

module reset_bench;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam int DEVICES       = 3;
    localparam int HELD_CYCLES   = 20;
    localparam int ACTIVE_CYCLES = 80;

    // Device 0 has rst_n low from time zero, device 1 starts from x and
    // device 2 from 1. Icarus sees no falling edge on device 0, which is
    // reset by the synchroniser at the first clock edge.
    function automatic string start_name(input int index);
        case (index)
            0:       return "low from time zero";
            1:       return "x then low";
            default: return "high then low";
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Pins and devices
    // -------------------------------------------------------------------------

    logic        clk = 1'b0;
    logic        rst_n [DEVICES];
    logic        pd_req, dir_req;
    logic [5:0]  phase_req;
    logic [12:0] outputs [DEVICES];

    always #5 clk = ~clk;

    for (genvar index = 0; index < DEVICES; index++) begin : device
        sequencer dut (
            .clk        (clk),
            .rst_n      (rst_n[index]),
            .pd_req     (pd_req),
            .dir_req    (dir_req),
            .phase      (phase_req),
            .pd         (outputs[index][12]),
            .dir        (outputs[index][11]),
            .code_i     (outputs[index][10:7]),
            .code_q     (outputs[index][6:3]),
            .sign_i     (outputs[index][2]),
            .sign_q     (outputs[index][1]),
            .ready      (outputs[index][0])
        );
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int   unknown  = 0;
    int   wrong    = 0;
    int   samples  = 0;
    logic counting = 1'b0;
    logic in_reset = 1'b1;

    // Reset state: pd set, everything else clear
    localparam logic [12:0] RESET_STATE = 13'b1_0_0000_0000_0_0_0;

    task automatic sample(input string when);
        for (int index = 0; index < DEVICES; index++) begin
            int bad;
            bad = 0;
            for (int position = 0; position < 13; position++)
                if ($isunknown(outputs[index][position])) bad++;
            if (bad > 0)
                $display("UNKNOWN %0.3f ns, %s, %s: %0d output bits", $realtime, start_name(index), when, bad);
            unknown += bad;
            if (in_reset && outputs[index] !== RESET_STATE) begin
                wrong++;
                $display("WRONG %0.3f ns, %s, %s: outputs %b in reset", $realtime, start_name(index), when,
                         outputs[index]);
            end
        end
        samples++;
    endtask

    // Just after every rising edge and at every falling edge
    always @(posedge clk) if (counting) #0.001 sample("after rising edge");
    always @(negedge clk) if (counting) sample("falling edge");

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        rst_n[0]  = 1'b0;
        rst_n[2]  = 1'b1;
        pd_req    = 1'b1;
        dir_req   = 1'b1;
        phase_req = 6'h25;

        // Asserted edges before the first clock edge
        #2.3;
        rst_n[1] = 1'b0;
        rst_n[2] = 1'b0;
        #0.001;
        for (int index = 1; index < DEVICES; index++)
            if ($isunknown(outputs[index])) begin
                unknown++;
                $display("UNKNOWN %0.3f ns, %s: outputs %b right after the falling edge", $realtime,
                         start_name(index), outputs[index]);
            end

        @(posedge clk);
        counting = 1'b1;
        repeat (HELD_CYCLES) @(negedge clk);

        // Release, wake-up and a direction change, all known
        #2.1;
        in_reset = 1'b0;
        for (int index = 0; index < DEVICES; index++) rst_n[index] = 1'b1;
        repeat (4) @(negedge clk);
        #1.3;
        pd_req = 1'b0;
        repeat (30) @(negedge clk);
        #2.7;
        dir_req   = 1'b0;
        phase_req = 6'h1a;
        repeat (ACTIVE_CYCLES - 34) @(negedge clk);

        // Asserted again while active
        #3.1;
        in_reset = 1'b1;
        for (int index = 0; index < DEVICES; index++) rst_n[index] = 1'b0;
        #0.001;
        repeat (4) @(negedge clk);

        counting = 1'b0;
        $display("reset_unknown = %0d", unknown);
        $display("reset_wrong = %0d", wrong);
        $display("reset_samples = %0d", samples);
        $display("reset_done");
        $finish;
    end

endmodule
