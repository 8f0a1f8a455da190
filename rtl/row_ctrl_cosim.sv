// Row control for d_cosim

// vlnggen may reorder separate ports, so they are packed into one input
// vector and two output vectors of the same storage class, which Verilator
// declares in this order. The output needs two vectors because vlnggen's shim
// tests bits with a 32-bit shift. The first node of a d_cosim vector maps to
// the most significant bit, and column 0 comes first.
module row_ctrl_cosim (
    input  logic [5:0]  inputs,
    output logic [30:0] outputs,
    output logic [21:0] more_outputs
);

    localparam int N = 4;
    localparam int COLUMN_BITS = 11;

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

    row_ctrl #(.N(N)) control (
        .clk      (inputs[5]),
        .rst_n    (inputs[4]),
        .cmp      ({inputs[0], inputs[1], inputs[2], inputs[3]}),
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

    logic [9+N*COLUMN_BITS-1:0] packed_outputs;

    assign packed_outputs[9+N*COLUMN_BITS-1 -: 9] = {wr_a, wr_b, rd_a, rd_b, pre, ramp_rst,
                                                     ramp_dn, valid, load};

    for (genvar k = 0; k < N; k++) begin : columns
        assign packed_outputs[(N-1-k)*COLUMN_BITS +: COLUMN_BITS] = {code[5*k +: 5], overflow[k],
                                                                     trim[5*k +: 5]};
    end

    assign {outputs, more_outputs} = packed_outputs;

endmodule
