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

    localparam int PARTS = 3;

    logic [14:0] therm_sampled;
    logic [14:0] therm_copy;
    logic        full_sampled;
    logic [8:1]  lower_part_held [PARTS];
    logic [7:1]  upper_part_held [PARTS];
    logic [3:0]  parity_quad;
    logic [3:0]  parity_held;
    logic        full_held;
    logic [8:1]  lower;
    logic [7:1]  upper;
    logic        count_odd_held;
    logic        full_delayed;
    logic [3:0]  count;
    logic [4:0]  merged;

    // Every merge result is 15 bits wide, and the bits above a vector's
    // length are constant zero, so Verilator is told not to report them.
    // The count reads only the even levels, and synthesis drops the
    // registers of the odd ones.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:1] lower_part [PARTS];
    logic [15:1] upper_part [PARTS];
    logic [15:1] level;
    logic [15:1] level_held;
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

    // Part of merge(left, right) for a right vector of right_bits bits. The
    // terms of each level are taken in order of their left index from the
    // first one that can be set, two to a part, so the OR of all parts is
    // the merge when no level has more than 2 * PARTS terms.
    function automatic logic [15:1] merge_part(input logic [15:1] left, input logic [15:1] right,
                                               input int right_bits, input int part);
        logic [15:0] a;
        logic [15:0] b;
        a = {left, 1'b1};
        b = {right, 1'b1};
        for (int k = 1; k <= 15; k++) begin
            merge_part[k] = 1'b0;
            for (int i = 0; i <= k; i++)
                if (k - i <= right_bits && (i - (k > right_bits ? k - right_bits : 0)) / 2 == part)
                    merge_part[k] = merge_part[k] | (a[i] & b[k - i]);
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

    // Quads and half terms
    // The halves are registered as their merge terms, at most two in each
    // part, and ORed in the next stage. The last gate of the half merges
    // then sits in the level stage, which is shorter.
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
        for (int part = 0; part < PARTS; part++) begin
            lower_part[part] = merge_part(quad[0], quad[1], 4, part);
            upper_part[part] = merge_part(quad[2], quad[3], 3, part);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int part = 0; part < PARTS; part++) begin
                lower_part_held[part] <= '0;
                upper_part_held[part] <= '0;
            end
            parity_held <= '0;
            full_held   <= 1'b0;
        end else begin
            for (int part = 0; part < PARTS; part++) begin
                lower_part_held[part] <= lower_part[part][8:1];
                upper_part_held[part] <= upper_part[part][7:1];
            end
            parity_held <= parity_quad;
            full_held   <= full_sampled;
        end
    end

    // Levels
    always_comb begin
        lower = '0;
        upper = '0;
        for (int part = 0; part < PARTS; part++) begin
            lower = lower | lower_part_held[part];
            upper = upper | upper_part_held[part];
        end
        level = merge({7'b0, lower}, {8'b0, upper});
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level_held     <= '0;
            count_odd_held <= 1'b0;
            full_delayed   <= 1'b0;
        end else begin
            level_held     <= level;
            count_odd_held <= ^parity_held;
            full_delayed   <= full_held;
        end
    end

    // Ones count
    assign count[3] = level_held[8];
    assign count[2] = (level_held[4] & ~level_held[8]) | level_held[12];
    assign count[1] = (level_held[2] & ~level_held[4]) | (level_held[6] & ~level_held[8])
                    | (level_held[10] & ~level_held[12]) | level_held[14];
    assign count[0] = count_odd_held;

    // Range merge
    // Adding 8 to a count below 16 only sets bit 3 and inverts it above.
    assign merged = full_delayed ? {count, count[3]} : {count[3], ~count[3], count[2:0]};

    // Output registers
    // therm and full registered at edge n reach code after edge n + 3.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= '0;
            range_full <= 1'b0;
        end else begin
            code       <= merged;
            range_full <= full_delayed;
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
