// ----------------------------------------------------------------------------
// decoder.sv    segment decoder for the current array
// ----------------------------------------------------------------------------

module decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dwa_en,
    input  logic [7:0]  code,
    output logic [6:0]  therm_lsb,
    output logic [30:0] therm_msb
);

    localparam int MsbCells = 31;

    logic [2:0]  low;
    logic [3:0]  high;
    logic        top;
    logic [4:0]  count;
    logic [15:1] base;
    logic [6:0]  plain_lsb;
    logic [30:0] plain_msb;

    assign low   = code[2:0];
    assign high  = code[6:3];
    assign top   = code[7];
    assign count = code[7:3];

    // Product decoders as in "A Design of 10 bit Current Output Type
    // Digital-to-Analog Converter", section 2.2, tables 2-2 and 2-3

    // 3-bit decoder
    assign plain_lsb[0] = low[0] | low[1] | low[2];
    assign plain_lsb[1] = low[1] | low[2];
    assign plain_lsb[2] = (low[0] & low[1]) | low[2];
    assign plain_lsb[3] = low[2];
    assign plain_lsb[4] = (low[0] | low[1]) & low[2];
    assign plain_lsb[5] = low[1] & low[2];
    assign plain_lsb[6] = low[0] & low[1] & low[2];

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
    assign plain_msb[14:0]  = base | {15{top}};
    assign plain_msb[15]    = top;
    assign plain_msb[30:16] = base & {15{top}};

    // ------------------------------------------------------------------------
    // Rotation
    // ------------------------------------------------------------------------

    // The register keeps the pointer that its last edge started from and the
    // count it took, so the next pointer and every line's offset from it are
    // formed from registers alone, with a whole period to settle. The late
    // code then passes one comparison and the mode gate.
    logic [4:0]       start_q;
    logic [4:0]       count_q;
    logic             dwa_q;
    logic [4:0]       pointer_next;
    logic [30:0][4:0] offset;
    logic [30:0]      rotated_msb;

    decoder_offsets offsets (
        .start   (start_q),
        .count   (count_q),
        .dwa     (dwa_q),
        .pointer (pointer_next),
        .offset  (offset)
    );

    always_comb
        for (int k = 0; k < MsbCells; k++)
            rotated_msb[k] = offset[k] < count;

    // ------------------------------------------------------------------------
    // Line register
    // ------------------------------------------------------------------------

    // It takes the lines on the falling edge, half a period ahead of the
    // latches, so they settle while every latch master is open and cannot
    // race the latch clock tree. Every line leaves a flip-flop.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            therm_lsb <= '0;
            therm_msb <= '0;
            start_q   <= '0;
            count_q   <= '0;
            dwa_q     <= 1'b0;
        end else begin
            therm_lsb <= plain_lsb;
            therm_msb <= dwa_en ? rotated_msb : plain_msb;
            start_q   <= pointer_next;
            count_q   <= count;
            dwa_q     <= dwa_en;
        end
    end

endmodule

// ----------------------------------------------------------------------------
// Next pointer and line offsets
// ----------------------------------------------------------------------------

// Synthesis keeps this module whole (flow/config.mk). Flattened, its deep
// adder paths pushed the late code to the far end of the comparators.
module decoder_offsets (
    input  logic [4:0]       start,
    input  logic [4:0]       count,
    input  logic             dwa,
    output logic [4:0]       pointer,
    output logic [30:0][4:0] offset
);

    localparam int MsbCells = 31;

    logic [5:0] sum;

    // Modulo 31, not 32: the segment has 31 cells, so n = 31 turns every
    // cell on and leaves the pointer where it was.
    assign sum     = {1'b0, start} + {1'b0, count};
    assign pointer = !dwa ? 5'd0 : sum >= 6'd31 ? 5'(sum - 6'd31) : sum[4:0];

    always_comb
        for (int k = 0; k < MsbCells; k++)
            offset[k] = 5'(k) >= pointer ? 5'(5'(k) - pointer) : 5'(5'(k) + 5'd31 - pointer);

endmodule
