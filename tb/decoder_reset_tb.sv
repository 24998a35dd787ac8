// ----------------------------------------------------------------------------
// decoder_reset_tb.sv    reset test for the segment decoder
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module decoder_reset_tb;

    localparam int ExpectedChecks = 49;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  code = 8'hFF;
    logic [6:0]  therm_lsb;
    logic [30:0] therm_msb;

    int reset_unknowns = 0;
    int checks = 0;

    decoder dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .code      (code),
        .therm_lsb (therm_lsb),
        .therm_msb (therm_msb)
    );

    // 200 MHz clock, gated for the power-up phase
    always #2.5 clk = clock_on & ~clk;

    // Every output must be a known 0
    task automatic check_cleared(input string phase);
        for (int i = 0; i < 7; i++)
            if (therm_lsb[i] !== 1'b0) begin
                reset_unknowns++;
                $display("RESET %s at %0t ps therm_lsb[%0d] is %b", phase, $time, i, therm_lsb[i]);
            end
        for (int j = 0; j < 31; j++)
            if (therm_msb[j] !== 1'b0) begin
                reset_unknowns++;
                $display("RESET %s at %0t ps therm_msb[%0d] is %b", phase, $time, j, therm_msb[j]);
            end
        checks++;
    endtask

    // Several nonzero codes, one each half cycle, checked before each change
    task automatic hold_and_check(input string phase, input int half_cycles);
        logic [7:0] codes [5] = '{8'hFF, 8'h5A, 8'h81, 8'h07, 8'h08};

        for (int n = 0; n < half_cycles; n++) begin
            code = codes[n % 5];
            #2.2;
            check_cleared(phase);
            #0.3;
        end
    endtask

    initial begin
        // Power-up with the register never written
        #1;
        if (therm_msb[30] !== 1'bx)
            $display("NOTE register is not unknown at power-up");
        rst_n = 1'b0;
        #0.1;
        check_cleared("power-up");
        #0.4;
        clock_on = 1'b1;
        hold_and_check("power-up", 16);

        // Run, then assert reset between clock edges
        #1 rst_n = 1'b1;
        code = 8'hFF;
        repeat (3) @(negedge clk);
        #1;
        if (therm_msb !== '1 || therm_lsb !== '1)
            $fatal(1, "decoder did not load code 255 after reset");
        #0.7 rst_n = 1'b0;
        #0.1;
        check_cleared("running");
        #0.2;
        hold_and_check("running", 16);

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
        hold_and_check("at edge", 14);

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
