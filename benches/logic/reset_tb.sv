// Conversion control reset test

`timescale 1ns/1ps

module column_ctrl_reset_tb;

    localparam int PERIOD       = 1000;
    localparam int FRAME        = 100;
    localparam int RESET_CYCLES = 5;
    localparam int COLUMNS      = 4;

    // Bits of the gate drives, valid and load, then of each column
    localparam int SHARED_BITS  = 9;
    localparam int COLUMN_BITS  = 11;
    localparam int COLUMN_WIDTH = SHARED_BITS + COLUMN_BITS;
    localparam int ROW_WIDTH    = SHARED_BITS + COLUMNS * COLUMN_BITS;

    logic clk = 1'b0;
    logic rst_n;
    logic cmp;

    // Column, as column_ctrl
    logic       wr_a, wr_b, rd_a, rd_b, pre, ramp_rst, ramp_dn;
    logic [4:0] code;
    logic       valid, overflow, load;
    logic [4:0] trim;

    column_ctrl column (
        .clk(clk), .rst_n(rst_n), .cmp(cmp),
        .wr_a(wr_a), .wr_b(wr_b), .rd_a(rd_a), .rd_b(rd_b), .pre(pre),
        .ramp_rst(ramp_rst), .ramp_dn(ramp_dn), .code(code), .valid(valid),
        .overflow(overflow), .load(load), .trim(trim)
    );

    // Row of four, each column's cmp a period later than the one before
    logic [COLUMNS-1:0]   row_cmp;
    logic                 row_wr_a, row_wr_b, row_rd_a, row_rd_b, row_pre, row_ramp_rst, row_ramp_dn;
    logic [5*COLUMNS-1:0] row_code;
    logic                 row_valid, row_load;
    logic [COLUMNS-1:0]   row_overflow;
    logic [5*COLUMNS-1:0] row_trim;

    row_ctrl #(.N(COLUMNS)) row (
        .clk(clk), .rst_n(rst_n), .cmp(row_cmp),
        .wr_a(row_wr_a), .wr_b(row_wr_b), .rd_a(row_rd_a), .rd_b(row_rd_b), .pre(row_pre),
        .ramp_rst(row_ramp_rst), .ramp_dn(row_ramp_dn), .code(row_code), .valid(row_valid),
        .overflow(row_overflow), .load(row_load), .trim(row_trim)
    );

    always #(PERIOD / 2) clk = ~clk;

    for (genvar k = 0; k < COLUMNS; k++) begin : delays
        always @(cmp) row_cmp[k] <= #(k * PERIOD) cmp;
    end

    wire [COLUMN_WIDTH-1:0] column_outputs = {wr_a, wr_b, rd_a, rd_b, pre, ramp_rst, ramp_dn,
                                              valid, load, code, overflow, trim};

    logic [ROW_WIDTH-1:0] row_outputs;
    always_comb begin
        row_outputs[ROW_WIDTH-1 -: SHARED_BITS] = {row_wr_a, row_wr_b, row_rd_a, row_rd_b, row_pre,
                                                  row_ramp_rst, row_ramp_dn, row_valid, row_load};
        for (int k = 0; k < COLUMNS; k++)
            row_outputs[k*COLUMN_BITS +: COLUMN_BITS] = {row_code[5*k +: 5], row_overflow[k],
                                                          row_trim[5*k +: 5]};
    end

    // Trips from the waiting frames to two conversions after calibration
    int trip_phases[6] = '{60, 50, 90, 65, 50, 90};

    logic [COLUMN_WIDTH-1:0] column_unknown = '0;
    logic [ROW_WIDTH-1:0]    row_unknown = '0;
    bit checking;
    int unknown_count;

    // Name an output bit, index 0 being the least significant
    function automatic string bit_name(int index, int width, int columns);
        string names[SHARED_BITS] = '{"wr_a", "wr_b", "rd_a", "rd_b", "pre", "ramp_rst", "ramp_dn",
                                      "valid", "load"};
        int column;
        int field;
        if (index >= width - SHARED_BITS)
            return names[width - 1 - index];
        column = index / COLUMN_BITS;
        field = index % COLUMN_BITS;
        if (columns == 1) begin
            if (field >= 6)
                return $sformatf("code[%0d]", field - 6);
            if (field == 5)
                return "overflow";
            return $sformatf("trim[%0d]", field);
        end
        if (field >= 6)
            return $sformatf("code[%0d]", 5 * column + field - 6);
        if (field == 5)
            return $sformatf("overflow[%0d]", column);
        return $sformatf("trim[%0d]", 5 * column + field);
    endfunction

    // Note each output bit the first time it is seen unknown
    task automatic check_outputs();
        for (int index = 0; index < COLUMN_WIDTH; index++) begin
            if (column_outputs[index] !== 1'b0 && column_outputs[index] !== 1'b1
                && !column_unknown[index]) begin
                column_unknown[index] = 1'b1;
                $display("column output %s is %b at %0d ns", bit_name(index, COLUMN_WIDTH, 1),
                         column_outputs[index], $time);
            end
        end
        for (int index = 0; index < ROW_WIDTH; index++) begin
            if (row_outputs[index] !== 1'b0 && row_outputs[index] !== 1'b1 && !row_unknown[index]) begin
                row_unknown[index] = 1'b1;
                $display("row output %s is %b at %0d ns", bit_name(index, ROW_WIDTH, COLUMNS),
                         row_outputs[index], $time);
            end
        end
    endtask

    always @(column_outputs or row_outputs)
        if (checking)
            check_outputs();

    // Also sample ten times a period, to catch values that start unknown
    always begin
        #(PERIOD / 10);
        if (checking)
            check_outputs();
    end

    // Drive cmp through one frame after reset, tripping in the given phase
    task automatic comparator_frame(int rise_phase);
        repeat (4) @(posedge clk);
        #700 cmp = 1'b1;
        repeat (16) @(posedge clk);
        #300 cmp = 1'b0;
        repeat (rise_phase - 20) @(posedge clk);
        #300 cmp = 1'b1;
        repeat (FRAME - rise_phase) @(posedge clk);
    endtask

    initial begin
        // Power up with the clock running, rst_n low and cmp unknown
        rst_n = 1'b0;
        cmp = 1'bx;
        $display("holding reset for %0d cycles with cmp unknown", RESET_CYCLES);
        @(posedge clk);
        #1 checking = 1'b1;
        repeat (RESET_CYCLES - 1) @(posedge clk);

        // Release in mid-period with cmp known, then run through the
        // synchroniser's two edges, three waiting frames, calibration and
        // two conversions
        #500;
        cmp = 1'b0;
        rst_n = 1'b1;
        $display("reset released at %0d ns, checking %0d frames of a column and a row of %0d",
                 $time, $size(trip_phases) + 1, COLUMNS);
        repeat (2) @(posedge clk);
        foreach (trip_phases[index])
            comparator_frame(trip_phases[index]);
        repeat (FRAME) @(posedge clk);
        #(PERIOD / 2) check_outputs();

        unknown_count = 0;
        for (int index = 0; index < COLUMN_WIDTH; index++)
            unknown_count += column_unknown[index];
        for (int index = 0; index < ROW_WIDTH; index++)
            unknown_count += row_unknown[index];
        $display("checked %0d output bits of the column and %0d of the row up to %0d ns",
                 COLUMN_WIDTH, ROW_WIDTH, $time);
        $display("unknown_outputs = %0d", unknown_count);
        $finish;
    end

endmodule
