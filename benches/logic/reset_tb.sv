// Conversion control reset test

`timescale 1ns/1ps

module column_ctrl_reset_tb;

    localparam int PERIOD       = 1000;
    localparam int FRAME        = 100;
    localparam int RESET_CYCLES = 5;
    localparam int FRAMES_AFTER = 3;
    localparam int OUTPUT_BITS  = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic       wr_a, wr_b, rd_a, rd_b, pre, ramp_rst, ramp_dn;
    logic [4:0] code;
    logic       valid, overflow, load;
    logic [4:0] trim;

    column_ctrl dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp),
        .wr_a(wr_a), .wr_b(wr_b), .rd_a(rd_a), .rd_b(rd_b), .pre(pre),
        .ramp_rst(ramp_rst), .ramp_dn(ramp_dn), .code(code), .valid(valid),
        .overflow(overflow), .load(load), .trim(trim)
    );

    always #(PERIOD / 2) clk = ~clk;

    wire [OUTPUT_BITS-1:0] outputs = {wr_a, wr_b, rd_a, rd_b, pre, ramp_rst, ramp_dn,
                                      code, valid, overflow, load, trim};

    // Calibration trip, a trip and a late trip
    int trip_phases[FRAMES_AFTER] = '{60, 50, 90};

    logic [OUTPUT_BITS-1:0] unknown = '0;
    bit checking;
    int unknown_count;

    function automatic string bit_name(int index);
        string names[7] = '{"wr_a", "wr_b", "rd_a", "rd_b", "pre", "ramp_rst", "ramp_dn"};
        if (index >= 13)
            return names[OUTPUT_BITS - 1 - index];
        if (index >= 8)
            return $sformatf("code[%0d]", index - 8);
        if (index == 7)
            return "valid";
        if (index == 6)
            return "overflow";
        if (index == 5)
            return "load";
        return $sformatf("trim[%0d]", index);
    endfunction

    // Note each output bit the first time it is seen unknown
    task automatic check_outputs();
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("output %s is %b at %0d ns", bit_name(index), outputs[index], $time);
            end
        end
    endtask

    always @(outputs)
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

        // Release in mid-period with cmp known, then convert
        #500;
        cmp = 1'b0;
        rst_n = 1'b1;
        $display("reset released at %0d ns, checking %0d frames", $time, FRAMES_AFTER);
        foreach (trip_phases[index])
            comparator_frame(trip_phases[index]);
        #(PERIOD / 2) check_outputs();

        unknown_count = 0;
        for (int index = 0; index < OUTPUT_BITS; index++)
            unknown_count += unknown[index];
        $display("checked %0d output bits up to %0d ns", OUTPUT_BITS, $time);
        $display("unknown_outputs = %0d", unknown_count);
        $finish;
    end

endmodule
