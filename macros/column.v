// Column macro blackbox

`default_nettype none

(* blackbox *)
module column (
`ifdef USE_POWER_PINS
    inout  wire vdd,
    inout  wire vss,
`endif
    inout  wire iref,
    inout  wire a_in0,
    inout  wire a_in1,
    inout  wire a_in2,
    inout  wire a_in3,
    inout  wire w_in0,
    inout  wire w_in1,
    inout  wire w_in2,
    inout  wire w_in3,
    inout  wire vcm_a,
    inout  wire vcm_w,
    input  wire wr_a,
    input  wire wr_b,
    input  wire rd_a,
    input  wire rd_b,
    input  wire pre,
    input  wire ramp_rst,
    input  wire ramp_dn,
    output wire cmp
);

endmodule

`default_nettype wire
