* d_cosim with a library that is not there: ngspice only warns and runs on with the outputs at 0
* (exit 0). tests/test_9_reg.tcl fills @LIB@ with an absolute path that does not exist and
* expects dineg::reg::check_log to stop it.
.model dead d_cosim simulation="@LIB@"
.model inb adc_bridge(in_low=0.36 in_high=0.84)
.model outb dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=1e-9 t_fall=1e-9)
VCLK CLK 0 PULSE(0 1.2 10n 1n 1n 49n 100n)
abin [CLK CLK CLK CLK] [d_sclk d_load d_rstn d_sdi] inb
areg [d_sclk d_load d_rstn d_sdi] [d_b0 d_b1 d_b2 d_b3] dead
about [d_b0 d_b1 d_b2 d_b3] [B0 B1 B2 B3] outb
R0 B0 0 1meg
R1 B1 0 1meg
R2 B2 0 1meg
R3 B3 0 1meg
.control
set num_threads=1
tran 1n 500n
echo "@@END"
.endc
.end
