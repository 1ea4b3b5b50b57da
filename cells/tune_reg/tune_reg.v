// tune_reg: the tuning register of dineg_top, a 4-bit serial-in, parallel-out register with a
// load strobe. It holds the DAC code on B0..B3 (code = B0 + 2 B1 + 4 B2 + 8 B3).
//
//   SDI   serial data, sampled on the rising edge of SCLK, most significant bit first
//   SCLK  shift clock: each rising edge shifts SDI into the shift register's bit 0
//   LOAD  load strobe: its rising edge copies the shift register to B3..B0; the outputs change
//         on no other edge, so SCLK may run while LOAD is low without touching the code
//   RSTN  asynchronous reset, active low: the shift register and the outputs go to RESET_CODE
//
// A word is shifted MSB first, so "1000" (code 8) is SDI = 1, 0, 0, 0 on four rising SCLK
// edges, then a rising LOAD. A word of n < 4 bits shifts the register by n only: the code
// loaded is ((previous shift register) << n | word) mod 16; after a reset (RESET_CODE = 8,
// bit 0 clear) a 3-bit word w loads code w.
//
// RESET_CODE = 8, mid code: every row of the datasheet held "at mid code" (bandwidth, THD,
// drift) is characterised there, R12 sits mid-range (about -11 kohm at tt 27 C, against
// -39 kohm at code 1 and -7.9 kohm at code 15) and the supply is about half of code 15's, so
// a part powered up before its first load is a known, characterised, moderate negative
// resistor (cells/tune_reg/design.md).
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
    localparam [3:0] RESET_CODE = 4'd8;

    reg [3:0] shift;

    always @(posedge SCLK or negedge RSTN)
        if (!RSTN) shift <= RESET_CODE;
        else       shift <= {shift[2:0], SDI};

    always @(posedge LOAD or negedge RSTN)
        if (!RSTN) {B3, B2, B1, B0} <= RESET_CODE;
        else       {B3, B2, B1, B0} <= shift;
endmodule
