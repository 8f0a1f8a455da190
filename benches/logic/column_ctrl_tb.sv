// Conversion control testbench

`timescale 1ns/1ps

module column_ctrl_tb;

    localparam int COLUMNS = 1;

    // The cases take about 210 frames
    localparam int CYCLE_LIMIT = 40000;

`include "frame_checks.svh"

    // The column model drives cmp in the model group
    real model_a = 0.0;
    real model_w = 0.0;

    column_analog model (
        .a_in0(model_a), .a_in1(model_a), .a_in2(model_a), .a_in3(model_a),
        .w_in0(model_w), .w_in1(model_w), .w_in2(model_w), .w_in3(model_w),
        .wr_a(wr_a), .wr_b(wr_b), .rd_a(rd_a), .rd_b(rd_b), .pre(pre),
        .ramp_rst(ramp_rst), .ramp_dn(ramp_dn), .cmp(model_cmp)
    );

    // The routed netlist is row_ctrl with N = 1, whose ports carry the
    // same names as those of column_ctrl
`ifdef GATE_LEVEL
    row_ctrl dut (`CONTROLLER_PORTS);
`else
    column_ctrl dut (`CONTROLLER_PORTS);
`endif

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

    // Set roles across frames
    bit swap_checking;
    int read_set_previous;
    int write_set_previous;

    // Codes of the frames that wait for calibration
    int waiting_codes[CALIBRATION_FRAME] = '{11, -9, 6};

    // Forget the roles at reset
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            read_set_previous = 0;
            write_set_previous = 0;
        end

    function automatic string set_name(int set);
        return set == 1 ? "A" : set == 2 ? "B" : "none";
    endfunction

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
        if (frame != CALIBRATION_FRAME && pre !== (phase == 0))
            mismatch(where, $sformatf("pre %b outside phase 0", pre));

        // Record the roles in the middle of the read and of the write
        if (phase == 70) begin
            read_set = rd_a ? 1 : rd_b ? 2 : 0;
            write_set = wr_a ? 1 : wr_b ? 2 : 0;
            if (write_set == 0)
                mismatch(where, "no set written");
            else if (write_set_previous != 0 && write_set == write_set_previous)
                mismatch(where, $sformatf("set %s written in two frames running", set_name(write_set)));
            if (frame != CALIBRATION_FRAME && read_set == 0)
                mismatch(where, "no set read");
            else if (read_set_previous != 0 && read_set == read_set_previous)
                mismatch(where, $sformatf("set %s read in two frames running", set_name(read_set)));
            if (read_set != 0 && write_set_previous != 0 && read_set != write_set_previous)
                mismatch(where, $sformatf("set %s read after set %s was written", set_name(read_set),
                                          set_name(write_set_previous)));
            read_set_previous = read_set;
            write_set_previous = write_set;
        end
    endtask

    // Play a frame with a planned result
    task automatic run_frame(int expected_code, bit expected_overflow);
        plan_code[0] = expected_code;
        plan_overflow[0] = expected_overflow;
        play_frame();
    endtask

    task automatic convert(int position, int offset);
        plan_trip(0, position, offset);
        play_frame();
    endtask

    // Convert in the frames before calibration, which publish with valid low
    task automatic wait_calibration();
        for (int index = 0; index < CALIBRATION_FRAME; index++) begin
            wave_trip(0, ZERO_TRIP + waiting_codes[index], 300 + 200 * index);
            run_frame(waiting_codes[index], 1'b0);
        end
    endtask

    task automatic calibrate(int calibration_code);
        apply_reset();
        wait_calibration();
        wave_trip(0, ZERO_TRIP + calibration_code, 300);
        run_frame(calibration_code, 1'b0);
    endtask

    task automatic calibrate_overflow(logic level);
        apply_reset();
        wait_calibration();
        wave_steady(0, level);
        run_frame(level ? -16 : 15, 1'b1);
    endtask

    // Conversions in a window moved by the trim
    task automatic convert_shifted();
        convert(0, 300);
        convert(16, 500);
        convert(WINDOW_LENGTH - 1, 700);

        // Rise in the period before the window, then in the one after it
        wave_trip(0, window_first(0) - 1, 300);
        run_frame(-16, 1'b1);
        wave_clear(0);
        wave_add(0, 4, 700, 1'b0);
        wave_add(0, window_first(0) + WINDOW_LENGTH, 300, 1'b1);
        run_frame(15, 1'b1);
    endtask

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
        wave_clear(0);
        wave_add(0, 4, 700, 1'b1);
        wave_add(0, 20, 300, 1'b0);
        wave_add(0, window_first(0) - 4, 300, 1'b1);
        run_frame(-16, 1'b1);
        wave_clear(0);
        wave_add(0, 4, 700, 1'b1);
        wave_add(0, 20, 300, 1'b0);
        wave_add(0, window_first(0) - 1, 700, 1'b1);
        run_frame(-16, 1'b1);
        wave_steady(0, 1'b1);
        run_frame(-16, 1'b1);
        end_case();

        // Trip in the period after the window, and later
        begin_case("late_trip");
        calibrate(3);
        wave_steady(0, 1'b0);
        wave_add(0, window_first(0) + WINDOW_LENGTH, 300, 1'b1);
        run_frame(15, 1'b1);
        wave_steady(0, 1'b0);
        wave_add(0, window_first(0) + WINDOW_LENGTH + 8, 300, 1'b1);
        run_frame(15, 1'b1);
        end_case();

        // Pulse cmp low near -16, as a comparator that falls late does
        begin_case("short_pulse");
        calibrate(-4);
        first = window_first(0);
        wave_steady(0, 1'b1);
        wave_add(0, first - 1, 600, 1'b0);
        wave_add(0, first, 300, 1'b1);
        run_frame(-16, 1'b0);
        wave_steady(0, 1'b1);
        wave_add(0, first, 300, 1'b0);
        wave_add(0, first + 1, 300, 1'b1);
        run_frame(-15, 1'b0);
        wave_steady(0, 1'b1);
        wave_add(0, first + 1, 300, 1'b0);
        wave_add(0, first + 3, 300, 1'b1);
        run_frame(-13, 1'b0);

        // Pulse cmp for 400 ns between two edges, which the synchroniser never sees
        wave_steady(0, 1'b1);
        wave_add(0, first + 1, 300, 1'b0);
        wave_add(0, first + 1, 700, 1'b1);
        run_frame(-16, 1'b1);
        wave_steady(0, 1'b0);
        wave_add(0, first + 5, 300, 1'b1);
        wave_add(0, first + 5, 700, 1'b0);
        wave_add(0, first + 20, 300, 1'b1);
        run_frame(4, 1'b0);
        end_case();

        // Hold cmp low all frame, then let it fall in the ramp and never rise
        begin_case("no_trip");
        calibrate(5);
        wave_clear(0);
        wave_add(0, 0, 300, 1'b0);
        run_frame(15, 1'b1);
        wave_steady(0, 1'b1);
        wave_add(0, 20, 300, 1'b0);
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
        wave_steady(0, 1'b0);
        run_frame(15, 1'b1);
        end_case();

        // Reset in phase 70 with the window, read, write and trim all active
        begin_case("reset_midframe");
        calibrate(7);
        convert(19, 300);
        wave_trip(0, window_first(0) + 10, 300);
        play_waves();
        wait_phase(70);
        #299 rst_n = 1'b0;
        #1 expect_reset_outputs("at reset");
        cmp = 1'b1;
        repeat (3) @(posedge clk);
        #500 rst_n = 1'b1;
        wait_calibration();
        wave_trip(0, ZERO_TRIP - 5, 300);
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
        apply_reset();
        wait_frame(CALIBRATION_FRAME);
        for (int index = 0; index <= MODEL_SUMS; index++) begin
            wait_phase(40);
            if (index < MODEL_SUMS) begin
                model_a = UNIT * model_sums[index] / 4.0;
                model_w = UNIT;
            end
            wait_phase(RESULT_PHASE + 1);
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
