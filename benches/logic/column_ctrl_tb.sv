// Conversion control testbench

`timescale 1ns/1ps

module column_ctrl_tb;

    // Frame timing
    localparam int PERIOD        = 1000;
    localparam int LAST_PHASE    = 99;
    localparam int READ_FIRST    = 2;
    localparam int READ_LAST     = 98;
    localparam int RAMP_FIRST    = 10;
    localparam int RAMP_LAST     = 35;
    localparam int WINDOW_FIRST  = 49;
    localparam int WINDOW_LENGTH = 32;
    localparam int RESULT_PHASE  = 83;
    localparam int WRITE_FIRST   = 61;
    localparam int WRITE_LAST    = 95;
    localparam int TRIM_LIMIT    = 12;

    // Trip phase of a zero input on an untrimmed column
    localparam int ZERO_TRIP = WINDOW_FIRST + 16;

    // The cases take about 135 frames
    localparam int CYCLE_LIMIT = 30000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic       wr_a, wr_b, rd_a, rd_b, pre, ramp_rst, ramp_dn;
    logic [4:0] code;
    logic       valid, overflow, load;
    logic [4:0] trim;

    // The column model drives cmp in the model group
    logic from_model = 1'b0;
    logic model_cmp;
    real  model_a = 0.0;
    real  model_w = 0.0;
    wire  cmp_in = from_model ? model_cmp : cmp;

    column_analog model (
        .a_in0(model_a), .a_in1(model_a), .a_in2(model_a), .a_in3(model_a),
        .w_in0(model_w), .w_in1(model_w), .w_in2(model_w), .w_in3(model_w),
        .wr_a(wr_a), .wr_b(wr_b), .rd_a(rd_a), .rd_b(rd_b), .pre(pre),
        .ramp_rst(ramp_rst), .ramp_dn(ramp_dn), .cmp(model_cmp)
    );

    column_ctrl dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp_in),
        .wr_a(wr_a), .wr_b(wr_b), .rd_a(rd_a), .rd_b(rd_b), .pre(pre),
        .ramp_rst(ramp_rst), .ramp_dn(ramp_dn), .code(code), .valid(valid),
        .overflow(overflow), .load(load), .trim(trim)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Sums converted through the model, and the codes they must give: zero
    // on zero after calibration, monotonic, odd within one code, and a full
    // scale of 10 to 14 codes (12 and -12 at tt on transistors)
    localparam int  MODEL_SUMS = 9;
    localparam real UNIT = 0.05;
    real model_sums[MODEL_SUMS] = '{0.0, -4.0, -3.0, -2.0, -1.0, 1.0, 2.0, 3.0, 4.0};
    int  model_codes[MODEL_SUMS];

    task automatic check_model();
        int by_sum[MODEL_SUMS];
        // codes in the order of their sums, from -4 to +4
        by_sum = '{model_codes[1], model_codes[2], model_codes[3], model_codes[4], model_codes[0],
                   model_codes[5], model_codes[6], model_codes[7], model_codes[8]};
        $display("model codes from -4 to +4: %0d %0d %0d %0d %0d %0d %0d %0d %0d", by_sum[0],
                 by_sum[1], by_sum[2], by_sum[3], by_sum[4], by_sum[5], by_sum[6], by_sum[7],
                 by_sum[8]);
        if (by_sum[4] != 0)
            mismatch("model", $sformatf("zero reads %0d", by_sum[4]));
        for (int k = 1; k < MODEL_SUMS; k++)
            if (by_sum[k] < by_sum[k - 1])
                mismatch("model", $sformatf("code falls from %0d to %0d", by_sum[k - 1], by_sum[k]));
        for (int k = 0; k < 4; k++)
            if (by_sum[k] + by_sum[8 - k] > 1 || by_sum[k] + by_sum[8 - k] < -1)
                mismatch("model", $sformatf("codes %0d and %0d are not opposite", by_sum[k], by_sum[8 - k]));
        if (by_sum[8] < 10 || by_sum[8] > 14 || by_sum[0] > -10 || by_sum[0] < -14)
            mismatch("model", $sformatf("full scale reads %0d and %0d", by_sum[0], by_sum[8]));
    endtask

    // Frame position, counted by the testbench
    int  phase;
    int  frame;
    time edge_time;

    // Held outputs as the frame timing gives them
    int trim_expected;
    int code_expected;
    bit overflow_expected;

    // Result of the frame being driven
    int plan_code;
    bit plan_overflow;

    // Case bookkeeping
    string case_name = "start";
    int    case_errors;
    string case_first;
    int    failures;

    // Set roles across frames
    bit swap_checking;
    int read_set_previous;
    int write_set_previous;

    // Comparator waveform of one frame
    int   wave_length;
    int   wave_phase[16];
    int   wave_offset[16];
    logic wave_level[16];

    int steady_codes[16] = '{0, 11, -12, -5, 4, 6, -13, 9, -8, 2, 14, -15, -1, 7, -3, 12};

    always @(posedge clk) edge_time = $time;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase = 0;
            frame = 0;
            trim_expected = 0;
            code_expected = 0;
            overflow_expected = 1'b0;
        end else if (phase == LAST_PHASE) begin
            phase = 0;
            frame++;
        end else begin
            phase++;
        end
    end

    function automatic int saturate(int value);
        if (value > TRIM_LIMIT)
            return TRIM_LIMIT;
        if (value < -TRIM_LIMIT)
            return -TRIM_LIMIT;
        return value;
    endfunction

    function automatic int window_first();
        return WINDOW_FIRST + (frame == 0 ? 0 : trim_expected);
    endfunction

    function automatic string set_name(int set);
        return set == 1 ? "A" : set == 2 ? "B" : "none";
    endfunction

    // Mismatch records
    task automatic mismatch(string where, string what);
        if (case_errors == 0)
            case_first = {where, ": ", what};
        case_errors++;
    endtask

    task automatic expect_bit(string where, string name, logic actual, bit expected);
        if (actual !== expected)
            mismatch(where, $sformatf("%s %b, expected %0d", name, actual, expected));
    endtask

    task automatic expect_code(string where, string name, logic [4:0] actual, int expected);
        logic [4:0] bits;
        bits = expected;
        if (actual !== bits)
            mismatch(where, $sformatf("%s %0d, expected %0d", name, $signed(actual), expected));
    endtask

    // Compare every output with the frame timing
    always @(posedge clk) begin
        #100;
        check_outputs();
    end

    task automatic check_outputs();
        string where;
        bit calibrating;
        bit set_b;
        bit reading;
        bit writing;
        int shift;

        where = $sformatf("frame %0d phase %0d", frame, phase);
        calibrating = frame == 0;
        // Set B is read in even frames, counting the calibration frame as 0
        set_b = frame % 2 == 0;
        shift = calibrating ? 0 : trim_expected;
        reading = !calibrating && phase >= READ_FIRST && phase <= READ_LAST;
        writing = phase >= WRITE_FIRST && phase <= WRITE_LAST;

        // Result phase, where the calibration frame also sets the trim.
        // Through the model the result is not planned, so it is taken from
        // the outputs, and the trim, the held code and the moved timing are
        // still checked against it.
        if (phase == RESULT_PHASE + shift) begin
            code_expected = from_model ? $signed(code) : plan_code;
            overflow_expected = from_model ? overflow : plan_overflow;
            if (calibrating)
                trim_expected = saturate(code_expected);
        end

        expect_bit(where, "pre", pre, calibrating || phase == 0);
        expect_bit(where, "rd_a", rd_a, reading && !set_b);
        expect_bit(where, "rd_b", rd_b, reading && set_b);
        expect_bit(where, "wr_a", wr_a, writing && set_b);
        expect_bit(where, "wr_b", wr_b, writing && !set_b);
        expect_bit(where, "load", load, writing);
        expect_bit(where, "ramp_dn", ramp_dn, phase >= RAMP_FIRST && phase <= RAMP_LAST);
        expect_bit(where, "ramp_rst", ramp_rst,
                   phase < RAMP_FIRST || phase >= WINDOW_FIRST + WINDOW_LENGTH + shift);
        expect_bit(where, "valid", valid, !calibrating && phase == RESULT_PHASE + shift);
        expect_code(where, "code", code, code_expected);
        expect_bit(where, "overflow", overflow, overflow_expected);
        expect_code(where, "trim", trim, trim_expected);
    endtask

    // Check the set roles apart from the timing table
    always @(posedge clk) begin
        #200;
        if (swap_checking)
            check_sets();
    end

    task automatic check_sets();
        string where;
        int read_set;
        int write_set;

        where = $sformatf("frame %0d phase %0d", frame, phase);
        if (rd_a && rd_b)
            mismatch(where, "both sets read");
        if (wr_a && wr_b)
            mismatch(where, "both sets written");
        if ((wr_a && rd_a) || (wr_b && rd_b))
            mismatch(where, "a set written while it is read");
        if ((phase <= 1 || phase == LAST_PHASE) && (rd_a || rd_b))
            mismatch(where, "read gate closed");
        if (frame > 0 && pre !== (phase == 0))
            mismatch(where, $sformatf("pre %b outside phase 0", pre));

        // Record the roles in the middle of the read and of the write
        if (phase == 70) begin
            read_set = rd_a ? 1 : rd_b ? 2 : 0;
            write_set = wr_a ? 1 : wr_b ? 2 : 0;
            if (write_set == 0)
                mismatch(where, "no set written");
            else if (frame > 0 && write_set == write_set_previous)
                mismatch(where, $sformatf("set %s written in two frames running", set_name(write_set)));
            if (frame > 0 && read_set == 0)
                mismatch(where, "no set read");
            else if (frame > 1 && read_set == read_set_previous)
                mismatch(where, $sformatf("set %s read in two frames running", set_name(read_set)));
            read_set_previous = read_set;
            write_set_previous = write_set;
        end
    endtask

    // Case control
    task automatic begin_case(string name);
        case_name = name;
        case_errors = 0;
        case_first = "";
    endtask

    // Wait for the checks of the phase under way, which belong to this case
    task automatic end_case();
        #250;
        if (case_errors == 0) begin
            $display("case %s: pass", case_name);
        end else begin
            failures++;
            if (case_errors == 1)
                $display("case %s: FAIL %s", case_name, case_first);
            else
                $display("case %s: FAIL %s, and %0d more mismatches", case_name, case_first,
                         case_errors - 1);
        end
        $fflush();
    endtask

    // Waveform building
    task automatic wave_clear();
        wave_length = 0;
    endtask

    task automatic wave_add(int at_phase, int offset, logic level);
        wave_phase[wave_length] = at_phase;
        wave_offset[wave_length] = offset;
        wave_level[wave_length] = level;
        wave_length++;
    endtask

    // cmp settles to the new operand after the read gates close in phase 2.
    // An input below the ramp's start holds it high until about 3 us after
    // the falling ramp passes the input, and it rises again at the trip.
    task automatic wave_trip(int rise_phase, int rise_offset);
        int fall_phase;

        wave_clear();
        if (rise_phase < ZERO_TRIP) begin
            fall_phase = RAMP_FIRST + 3 + ZERO_TRIP - rise_phase;
            if (fall_phase > rise_phase - 2)
                fall_phase = rise_phase - 2;
            wave_add(4, 700, 1'b1);
            wave_add(fall_phase, 300, 1'b0);
        end else begin
            wave_add(4, 700, 1'b0);
        end
        wave_add(rise_phase, rise_offset, 1'b1);
    endtask

    // Level held from phase 4 to the end of the frame
    task automatic wave_steady(logic level);
        wave_clear();
        wave_add(4, 700, level);
    endtask

    // Frame driving
    task automatic wait_phase(int target);
        while (phase != target) begin
            @(posedge clk);
            #1;
        end
    endtask

    task automatic play_wave();
        for (int index = 0; index < wave_length; index++) begin
            wait_phase(wave_phase[index]);
            if (edge_time + wave_offset[index] > $time)
                #(edge_time + wave_offset[index] - $time);
            cmp = wave_level[index];
        end
    endtask

    // Play the waveform from phase 0 and return in the next frame's phase 0.
    // The checker takes the planned result at the result phase.
    task automatic run_frame(int expected_code, bit expected_overflow);
        plan_code = expected_code;
        plan_overflow = expected_overflow;
        play_wave();
        do begin
            @(posedge clk);
            #1;
        end while (phase != 0);
    endtask

    // Trip in a count position of the window, shifted by the trim
    task automatic convert(int position, int offset);
        wave_trip(window_first() + position, offset);
        run_frame(position - 16, 1'b0);
    endtask

    // Assert rst_n at once, hold it three cycles and release it in mid-period
    task automatic reset_column();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #500 rst_n = 1'b1;
    endtask

    task automatic calibrate(int calibration_code);
        reset_column();
        wave_trip(ZERO_TRIP + calibration_code, 300);
        run_frame(calibration_code, 1'b0);
    endtask

    task automatic calibrate_overflow(logic level);
        reset_column();
        wave_steady(level);
        run_frame(level ? -16 : 15, 1'b1);
    endtask

    // Conversions in a window moved by the trim
    task automatic convert_shifted();
        convert(0, 300);
        convert(16, 500);
        convert(WINDOW_LENGTH - 1, 700);

        // Rise in the period before the window, then in the one after it
        wave_trip(window_first() - 1, 300);
        run_frame(-16, 1'b1);
        wave_clear();
        wave_add(4, 700, 1'b0);
        wave_add(window_first() + WINDOW_LENGTH, 300, 1'b1);
        run_frame(15, 1'b1);
    endtask

    task automatic expect_reset_outputs(string where);
        expect_bit(where, "pre", pre, 1'b1);
        expect_bit(where, "rd_a", rd_a, 1'b0);
        expect_bit(where, "rd_b", rd_b, 1'b0);
        expect_bit(where, "wr_a", wr_a, 1'b0);
        expect_bit(where, "wr_b", wr_b, 1'b0);
        expect_bit(where, "load", load, 1'b0);
        expect_bit(where, "ramp_rst", ramp_rst, 1'b1);
        expect_bit(where, "ramp_dn", ramp_dn, 1'b0);
        expect_bit(where, "valid", valid, 1'b0);
        expect_bit(where, "overflow", overflow, 1'b0);
        expect_code(where, "code", code, 0);
        expect_code(where, "trim", trim, 0);
    endtask

    // Fail the case under way at the cycle limit
    initial begin
        repeat (CYCLE_LIMIT) @(posedge clk);
        $display("case %s: FAIL timed out after %0d cycles", case_name, CYCLE_LIMIT);
        failures++;
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        string vcd_file;
        bit recording;
        int first;

        recording = $value$plusargs("vcd=%s", vcd_file);

        // Trip once in every count position of an untrimmed window
        begin_case("positions");
        calibrate(0);
        for (int position = 0; position < WINDOW_LENGTH; position++)
            convert(position, 300 + 200 * (position % 4));
        end_case();

        // Raise cmp before the window, in the period just before it, or keep it high
        begin_case("high_before_window");
        calibrate(0);
        wave_clear();
        wave_add(4, 700, 1'b1);
        wave_add(20, 300, 1'b0);
        wave_add(window_first() - 4, 300, 1'b1);
        run_frame(-16, 1'b1);
        wave_clear();
        wave_add(4, 700, 1'b1);
        wave_add(20, 300, 1'b0);
        wave_add(window_first() - 1, 700, 1'b1);
        run_frame(-16, 1'b1);
        wave_steady(1'b1);
        run_frame(-16, 1'b1);
        end_case();

        // Trip in the period after the window, and later
        begin_case("late_trip");
        calibrate(3);
        wave_steady(1'b0);
        wave_add(window_first() + WINDOW_LENGTH, 300, 1'b1);
        run_frame(15, 1'b1);
        wave_steady(1'b0);
        wave_add(window_first() + WINDOW_LENGTH + 8, 300, 1'b1);
        run_frame(15, 1'b1);
        end_case();

        // Pulse cmp low near -16, as a comparator that falls late does
        begin_case("short_pulse");
        calibrate(-4);
        first = window_first();
        wave_steady(1'b1);
        wave_add(first - 1, 600, 1'b0);
        wave_add(first, 300, 1'b1);
        run_frame(-16, 1'b0);
        wave_steady(1'b1);
        wave_add(first, 300, 1'b0);
        wave_add(first + 1, 300, 1'b1);
        run_frame(-15, 1'b0);
        wave_steady(1'b1);
        wave_add(first + 1, 300, 1'b0);
        wave_add(first + 3, 300, 1'b1);
        run_frame(-13, 1'b0);

        // Pulse cmp for 400 ns between two edges, which the synchroniser never sees
        wave_steady(1'b1);
        wave_add(first + 1, 300, 1'b0);
        wave_add(first + 1, 700, 1'b1);
        run_frame(-16, 1'b1);
        wave_steady(1'b0);
        wave_add(first + 5, 300, 1'b1);
        wave_add(first + 5, 700, 1'b0);
        wave_add(first + 20, 300, 1'b1);
        run_frame(4, 1'b0);
        end_case();

        // Hold cmp low all frame, then let it fall in the ramp and never rise
        begin_case("no_trip");
        calibrate(5);
        wave_clear();
        wave_add(0, 300, 1'b0);
        run_frame(15, 1'b1);
        wave_steady(1'b1);
        wave_add(20, 300, 1'b0);
        run_frame(15, 1'b1);
        end_case();

        // Trip in the window's last period, seen in the last detect phase
        begin_case("last_detect");
        calibrate(-6);
        convert(WINDOW_LENGTH - 1, 300);
        convert(WINDOW_LENGTH - 2, 300);
        convert(WINDOW_LENGTH - 1, 950);
        end_case();

        // Calibrate to both signs and convert in the moved window
        begin_case("calibration_negative");
        calibrate(-5);
        convert_shifted();
        end_case();

        begin_case("calibration_positive");
        calibrate(7);
        convert_shifted();
        end_case();

        // Saturate the trim at -12, from a trip or with cmp high all frame
        begin_case("calibration_low_limit");
        calibrate(-16);
        convert_shifted();
        calibrate_overflow(1'b1);
        convert(0, 300);
        convert(WINDOW_LENGTH - 1, 300);
        calibrate(-13);
        convert(5, 300);
        calibrate(-12);
        convert(10, 300);
        end_case();

        // Saturate the trim at +12, from a trip or with no trip
        begin_case("calibration_high_limit");
        calibrate(15);
        convert_shifted();
        calibrate_overflow(1'b0);
        convert(0, 300);
        convert(WINDOW_LENGTH - 1, 300);
        calibrate(13);
        convert(5, 300);
        calibrate(12);
        convert(10, 300);
        end_case();

        // Run windows of 56 to 87 and 61 to 92 through the write phases
        begin_case("window_in_write");
        calibrate(7);
        convert(2, 300);
        convert(5, 300);
        convert(20, 300);
        convert(WINDOW_LENGTH - 1, 300);
        calibrate(12);
        convert(0, 300);
        convert(15, 300);
        convert(WINDOW_LENGTH - 1, 300);
        wave_steady(1'b0);
        run_frame(15, 1'b1);
        end_case();

        // Reset in phase 70 with the window, read, write and trim all active
        begin_case("reset_midframe");
        calibrate(7);
        convert(19, 300);
        wave_trip(window_first() + 10, 300);
        play_wave();
        wait_phase(70);
        #299 rst_n = 1'b0;
        #1 expect_reset_outputs("at reset");
        cmp = 1'b1;
        repeat (3) @(posedge clk);
        #500 rst_n = 1'b1;
        wave_trip(ZERO_TRIP - 5, 300);
        run_frame(-5, 1'b0);
        convert(0, 300);
        convert(WINDOW_LENGTH - 1, 300);
        end_case();

        // Check the set roles over a calibration and eight conversions
        begin_case("swap");
        swap_checking = 1'b1;
        calibrate(-3);
        for (int index = 0; index < 8; index++)
            convert(4 * index, 300);
        swap_checking = 1'b0;
        end_case();

        // Convert sums from -4 to +4 through the column model at its typical
        // fit, every activation at sum / 4 and every weight at +1. Each sum is
        // written in one frame and converted in the next.
        begin_case("model");
        from_model = 1'b1;
        model_a = 0.0;
        model_w = 0.0;
        reset_column();
        for (int index = 0; index <= MODEL_SUMS; index++) begin
            wait_phase(40);
            if (index < MODEL_SUMS) begin
                model_a = UNIT * model_sums[index] / 4.0;
                model_w = UNIT;
            end
            wait_phase(RESULT_PHASE + trim_expected + 1);
            if (index > 0) begin
                model_codes[index - 1] = $signed(code);
                if (overflow)
                    mismatch("model", $sformatf("sum %0.1f overflowed", model_sums[index - 1]));
            end
            wait_phase(0);
        end
        check_model();
        from_model = 1'b0;
        end_case();

        // Record normal operation for the power figure of the routed flow.
        // The recording holds whole frames, from phase 0 of the first frame
        // after calibration to phase 0 of the frame after the last one.
        begin_case("steady");
        calibrate(-2);
        if (recording) begin
            $dumpfile(vcd_file);
            $dumpvars(0, dut);
        end
        for (int index = 0; index < 16; index++)
            convert(steady_codes[index] + 16, 100 + (index * 370) % 800);
        if (recording)
            $dumpoff;
        end_case();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
