// ----------------------------------------------------------------------------
// model_driver.sv    clock, code rows and output table of the DAC model
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module model_driver;

    localparam real PeriodNs     = 5.0;
    localparam real FirstEdgeNs  = 2.025;
    localparam int  LatencyEdges = 1;

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b0;
    logic       dwa_en = 1'b0;
    logic [7:0] code   = '0;

    int    row_reset [$];
    int    row_mode  [$];
    int    row_code  [$];
    real   phases    [$];
    string phase_names [$];

    lodrivesegdac_model dac (
        .clk   (clk),
        .rst_n  (rst_n),
        .dwa_en (dwa_en),
        .code   (code)
    );

    // ------------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------------

    task automatic read_codes();
        string path, line, extra;
        int    fd, fields, reset_n, mode, value, number;

        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "no code file, give +codes=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "can't open code file %s", path);
        number = 0;
        while ($fgets(line, fd)) begin
            number++;
            fields = $sscanf(line, "%d %d %d %s", reset_n, mode, value, extra);
            if (fields <= 0)
                continue;
            if (fields != 3 || reset_n < 0 || reset_n > 1 || mode < 0 || mode > 1 || value < 0 || value > 255)
                $fatal(1, "%s line %0d is not rst_n, dwa_en and a code: %s", path, number, line);
            row_reset.push_back(reset_n);
            row_mode.push_back(mode);
            row_code.push_back(value);
        end
        $fclose(fd);
        if (row_code.size() == 0)
            $fatal(1, "%s holds no code rows", path);
    endtask

    // Sample instants in ns after the latch edge, given as 0.2,0.35,4.9
    task automatic read_phases();
        string list, token, extra;
        real   value;

        if (!$value$plusargs("phases=%s", list))
            list = "4.9";
        token = "";
        for (int i = 0; i <= list.len(); i++) begin
            if (i < list.len() && list[i] != ",") begin
                token = {token, list.substr(i, i)};
                continue;
            end
            if ($sscanf(token, "%f%s", value, extra) != 1)
                $fatal(1, "phase '%s' of +phases=%s is not a number", token, list);
            if (value < 0.0 || value > PeriodNs)
                $fatal(1, "phase %s ns lies outside the clock period", token);
            if (phases.size() > 0 && value <= phases[phases.size() - 1])
                $fatal(1, "phases must rise, %s does not", token);
            phases.push_back(value);
            phase_names.push_back({"v_", token});
            token = "";
        end
    endtask

    // ------------------------------------------------------------------------
    // Clock and code rows
    // ------------------------------------------------------------------------

    initial begin
        #(FirstEdgeNs);
        forever begin
            clk = 1'b1;
            #(PeriodNs / 2.0);
            clk = 1'b0;
            #(PeriodNs / 2.0);
        end
    end

    // Row n is applied at rising edge n, row 0 at time 0. The nonblocking
    // update keeps a reset row from clearing the decoder before the latches
    // have taken the previous lines at the same edge.
    int edge_number = -1;

    always @(posedge clk) begin
        edge_number++;
        if (edge_number < row_code.size()) begin
            rst_n  <= row_reset[edge_number] != 0;
            dwa_en <= row_mode[edge_number] != 0;
            code   <= 8'(row_code[edge_number]);
        end
    end

    // ------------------------------------------------------------------------
    // Output table
    // ------------------------------------------------------------------------

    task automatic wait_until(input real t);
        if (t > $realtime)
            #(t - $realtime);
    endtask

    initial begin
        string path;
        int    fd;
        real   latch_edge;
        real   samples [$];

        read_codes();
        read_phases();
        rst_n  = row_reset[0] != 0;
        dwa_en = row_mode[0] != 0;
        code   = 8'(row_code[0]);

        if (!$value$plusargs("out=%s", path))
            $fatal(1, "no output file, give +out=FILE");
        fd = $fopen(path, "w");
        if (fd == 0)
            $fatal(1, "can't write %s", path);
        $fwrite(fd, "row latch_ns");
        foreach (phase_names[p])
            $fwrite(fd, " %s", phase_names[p]);
        $fwrite(fd, " v_avg\n");

        // Row n reaches the latches at rising edge n + 1
        for (int row = 0; row < row_code.size(); row++) begin
            latch_edge = FirstEdgeNs + (row + LatencyEdges) * PeriodNs;
            samples.delete();
            foreach (phases[p]) begin
                wait_until(latch_edge + phases[p]);
                samples.push_back(dac.vout());
            end
            wait_until(latch_edge + PeriodNs);
            $fwrite(fd, "%0d %.6f", row, latch_edge);
            foreach (samples[p])
                $fwrite(fd, " %.12e", samples[p]);
            $fwrite(fd, " %.12e\n", dac.vout_integral(latch_edge, latch_edge + PeriodNs) / PeriodNs);
        end

        $fclose(fd);
        $finish;
    end

endmodule
