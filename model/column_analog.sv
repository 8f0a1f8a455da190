// Column analog model

`timescale 1ns/1ps

module column_analog (
    input  real  a_in0,
    input  real  a_in1,
    input  real  a_in2,
    input  real  a_in3,
    input  real  w_in0,
    input  real  w_in1,
    input  real  w_in2,
    input  real  w_in3,
    input  logic wr_a,
    input  logic wr_b,
    input  logic rd_a,
    input  logic rd_b,
    input  logic pre,
    input  logic ramp_rst,
    input  logic ramp_dn,
    output logic cmp
);

    // Operands are offsets about their common modes, in volts. The values
    // below are the block fits at tt, and read_parameters replaces them
    // with the fits of the corner under test.
    localparam real STEP_NS = 100.0;
    localparam real PERIOD_NS = 1000.0;
    localparam int  EVENTS = 8;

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

    // loads: v = n U_T ln(i / i_s) on each side, summed tail i_sum
    real slope_p = 39.88e-3;
    real slope_n = 39.88e-3;
    real log_is_p = -28.28;             // ln of i_s in A
    real log_is_n = -28.28;
    real i_sum = 209.4e-9;

    // ramp: volts per period with cmp low and with cmp high, steps at the
    // reset release and at the turn, and the charge that the comparator
    // kicks into the ramp as it switches
    real fall = 1.244e-3;
    real fall_above = 1.271e-3;
    real rise = 1.242e-3;
    real rise_above = 1.263e-3;
    real kick_fall = 0.003e-3;
    real kick_rise = 0.019e-3;
    real rise_slope = -0.18e-3;         // change of rise per volt above outn
    real release_step = 0.15e-3;
    real turn_step = -0.48e-3;

    // comparator: offset on outp, delays in ns from the crossing
    real cmp_offset = -0.88e-3;
    real delay_rise = 2045.0;
    real delay_fall = 1976.0;

    real stored_a [2][4];
    real stored_w [2][4];
    real node_a [4];
    real node_w [4];
    real outp;
    real outn;
    real ramp;
    real margin;
    real last_rise_ns;
    real next_step;
    real last_ns;

    real event_time [EVENTS];
    logic event_level [EVENTS];
    int  pending;

    logic reading_a;
    logic reading_b;
    logic resetting;
    logic falling;
    logic above;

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
            else $fatal(1, "model: unknown parameter %s", name);
        end
        $fclose(file);
    endtask

    // Sum the four products into the loads
    function automatic void settle_loads();
        real delta;
        delta = offset_i;
        for (int k = 0; k < 4; k++)
            delta += i_tail[k] * $tanh(alpha[k] * (node_a[k] - offset_a[k]))
                               * $tanh(beta[k] * (node_w[k] - offset_w[k]));
        outp = slope_p * ($ln(0.5 * (i_sum + delta)) - log_is_p);
        outn = slope_n * ($ln(0.5 * (i_sum - delta)) - log_is_n);
    endfunction

    // Schedule a comparator edge
    // A new edge cancels every pending one that falls after it, so a low
    // input pulse shorter than delay_fall - delay_rise never reaches cmp.
    function automatic void schedule(input real when, input logic level);
        if (when < $realtime)
            when = $realtime;
        while (pending > 0 && event_time[pending - 1] >= when)
            pending--;
        if ((pending > 0 ? event_level[pending - 1] : cmp) == level)
            return;
        if (pending == EVENTS)
            $fatal(1, "model: comparator event queue full");
        event_time[pending] = when;
        event_level[pending] = level;
        pending++;
    endfunction

    initial begin
        string path;
        if ($value$plusargs("parameters=%s", path))
            read_parameters(path);
        for (int k = 0; k < 4; k++) begin
            stored_a[0][k] = 0.0;
            stored_a[1][k] = 0.0;
            stored_w[0][k] = 0.0;
            stored_w[1][k] = 0.0;
            node_a[k] = 0.0;
            node_w[k] = 0.0;
        end
        pending = 0;
        last_rise_ns = 0.0;
        reading_a = 1'b0;
        reading_b = 1'b0;
        resetting = 1'b1;
        falling = 1'b0;
        settle_loads();
        ramp = outn;
        margin = ramp - outp - cmp_offset;
        above = margin > 0.0;
        cmp = above;

        // Step the analog state just after the clock edges, and stop in
        // between exactly when a comparator edge is due, so that the
        // control samples cmp as the transistor comparator would present it
        next_step = STEP_NS / 2 + 1.0;
        last_ns = 0.0;
        forever begin
            real a [4];
            real w [4];
            real previous;
            real elapsed;
            if (pending > 0 && event_time[0] < next_step)
                #(event_time[0] - $realtime);
            else
                #(next_step - $realtime);
            if ($realtime >= next_step)
                next_step += STEP_NS;
            elapsed = $realtime - last_ns;
            last_ns = $realtime;
            a = '{a_in0, a_in1, a_in2, a_in3};
            w = '{w_in0, w_in1, w_in2, w_in3};

            // write the idle set
            for (int k = 0; k < 4; k++) begin
                if (wr_a) begin
                    stored_a[0][k] = a[k];
                    stored_w[0][k] = w[k];
                end
                if (wr_b) begin
                    stored_a[1][k] = a[k];
                    stored_w[1][k] = w[k];
                end
            end

            // precharge, share charge when a read gate opens, then droop
            for (int k = 0; k < 4; k++) begin
                if (pre) begin
                    node_a[k] = 0.0;
                    node_w[k] = 0.0;
                end else if (rd_a && !reading_a) begin
                    node_a[k] = read_gain_a * stored_a[0][k] + read_offset_a;
                    node_w[k] = read_gain_w * stored_w[0][k] + read_offset_w;
                end else if (rd_b && !reading_b) begin
                    node_a[k] = read_gain_a * stored_a[1][k] + read_offset_a;
                    node_w[k] = read_gain_w * stored_w[1][k] + read_offset_w;
                end else if (rd_a || rd_b) begin
                    node_a[k] += droop_a * elapsed * 1.0e-9;
                    node_w[k] += droop_w * elapsed * 1.0e-9;
                end
            end
            reading_a = rd_a && !pre;
            reading_b = rd_b && !pre;
            settle_loads();

            // ramp: held at outn, released with a step, falls, turns, rises
            if (ramp_rst) begin
                ramp = outn;
            end else begin
                if (resetting)
                    ramp += release_step;
                if (ramp_dn)
                    ramp -= (cmp ? fall_above : fall) * elapsed / PERIOD_NS;
                else if (falling)
                    ramp += turn_step;
                else if (cmp)
                    ramp += rise_above * elapsed / PERIOD_NS;
                else
                    ramp += (rise + rise_slope * (ramp - outn)) * elapsed / PERIOD_NS;
            end
            resetting = ramp_rst;
            falling = ramp_dn && !ramp_rst;

            // comparator: crossing time interpolated within the step
            previous = margin;
            margin = ramp - outp - cmp_offset;
            if ((margin > 0.0) != above) begin
                real fraction;
                real crossed;
                fraction = (previous == margin) ? 1.0 : margin / (margin - previous);
                crossed = $realtime - fraction * elapsed;
                above = margin > 0.0;
                schedule(crossed + (above ? delay_rise : delay_fall), above);
            end

            // apply the comparator edges that are due
            // (within the 1 ps resolution of the delays above)
            while (pending > 0 && event_time[0] <= $realtime + 0.001) begin
                cmp = event_level[0];
                if (cmp)
                    last_rise_ns = event_time[0];
                if (!ramp_rst)
                    ramp += cmp ? kick_rise : kick_fall;
                for (int k = 1; k < pending; k++) begin
                    event_time[k - 1] = event_time[k];
                    event_level[k - 1] = event_level[k];
                end
                pending--;
            end
        end
    end

endmodule
