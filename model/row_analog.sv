// Row analog model

`timescale 1ns/1ps

module row_analog #(
    parameter int N = 4
) (
    input  real         operands [8*N],
    input  logic        wr_a,
    input  logic        wr_b,
    input  logic        rd_a,
    input  logic        rd_b,
    input  logic        pre,
    input  logic        ramp_rst,
    input  logic        ramp_dn,
    output logic [N-1:0] cmp
);

    // Operands are offsets about their common modes, in volts. The values
    // below are the block fits at tt, and read_parameters replaces them
    // with the fits of the corner under test.
    localparam real STEP_NS = 100.0;
    localparam real PERIOD_NS = 1000.0;
    localparam int  EVENTS = 8;
    localparam int  DELAY_POINTS = 10;

    // Operands come a column at a time, four activations and then four
    // weights, as offsets about their common modes

    // memory: read node = g * stored + o, then a steady droop
    real read_gain_a = 0.901;
    real read_gain_w = 0.977;
    real read_offset_a = -0.92e-3;
    real read_offset_w = -0.43e-3;
    real droop_a = 7.6;                 // V/s while reading
    real droop_w = 0.31;

    // multipliers: delta_i = i_tail tanh(alpha (a - oa)) tanh(beta (w - ow))
    real i_tail [4] = '{62.8e-9, 62.8e-9, 62.8e-9, 62.8e-9};
    real alpha [4] = '{8.91, 8.91, 8.91, 8.91};
    real beta [4] = '{8.84, 8.84, 8.84, 8.84};
    real offset_a [4] = '{0.0, 0.0, 0.0, 0.0};
    real offset_w [4] = '{0.0, 0.0, 0.0, 0.0};
    real offset_i = 0.0;

    // loads: v = vt0 + 2 n U_T ln(exp(sqrt(i / i_s)) - 1) on each side,
    // summed tail i_sum
    real slope_p = 39.21e-3;
    real slope_n = 39.21e-3;
    real vt0_p = 0.6127;
    real vt0_n = 0.6127;
    real log_is_p = -12.74;             // ln of i_s in A
    real log_is_n = -12.74;
    real i_sum = 209.4e-9;

    // ramp, from vref: volts per period with cmp low and with cmp high,
    // steps at the reset release and at the turn, and the charge that one
    // comparator kicks into the ramp as it switches
    real fall = 1.244e-3;
    real fall_above = 1.271e-3;
    real rise = 1.242e-3;
    real rise_above = 1.263e-3;
    real kick_fall = 0.003e-3;
    real kick_rise = 0.019e-3;
    real rise_slope = -0.18e-3;         // change of rise per volt above vref
    real release_step = 0.15e-3;
    real turn_step = -0.48e-3;

    // comparator: offset of the trip point, delays in ns from the crossing.
    // The rise delay is a table over outp - outn at the crossing when the
    // fit gives one, and delay_rise otherwise.
    real cmp_offset = -0.88e-3;
    real delay_rise = 2045.0;
    real delay_fall = 1976.0;
    real delay_level [DELAY_POINTS];
    real delay_time [DELAY_POINTS];
    int  delay_points = 0;

    real stored_a [N][2][4];
    real stored_w [N][2][4];
    real node_a [N][4];
    real node_w [N][4];
    real outp [N];
    real outn [N];
    real ramp;
    real margin [N];
    real last_rise_ns [N];
    real last_cross_ns [N];
    real cross_level [N];
    real next_step;
    real last_ns;

    real  event_time [N][EVENTS];
    logic event_level [N][EVENTS];
    int   pending [N];

    logic reading_a;
    logic reading_b;
    logic resetting;
    logic falling;
    logic above [N];

    // Read parameters from a "name value" file
    task automatic read_parameters(input string path);
        int    file;
        int    index;
        int    unit;
        string name;
        string stem;
        string digit;
        real   value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open parameter file %s", path);
        while ($fscanf(file, "%s %f\n", name, value) == 2) begin
            index = name.len() - 1;
            // Icarus compares string case items wrongly, so names are
            // matched with if and else
            digit = name.substr(index, index);
            stem = name.substr(0, index - 1);
            unit = digit.atoi();
            if      (name == "read_gain_a")   read_gain_a = value;
            else if (name == "read_gain_w")   read_gain_w = value;
            else if (name == "read_offset_a") read_offset_a = value;
            else if (name == "read_offset_w") read_offset_w = value;
            else if (name == "droop_a")       droop_a = value;
            else if (name == "droop_w")       droop_w = value;
            else if (name == "offset_i")      offset_i = value;
            else if (name == "slope_p")       slope_p = value;
            else if (name == "slope_n")       slope_n = value;
            else if (name == "log_is_p")      log_is_p = value;
            else if (name == "log_is_n")      log_is_n = value;
            else if (name == "vt0_p")         vt0_p = value;
            else if (name == "vt0_n")         vt0_n = value;
            else if (name == "i_sum")         i_sum = value;
            else if (name == "fall")          fall = value;
            else if (name == "rise")          rise = value;
            else if (name == "fall_above")    fall_above = value;
            else if (name == "rise_above")    rise_above = value;
            else if (name == "kick_fall")     kick_fall = value;
            else if (name == "kick_rise")     kick_rise = value;
            else if (name == "rise_slope")    rise_slope = value;
            else if (name == "release_step")  release_step = value;
            else if (name == "turn_step")     turn_step = value;
            else if (name == "cmp_offset")    cmp_offset = value;
            else if (name == "delay_rise")    delay_rise = value;
            else if (name == "delay_fall")    delay_fall = value;
            // per-multiplier names end in their index
            else if (stem == "i_tail")        i_tail[unit] = value;
            else if (stem == "alpha")         alpha[unit] = value;
            else if (stem == "beta")          beta[unit] = value;
            else if (stem == "offset_a")      offset_a[unit] = value;
            else if (stem == "offset_w")      offset_w[unit] = value;
            else if (stem == "delay_level" || stem == "delay_time") begin
                if (stem == "delay_level")
                    delay_level[unit] = value;
                else
                    delay_time[unit] = value;
                if (unit >= delay_points)
                    delay_points = unit + 1;
            end
            else $fatal(1, "model: unknown parameter %s", name);
        end
        $fclose(file);
    endtask

    // Voltage of a diode-connected load at a current
    function automatic real load_volts(input real current, input real slope, input real vt0,
                                       input real log_is);
        return vt0 + 2.0 * slope * $ln($exp($sqrt(current / $exp(log_is))) - 1.0);
    endfunction

    // Sum one column's four products into its loads
    function automatic void settle_loads(input int column);
        real delta;
        delta = offset_i;
        for (int k = 0; k < 4; k++)
            delta += i_tail[k] * $tanh(alpha[k] * (node_a[column][k] - offset_a[k]))
                               * $tanh(beta[k] * (node_w[column][k] - offset_w[k]));
        outp[column] = load_volts(0.5 * (i_sum + delta), slope_p, vt0_p, log_is_p);
        outn[column] = load_volts(0.5 * (i_sum - delta), slope_n, vt0_n, log_is_n);
    endfunction

    // Rise delay at a summing-line difference, linear between the table's
    // points and held beyond its ends
    function automatic real rise_delay(input real level);
        if (delay_points == 0)
            return delay_rise;
        if (level <= delay_level[0])
            return delay_time[0];
        for (int k = 1; k < delay_points; k++)
            if (level <= delay_level[k])
                return delay_time[k - 1] + (delay_time[k] - delay_time[k - 1])
                       * (level - delay_level[k - 1]) / (delay_level[k] - delay_level[k - 1]);
        return delay_time[delay_points - 1];
    endfunction

    // Each comparator trips where the ramp's fall below vref equals its
    // column's outp - outn
    function automatic real trip_margin(input int column);
        return ramp - (outp[column] - outn[column]) - cmp_offset;
    endfunction

    // Schedule a comparator edge
    // A new edge cancels every pending one that falls after it, so a low
    // input pulse shorter than delay_fall - delay_rise never reaches cmp.
    function automatic void schedule(input int column, input real when, input logic level);
        if (when < $realtime)
            when = $realtime;
        while (pending[column] > 0 && event_time[column][pending[column] - 1] >= when)
            pending[column]--;
        if ((pending[column] > 0 ? event_level[column][pending[column] - 1] : cmp[column]) == level)
            return;
        if (pending[column] == EVENTS)
            $fatal(1, "model: comparator event queue full");
        event_time[column][pending[column]] = when;
        event_level[column][pending[column]] = level;
        pending[column]++;
    endfunction

    // Find the earliest pending comparator edge of the row
    function automatic real next_event();
        real earliest;
        earliest = 1.0e30;
        for (int c = 0; c < N; c++)
            if (pending[c] > 0 && event_time[c][0] < earliest)
                earliest = event_time[c][0];
        return earliest;
    endfunction

    initial begin
        string path;
        if ($value$plusargs("parameters=%s", path))
            read_parameters(path);
        for (int k = 1; k < delay_points; k++)
            if (!(delay_level[k] > delay_level[k - 1]))
                $fatal(1, "model: the rise delay table is not in rising order");
        reading_a = 1'b0;
        reading_b = 1'b0;
        resetting = 1'b1;
        falling = 1'b0;
        ramp = 0.0;
        for (int c = 0; c < N; c++) begin
            for (int k = 0; k < 4; k++) begin
                stored_a[c][0][k] = 0.0;
                stored_a[c][1][k] = 0.0;
                stored_w[c][0][k] = 0.0;
                stored_w[c][1][k] = 0.0;
                node_a[c][k] = 0.0;
                node_w[c][k] = 0.0;
            end
            pending[c] = 0;
            last_rise_ns[c] = 0.0;
            last_cross_ns[c] = 0.0;
            cross_level[c] = 0.0;
            settle_loads(c);
            margin[c] = trip_margin(c);
            above[c] = margin[c] > 0.0;
            cmp[c] = above[c];
        end

        // Step the analog state just after the clock edges, and stop in
        // between exactly when a comparator edge is due, so that the
        // control samples cmp as the transistor comparator would present it
        next_step = STEP_NS / 2 + 1.0;
        last_ns = 0.0;
        forever begin
            real elapsed;
            if (next_event() < next_step)
                #(next_event() - $realtime);
            else
                #(next_step - $realtime);
            if ($realtime >= next_step)
                next_step += STEP_NS;
            elapsed = $realtime - last_ns;
            last_ns = $realtime;

            for (int c = 0; c < N; c++) begin
                // write the idle set
                for (int k = 0; k < 4; k++) begin
                    if (wr_a) begin
                        stored_a[c][0][k] = operands[8 * c + k];
                        stored_w[c][0][k] = operands[8 * c + 4 + k];
                    end
                    if (wr_b) begin
                        stored_a[c][1][k] = operands[8 * c + k];
                        stored_w[c][1][k] = operands[8 * c + 4 + k];
                    end
                end

                // precharge, share charge when a read gate opens, then droop
                for (int k = 0; k < 4; k++) begin
                    if (pre) begin
                        node_a[c][k] = 0.0;
                        node_w[c][k] = 0.0;
                    end else if (rd_a && !reading_a) begin
                        node_a[c][k] = read_gain_a * stored_a[c][0][k] + read_offset_a;
                        node_w[c][k] = read_gain_w * stored_w[c][0][k] + read_offset_w;
                    end else if (rd_b && !reading_b) begin
                        node_a[c][k] = read_gain_a * stored_a[c][1][k] + read_offset_a;
                        node_w[c][k] = read_gain_w * stored_w[c][1][k] + read_offset_w;
                    end else if (rd_a || rd_b) begin
                        node_a[c][k] += droop_a * elapsed * 1.0e-9;
                        node_w[c][k] += droop_w * elapsed * 1.0e-9;
                    end
                end
                settle_loads(c);
            end
            reading_a = rd_a && !pre;
            reading_b = rd_b && !pre;

            // ramp: held at vref, released with a step, falls, turns, rises.
            // Its slope follows whether the comparators are high, which for
            // a column of its own is the one comparator and in a row the
            // share of the row's comparators that are.
            if (ramp_rst) begin
                ramp = 0.0;
            end else begin
                real high_share;
                high_share = 0.0;
                for (int c = 0; c < N; c++)
                    high_share += cmp[c] ? 1.0 / N : 0.0;
                if (resetting)
                    ramp += release_step;
                if (ramp_dn)
                    ramp -= ((1.0 - high_share) * fall + high_share * fall_above) * elapsed / PERIOD_NS;
                else if (falling)
                    ramp += turn_step;
                else
                    ramp += ((1.0 - high_share) * (rise + rise_slope * ramp) + high_share * rise_above)
                            * elapsed / PERIOD_NS;
            end
            resetting = ramp_rst;
            falling = ramp_dn && !ramp_rst;

            // comparators: crossing times interpolated within the step
            for (int c = 0; c < N; c++) begin
                real previous;
                previous = margin[c];
                margin[c] = trip_margin(c);
                if ((margin[c] > 0.0) != above[c]) begin
                    real fraction;
                    real crossed;
                    fraction = (previous == margin[c]) ? 1.0 : margin[c] / (margin[c] - previous);
                    crossed = $realtime - fraction * elapsed;
                    above[c] = margin[c] > 0.0;
                    if (above[c]) begin
                        last_cross_ns[c] = crossed;
                        cross_level[c] = outp[c] - outn[c];
                        schedule(c, crossed + rise_delay(cross_level[c]), 1'b1);
                    end else
                        schedule(c, crossed + delay_fall, 1'b0);
                end
            end

            // apply the comparator edges that are due
            // (within the 1 ps resolution of the delays above)
            for (int c = 0; c < N; c++) begin
                while (pending[c] > 0 && event_time[c][0] <= $realtime + 0.001) begin
                    cmp[c] = event_level[c][0];
                    if (cmp[c])
                        last_rise_ns[c] = event_time[c][0];
                    if (!ramp_rst)
                        ramp += cmp[c] ? kick_rise : kick_fall;
                    for (int k = 1; k < pending[c]; k++) begin
                        event_time[c][k - 1] = event_time[c][k];
                        event_level[c][k - 1] = event_level[c][k];
                    end
                    pending[c]--;
                end
            end
        end
    end

endmodule
