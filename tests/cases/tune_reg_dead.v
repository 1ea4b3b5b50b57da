// A register whose outputs never move: the ports of tune_reg with the same edges (so Verilator
// orders its inputs as it does tune_reg's, clocks first), but LOAD and RSTN both load 0: the
// co-simulation's stuck-output check must stop a run of loads through it (tests/test_9_reg.tcl).
// (Without the edges Verilator keeps the module's port order, and the port-order check stops the
// run first.)
`timescale 1ns / 1ps
module tune_reg (
    input  wire SDI,
    input  wire SCLK,
    input  wire LOAD,
    input  wire RSTN,
    output reg  B0,
    output reg  B1,
    output reg  B2,
    output reg  B3
);
    // kept (public) so that SCLK stays a clock and the ports keep tune_reg's order
    reg [3:0] shift /* verilator public_flat */;
    always @(posedge SCLK or negedge RSTN)
        if (!RSTN) shift <= 4'd8;
        else       shift <= {shift[2:0], SDI};
    always @(posedge LOAD or negedge RSTN)
        {B3, B2, B1, B0} <= 4'd0;
endmodule
