// Column model run

`timescale 1ns/1ps

module column_model_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam int  FRAME = 100;
    // operands change in this phase of the frame that writes them, as in
    // the transistor column's stimulus
    localparam int  OPERAND_PHASE = 40;
    // every column's result shows in this phase
    localparam int  RESULT_PHASE = 95;
    // ordinary frames ahead of the calibration frame after reset
    localparam int  WAITING_FRAMES = 3;
    localparam int  MAX_CONVERSIONS = 4096;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  a [4] = '{0.0, 0.0, 0.0, 0.0};
    real  w [4] = '{0.0, 0.0, 0.0, 0.0};
    real  unit_volts = 0.05;

    logic       cmp;
    logic       wr_a;
    logic       wr_b;
    logic       rd_a;
    logic       rd_b;
    logic       pre;
    logic       ramp_rst;
    logic       ramp_dn;
    logic [4:0] code;
    logic       valid;
    logic       overflow;
    logic       load;
    logic [4:0] trim;

    real operands [MAX_CONVERSIONS][8];
    int  conversions;
    int  results;
    int  output_file;

    column_analog analog (
        .a_in0(a[0]), .a_in1(a[1]), .a_in2(a[2]), .a_in3(a[3]),
        .w_in0(w[0]), .w_in1(w[1]), .w_in2(w[2]), .w_in3(w[3]),
        .wr_a(wr_a), .wr_b(wr_b), .rd_a(rd_a), .rd_b(rd_b), .pre(pre),
        .ramp_rst(ramp_rst), .ramp_dn(ramp_dn), .cmp(cmp)
    );

    column_ctrl control (
        .clk(clk), .rst_n(rst_n), .cmp(cmp),
        .wr_a(wr_a), .wr_b(wr_b), .rd_a(rd_a), .rd_b(rd_b), .pre(pre),
        .ramp_rst(ramp_rst), .ramp_dn(ramp_dn), .code(code), .valid(valid),
        .overflow(overflow), .load(load), .trim(trim)
    );

    // Clock with its rising edge half a period in, as in the column bench
    initial begin
        #(PERIOD_NS / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // Read the conversions, normalised operands a0..a3 w0..w3 a line
    initial begin
        string path;
        int    file;
        real   value [8];
        if (!$value$plusargs("conversions=%s", path))
            $fatal(1, "model: no +conversions file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open %s", path);
        conversions = 0;
        while ($fscanf(file, "%f %f %f %f %f %f %f %f\n", value[0], value[1],
                       value[2], value[3], value[4], value[5], value[6],
                       value[7]) == 8) begin
            if (conversions == MAX_CONVERSIONS)
                $fatal(1, "model: more than %0d conversions", MAX_CONVERSIONS);
            for (int k = 0; k < 8; k++)
                operands[conversions][k] = value[k];
            conversions++;
        end
        $fclose(file);
        if (conversions == 0)
            $fatal(1, "model: %s holds no conversion", path);
        if (!$value$plusargs("results=%s", path))
            $fatal(1, "model: no +results file");
        output_file = $fopen(path, "w");
    end

    // Release reset just after a falling clock edge
    initial begin
        #(10 * PERIOD_NS + 1.0);
        rst_n = 1'b1;
    end

    // Present conversion n in phase 40 of frame n after the waiting frames,
    // counting the calibration frame as 0, so that it is written in frame n
    // and converted in frame n + 1
    int frame_index = 0;
    always @(posedge clk) begin
        if (rst_n && control.row.waiting == 0 && control.row.phase == OPERAND_PHASE
            && frame_index < conversions) begin
            for (int k = 0; k < 4; k++) begin
                a[k] = unit_volts * operands[frame_index][k];
                w[k] = unit_volts * operands[frame_index][4 + k];
            end
            frame_index++;
        end
    end

    // Record the calibration and every result with its unquantised code
    // The first clock edge that sees cmp high counts, so the crossing sits
    // up to one period before it and the mean of that span is code - 0.5.
    real edge_ns;
    real late;
    always @(posedge clk) begin
        if (rst_n && control.row.calibration_frame && control.row.phase == RESULT_PHASE)
            $fdisplay(output_file, "calibration %0d %0d %0d",
                      $signed(code), overflow, $signed(trim));
        if (valid) begin
            edge_ns = analog.row.last_rise_ns[0];
            late = PERIOD_NS * $ceil((edge_ns - PERIOD_NS / 2) / PERIOD_NS)
                   + PERIOD_NS / 2 - edge_ns;
            $fdisplay(output_file, "result %0d %0d %0d %.6f", results,
                      $signed(code), overflow,
                      $itor($signed(code)) + 0.5 - late / PERIOD_NS);
            results++;
            if (results == conversions) begin
                $fclose(output_file);
                $finish;
            end
        end
    end

    // Stop a run that never completes
    initial begin
        results = 0;
        #((MAX_CONVERSIONS + WAITING_FRAMES + 3) * FRAME * PERIOD_NS);
        $fatal(1, "model: run did not finish");
    end

endmodule
