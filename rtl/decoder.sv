// ----------------------------------------------------------------------------
// decoder.sv    segment decoder for the current array
// ----------------------------------------------------------------------------

module decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    output logic [6:0]  therm_lsb,
    output logic [30:0] therm_msb
);

    logic [7:0]  code_q;
    logic [2:0]  low;
    logic [3:0]  high;
    logic        top;
    logic [15:1] base;

    // Input register
    // It takes the code on the falling edge, half a period ahead of the
    // latches, so its outputs settle while every latch master is open and
    // cannot race the latch clock tree.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            code_q <= '0;
        else
            code_q <= code;
    end

    assign low  = code_q[2:0];
    assign high = code_q[6:3];
    assign top  = code_q[7];

    // Product decoders as in "A Design of 10 bit Current Output Type
    // Digital-to-Analog Converter", section 2.2, tables 2-2 and 2-3

    // 3-bit decoder
    assign therm_lsb[0] = low[0] | low[1] | low[2];
    assign therm_lsb[1] = low[1] | low[2];
    assign therm_lsb[2] = (low[0] & low[1]) | low[2];
    assign therm_lsb[3] = low[2];
    assign therm_lsb[4] = (low[0] | low[1]) & low[2];
    assign therm_lsb[5] = low[1] & low[2];
    assign therm_lsb[6] = low[0] & low[1] & low[2];

    // 4-bit base decoder
    // do11 (base[11]) is (D0*D1 + D2)*D3. The paper prints (D0 + D1 + D2)*D3,
    // which repeats do9 and breaks the thermometer code.
    assign base[1]  = high[0] | high[1] | high[2] | high[3];
    assign base[2]  = high[1] | high[2] | high[3];
    assign base[3]  = (high[0] & high[1]) | high[2] | high[3];
    assign base[4]  = high[2] | high[3];
    assign base[5]  = ((high[0] | high[1]) & high[2]) | high[3];
    assign base[6]  = (high[1] & high[2]) | high[3];
    assign base[7]  = (high[0] & high[1] & high[2]) | high[3];
    assign base[8]  = high[3];
    assign base[9]  = (high[0] | high[1] | high[2]) & high[3];
    assign base[10] = (high[1] | high[2]) & high[3];
    assign base[11] = ((high[0] & high[1]) | high[2]) & high[3];
    assign base[12] = high[2] & high[3];
    assign base[13] = (high[0] | high[1]) & high[2] & high[3];
    assign base[14] = high[1] & high[2] & high[3];
    assign base[15] = high[0] & high[1] & high[2] & high[3];

    // OR/AND extension by code[7]
    assign therm_msb[14:0]  = base | {15{top}};
    assign therm_msb[15]    = top;
    assign therm_msb[30:16] = base & {15{top}};

endmodule
