// Row conversion control testbench

`timescale 1ns/1ps

module row_ctrl_tb;

    localparam int COLUMNS = 4;

    // The cases take about 130 frames
    localparam int CYCLE_LIMIT = 20000;

`include "frame_checks.svh"

    // Column models drive cmp in the model case
    real model_a [COLUMNS] = '{0.0, 0.0, 0.0, 0.0};
    real model_w [COLUMNS] = '{0.0, 0.0, 0.0, 0.0};

    for (genvar k = 0; k < COLUMNS; k++) begin : models
        column_analog model (
            .a_in0(model_a[k]), .a_in1(model_a[k]), .a_in2(model_a[k]), .a_in3(model_a[k]),
            .w_in0(model_w[k]), .w_in1(model_w[k]), .w_in2(model_w[k]), .w_in3(model_w[k]),
            .wr_a(wr_a), .wr_b(wr_b), .rd_a(rd_a), .rd_b(rd_b), .pre(pre),
            .ramp_rst(ramp_rst), .ramp_dn(ramp_dn), .cmp(model_cmp[k])
        );
    end

    // The routed netlist has N bound already
`ifdef GATE_LEVEL
    row_ctrl dut (`CONTROLLER_PORTS);
`else
    row_ctrl #(.N(COLUMNS)) dut (`CONTROLLER_PORTS);
`endif

    // First edge to see rst_n high, and the start-up events still to be timed
    bit      started;
    realtime start_edge;
    bit      pre_pending;
    bit      valid_pending;

    // Codes of the frames that wait for calibration, column 0 first
    int waiting_codes [CALIBRATION_FRAME][COLUMNS] = '{'{11, -9, 6, -15}, '{-4, 14, 0, 8},
                                                       '{3, -16, -7, 15}};

    // Sums converted through the column models, one a column in each frame
    localparam real UNIT = 0.05;
    real model_sums [COLUMNS] = '{0.0, 4.0, -4.0, 2.0};
    int  model_codes [COLUMNS][COLUMNS];

    // Take the start from the first edge that sees rst_n high
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started = 1'b0;
            pre_pending = 1'b0;
            valid_pending = 1'b0;
        end else if (!started) begin
            started = 1'b1;
            start_edge = $realtime;
            pre_pending = 1'b1;
            valid_pending = 1'b1;
        end
    end

    task automatic plan_overflow_code(int column, int result);
        plan_code[column] = result;
        plan_overflow[column] = 1'b1;
    endtask

    task automatic convert(int position0, int position1, int position2, int position3);
        int positions [COLUMNS];
        positions = '{position0, position1, position2, position3};
        for (int k = 0; k < COLUMNS; k++)
            plan_trip(k, positions[k], 300 + 150 * k);
        play_frame();
    endtask

    // Convert in the frames before calibration, which publish with valid low
    task automatic wait_calibration();
        for (int index = 0; index < CALIBRATION_FRAME; index++) begin
            for (int k = 0; k < COLUMNS; k++)
                plan_trip(k, waiting_codes[index][k] + 16, 300 + 100 * k);
            play_frame();
        end
    endtask

    task automatic calibration_frame(int code0, int code1, int code2, int code3);
        int codes [COLUMNS];
        codes = '{code0, code1, code2, code3};
        for (int k = 0; k < COLUMNS; k++)
            plan_trip(k, codes[k] + 16, 300 + 200 * k);
        play_frame();
    endtask

    task automatic calibrate(int code0, int code1, int code2, int code3);
        apply_reset();
        wait_calibration();
        calibration_frame(code0, code1, code2, code3);
    endtask

    // Assert rst_n at the given time into a phase and check that it clears
    // every output at once
    task automatic reset_at(int target, int offset, string where);
        wait_phase(target);
        #(edge_time + offset - $time);
        rst_n = 1'b0;
        #1 expect_reset_outputs(where);
        repeat (3) @(posedge clk);
        #500 rst_n = 1'b1;
    endtask

    // Time the first fall of pre and the first valid pulse after a release.
    // Phase 0 of the first frame begins one period after the edge that
    // first sees rst_n high. The gate-level run adds 0.1 ns a register.
    task automatic check_start_time(string event_name, int periods);
        realtime expected;
        expected = start_edge + periods * PERIOD;
        if ($realtime < expected || $realtime > expected + 10.0)
            mismatch("start", $sformatf("%s at %.3f ns, expected %.3f ns", event_name, $realtime,
                                        expected));
    endtask

    always @(negedge pre) begin
        if (pre_pending) begin
            pre_pending = 1'b0;
            check_start_time("first fall of pre", RELEASE_EDGES);
        end
    end

    always @(posedge valid) begin
        if (valid_pending) begin
            valid_pending = 1'b0;
            check_start_time("first valid", RELEASE_EDGES - 1 + 100 * (CALIBRATION_FRAME + 1)
                                            + RESULT_PHASE);
        end
    end

    // Release rst_n at an offset from a clock edge and check which edge
    // first sees it high
    task automatic release_near(realtime offset, string where);
        realtime target;
        realtime first_edge;

        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        target = $realtime + PERIOD;
        first_edge = offset < 0.0 ? target : target + PERIOD;
        #(PERIOD + offset) rst_n = 1'b1;
        @(posedge clk);
        #1;
        if (start_edge != first_edge)
            mismatch(where, $sformatf("start edge %.3f ns, expected %.3f ns", start_edge, first_edge));
    endtask

    initial begin
        string vcd_file;
        bit recording;

        recording = $value$plusargs("vcd=%s", vcd_file);

        // Trip every column in every count position, each in its own window
        begin_case("row_positions");
        calibrate(-9, -2, 4, 11);
        for (int position = 0; position < WINDOW_LENGTH; position++)
            convert(position, (position + 8) % WINDOW_LENGTH, (position + 16) % WINDOW_LENGTH,
                    (position + 24) % WINDOW_LENGTH);
        end_case();

        // Run trims of -12 and +12 side by side, from trips and from overflow
        begin_case("row_extremes");
        apply_reset();
        wait_calibration();
        wave_steady(0, 1'b1);
        plan_overflow_code(0, -16);
        wave_steady(1, 1'b0);
        plan_overflow_code(1, 15);
        plan_trip(2, 3, 300);
        plan_trip(3, 29, 700);
        play_frame();
        convert(0, 0, 0, 0);
        convert(WINDOW_LENGTH - 1, WINDOW_LENGTH - 1, WINDOW_LENGTH - 1, WINDOW_LENGTH - 1);
        convert(WINDOW_LENGTH - 1, 0, 0, WINDOW_LENGTH - 1);
        convert(0, WINDOW_LENGTH - 1, WINDOW_LENGTH - 1, 0);

        // Trip in the last period of the latest window, seen in the publish phase
        for (int k = 0; k < COLUMNS; k++)
            plan_trip(k, WINDOW_LENGTH - 1, 950);
        play_frame();

        // Rise just after each window, with the latest rise seen in the
        // publish phase, and keep a column high all frame
        for (int k = 0; k < COLUMNS; k++) begin
            wave_steady(k, 1'b0);
            wave_add(k, window_first(k) + WINDOW_LENGTH, 300, 1'b1);
            plan_overflow_code(k, 15);
        end
        play_frame();
        wave_steady(0, 1'b0);
        wave_add(0, window_first(0) + WINDOW_LENGTH, 300, 1'b1);
        plan_overflow_code(0, 15);
        wave_steady(1, 1'b1);
        plan_overflow_code(1, -16);
        wave_trip(2, window_first(2) - 1, 300);
        plan_overflow_code(2, -16);
        wave_steady(3, 1'b0);
        plan_overflow_code(3, 15);
        play_frame();
        end_case();

        // Release rst_n 3 ps before a clock edge, then 3 ps after one. The
        // edge that first sees it high starts the two-edge release.
        begin_case("release_near_edge");
        release_near(-0.003, "release 3 ps before an edge");
        wait_calibration();
        calibration_frame(2, -1, 0, 5);
        convert(16, 16, 16, 16);
        release_near(0.003, "release 3 ps after an edge");
        wait_calibration();
        calibration_frame(-3, 7, 1, -6);
        convert(10, 20, 5, 25);
        end_case();

        // Publish in the frames before calibration with valid low and the
        // trim held at 0, and calibrate in the fourth frame
        begin_case("waiting_frames");
        calibrate(6, -8, 12, -12);
        convert(16, 16, 16, 16);
        apply_reset();
        wait_calibration();
        calibration_frame(-1, 3, -5, 9);
        convert(16, 20, 12, 31);
        end_case();

        // Clear the gated registers while their clocks are stopped, and
        // while the result and trim clocks are high
        begin_case("gated_registers");
        calibrate(5, -7, 9, -3);
        convert(3, 17, 30, 11);
        reset_at(60, 500, "reset while counting");
        wait_calibration();
        calibration_frame(-2, 4, 10, -11);
        convert(20, 1, 14, 27);
        for (int k = 0; k < COLUMNS; k++)
            plan_trip(k, 31 - 5 * k, 500);
        play_waves();
        reset_at(RESULT_PHASE, 200, "reset with the result clock high");
        wait_calibration();
        for (int k = 0; k < COLUMNS; k++)
            plan_trip(k, 16 + 3 * k, 300);
        play_waves();
        reset_at(RESULT_PHASE - 1, 500, "reset before the trim is stored");
        wait_calibration();
        for (int k = 0; k < COLUMNS; k++)
            plan_trip(k, 14 - 2 * k, 300);
        play_waves();
        reset_at(RESULT_PHASE, 200, "reset with the trim clock high");
        wait_calibration();
        calibration_frame(1, -1, 2, -2);
        convert(0, 31, 16, 8);
        end_case();

        // Convert through the column models, each column a different sum in
        // each frame, and compare the columns
        begin_case("row_model");
        from_model = 1'b1;
        for (int k = 0; k < COLUMNS; k++) begin
            model_a[k] = 0.0;
            model_w[k] = 0.0;
        end
        apply_reset();
        wait_frame(CALIBRATION_FRAME);
        for (int index = 0; index <= COLUMNS; index++) begin
            wait_phase(40);
            if (index < COLUMNS)
                for (int k = 0; k < COLUMNS; k++) begin
                    model_a[k] = UNIT * model_sums[(index + k) % COLUMNS] / 4.0;
                    model_w[k] = UNIT;
                end
            wait_phase(RESULT_PHASE + 1);
            if (index > 0)
                for (int k = 0; k < COLUMNS; k++) begin
                    model_codes[k][(index - 1 + k) % COLUMNS] = $signed(field(code, k));
                    if (overflow[k])
                        mismatch("row_model", $sformatf("column %0d overflowed", k));
                end
            wait_phase(0);
        end
        for (int sum = 0; sum < COLUMNS; sum++) begin
            $display("model codes of sum %0.1f: %0d %0d %0d %0d", model_sums[sum],
                     model_codes[0][sum], model_codes[1][sum], model_codes[2][sum],
                     model_codes[3][sum]);
            for (int k = 1; k < COLUMNS; k++)
                if (model_codes[k][sum] != model_codes[0][sum])
                    mismatch("row_model", $sformatf("column %0d reads %0d for sum %0.1f, column 0 %0d",
                                                    k, model_codes[k][sum], model_sums[sum],
                                                    model_codes[0][sum]));
        end
        if (model_codes[0][0] != 0)
            mismatch("row_model", $sformatf("zero reads %0d", model_codes[0][0]));
        if (model_codes[0][1] < 10 || model_codes[0][1] > 14 || model_codes[0][2] > -10
            || model_codes[0][2] < -14)
            mismatch("row_model", $sformatf("full scale reads %0d and %0d", model_codes[0][2],
                                            model_codes[0][1]));
        from_model = 1'b0;
        end_case();

        // Record normal operation for the power figure of the routed flow,
        // from phase 0 of the first frame after calibration
        begin_case("row_steady");
        calibrate(-2, 1, -3, 0);
        if (recording) begin
            $dumpfile(vcd_file);
            $dumpvars(0, dut);
        end
        for (int index = 0; index < 16; index++) begin
            for (int k = 0; k < COLUMNS; k++)
                plan_trip(k, steady_codes[(index + 5 * k) % 16] + 16, 100 + ((index + k) * 370) % 800);
            play_frame();
        end
        if (recording)
            $dumpoff;
        end_case();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
