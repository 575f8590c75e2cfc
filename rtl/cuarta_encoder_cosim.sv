// ------------------------------------------------------------
// cuarta_encoder_cosim.sv  encoder with vector ports for d_cosim
// ------------------------------------------------------------

// Bit order on both vectors, most significant first as d_cosim lists them
//   din  = {clk, rst_n, full, therm[14:0]}
//   dout = {range_full, code[4:0]}
// One input and one output vector keep the order fixed, because vlnggen
// reorders separate ports.

module cuarta_encoder_cosim (
    input  logic [17:0] din,
    output logic [5:0]  dout
);

    cuarta_encoder encoder (
        .clk        (din[17]),
        .rst_n      (din[16]),
        .therm      (din[14:0]),
        .full       (din[15]),
        .code       (dout[4:0]),
        .range_full (dout[5])
    );

endmodule
