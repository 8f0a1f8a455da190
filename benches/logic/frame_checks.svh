// Frame checks of the conversion control

// Included inside a testbench module that sets COLUMNS (the N of the
// controller) and CYCLE_LIMIT. The module instantiates the controller as
// dut with CONTROLLER_PORTS.

    // Frame timing
    localparam int PERIOD        = 1000;
    localparam int LAST_PHASE    = 99;
    localparam int READ_FIRST    = 2;
    localparam int READ_LAST     = 98;
    localparam int RAMP_FIRST    = 10;
    localparam int RAMP_LAST     = 35;
    localparam int WINDOW_FIRST  = 49;
    localparam int WINDOW_LENGTH = 32;
    localparam int RESULT_PHASE  = 95;
    localparam int WRITE_FIRST   = 61;
    localparam int WRITE_LAST    = 95;
    localparam int TRIM_LIMIT    = 12;

    // The ramp rises until the window of the largest trim has closed
    localparam int RAMP_RESET_FIRST = WINDOW_FIRST + WINDOW_LENGTH + TRIM_LIMIT;

    // Edges from the release of rst_n to the first advance of the phase,
    // and the frames that run before calibration
    localparam int RELEASE_EDGES     = 2;
    localparam int CALIBRATION_FRAME = 3;

    // Trip phase of a zero input on an untrimmed column
    localparam int ZERO_TRIP = WINDOW_FIRST + 16;

    // Room for one frame's comparator events of a column
    localparam int EVENTS = 16;

    // Controller ports
    logic                 clk = 1'b0;
    logic                 rst_n = 1'b0;
    logic [COLUMNS-1:0]   cmp = '0;
    logic                 wr_a, wr_b, rd_a, rd_b, pre, ramp_rst, ramp_dn;
    logic [5*COLUMNS-1:0] code;
    logic                 valid, load;
    logic [COLUMNS-1:0]   overflow;
    logic [5*COLUMNS-1:0] trim;

    // Column models drive cmp in the model cases
    logic               from_model = 1'b0;
    logic [COLUMNS-1:0] model_cmp;
    wire  [COLUMNS-1:0] cmp_in = from_model ? model_cmp : cmp;

`define CONTROLLER_PORTS \
        .clk(clk), .rst_n(rst_n), .cmp(cmp_in), \
        .wr_a(wr_a), .wr_b(wr_b), .rd_a(rd_a), .rd_b(rd_b), .pre(pre), \
        .ramp_rst(ramp_rst), .ramp_dn(ramp_dn), .code(code), .valid(valid), \
        .overflow(overflow), .load(load), .trim(trim)

    always #(PERIOD / 2) clk = ~clk;

    // Frame position, counted by the testbench
    int  release_edges;
    int  phase;
    int  frame;
    time edge_time;

    // Held outputs as the frame timing gives them
    int trim_expected [COLUMNS];
    int code_expected [COLUMNS];
    bit overflow_expected [COLUMNS];

    // Results of the frame being driven
    int plan_code [COLUMNS];
    bit plan_overflow [COLUMNS];

    // Case bookkeeping
    string case_name = "start";
    int    case_errors;
    string case_first;
    int    failures;

    // Comparator waveform of one frame, for each column
    int   wave_length [COLUMNS];
    int   wave_phase [COLUMNS][EVENTS];
    int   wave_offset [COLUMNS][EVENTS];
    logic wave_level [COLUMNS][EVENTS];

    int steady_codes [16] = '{0, 11, -12, -5, 4, 6, -13, 9, -8, 2, 14, -15, -1, 7, -3, 12};

    always @(posedge clk) edge_time = $time;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_edges = 0;
            phase = 0;
            frame = 0;
            for (int k = 0; k < COLUMNS; k++) begin
                trim_expected[k] = 0;
                code_expected[k] = 0;
                overflow_expected[k] = 1'b0;
            end
        end else if (release_edges < RELEASE_EDGES) begin
            release_edges++;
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

    // The trim is 0 until the calibration frame has ended
    function automatic int window_first(int column);
        return WINDOW_FIRST + trim_expected[column];
    endfunction

    function automatic logic [4:0] field(logic [5*COLUMNS-1:0] bits, int column);
        return bits[5*column +: 5];
    endfunction

    // A lone column names its outputs without an index
    function automatic string output_name(string name, int column);
        if (COLUMNS == 1)
            return name;
        return $sformatf("%s%0d", name, column);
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

        where = $sformatf("frame %0d phase %0d", frame, phase);
        calibrating = frame == CALIBRATION_FRAME;
        // Set B is read in even frames, counting from the first frame after reset
        set_b = frame % 2 == 0;
        reading = !calibrating && phase >= READ_FIRST && phase <= READ_LAST;
        writing = phase >= WRITE_FIRST && phase <= WRITE_LAST;

        // Take the results in the result phase, where the calibration frame
        // also sets the trim. Through the models the results are not
        // planned, so they come from the outputs, and the trim, the held
        // codes and the moved timing are still checked against them.
        if (phase == RESULT_PHASE) begin
            for (int k = 0; k < COLUMNS; k++) begin
                code_expected[k] = from_model ? $signed(field(code, k)) : plan_code[k];
                overflow_expected[k] = from_model ? overflow[k] : plan_overflow[k];
                if (calibrating)
                    trim_expected[k] = saturate(code_expected[k]);
            end
        end

        expect_bit(where, "pre", pre, calibrating || phase == 0);
        expect_bit(where, "rd_a", rd_a, reading && !set_b);
        expect_bit(where, "rd_b", rd_b, reading && set_b);
        expect_bit(where, "wr_a", wr_a, writing && set_b);
        expect_bit(where, "wr_b", wr_b, writing && !set_b);
        expect_bit(where, "load", load, writing);
        expect_bit(where, "ramp_dn", ramp_dn, phase >= RAMP_FIRST && phase <= RAMP_LAST);
        expect_bit(where, "ramp_rst", ramp_rst, phase < RAMP_FIRST || phase >= RAMP_RESET_FIRST);
        expect_bit(where, "valid", valid, frame > CALIBRATION_FRAME && phase == RESULT_PHASE);
        for (int k = 0; k < COLUMNS; k++) begin
            expect_code(where, output_name("code", k), field(code, k), code_expected[k]);
            expect_bit(where, output_name("overflow", k), overflow[k], overflow_expected[k]);
            expect_code(where, output_name("trim", k), field(trim, k), trim_expected[k]);
        end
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
        for (int k = 0; k < COLUMNS; k++) begin
            expect_bit(where, output_name("overflow", k), overflow[k], 1'b0);
            expect_code(where, output_name("code", k), field(code, k), 0);
            expect_code(where, output_name("trim", k), field(trim, k), 0);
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
    task automatic wave_clear(int column);
        wave_length[column] = 0;
    endtask

    task automatic wave_add(int column, int at_phase, int offset, logic level);
        wave_phase[column][wave_length[column]] = at_phase;
        wave_offset[column][wave_length[column]] = offset;
        wave_level[column][wave_length[column]] = level;
        wave_length[column]++;
    endtask

    // cmp settles to the new operand after the read gates close in phase 2.
    // An input below the ramp's start holds it high until about 3 us after
    // the falling ramp passes the input, and it rises again at the trip.
    task automatic wave_trip(int column, int rise_phase, int rise_offset);
        int fall_phase;

        wave_clear(column);
        if (rise_phase < ZERO_TRIP) begin
            fall_phase = RAMP_FIRST + 3 + ZERO_TRIP - rise_phase;
            if (fall_phase > rise_phase - 2)
                fall_phase = rise_phase - 2;
            wave_add(column, 4, 700, 1'b1);
            wave_add(column, fall_phase, 300, 1'b0);
        end else begin
            wave_add(column, 4, 700, 1'b0);
        end
        wave_add(column, rise_phase, rise_offset, 1'b1);
    endtask

    // Level held from phase 4 to the end of the frame
    task automatic wave_steady(int column, logic level);
        wave_clear(column);
        wave_add(column, 4, 700, level);
    endtask

    // Trip in a count position of the column's window, shifted by its trim
    task automatic plan_trip(int column, int position, int offset);
        wave_trip(column, window_first(column) + position, offset);
        plan_code[column] = position - 16;
        plan_overflow[column] = 1'b0;
    endtask

    // Frame driving
    task automatic wait_phase(int target);
        while (phase != target) begin
            @(posedge clk);
            #1;
        end
    endtask

    task automatic wait_frame(int target);
        while (frame != target) begin
            @(posedge clk);
            #1;
        end
    endtask

    // Play the events of every column in the order of their times
    task automatic play_waves();
        int next [COLUMNS];
        int chosen;
        for (int k = 0; k < COLUMNS; k++)
            next[k] = 0;
        forever begin
            chosen = -1;
            for (int k = 0; k < COLUMNS; k++)
                if (next[k] < wave_length[k] && (chosen < 0
                    || wave_phase[k][next[k]] < wave_phase[chosen][next[chosen]]
                    || (wave_phase[k][next[k]] == wave_phase[chosen][next[chosen]]
                        && wave_offset[k][next[k]] < wave_offset[chosen][next[chosen]])))
                    chosen = k;
            if (chosen < 0)
                break;
            wait_phase(wave_phase[chosen][next[chosen]]);
            if (edge_time + wave_offset[chosen][next[chosen]] > $time)
                #(edge_time + wave_offset[chosen][next[chosen]] - $time);
            cmp[chosen] = wave_level[chosen][next[chosen]];
            next[chosen]++;
        end
    endtask

    // Play the waveforms from phase 0 and return in the next frame's phase 0.
    // The checker takes the planned results in the result phase.
    task automatic play_frame();
        play_waves();
        do begin
            @(posedge clk);
            #1;
        end while (phase != 0);
    endtask

    // Assert rst_n at once, hold it three cycles and release it in mid-period
    task automatic apply_reset();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #500 rst_n = 1'b1;
    endtask

    // Fail the case under way at the cycle limit
    initial begin
        repeat (CYCLE_LIMIT) @(posedge clk);
        $display("case %s: FAIL timed out after %0d cycles", case_name, CYCLE_LIMIT);
        failures++;
        $display("failures = %0d", failures);
        $finish;
    end
