// ------------------------------------------------------------
// cuarta_encoder.sv  thermometer count and range merge
// ------------------------------------------------------------

module cuarta_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] therm,
    input  logic        full,
    output logic [4:0]  code,
    output logic        range_full
);

    logic [14:0] therm_sampled;
    logic [14:0] therm_copy;
    logic        full_sampled;
    logic [8:1]  lower_held;
    logic [7:1]  upper_held;
    logic [8:1]  lower_copy;
    logic [7:1]  upper_copy;
    logic [3:0]  parity_quad;
    logic [3:0]  parity_held;
    logic        full_held;
    logic [3:0]  count;
    logic [4:0]  merged;

    // Every merge result is 15 bits wide, and the bits above a vector's
    // length are constant zero, so Verilator is told not to report them.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:1] lower;
    logic [15:1] upper;
    logic [15:1] level_below;
    logic [15:1] level_above;
    logic [15:1] level;
    /* verilator lint_on UNUSEDSIGNAL */

    // Bit k of a sorted vector is set when at least k of its source bits
    // are set. Merging two such vectors is AND-OR logic without carries,
    // and it stays exact for any pattern of ones, so bubbles cost no more
    // than in a plain ones count.
    function automatic logic [15:1] merge(input logic [15:1] left, input logic [15:1] right);
        logic [15:0] a;
        logic [15:0] b;
        a = {left, 1'b1};
        b = {right, 1'b1};
        for (int k = 1; k <= 15; k++) begin
            merge[k] = 1'b0;
            for (int i = 0; i <= k; i++)
                merge[k] = merge[k] | (a[i] & b[k - i]);
        end
    endfunction

    function automatic logic [15:1] single(input logic bit_value);
        single = {14'b0, bit_value};
    endfunction

    // Input registers
    // Reset is asynchronous and active low, and clears every register.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            therm_sampled <= '0;
            full_sampled  <= 1'b0;
        end else begin
            therm_sampled <= therm;
            full_sampled  <= full;
        end
    end

    // Second input register
    // Each input bit feeds about six gates, and one register driving them
    // all is slow at ss, so a copy is kept in its own module to stop
    // synthesis from merging it. The copy feeds the AND half of each pair
    // and the parities.
    cuarta_encoder_copy #(.WIDTH(15)) therm_second (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (therm),
        .q     (therm_copy)
    );

    // Sorted halves
    always_comb begin
        logic [15:1] pair [7];
        logic [15:1] quad [4];
        for (int p = 0; p < 7; p++)
            pair[p] = {13'b0, therm_copy[2*p] & therm_copy[2*p + 1], therm_sampled[2*p] | therm_sampled[2*p + 1]};
        for (int q = 0; q < 3; q++)
            quad[q] = merge(pair[2*q], pair[2*q + 1]);
        quad[3] = merge(pair[6], single(therm_sampled[14]));
        for (int q = 0; q < 3; q++)
            parity_quad[q] = ^therm_copy[4*q +: 4];
        parity_quad[3] = ^therm_copy[14:12];
        lower = merge(quad[0], quad[1]);
        upper = merge(quad[2], quad[3]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lower_held  <= '0;
            upper_held  <= '0;
            parity_held <= '0;
            full_held   <= 1'b0;
        end else begin
            lower_held  <= lower[8:1];
            upper_held  <= upper[7:1];
            parity_held <= parity_quad;
            full_held   <= full_sampled;
        end
    end

    // Second middle register
    // The copy feeds levels 8 and above, which halves the load on each
    // register as for the input bits.
    cuarta_encoder_copy #(.WIDTH(15)) halves_second (
        .clk   (clk),
        .rst_n (rst_n),
        .d     ({upper[7:1], lower[8:1]}),
        .q     ({upper_copy, lower_copy})
    );

    // Ones count
    assign level_below = merge({7'b0, lower_held}, {8'b0, upper_held});
    assign level_above = merge({7'b0, lower_copy}, {8'b0, upper_copy});
    assign level       = {level_above[15:8], level_below[7:1]};

    assign count[3] = level[8];
    assign count[2] = (level[4] & ~level[8]) | level[12];
    assign count[1] = (level[2] & ~level[4]) | (level[6] & ~level[8]) | (level[10] & ~level[12]) | level[14];
    assign count[0] = ^parity_held;

    // Range merge
    // Adding 8 to a count below 16 only sets bit 3 and inverts it above.
    assign merged = full_held ? {count, count[3]} : {count[3], ~count[3], count[2:0]};

    // Output registers
    // A sample taken at edge n reaches code after edge n + 2.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= '0;
            range_full <= 1'b0;
        end else begin
            code       <= merged;
            range_full <= full_held;
        end
    end

endmodule

// ------------------------------------------------------------
// Register copy
// ------------------------------------------------------------

// The benches, the flow and the d_cosim build list only this file, so the
// module is kept here although Verilator expects one module per file.
/* verilator lint_off DECLFILENAME */
(* keep_hierarchy *)
module cuarta_encoder_copy #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= '0;
        else
            q <= d;
    end

endmodule
/* verilator lint_on DECLFILENAME */
