* Common-mode admittance bench: Ycm = (i1 + i2)/vc of the cell against frequency, per DAC code and
* DC differential offset vd0.
* V1 = Vcm + vd0/2 + vc and V2 = Vcm - vd0/2 + vc from ideal sources (bench only): the common mode
* is held at mid-rail with AC 1 on it (vc, both ports at once), the differential source D holds the
* DC offset vd0 and no ac. i1 + i2, the current into the cell at both ports, is then the current of
* the common-mode one-port the cell presents to the circuit around it; a passive cell has
* Re Ycm >= 0 at every frequency. The offset puts the cell at the large-signal operating points an
* oscillator passes through.
* Per code and offset (tcl/bench_cmy.tcl writes the lines): the code's bias lines (codelines
* altcode, no reset), vd0 by alter, the ac sweep, Ycm written to ycm-c<code>-<offset tag>.raw
* (frequency, Re Ycm, Im Ycm); tcl/bench_cmy.tcl checks each file and writes it out as .dat.
@CORNERLIBS@
@INCLUDE@
.temp @TEMP@
@DUT@
VDD VDD 0 @VDD@
@BIAS@
Vcm CM 0 dc @VCM@ ac 1
Vd D 0 dc 0
E1 V1 CM D 0 0.5
E2 V2 CM D 0 -0.5
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
* noopiter: the op every ac analysis solves first goes straight to gmin stepping from zero node
* voltages, so no code or offset starts from the state the one before left (benches/iv.spice says
* why)
option noopiter
@SWEEPS@
echo "@@END"
.endc
.end
