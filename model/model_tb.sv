// ------------------------------------------------------------
// model_tb.sv  sine and staircase runs of the model
// ------------------------------------------------------------

`timescale 1ns/1ps

module model_tb;

    localparam real PERIOD_NS = 4.0;
    localparam real FIRST_NS  = 1.0;
    localparam real STEP_NS   = 0.025;
    localparam real EDGE_NS   = 0.1;
    localparam real PI        = 3.141592653589793;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    real         vin = 0.0;
    logic [14:0] therm;
    logic        full;
    logic [4:0]  code;
    logic        range_full;

    cuarta_flash_model model (
        .clk        (clk),
        .rst_n      (rst_n),
        .vin        (vin),
        .therm      (therm),
        .full       (full),
        .code       (code),
        .range_full (range_full)
    );

    // ------------------------------------------------------------
    // Run settings
    // ------------------------------------------------------------

    string stimulus = "sine";
    string output_path = "codes.txt";
    real   amplitude = 0.35;
    int    cycles = 509;
    int    samples = 1024;
    int    settle = 16;
    real   first = -0.7875;
    real   stepsize = 0.025;
    int    steps = 64;
    real   frequency;
    int    total;
    int    record;

    initial begin
        void'($value$plusargs("stimulus=%s", stimulus));
        void'($value$plusargs("out=%s", output_path));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("first=%f", first));
        void'($value$plusargs("stepsize=%f", stepsize));
        void'($value$plusargs("steps=%d", steps));
        if (stimulus != "sine" && stimulus != "staircase")
            $fatal(1, "model_tb: unknown stimulus %s", stimulus);
        frequency = real'(cycles) / (real'(samples) * PERIOD_NS);
        total = stimulus == "sine" ? settle + samples + 5 : steps + 6;
    end

    // ------------------------------------------------------------
    // Clock and reset
    // ------------------------------------------------------------

    initial begin
        #(FIRST_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2.0);
            clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    initial begin
        #(FIRST_NS + 0.5 * PERIOD_NS);
        rst_n = 1'b1;
    end

    // ------------------------------------------------------------
    // Input
    // ------------------------------------------------------------

    // Staircase as the transistor bench drives it: step k holds from half a
    // period after edge k and moves to the next level in 0.1 ns.
    function automatic real staircase(input real t);
        real start = FIRST_NS + PERIOD_NS / 2.0;
        real phase, level;
        int  k;
        if (t < start)
            return first;
        k     = int'($floor((t - start) / PERIOD_NS));
        phase = t - start - k * PERIOD_NS;
        level = first + k * stepsize;
        if (phase > PERIOD_NS - EDGE_NS)
            level = level + stepsize * (phase - (PERIOD_NS - EDGE_NS)) / EDGE_NS;
        return level;
    endfunction

    initial begin
        forever begin
            if (stimulus == "sine")
                vin = amplitude * $sin(2.0 * PI * frequency * $realtime);
            else
                vin = staircase($realtime);
            #(STEP_NS);
        end
    end

    // ------------------------------------------------------------
    // Code record
    // ------------------------------------------------------------

    // Codes are read half a period after each rising edge. The code read
    // after edge k + 5 belongs to the sample taken at edge k + 1.
    initial begin
        record = $fopen(output_path, "w");
        if (record == 0)
            $fatal(1, "model_tb: cannot write %s", output_path);
        $fdisplay(record, "sample code full");
        #(FIRST_NS + 0.5 * PERIOD_NS);
        for (int edge_count = 0; edge_count < total; edge_count++) begin
            if (edge_count >= 5 && (stimulus == "staircase" || edge_count >= settle + 5))
                $fdisplay(record, "%0d %0d %0d", edge_count - 5, code, range_full);
            #(PERIOD_NS);
        end
        $fclose(record);
        $finish;
    end

endmodule
