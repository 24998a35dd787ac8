// ----------------------------------------------------------------------------
// lodrivesegdac_model.sv    real-number behavioural model of the DAC
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module lodrivesegdac_model (
    input logic       clk,
    input logic       rst_n,
    input logic       dwa_en,
    input logic [7:0] code
);

    localparam int  LsbCells      = 7;
    localparam int  MsbCells      = 31;
    localparam int  Cells         = LsbCells + MsbCells;
    localparam int  Settings      = 10;
    localparam int  Parameters    = Settings + Cells;
    localparam int  HistoryLength = 1024;
    localparam real Never         = 1.0e30;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    // Times are in ns (the timescale unit), currents in A, so slopes are in
    // A/ns and tau is R*C converted to ns.
    real avdd;
    real r_load;
    real c_load;
    real tau;
    // Each kind has one delay for a cell that turns on and one for a cell
    // that turns off, and one ramp time
    real lsb_on_delay, lsb_off_delay, lsb_ramp;
    real msb_on_delay, msb_off_delay, msb_ramp;
    // Charge that each MSB cell's common source takes a volt of change on
    // the output it is steered to, in F
    real msb_follow;
    real cell_current [1:Cells];
    real full_scale;

    // Cells 1 to 7 are the LSB cells l1..l7, cells 8 to 38 the MSB cells m1..m31
    function string parameter_name(input int index);
        case (index)
            0: return "avdd_v";
            1: return "r_load_ohm";
            2: return "c_load_f";
            3: return "lsb_on_delay_ns";
            4: return "lsb_off_delay_ns";
            5: return "lsb_ramp_ns";
            6: return "msb_on_delay_ns";
            7: return "msb_off_delay_ns";
            8: return "msb_ramp_ns";
            9: return "msb_source_follow_f";
            default:
                if (index - Settings < LsbCells)
                    return $sformatf("i_l%0d", index - Settings + 1);
                else
                    return $sformatf("i_m%0d", index - Settings - LsbCells + 1);
        endcase
    endfunction

    task automatic read_parameters();
        string path, line, name, extra;
        real   value;
        real   values [0:Parameters-1];
        bit    seen [0:Parameters-1];
        int    fd, fields, index, number;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "no parameter file, give +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "can't open parameter file %s", path);
        for (int i = 0; i < Parameters; i++)
            seen[i] = 1'b0;

        number = 0;
        while ($fgets(line, fd)) begin
            number++;
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields <= 0 || name[0] == "#")
                continue;
            if (fields != 2 || value != value || value > Never || value < -Never)
                $fatal(1, "%s line %0d is not a name and a number: %s", path, number, line);
            index = -1;
            for (int i = 0; i < Parameters; i++)
                if (name == parameter_name(i))
                    index = i;
            if (index < 0)
                $fatal(1, "%s line %0d: unknown parameter %s", path, number, name);
            if (seen[index])
                $fatal(1, "%s line %0d: %s is given twice", path, number, name);
            values[index] = value;
            seen[index] = 1'b1;
        end
        $fclose(fd);

        for (int i = 0; i < Parameters; i++)
            if (!seen[i])
                $fatal(1, "%s has no %s", path, parameter_name(i));

        avdd      = values[0];
        r_load    = values[1];
        c_load    = values[2];
        lsb_on_delay  = values[3];
        lsb_off_delay = values[4];
        lsb_ramp      = values[5];
        msb_on_delay  = values[6];
        msb_off_delay = values[7];
        msb_ramp      = values[8];
        msb_follow    = values[9];
        for (int c = 1; c <= Cells; c++)
            cell_current[c] = values[Settings + c - 1];

        if (r_load <= 0.0 || c_load <= 0.0)
            $fatal(1, "r_load_ohm and c_load_f must be positive");
        if (lsb_ramp < 0.0 || msb_ramp < 0.0)
            $fatal(1, "a ramp time must not be negative");
        // A ramp is centred on its delay, so a delay under half the ramp
        // would start the ramp ahead of the clock edge that causes it.
        if (lsb_on_delay < lsb_ramp / 2.0 || lsb_off_delay < lsb_ramp / 2.0
                || msb_on_delay < msb_ramp / 2.0 || msb_off_delay < msb_ramp / 2.0)
            $fatal(1, "a delay must be at least half its ramp");
        if (msb_follow != 0.0 && msb_ramp <= 0.0)
            $fatal(1, "the common-source charge is delivered over the MSB ramp, which must be positive");
        for (int c = 1; c <= Cells; c++)
            if (cell_current[c] < 0.0)
                $fatal(1, "%s must not be negative", parameter_name(Settings + c - 1));

        tau = r_load * c_load * 1.0e9;
        full_scale = 0.0;
        for (int c = 1; c <= Cells; c++)
            full_scale += cell_current[c];
    endtask

    // ------------------------------------------------------------------------
    // Decoder
    // ------------------------------------------------------------------------

    logic [6:0]  therm_lsb;
    logic [30:0] therm_msb;

    decoder decoder (
        .clk       (clk),
        .rst_n     (rst_n),
        .dwa_en    (dwa_en),
        .code      (code),
        .therm_lsb (therm_lsb),
        .therm_msb (therm_msb)
    );

    // ------------------------------------------------------------------------
    // Current ramps
    // ------------------------------------------------------------------------

    // The functions below are static, because Icarus takes about 1.5 times
    // as long over the SFDR record with automatic ones. None of them waits,
    // so two calls can't interleave.

    // Every latch edge adds one steering ramp a segment group and direction,
    // carrying the current that the cells of that group turning on move into
    // IOUTP, or that those turning off move back to IOUTN (negative). The
    // common-source charge of the MSB cells adds ramps that draw current from
    // one output only. A finished ramp is folded into its settled current.
    // Ramps add, so a ramp may overlap the next edge.
    localparam int RampSlots = 64;
    localparam int Steer     = 0;
    localparam int IntoP     = 1;
    localparam int IntoN     = 2;

    real ramp_begin   [0:RampSlots-1];
    real ramp_end     [0:RampSlots-1];
    real ramp_current [0:RampSlots-1];
    int  ramp_kind    [0:RampSlots-1];
    int  ramps;
    real settled [Steer:IntoN];

    function void add_ramp(input real begin_ns, input real end_ns, input real current, input int kind = Steer);
        if (current == 0.0)
            return;
        if (ramps == RampSlots)
            $fatal(1, "more than %0d current ramps in flight", RampSlots);
        ramp_begin[ramps]   = begin_ns;
        ramp_end[ramps]     = end_ns;
        ramp_current[ramps] = current;
        ramp_kind[ramps]    = kind;
        ramps++;
    endfunction

    // A triangle of current that draws charge (in C) from one output
    function void add_pulse(input real centre_ns, input real width_ns, input real charge, input int kind);
        real peak;
        if (charge == 0.0)
            return;
        peak = 2.0 * charge / (width_ns * 1.0e-9);
        add_ramp(centre_ns - width_ns / 2.0, centre_ns, peak, kind);
        add_ramp(centre_ns, centre_ns + width_ns / 2.0, -peak, kind);
    endfunction

    function void retire_ramps(input real t);
        int kept;
        kept = 0;
        for (int r = 0; r < ramps; r++)
            if (ramp_end[r] <= t)
                settled[ramp_kind[r]] += ramp_current[r];
            else begin
                ramp_begin[kept]   = ramp_begin[r];
                ramp_end[kept]     = ramp_end[r];
                ramp_current[kept] = ramp_current[r];
                ramp_kind[kept]    = ramp_kind[r];
                kept++;
            end
        ramps = kept;
    endfunction

    // Current of each kind at t, and its slope just after t
    function real ramp_sum(input int kind, input real t);
        real i;
        i = settled[kind];
        for (int r = 0; r < ramps; r++)
            if (ramp_kind[r] != kind)
                continue;
            else if (t >= ramp_end[r])
                i += ramp_current[r];
            else if (t > ramp_begin[r])
                i += ramp_current[r] * (t - ramp_begin[r]) / (ramp_end[r] - ramp_begin[r]);
        return i;
    endfunction

    function real ramp_slope(input int kind, input real t);
        real s;
        s = 0.0;
        for (int r = 0; r < ramps; r++)
            if (ramp_kind[r] == kind && t >= ramp_begin[r] && t < ramp_end[r])
                s += ramp_current[r] / (ramp_end[r] - ramp_begin[r]);
        return s;
    endfunction

    function real next_breakpoint(input real after);
        real next;
        next = Never;
        for (int r = 0; r < ramps; r++)
            if (ramp_begin[r] > after && ramp_begin[r] < next)
                next = ramp_begin[r];
            else if (ramp_end[r] > after && ramp_end[r] < next)
                next = ramp_end[r];
        return next;
    endfunction

    // ------------------------------------------------------------------------
    // Load response
    // ------------------------------------------------------------------------

    // Drop u = AVDD - v across one load, C du/dt = i - u/R, for a current
    // i0 + s*dt that starts at u0
    function real drop(input real u0, input real i0, input real s, input real dt);
        return r_load * (i0 + s * dt) - r_load * s * tau
               + (u0 - r_load * i0 + r_load * s * tau) * $exp(-dt / tau);
    endfunction

    // Integral of that drop from 0 to dt, in V ns
    function real drop_integral(input real u0, input real i0, input real s, input real dt);
        return r_load * i0 * dt + r_load * s * dt * dt / 2.0 - r_load * s * tau * dt
               + (u0 - r_load * i0 + r_load * s * tau) * tau * (1.0 - $exp(-dt / tau));
    endfunction

    // ------------------------------------------------------------------------
    // Segments between breakpoints
    // ------------------------------------------------------------------------

    // A ring of the latest segments, so that a window in the past can still
    // be integrated. The newest entry is the segment in progress.
    real segment_start   [0:HistoryLength-1];
    real segment_drop_p  [0:HistoryLength-1];
    real segment_drop_n  [0:HistoryLength-1];
    real segment_i_p     [0:HistoryLength-1];
    real segment_i_n     [0:HistoryLength-1];
    real segment_slope_p [0:HistoryLength-1];
    real segment_slope_n [0:HistoryLength-1];
    int  newest;
    int  segments;
    real pending_breakpoint;

    function void start_segment(input real t);
        real u_p, u_n, i_p, i_n, s_p, s_n, dt;
        int  next;

        if (segments == 0) begin
            u_p = 0.0;
            u_n = r_load * full_scale;
        end else begin
            dt  = t - segment_start[newest];
            u_p = drop(segment_drop_p[newest], segment_i_p[newest], segment_slope_p[newest], dt);
            u_n = drop(segment_drop_n[newest], segment_i_n[newest], segment_slope_n[newest], dt);
        end

        // Every cell current flows in one output or the other, and the
        // common-source charge adds to the output it is drawn from
        retire_ramps(t);
        i_p = ramp_sum(Steer, t) + ramp_sum(IntoP, t);
        i_n = full_scale - ramp_sum(Steer, t) + ramp_sum(IntoN, t);
        s_p = ramp_slope(Steer, t) + ramp_slope(IntoP, t);
        s_n = -ramp_slope(Steer, t) + ramp_slope(IntoN, t);

        next = segments == 0 ? 0 : (newest + 1) % HistoryLength;
        segment_start[next]   = t;
        segment_drop_p[next]  = u_p;
        segment_drop_n[next]  = u_n;
        segment_i_p[next]     = i_p;
        segment_i_n[next]     = i_n;
        segment_slope_p[next] = s_p;
        segment_slope_n[next] = s_n;
        newest = next;
        if (segments < HistoryLength)
            segments++;
        pending_breakpoint = next_breakpoint(t);
    endfunction

    function void advance(input real t);
        while (pending_breakpoint <= t)
            start_segment(pending_breakpoint);
    endfunction

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    function real ioutp_voltage();
        advance($realtime);
        return avdd - drop(segment_drop_p[newest], segment_i_p[newest], segment_slope_p[newest],
                           $realtime - segment_start[newest]);
    endfunction

    function real ioutn_voltage();
        advance($realtime);
        return avdd - drop(segment_drop_n[newest], segment_i_n[newest], segment_slope_n[newest],
                           $realtime - segment_start[newest]);
    endfunction

    // v(IOUTN) - v(IOUTP) now
    function real vout();
        return ioutn_voltage() - ioutp_voltage();
    endfunction

    // Integral of v(IOUTN) - v(IOUTP) over [t1, t2] in V ns, t2 not in the future
    function real vout_integral(input real t1, input real t2);
        real total;
        real stop, from, to;
        int  index;

        total = 0.0;
        if (t2 < t1 || t2 > $realtime)
            $fatal(1, "can't integrate from %f ns to %f ns at %f ns", t1, t2, $realtime);
        advance($realtime);

        index = newest;
        stop  = $realtime;
        for (int k = 0; k < segments; k++) begin
            from = t1 > segment_start[index] ? t1 : segment_start[index];
            to   = t2 < stop ? t2 : stop;
            if (to > from)
                total += drop_integral(segment_drop_p[index], segment_i_p[index], segment_slope_p[index],
                                       to - segment_start[index])
                       - drop_integral(segment_drop_p[index], segment_i_p[index], segment_slope_p[index],
                                       from - segment_start[index])
                       - drop_integral(segment_drop_n[index], segment_i_n[index], segment_slope_n[index],
                                       to - segment_start[index])
                       + drop_integral(segment_drop_n[index], segment_i_n[index], segment_slope_n[index],
                                       from - segment_start[index]);
            if (segment_start[index] <= t1)
                return total;
            stop  = segment_start[index];
            index = (index + HistoryLength - 1) % HistoryLength;
        end
        $fatal(1, "the window from %f ns is older than the kept segments", t1);
        return total;
    endfunction

    // ------------------------------------------------------------------------
    // Start-up
    // ------------------------------------------------------------------------

    // The array starts settled at code 0, every cell in IOUTN
    initial begin
        read_parameters();
        ramps     = 0;
        settled   = '{0.0, 0.0, 0.0};
        segments  = 0;
        newest    = 0;
        start_segment(0.0);
    end

    // ------------------------------------------------------------------------
    // Cell latches
    // ------------------------------------------------------------------------

    // Cell c is bit c of the lines, LSB cells first. An unknown line after
    // power-up is taken as 0 by the two-state latch.
    bit [Cells:1] latched = '0;
    bit [Cells:1] lines;

    // Each MSB cell's common source sits at msb_follow / C_cs times the
    // voltage of the output it is steered to, through the switch's output
    // conductance. At an edge the cell moves that charge by msb_follow
    // times its output's settled voltage after the edge less the voltage of
    // its output before it, and the switch that is on after the edge
    // carries it. Cells that stay on or off move with their own output.
    // The charge is drawn as a triangle over the MSB ramp, centred between
    // the MSB on and off delays.
    always @(posedge clk) begin
        real now, lsb_on, lsb_off, msb_on, msb_off;
        real v_p, v_n, v_p_after, v_n_after, i_p_after, charge_p, charge_n, moved;

        now = $realtime;
        lines = {therm_msb, therm_lsb};
        if (lines != latched) begin
            advance(now);
            v_p = ioutp_voltage();
            v_n = ioutn_voltage();
            lsb_on    = 0.0;
            lsb_off   = 0.0;
            msb_on    = 0.0;
            msb_off   = 0.0;
            i_p_after = 0.0;
            for (int c = 1; c <= Cells; c++) begin
                if (lines[c])
                    i_p_after += cell_current[c];
                if (lines[c] != latched[c]) begin
                    if (c <= LsbCells && lines[c])
                        lsb_on += cell_current[c];
                    else if (c <= LsbCells)
                        lsb_off -= cell_current[c];
                    else if (lines[c])
                        msb_on += cell_current[c];
                    else
                        msb_off -= cell_current[c];
                end
            end

            v_p_after = avdd - r_load * i_p_after;
            v_n_after = avdd - r_load * (full_scale - i_p_after);
            charge_p  = 0.0;
            charge_n  = 0.0;
            for (int c = LsbCells + 1; c <= Cells; c++) begin
                moved = msb_follow * ((lines[c] ? v_p_after : v_n_after) - (latched[c] ? v_p : v_n));
                if (lines[c])
                    charge_p += moved;
                else
                    charge_n += moved;
            end
            latched = lines;

            add_ramp(now + lsb_on_delay - lsb_ramp / 2.0, now + lsb_on_delay + lsb_ramp / 2.0, lsb_on);
            add_ramp(now + lsb_off_delay - lsb_ramp / 2.0, now + lsb_off_delay + lsb_ramp / 2.0, lsb_off);
            add_ramp(now + msb_on_delay - msb_ramp / 2.0, now + msb_on_delay + msb_ramp / 2.0, msb_on);
            add_ramp(now + msb_off_delay - msb_ramp / 2.0, now + msb_off_delay + msb_ramp / 2.0, msb_off);
            add_pulse(now + (msb_on_delay + msb_off_delay) / 2.0, msb_ramp, charge_p, IntoP);
            add_pulse(now + (msb_on_delay + msb_off_delay) / 2.0, msb_ramp, charge_n, IntoN);
            // A new ramp may begin at this very edge, so the segment restarts here
            start_segment(now);
        end
    end

endmodule
