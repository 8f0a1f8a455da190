// Column analog model

`timescale 1ns/1ps

module column_analog (
    input  real  a_in0,
    input  real  a_in1,
    input  real  a_in2,
    input  real  a_in3,
    input  real  w_in0,
    input  real  w_in1,
    input  real  w_in2,
    input  real  w_in3,
    input  logic wr_a,
    input  logic wr_b,
    input  logic rd_a,
    input  logic rd_b,
    input  logic pre,
    input  logic ramp_rst,
    input  logic ramp_dn,
    output logic cmp
);

    // A column is a row of one
    real operands [8];
    always @* operands = '{a_in0, a_in1, a_in2, a_in3, w_in0, w_in1, w_in2, w_in3};

    row_analog #(.N(1)) row (
        .operands(operands), .wr_a(wr_a), .wr_b(wr_b), .rd_a(rd_a), .rd_b(rd_b),
        .pre(pre), .ramp_rst(ramp_rst), .ramp_dn(ramp_dn), .cmp(cmp)
    );

endmodule
