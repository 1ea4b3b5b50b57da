* tune_reg co-simulation view whose output bridge gives no levels (the 3.3 V defaults): refused (tests/test_9_reg.tcl). The rest is the cell's view.
* (Verilator, built by the flow at run time into the run folder: tcl/reg.tcl), between XSPICE
* bridges at the 1.2 V logic levels of dineg_top's B0..B3 pins. The register has no transistor
* view yet: this subckt is what the benches put in front of dineg_top (benches/load.spice,
* benches/codeswitch.spice), never part of the signed-off cell.
*
* The flow writes the model of the Verilog itself beside this file, with the library's absolute
* path (a relative one is looked up under ngspice's own library folder):
*   .model tune_reg_dig d_cosim simulation="/abs/path/tune_reg.so"
*
* Pins: SDI SCLK LOAD RSTN (inputs), B0 B1 B2 B3 (the code, to dineg_top).
.subckt tune_reg SDI SCLK LOAD RSTN B0 B1 B2 B3
* inputs: a 1.2 V CMOS receiver, low below 0.36 V (0.3 VDD), high above 0.84 V (0.7 VDD)
.model tune_reg_in adc_bridge(in_low=0.36 in_high=0.84 rise_delay=1e-9 fall_delay=1e-9)
* outputs: rail to rail, 0 and 1.2 V, 1 ns edges (a minimum inverter into the DAC's switch drivers)
.model tune_reg_out dac_bridge(t_rise=1e-9 t_fall=1e-9)
abin [SDI SCLK LOAD RSTN] [d_SDI d_SCLK d_LOAD d_RSTN] tune_reg_in
* d_cosim takes the ports in the order of the built model's inputs.h and outputs.h, which
* Verilator sorts (clocks first), not in the module's order: each net is d_<port>, and the flow
* checks this line against both files at every build and stops on any difference
areg [d_SCLK d_LOAD d_RSTN d_SDI] [d_B0 d_B1 d_B2 d_B3] tune_reg_dig
about [d_B0 d_B1 d_B2 d_B3] [B0 B1 B2 B3] tune_reg_out
.ends tune_reg
