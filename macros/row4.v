// Row macro blackbox

`default_nettype none

(* blackbox *)
module row4 (
`ifdef USE_POWER_PINS
    inout  wire vdd,
    inout  wire vss,
`endif
    inout  wire iref,
    inout  wire a_in0_0,
    inout  wire a_in1_0,
    inout  wire a_in2_0,
    inout  wire a_in3_0,
    inout  wire w_in0_0,
    inout  wire w_in1_0,
    inout  wire w_in2_0,
    inout  wire w_in3_0,
    inout  wire a_in0_1,
    inout  wire a_in1_1,
    inout  wire a_in2_1,
    inout  wire a_in3_1,
    inout  wire w_in0_1,
    inout  wire w_in1_1,
    inout  wire w_in2_1,
    inout  wire w_in3_1,
    inout  wire a_in0_2,
    inout  wire a_in1_2,
    inout  wire a_in2_2,
    inout  wire a_in3_2,
    inout  wire w_in0_2,
    inout  wire w_in1_2,
    inout  wire w_in2_2,
    inout  wire w_in3_2,
    inout  wire a_in0_3,
    inout  wire a_in1_3,
    inout  wire a_in2_3,
    inout  wire a_in3_3,
    inout  wire w_in0_3,
    inout  wire w_in1_3,
    inout  wire w_in2_3,
    inout  wire w_in3_3,
    inout  wire vcm_a,
    inout  wire vcm_w,
    input  wire wr_a,
    input  wire wr_b,
    input  wire rd_a,
    input  wire rd_b,
    input  wire pre,
    input  wire ramp_rst,
    input  wire ramp_dn,
    output wire cmp_0,
    output wire cmp_1,
    output wire cmp_2,
    output wire cmp_3
);

endmodule

`default_nettype wire
