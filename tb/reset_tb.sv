// ------------------------------------------------------------
// reset_tb.sv  encoder outputs known after reset
// ------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF_PERIOD_NS = 1.25;

    logic        clk;
    logic        clock_running;
    logic        rst_n;
    logic [14:0] therm;
    logic        full;
    logic [4:0]  code;
    logic        range_full;

    int checks;
    int unknown_bits;
    int seed;

    cuarta_encoder dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .therm      (therm),
        .full       (full),
        .code       (code),
        .range_full (range_full)
    );

    // Clock
    initial clk = 1'b0;
    always #(HALF_PERIOD_NS) if (clock_running) clk = ~clk;

    // Output check
    task automatic check(input string when);
        logic [5:0] outputs;
        int unknown;
        outputs = {code, range_full};
        unknown = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i]))
                unknown++;
        checks++;
        unknown_bits += unknown;
        $display("check %0d %s: code=%b range_full=%b unknown=%0d", checks, when, code, range_full, unknown);
    endtask

    initial begin
        checks = 0;
        unknown_bits = 0;
        seed = 7;

        // Reset with the clock stopped
        // Inputs and the reset start unknown, so every register starts
        // unknown too, and rst_n then falls while clk is held low.
        clock_running = 1'b0;
        rst_n = 1'bx;
        therm = 'x;
        full  = 1'bx;
        #3;
        rst_n = 1'b0;
        #1;
        check("reset asserted, clock stopped");
        therm = 15'h5a5a;
        full  = 1'bz;
        #2;
        check("reset held, clock stopped, inputs moved");

        // Reset with the clock running
        clock_running = 1'b1;
        therm = 'x;
        full  = 1'bx;
        repeat (3) @(negedge clk);
        check("reset held, clock running, inputs unknown");
        for (int cycle = 0; cycle < 4; cycle++) begin
            @(negedge clk);
            therm = 15'($random(seed));
            full  = 1'($random(seed));
            check("reset held, clock running, random inputs");
        end

        // Release with known inputs
        therm = 15'h00ff;
        full  = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 6; cycle++) begin
            @(negedge clk);
            therm = (cycle % 2) ? 15'h7fff : 15'h0007;
            full  = cycle[1];
            check("released, known inputs");
        end

        // Reset again, clock stopped after a released run
        clock_running = 1'b0;
        #3;
        rst_n = 1'b0;
        #1;
        check("reset asserted again, clock stopped");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_bits);
        $finish;
    end

endmodule
