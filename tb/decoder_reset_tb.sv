// ----------------------------------------------------------------------------
// decoder_reset_tb.sv    reset test for the segment decoder
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module decoder_reset_tb;

    localparam int ExpectedChecks = 57;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  code = 8'hFF;
    logic [6:0]  plain_lsb;
    logic [30:0] plain_msb;
    logic [6:0]  dwa_lsb;
    logic [30:0] dwa_msb;

    int reset_unknowns = 0;
    int checks = 0;

    // One decoder per mode, on the same clock, reset and code
    decoder plain (
        .clk       (clk),
        .rst_n     (rst_n),
        .dwa_en    (1'b0),
        .code      (code),
        .therm_lsb (plain_lsb),
        .therm_msb (plain_msb)
    );

    decoder rotated (
        .clk       (clk),
        .rst_n     (rst_n),
        .dwa_en    (1'b1),
        .code      (code),
        .therm_lsb (dwa_lsb),
        .therm_msb (dwa_msb)
    );

    // 200 MHz clock, gated for the power-up phase
    always #2.5 clk = clock_on & ~clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    // Lines of one decoder that are not a known 0, or not known at all
    task automatic check_lines(input string phase, input string mode, input logic [37:0] lines,
                               input logic cleared);
        for (int i = 0; i < 38; i++)
            if (cleared ? lines[i] !== 1'b0 : $isunknown(lines[i])) begin
                reset_unknowns++;
                $display("RESET %s at %0t ps %s %s is %b", phase, $time, mode,
                         i < 7 ? $sformatf("therm_lsb[%0d]", i) : $sformatf("therm_msb[%0d]", i - 7),
                         lines[i]);
            end
    endtask

    task automatic check_cleared(input string phase);
        check_lines(phase, "dwa_en 0", {plain_msb, plain_lsb}, 1'b1);
        check_lines(phase, "dwa_en 1", {dwa_msb, dwa_lsb}, 1'b1);
        checks++;
    endtask

    // After release the lines may be anything but unknown.
    task automatic check_known(input string phase);
        check_lines(phase, "dwa_en 0", {plain_msb, plain_lsb}, 1'b0);
        check_lines(phase, "dwa_en 1", {dwa_msb, dwa_lsb}, 1'b0);
        checks++;
    endtask

    // Several nonzero codes, one each half cycle, checked before each change
    task automatic hold_and_check(input string phase, input int half_cycles, input logic cleared);
        logic [7:0] codes [5] = '{8'hFF, 8'h5A, 8'h81, 8'h07, 8'h08};

        for (int n = 0; n < half_cycles; n++) begin
            code = codes[n % 5];
            #2.2;
            if (cleared)
                check_cleared(phase);
            else
                check_known(phase);
            #0.3;
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        // Power-up with the register never written
        #1;
        if (plain_msb[30] !== 1'bx || dwa_msb[30] !== 1'bx)
            $display("NOTE register is not unknown at power-up");
        rst_n = 1'b0;
        #0.1;
        check_cleared("power-up");
        #0.4;
        clock_on = 1'b1;
        hold_and_check("power-up", 16, 1'b1);

        // Run with the DWA pointer moved off 0, then assert reset between
        // clock edges
        #1 rst_n = 1'b1;
        code = 8'h5A;
        @(negedge clk);
        #1 code = 8'hFF;
        repeat (2) @(negedge clk);
        #1;
        if (plain_msb !== '1 || plain_lsb !== '1 || dwa_msb !== '1 || dwa_lsb !== '1)
            $fatal(1, "decoder did not load code 255 after reset");
        #0.7 rst_n = 1'b0;
        #0.1;
        check_cleared("running");
        #0.2;
        hold_and_check("running", 16, 1'b1);

        // Assert reset at a falling clock edge, the register's own
        @(posedge clk);
        #1 rst_n = 1'b1;
        code = 8'hA5;
        repeat (2) @(negedge clk);
        @(posedge clk);
        code = 8'hFF;
        @(negedge clk);
        rst_n = 1'b0;
        #0.1;
        check_cleared("at edge");
        #2.4;
        hold_and_check("at edge", 14, 1'b1);

        // Release as the code does, 1 ns after a rising edge. The DWA
        // pointer must start again from line 1.
        @(posedge clk);
        #1 rst_n = 1'b1;
        code = 8'h2B;
        @(negedge clk);
        #1;
        if (plain_msb !== 31'h1F || dwa_msb !== 31'h1F)
            $fatal(1, "decoder did not start from line 1 after reset");
        #1.2;
        hold_and_check("release", 8, 1'b0);

        $display("checked the outputs %0d times of %0d", checks, ExpectedChecks);
        $display("reset_unknowns = %0d", reset_unknowns);
        if (checks != ExpectedChecks)
            $fatal(1, "checked %0d times instead of %0d", checks, ExpectedChecks);
        $finish;
    end

    // Watchdog
    initial begin
        #1us;
        $fatal(1, "timeout after %0d checks", checks);
    end

endmodule
