// Column conversion control

module column_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       wr_a,
    output logic       wr_b,
    output logic       rd_a,
    output logic       rd_b,
    output logic       pre,
    output logic       ramp_rst,
    output logic       ramp_dn,
    output logic [4:0] code,
    output logic       valid,
    output logic       overflow,
    output logic       load,
    output logic [4:0] trim
);

    row_ctrl #(.N(1)) row (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp      (cmp),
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

endmodule
