// Row model run

`timescale 1ns/1ps

module row_model_tb;

    parameter int N = 4;

    localparam real PERIOD_NS = 1000.0;
    localparam int  FRAME = 100;
    // operands change in this phase of the frame that writes them, as in
    // the transistor row's stimulus
    localparam int  OPERAND_PHASE = 40;
    // every column's result shows in this phase
    localparam int  RESULT_PHASE = 95;
    localparam int  WAITING_FRAMES = 3;
    localparam int  MAX_FRAMES = 1024;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  operands_now [8*N];
    real  unit_volts = 0.05;

    logic [N-1:0]   cmp;
    logic           wr_a;
    logic           wr_b;
    logic           rd_a;
    logic           rd_b;
    logic           pre;
    logic           ramp_rst;
    logic           ramp_dn;
    logic [5*N-1:0] code;
    logic           valid;
    logic [N-1:0]   overflow;
    logic           load;
    logic [5*N-1:0] trim;

    real operands [MAX_FRAMES][8*N];
    int  frames;
    int  results;
    int  output_file;

    row_analog #(.N(N)) analog (
        .operands(operands_now), .wr_a(wr_a), .wr_b(wr_b), .rd_a(rd_a), .rd_b(rd_b),
        .pre(pre), .ramp_rst(ramp_rst), .ramp_dn(ramp_dn), .cmp(cmp)
    );

    row_ctrl #(.N(N)) control (
        .clk(clk), .rst_n(rst_n), .cmp(cmp),
        .wr_a(wr_a), .wr_b(wr_b), .rd_a(rd_a), .rd_b(rd_b), .pre(pre),
        .ramp_rst(ramp_rst), .ramp_dn(ramp_dn), .code(code), .valid(valid),
        .overflow(overflow), .load(load), .trim(trim)
    );

    // Clock with its rising edge half a period in, as in the row bench
    initial begin
        for (int k = 0; k < 8 * N; k++)
            operands_now[k] = 0.0;
        #(PERIOD_NS / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // Read the frames, a line each: a0..a3 w0..w3 of column 0, then column 1
    initial begin
        string path;
        int    file;
        int    count;
        real   value;
        if (!$value$plusargs("conversions=%s", path))
            $fatal(1, "model: no +conversions file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open %s", path);
        frames = 0;
        count = 0;
        while ($fscanf(file, "%f", value) == 1) begin
            if (frames == MAX_FRAMES)
                $fatal(1, "model: more than %0d frames", MAX_FRAMES);
            operands[frames][count] = value;
            count++;
            if (count == 8 * N) begin
                count = 0;
                frames++;
            end
        end
        $fclose(file);
        if (count != 0)
            $fatal(1, "model: %s ends inside a frame", path);
        if (frames == 0)
            $fatal(1, "model: %s holds no frame", path);
        if (!$value$plusargs("results=%s", path))
            $fatal(1, "model: no +results file");
        output_file = $fopen(path, "w");
    end

    // Release reset just after a falling clock edge
    initial begin
        #(10 * PERIOD_NS + 1.0);
        rst_n = 1'b1;
    end

    // Present frame n in phase 40 of frame n after the waiting frames,
    // counting the calibration frame as 0, so that it is written in frame n
    // and converted in frame n + 1
    int frame_index = 0;
    always @(posedge clk) begin
        if (rst_n && control.waiting == 0 && control.phase == OPERAND_PHASE
            && frame_index < frames) begin
            for (int k = 0; k < 8 * N; k++)
                operands_now[k] = unit_volts * operands[frame_index][k];
            frame_index++;
        end
    end

    // Note the clock edge that starts each frame's phase 0
    real frame_start_ns = 0.0;
    always @(control.phase)
        if (control.phase == 0)
            frame_start_ns = $realtime;

    // Record each column's calibration and every result with its
    // unquantised code, and the times of its comparator's rise and of the
    // ramp's last upward crossing of its trip point, in periods from phase 0,
    // with outp - outn at that crossing. The first clock edge that sees cmp
    // high counts, so the rise sits up to one period before it and the mean
    // of that span is code - 0.5.
    real edge_ns;
    real late;
    always @(posedge clk) begin
        if (rst_n && control.calibration_frame && control.phase == RESULT_PHASE)
            for (int c = 0; c < N; c++)
                $fdisplay(output_file, "calibration %0d %0d %0d %0d %.6f %.6f %.9e", c,
                          $signed(code[5*c +: 5]), overflow[c], $signed(trim[5*c +: 5]),
                          (analog.last_rise_ns[c] - frame_start_ns) / PERIOD_NS,
                          (analog.last_cross_ns[c] - frame_start_ns) / PERIOD_NS,
                          analog.cross_level[c]);
        if (valid) begin
            for (int c = 0; c < N; c++) begin
                edge_ns = analog.last_rise_ns[c];
                late = PERIOD_NS * $ceil((edge_ns - PERIOD_NS / 2) / PERIOD_NS)
                       + PERIOD_NS / 2 - edge_ns;
                $fdisplay(output_file, "result %0d %0d %0d %0d %.6f %.6f %.6f %.9e", results, c,
                          $signed(code[5*c +: 5]), overflow[c],
                          $itor($signed(code[5*c +: 5])) + 0.5 - late / PERIOD_NS,
                          (edge_ns - frame_start_ns) / PERIOD_NS,
                          (analog.last_cross_ns[c] - frame_start_ns) / PERIOD_NS,
                          analog.cross_level[c]);
            end
            results++;
            if (results == frames) begin
                $fclose(output_file);
                $finish;
            end
        end
    end

    // Stop a run that never completes
    initial begin
        results = 0;
        #((MAX_FRAMES + WAITING_FRAMES + 3) * FRAME * PERIOD_NS);
        $fatal(1, "model: run did not finish");
    end

endmodule
