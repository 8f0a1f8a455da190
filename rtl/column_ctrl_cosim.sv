// Column control for d_cosim

// vlnggen may reorder separate ports, so they are packed into one input and
// one output vector. The first node of a d_cosim vector maps to the most
// significant bit.
module column_ctrl_cosim (
    input  logic [2:0]  inputs,
    output logic [19:0] outputs
);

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

    column_ctrl control (
        .clk      (inputs[2]),
        .rst_n    (inputs[1]),
        .cmp      (inputs[0]),
        .wr_a     (wr_a),
        .wr_b     (wr_b),
        .rd_a     (rd_a),
        .rd_b     (rd_b),
        .pre      (pre),
        .ramp_rst (ramp_rst),
        .ramp_dn  (ramp_dn),
        .code     (code),
        .valid    (valid),
        .overflow (overflow),
        .load     (load),
        .trim     (trim)
    );

    assign outputs = {wr_a, wr_b, rd_a, rd_b, pre, ramp_rst, ramp_dn, code, valid, overflow, load, trim};

endmodule
