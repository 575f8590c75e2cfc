// ------------------------------------------------------------
// logic_tb.sv  self-checking encoder testbench with the model
// ------------------------------------------------------------

`timescale 1ns/1ps

// ------------------------------------------------------------
// Scoreboard of one encoder
// ------------------------------------------------------------

module encoder_scoreboard #(
    parameter string NAME = "encoder"
) (
    input logic        clk,
    input logic        rst_n,
    input logic [14:0] therm,
    input logic        full,
    input logic [4:0]  code,
    input logic        range_full
);

    localparam int SHOWN = 10;

    typedef struct packed {
        logic [4:0] code;
        logic       range_full;
    } result_t;

    int checked         = 0;
    int failures        = 0;
    int full_samples    = 0;
    int reduced_samples = 0;
    bit seen [32];

    result_t stage_one;
    result_t stage_two;
    result_t stage_three;
    result_t expected;

    // Reference code
    function automatic result_t reference(logic [14:0] levels, logic wide);
        int ones = 0;
        result_t result;
        for (int bit_index = 0; bit_index < 15; bit_index++)
            if (levels[bit_index])
                ones++;
        if (wide)
            result.code = 5'(2 * ones + (ones >= 8 ? 1 : 0));
        else
            result.code = 5'(ones + 8);
        result.range_full = wide;
        return result;
    endfunction

    // Expected pipeline
    // Reset clears the encoder's inner registers, which then read as therm 0
    // in reduced range, and its outputs, which read as code 0.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage_one   <= reference('0, 1'b0);
            stage_two   <= reference('0, 1'b0);
            stage_three <= reference('0, 1'b0);
            expected    <= '0;
        end else begin
            stage_one   <= reference(therm, full);
            stage_two   <= stage_one;
            stage_three <= stage_two;
            expected    <= stage_three;
            if (full)
                full_samples++;
            else
                reduced_samples++;
        end
    end

    // Comparison between edges
    always @(negedge clk) begin
        checked++;
        seen[code] = 1'b1;
        if (code !== expected.code || range_full !== expected.range_full) begin
            failures++;
            if (failures <= SHOWN)
                $display("%s: at %0t code %0d range_full %0b, expected code %0d range_full %0b",
                         NAME, $time, code, range_full, expected.code, expected.range_full);
        end
    end

    function automatic int codes_seen();
        int total = 0;
        for (int value = 0; value < 32; value++)
            if (seen[value])
                total++;
        return total;
    endfunction

endmodule

// ------------------------------------------------------------
// Testbench
// ------------------------------------------------------------

module logic_tb #(
    parameter string MODEL_PARAMETERS = "tests/cases/model_nominal.params"
);

    localparam real PERIOD_NS        = 4.0;
    localparam int  INPUT_STEPS      = 32;
    localparam int  RESET_CYCLES     = 3;
    localparam int  FLUSH_CYCLES     = 5;
    localparam int  RANDOM_SAMPLES   = 1024;
    localparam int  LIMIT_CYCLES     = 20000;

    localparam real RAMP_END_V       = 0.85;
    localparam int  RAMP_SAMPLES     = 2048;
    localparam real SINE_AMPLITUDE_V = 0.78;
    localparam int  SINE_SAMPLES     = 2048;
    localparam int  SINE_CYCLES      = 101;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;

    always #(PERIOD_NS / 2) clk = ~clk;

    // Encoder on its own
    logic [14:0] therm = '0;
    logic        full  = 1'b0;
    logic [4:0]  code;
    logic        range_full;

    cuarta_encoder encoder (
        .clk        (clk),
        .rst_n      (rst_n),
        .therm      (therm),
        .full       (full),
        .code       (code),
        .range_full (range_full)
    );

    encoder_scoreboard #(.NAME("encoder")) encoder_check (
        .clk        (clk),
        .rst_n      (rst_n),
        .therm      (therm),
        .full       (full),
        .code       (code),
        .range_full (range_full)
    );

    // Encoder inside the model
    real         vin = 0.0;
    logic [14:0] model_therm;
    logic        model_full;
    logic [4:0]  model_code;
    logic        model_range_full;

    cuarta_flash_model #(
        .PARAMETERS (MODEL_PARAMETERS),
        .SEED       (1)
    ) model (
        .clk        (clk),
        .rst_n      (rst_n),
        .vin        (vin),
        .therm      (model_therm),
        .full       (model_full),
        .code       (model_code),
        .range_full (model_range_full)
    );

    encoder_scoreboard #(.NAME("model")) model_check (
        .clk        (clk),
        .rst_n      (rst_n),
        .therm      (model_therm),
        .full       (model_full),
        .code       (model_code),
        .range_full (model_range_full)
    );

    // ------------------------------------------------------------
    // Direct stimulus
    // ------------------------------------------------------------

    function automatic logic [14:0] thermometer(int ones);
        return 15'((1 << ones) - 1);
    endfunction

    task automatic apply(logic [14:0] levels, logic wide);
        @(negedge clk);
        therm = levels;
        full  = wide;
    endtask

    task automatic direct_stimulus();
        logic [31:0] state = 32'h1234_5678;

        // Every thermometer code, both ranges, up and down
        for (int wide = 0; wide < 2; wide++) begin
            for (int ones = 0; ones <= 15; ones++)
                apply(thermometer(ones), 1'(wide));
            for (int ones = 15; ones >= 0; ones--)
                apply(thermometer(ones), 1'(wide));
        end

        // Single bubbles inside either run and at the edge
        for (int wide = 0; wide < 2; wide++)
            for (int ones = 0; ones <= 15; ones++)
                for (int bit_index = 0; bit_index < 15; bit_index++)
                    apply(thermometer(ones) ^ (15'd1 << bit_index), 1'(wide));

        // Range changes on every pair of codes
        for (int first = 0; first <= 15; first++)
            for (int second = 0; second <= 15; second++) begin
                apply(thermometer(first), 1'b0);
                apply(thermometer(second), 1'b1);
            end

        // Bubbles with range changes
        for (int ones = 0; ones <= 15; ones++)
            for (int bit_index = 0; bit_index < 15; bit_index++) begin
                apply(thermometer(ones) ^ (15'd1 << bit_index), 1'b1);
                apply(thermometer(ones) ^ (15'd1 << (14 - bit_index)), 1'b0);
            end

        // Arbitrary words from a fixed xorshift sequence
        for (int sample = 0; sample < RANDOM_SAMPLES; sample++) begin
            state ^= state << 13;
            state ^= state >> 17;
            state ^= state << 5;
            apply(state[14:0], state[20]);
        end
    endtask

    // ------------------------------------------------------------
    // Model stimulus
    // ------------------------------------------------------------

    // The input moves on a grid of INPUT_STEPS points a clock period, so the
    // model's track and aperture see a continuous waveform.
    task automatic drive_input(int samples, bit sine);
        real phase;
        for (int point = 0; point < samples * INPUT_STEPS; point++) begin
            phase = real'(point) / real'(samples * INPUT_STEPS);
            if (sine)
                vin = SINE_AMPLITUDE_V * $sin(2.0 * 3.14159265358979 * SINE_CYCLES * phase);
            else
                vin = RAMP_END_V * (2.0 * phase - 1.0);
            #(PERIOD_NS / INPUT_STEPS);
        end
    endtask

    task automatic model_stimulus();
        @(negedge clk);
        drive_input(RAMP_SAMPLES, 1'b0);
        drive_input(SINE_SAMPLES, 1'b1);
    endtask

    // ------------------------------------------------------------
    // Sequence and result
    // ------------------------------------------------------------

    initial begin
        int failures;
        int checked;

        $timeformat(-9, 1, " ns", 0);
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;

        fork
            direct_stimulus();
            model_stimulus();
        join

        repeat (FLUSH_CYCLES) @(negedge clk);
        #(PERIOD_NS / 4);

        // Encoder on its own
        failures = encoder_check.failures;
        checked  = encoder_check.checked;
        $display("logic.encoder_failures = %0d", encoder_check.failures);
        $display("logic.encoder_checked = %0d", encoder_check.checked);

        // Encoder inside the model
        // A model run that never leaves one range checks too little, so it
        // counts as a failure.
        if (model_check.full_samples == 0 || model_check.reduced_samples == 0) begin
            $display("model: %0d samples in full range, %0d in reduced range",
                     model_check.full_samples, model_check.reduced_samples);
            failures++;
        end
        failures += model_check.failures;
        checked  += model_check.checked;
        $display("logic.model_failures = %0d", model_check.failures);
        $display("logic.model_checked = %0d", model_check.checked);
        $display("logic.model_full_samples = %0d", model_check.full_samples);
        $display("logic.model_codes_seen = %0d", model_check.codes_seen());

        // Totals
        $display("logic.checked_outputs = %0d", checked);
        $display("logic.failures = %0d", failures);
        $finish;
    end

    // Watchdog
    initial begin
        #(PERIOD_NS * LIMIT_CYCLES);
        $fatal(1, "logic_tb: stimulus still running after %0d cycles", LIMIT_CYCLES);
    end

endmodule
