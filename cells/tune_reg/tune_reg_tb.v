// tune_reg_tb: stand-alone test of tune_reg (Icarus Verilog, `make reg-test`). It drives the
// pins only and holds the outputs against a model of the documented behaviour kept here, not
// against the RTL's internals:
//   power-up reset  RSTN low: B3..B0 = 8 at once, without LOAD
//   every code      each code 0..15 shifted in MSB first, LOAD, read back on B3..B0
//   LOAD low        SCLK pulses (and SDI toggling) with LOAD low leave B3..B0 unchanged
//   short word      3 bits then LOAD: ((shift register before) << 3 | word) mod 16: 101 after
//                   0011 loads 1101 (13)
//   reset mid-word  RSTN low after 2 of 4 bits: B3..B0 = 8 at once, the half word is lost;
//                   a 3-bit word after the reset loads the word itself (8 << 3 mod 16 = 0)
// Prints one "CHECK <name> ok|FAIL ..." line per check and ends with
// "TB DONE <checks> checks, <failures> failures"; tcl/reg.tcl counts both.
`timescale 1ns / 1ps
module tune_reg_tb;
    reg SDI = 0, SCLK = 0, LOAD = 0, RSTN = 1;
    wire B0, B1, B2, B3;
    integer checks = 0, failures = 0;
    integer code, k;
    reg [3:0] model_shift;   // the documented shift register
    reg [3:0] model_out;     // the documented outputs
    reg [3:0] held;

    tune_reg dut (.SDI(SDI), .SCLK(SCLK), .LOAD(LOAD), .RSTN(RSTN),
                  .B0(B0), .B1(B1), .B2(B2), .B3(B3));

    wire [3:0] code_out = {B3, B2, B1, B0};

    // SCLK period 100 ns: SDI set 50 ns before the rising edge, held 50 ns after it
    task shift_bit(input b);
        begin
            SDI = b; #50;
            SCLK = 1; #50;
            SCLK = 0;
            model_shift = {model_shift[2:0], b};
        end
    endtask

    task shift_word(input [3:0] w, input integer n);   // the n low bits of w, MSB first
        integer i;
        begin
            for (i = n - 1; i >= 0; i = i - 1) shift_bit(w[i]);
        end
    endtask

    task pulse_load;
        begin
            #50 LOAD = 1; #100 LOAD = 0; #50;
            model_out = model_shift;
        end
    endtask

    task reset_pulse;
        begin
            RSTN = 0; #1;
            model_shift = 4'd8; model_out = 4'd8;
            check("reset asserted", model_out);
            #99 RSTN = 1; #100;
        end
    endtask

    task check(input [8*24-1:0] name, input [3:0] want);
        begin
            checks = checks + 1;
            if (code_out === want)
                $display("CHECK %0s ok: B3..B0 = %b", name, code_out);
            else begin
                failures = failures + 1;
                $display("CHECK %0s FAIL: B3..B0 = %b, expected %b", name, code_out, want);
            end
        end
    endtask

    initial begin
        model_shift = 4'bxxxx; model_out = 4'bxxxx;
        #100;
        reset_pulse;
        check("power-up reset", 4'd8);

        for (code = 0; code < 16; code = code + 1) begin
            shift_word(code[3:0], 4);
            pulse_load;
            check("code readback", code[3:0]);
        end

        // SCLK pulses with LOAD low: the code (15 from the loop) must hold
        held = model_out;
        for (k = 0; k < 9; k = k + 1) begin
            shift_bit(k[0]);
            check("SCLK with LOAD low", held);
        end

        // a short word: 3 bits, LOAD
        shift_word(4'b0011, 4); pulse_load; check("code readback", 4'b0011);
        shift_word(4'b0101, 3); pulse_load; check("short word", model_out);
        if (model_out !== 4'b1101) begin
            failures = failures + 1;
            $display("CHECK short word model FAIL: the model gives %b", model_out);
        end

        // reset in the middle of a word
        shift_word(4'b1111, 4); pulse_load; check("code readback", 4'b1111);
        shift_bit(1'b0); shift_bit(1'b1);
        reset_pulse;
        check("reset mid-word", 4'd8);
        shift_word(4'b0011, 3); pulse_load; check("3 bits after reset", 4'b0011);
        // LOAD alone reloads the same shift register: no change
        pulse_load; check("LOAD again", 4'b0011);

        $display("TB DONE %0d checks, %0d failures", checks, failures);
        $finish;
    end
endmodule
