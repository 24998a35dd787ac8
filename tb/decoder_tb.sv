// ----------------------------------------------------------------------------
// decoder_tb.sv    self-checking bench for the segment decoder
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module decoder_tb;

    localparam int RandomCodes   = 300;
    localparam int ExpectedCodes = 2 * 256 + RandomCodes;

    localparam int MsbCells      = 31;
    localparam int RandomSteps   = 4000;
    localparam int RunLength     = 40;
    localparam int RunCounts     = 6;
    localparam int HeldSteps     = 16;
    localparam int ExpectedSteps = 2 + 6 + 2 + 4 + HeldSteps + RunCounts * RunLength
                                 + 1 + RandomSteps;
    localparam int ReportLimit   = 40;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        dwa_en = 1'b0;
    logic [7:0]  code = '0;
    logic [6:0]  therm_lsb;
    logic [30:0] therm_msb;

    int mismatches = 0;
    int codes_checked = 0;
    int seed = 32'h00C0_FFEE;

    int dwa_mismatches = 0;
    int steps_checked = 0;
    int pointer = 0;
    int wraps = 0;
    int dwa_seed = 32'h0D3A_0031;

    // Held codes under mode changes, and the counts of the runs
    logic [7:0] held_codes [HeldSteps] = '{
        8'd97,  8'd97,  8'd97,  8'd97,  8'd255, 8'd255, 8'd255, 8'd255,
        8'd3,   8'd3,   8'd3,   8'd3,   8'd130, 8'd130, 8'd130, 8'd130
    };
    logic       held_modes [HeldSteps] = '{
        1'b1, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b1,
        1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0
    };
    int         run_counts [RunCounts] = '{1, 30, 31, 0, 16, 2};

    decoder dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .dwa_en    (dwa_en),
        .code      (code),
        .therm_lsb (therm_lsb),
        .therm_msb (therm_msb)
    );

    // 200 MHz clock
    always #2.5 clk = ~clk;

    // ------------------------------------------------------------------------
    // Plain mode
    // ------------------------------------------------------------------------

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

    // ------------------------------------------------------------------------
    // DWA mode
    // ------------------------------------------------------------------------

    // Reference lines of one edge, advancing the reference pointer
    task automatic reference(input logic reset, input logic mode, input logic [7:0] value,
                             output logic [6:0] expected_lsb, output logic [30:0] expected_msb);
        int count;
        int next;

        count = value[7:3];
        expected_lsb = '0;
        expected_msb = '0;

        if (reset) begin
            pointer = 0;
            return;
        end

        for (int i = 1; i <= 7; i++)
            expected_lsb[i - 1] = (value[2:0] >= i);

        if (!mode) begin
            for (int line = 1; line <= MsbCells; line++)
                expected_msb[line - 1] = (line <= count);
            pointer = 0;
            return;
        end

        for (int line = 1; line <= MsbCells; line++)
            expected_msb[line - 1] = ((line - 1 - pointer + MsbCells) % MsbCells) < count;
        next = pointer + count;
        if (next >= MsbCells)
            wraps++;
        pointer = next % MsbCells;
    endtask

    task automatic compare(input string label, input logic [6:0] expected_lsb,
                           input logic [30:0] expected_msb);
        for (int i = 0; i < 7; i++)
            if (therm_lsb[i] !== expected_lsb[i]) begin
                dwa_mismatches++;
                if (dwa_mismatches <= ReportLimit)
                    $display("MISMATCH %s therm_lsb[%0d] is %b, expected %b",
                             label, i, therm_lsb[i], expected_lsb[i]);
            end
        for (int j = 0; j < MsbCells; j++)
            if (therm_msb[j] !== expected_msb[j]) begin
                dwa_mismatches++;
                if (dwa_mismatches <= ReportLimit)
                    $display("MISMATCH %s therm_msb[%0d] is %b, expected %b",
                             label, j, therm_msb[j], expected_msb[j]);
            end
        steps_checked++;
    endtask

    // One edge: reset, mode and code change 1 ns after the falling edge
    // before it, and the lines are checked 1 ns after it.
    task automatic step(input logic reset, input logic mode, input logic [7:0] value);
        logic [6:0]  expected_lsb;
        logic [30:0] expected_msb;
        string       label;

        rst_n  = !reset;
        dwa_en = mode;
        code   = value;
        label  = $sformatf("step %0d reset %b dwa_en %b code %0d pointer %0d",
                           steps_checked, reset, mode, value, pointer);
        @(negedge clk);
        #1;
        reference(reset, mode, value, expected_lsb, expected_msb);
        compare(label, expected_lsb, expected_msb);
    endtask

    // An edge checked against written-out lines. The reference model must
    // agree with them too, or the bench itself is wrong.
    task automatic known(input logic mode, input logic [7:0] value, input logic [30:0] lines);
        logic [6:0]  expected_lsb;
        logic [30:0] expected_msb;
        string       label;

        rst_n  = 1'b1;
        dwa_en = mode;
        code   = value;
        label  = $sformatf("known answer dwa_en %b code %0d", mode, value);
        @(negedge clk);
        #1;
        reference(1'b0, mode, value, expected_lsb, expected_msb);
        if (expected_msb !== lines)
            $fatal(1, "reference model gives %b for the %s, not %b", expected_msb, label, lines);
        compare(label, expected_lsb, lines);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        logic [7:0] value;
        logic       mode;
        int         choice;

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

        // Known answer from reset in DWA mode
        step(1'b1, 1'b1, 8'd255);
        step(1'b1, 1'b1, 8'd255);
        known(1'b1, 8'd43,  31'h0000_001F);
        known(1'b1, 8'd86,  31'h0000_7FE0);
        known(1'b1, 8'd161, 31'h7FFF_800F);
        known(1'b1, 8'd255, 31'h7FFF_FFFF);
        known(1'b1, 8'd5,   31'h0000_0000);
        known(1'b1, 8'd58,  31'h0000_07F0);

        // Reset with the pointer at 11, then the mode dropped under a held code
        if (pointer != 11)
            $fatal(1, "reference pointer is %0d after the known answer, not 11", pointer);
        step(1'b1, 1'b1, 8'd40);
        step(1'b1, 1'b1, 8'd40);
        known(1'b1, 8'd40, 31'h0000_001F);
        known(1'b0, 8'd40, 31'h0000_001F);
        known(1'b1, 8'd40, 31'h0000_001F);
        known(1'b1, 8'd40, 31'h0000_03E0);

        // Mode changes both ways under held codes
        for (int i = 0; i < HeldSteps; i++)
            step(1'b0, held_modes[i], held_codes[i]);

        // Runs of one code
        for (int i = 0; i < RunCounts; i++)
            for (int j = 0; j < RunLength; j++)
                step(1'b0, 1'b1, {run_counts[i][4:0], j[2:0]});

        // Reset in the middle of a run, pointer not at 0
        if (pointer == 0)
            $fatal(1, "reference pointer is 0 before the mid-run reset");
        step(1'b1, 1'b1, 8'd16);

        // Seeded steps. Counts 0 and 31, held codes, mode flips and resets
        // are drawn far more often than a uniform code would give them. A
        // flip holds the code; plain mode is left again within a few steps.
        value = 8'd0;
        mode  = 1'b1;
        for (int i = 0; i < RandomSteps; i++) begin
            choice = {$random(dwa_seed)} % 100;
            if (choice < 55)
                value = $random(dwa_seed);
            else if (choice < 65)
                value = {5'd0, 3'($random(dwa_seed))};
            else if (choice < 75)
                value = {5'd31, 3'($random(dwa_seed))};

            if (choice >= 92 && choice < 99)
                mode = !mode;
            else if (!mode && choice < 40)
                mode = 1'b1;

            step(choice == 99, mode, value);
        end

        $display("checked %0d codes of %0d", codes_checked, ExpectedCodes);
        $display("checked %0d DWA steps of %0d, pointer wrapped %0d times",
                 steps_checked, ExpectedSteps, wraps);
        $display("mismatches = %0d", mismatches);
        $display("dwa_mismatches = %0d", dwa_mismatches);
        if (codes_checked != ExpectedCodes)
            $fatal(1, "checked %0d codes instead of %0d", codes_checked, ExpectedCodes);
        if (steps_checked != ExpectedSteps)
            $fatal(1, "checked %0d DWA steps instead of %0d", steps_checked, ExpectedSteps);
        $finish;
    end

    // Watchdog
    initial begin
        #40us;
        $fatal(1, "timeout after %0d codes and %0d DWA steps", codes_checked, steps_checked);
    end

endmodule
