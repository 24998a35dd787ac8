// ----------------------------------------------------------------------------
// decoder_cosim.sv    single-vector wrapper of the decoder for d_cosim
// ----------------------------------------------------------------------------

// d_cosim connects the first node of a vector to its highest bit, so the
// instance lists clk, rst_n, dwa_en, code[7] .. code[0] and then
// therm_msb[30] .. therm_msb[0], therm_lsb[6] .. therm_lsb[0].
module decoder_cosim (
    input  logic [10:0] in_bits,
    output logic [37:0] out_bits
);

    decoder core (
        .clk       (in_bits[10]),
        .rst_n     (in_bits[9]),
        .dwa_en    (in_bits[8]),
        .code      (in_bits[7:0]),
        .therm_lsb (out_bits[6:0]),
        .therm_msb (out_bits[37:7])
    );

endmodule
