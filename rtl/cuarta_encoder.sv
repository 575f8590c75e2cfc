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
    logic        full_sampled;
    logic [3:0]  count;
    logic [3:0]  count_held;
    logic        full_held;
    logic [4:0]  merged;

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

    // Ones count
    // Counting ones rather than finding the 1-0 edge limits a bubble to one
    // step of the count.
    always_comb begin
        count = '0;
        for (int i = 0; i < 15; i++)
            count = count + {3'b000, therm_sampled[i]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_held <= '0;
            full_held  <= 1'b0;
        end else begin
            count_held <= count;
            full_held  <= full_sampled;
        end
    end

    // Range merge
    assign merged = full_held ? {count_held, count_held[3]} : {1'b0, count_held} + 5'd8;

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
