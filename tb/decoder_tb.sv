// ----------------------------------------------------------------------------
// decoder_tb.sv    self-checking bench for the segment decoder
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module decoder_tb;

    localparam int RandomCodes   = 300;
    localparam int ExpectedCodes = 2 * 256 + RandomCodes;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  code = '0;
    logic [6:0]  therm_lsb;
    logic [30:0] therm_msb;

    int mismatches = 0;
    int codes_checked = 0;
    int seed = 32'h00C0_FFEE;

    decoder dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .code      (code),
        .therm_lsb (therm_lsb),
        .therm_msb (therm_msb)
    );

    // 200 MHz clock
    always #2.5 clk = ~clk;

    // Reference thermometer code
    task automatic check(input logic [7:0] value);
        logic [6:0]  expected_lsb;
        logic [30:0] expected_msb;

        for (int i = 0; i < 7; i++)
            expected_lsb[i] = (value[2:0] > i);
        for (int j = 1; j <= 31; j++)
            expected_msb[j - 1] = (value[7:3] >= j);

        for (int i = 0; i < 7; i++)
            if (therm_lsb[i] !== expected_lsb[i]) begin
                mismatches++;
                $display("MISMATCH code %0d therm_lsb[%0d] is %b, expected %b",
                         value, i, therm_lsb[i], expected_lsb[i]);
            end
        for (int j = 0; j < 31; j++)
            if (therm_msb[j] !== expected_msb[j]) begin
                mismatches++;
                $display("MISMATCH code %0d therm_msb[%0d] is %b, expected %b",
                         value, j, therm_msb[j], expected_msb[j]);
            end
        codes_checked++;
    endtask

    // Code changes 1 ns after the falling edge that the register uses and is
    // checked 1 ns after the next one.
    task automatic apply(input logic [7:0] value);
        code = value;
        @(negedge clk);
        #1;
        check(value);
    endtask

    initial begin
        // Reset
        repeat (2) @(negedge clk);
        #1 rst_n = 1'b1;

        // Rising and falling sweeps
        for (int value = 0; value < 256; value++)
            apply(value[7:0]);
        for (int value = 255; value >= 0; value--)
            apply(value[7:0]);

        // Random codes
        repeat (RandomCodes)
            apply($random(seed));

        $display("checked %0d codes of %0d", codes_checked, ExpectedCodes);
        $display("mismatches = %0d", mismatches);
        if (codes_checked != ExpectedCodes)
            $fatal(1, "checked %0d codes instead of %0d", codes_checked, ExpectedCodes);
        $finish;
    end

    // Watchdog
    initial begin
        #10us;
        $fatal(1, "timeout after %0d codes", codes_checked);
    end

endmodule
