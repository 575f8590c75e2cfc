// ------------------------------------------------------------
// cuarta_flash_model.sv  real-number model of the converter
// ------------------------------------------------------------

`timescale 1ns/1ps

module cuarta_flash_model #(
    parameter string PARAMETERS = "model.params",
    parameter int    SEED       = 1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  real         vin,
    output logic [14:0] therm,
    output logic        full,
    output logic [4:0]  code,
    output logic        range_full
);

    localparam real STEP_NS   = 0.025;
    localparam real PI        = 3.141592653589793;
    localparam real REFERENCE = 0.015;

    // ------------------------------------------------------------
    // Parameters from the block runs
    // ------------------------------------------------------------

    real aperture_ns, tau_ns, gain, memory, bus;
    real tap_full [1:15];
    real tap_reduced [1:15];
    real offset [1:15];
    real range_positive, range_negative;
    real range_delay_ns, range_tau_ns, range_deadline_ns;
    real noise_sigma;

    localparam int COUNT = 56;

    string path;
    int    seed;
    bit    loaded [string];

    task automatic set_parameter(input string name, input real value);
        if (loaded.exists(name))
            $fatal(1, "model: parameter %s given twice in %s", name, path);
        loaded[name] = 1'b1;
        case (name)
            "aperture_ns":       aperture_ns       = value;
            "tau_ns":            tau_ns            = value;
            "gain":              gain              = value;
            "memory":            memory            = value;
            "bus":               bus               = value;
            "range_positive":    range_positive    = value;
            "range_negative":    range_negative    = value;
            "range_delay_ns":    range_delay_ns    = value;
            "range_tau_ns":      range_tau_ns      = value;
            "range_deadline_ns": range_deadline_ns = value;
            "noise_sigma":       noise_sigma       = value;
            default: begin
                for (int k = 1; k <= 15; k++) begin
                    if (name == $sformatf("tap_full_%0d", k))    begin tap_full[k]    = value; return; end
                    if (name == $sformatf("tap_reduced_%0d", k)) begin tap_reduced[k] = value; return; end
                    if (name == $sformatf("offset_%0d", k))      begin offset[k]      = value; return; end
                end
                $fatal(1, "model: unknown parameter %s in %s", name, path);
            end
        endcase
    endtask

    // A parameter file and seed given as plusargs replace the defaults, so one
    // build serves every corner and sample.
    initial begin
        int    file;
        string line, name, rest;
        real   value;

        path = PARAMETERS;
        seed = SEED;
        void'($value$plusargs("model_parameters=%s", path));
        void'($value$plusargs("model_seed=%d", seed));

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open %s", path);
        while ($fgets(line, file) > 0) begin
            if (line.len() < 2 || line[0] == "#" || line[0] == "\n")
                continue;
            // %f alone reads 0.5x as 0.5, so anything after the value fails.
            rest = "";
            void'($sscanf(line, "%s %f %s", name, value, rest));
            if ($sscanf(line, "%s %f", name, value) != 2 || rest != "")
                $fatal(1, "model: unreadable line in %s: %s", path, line);
            set_parameter(name, value);
        end
        $fclose(file);
        if (loaded.num() != COUNT)
            $fatal(1, "model: %0d parameters in %s, expected %0d", loaded.num(), path, COUNT);
        if (tau_ns <= 0.0 || range_tau_ns <= 0.0)
            $fatal(1, "model: time constants must be positive in %s", path);
    end

    // ------------------------------------------------------------
    // Gaussian noise, Box-Muller on a seeded uniform
    // ------------------------------------------------------------

    function automatic real uniform();
        return (real'($unsigned($random(seed))) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian(input real sigma);
        return sigma * $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
    endfunction

    // ------------------------------------------------------------
    // Input network
    // ------------------------------------------------------------

    // First-order response of the source, bus and plates, stepped finely
    // enough that vin is piecewise constant between steps.
    real tracked = 0.0;

    initial begin
        #(STEP_NS);
        forever begin
            tracked = tracked + (vin - tracked) * (1.0 - $exp(-STEP_NS / tau_ns));
            #(STEP_NS);
        end
    end

    // ------------------------------------------------------------
    // Sampling, range decision and core decisions
    // ------------------------------------------------------------

    real sampled = 0.0;
    real held = 0.0;

    function automatic real range_delay(input real overdrive);
        real magnitude;
        magnitude = overdrive < 0.0 ? -overdrive : overdrive;
        if (magnitude < 1e-9)
            magnitude = 1e-9;
        return range_delay_ns + range_tau_ns * $ln(REFERENCE / magnitude);
    endfunction

    // The core plates store the sample with a part of the previous one, and
    // at the latch edge the input bus, already on the next sample, pulls
    // them by a part of its own level. Each slice compares with its tap pair
    // as it stands at the latch edge on the selected ladder, plus its offset.
    always @(posedge clk) begin
        real previous, above, below, latched, threshold;
        logic select_full, late;

        #(aperture_ns);
        previous = sampled;
        sampled  = tracked;
        held     = gain * sampled + memory * (previous - sampled);

        // Range comparators, one above and one below, on plates of their own
        above = gain * sampled + gaussian(noise_sigma) - range_positive;
        below = -range_negative - (gain * sampled + gaussian(noise_sigma));
        late  = range_delay(above) > range_deadline_ns || range_delay(below) > range_deadline_ns;
        select_full = above > 0.0 || below > 0.0 || late;

        // Core latches fire when clk falls
        @(negedge clk);
        latched = held + bus * vin;
        for (int k = 1; k <= 15; k++) begin
            threshold    = (select_full ? tap_full[k] : tap_reduced[k]) + offset[k];
            therm[k - 1] = latched + gaussian(noise_sigma) > threshold;
        end
        full = select_full;
    end

    // ------------------------------------------------------------
    // Encoder
    // ------------------------------------------------------------

    cuarta_encoder encoder (
        .clk        (clk),
        .rst_n      (rst_n),
        .therm      (therm),
        .full       (full),
        .code       (code),
        .range_full (range_full)
    );

endmodule
