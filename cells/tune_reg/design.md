# tune_reg: the tuning register of dineg_top

A 4-bit serial-in, parallel-out register with a load strobe. It holds the DAC code on B0..B3 of
dineg_top (code = B0 + 2·B1 + 4·B2 + 8·B3), so a user sets R12 with four pins (SDI, SCLK, LOAD,
RSTN) instead of four static code lines, and R12 changes once per load, never while the word is
being shifted.

Files: `tune_reg.v` (the RTL, the one source), `tune_reg_tb.v` (its stand-alone Icarus test),
`tune_reg_cosim.spice` (the co-simulation view: the RTL as an ngspice d_cosim between XSPICE
bridges at 1.2 V). The flow around it is `tcl/reg.tcl`; the benches through it are `load`,
`codeswitch` and `agree -words` (tcl/bench_load.tcl, tcl/bench_codeswitch.tcl, tcl/bench_agree.tcl).

## 1. Behaviour

| pin | | |
|---|---|---|
| SDI | in | serial data, most significant bit first, sampled on the rising edge of SCLK |
| SCLK | in | each rising edge shifts SDI into bit 0 of the shift register |
| LOAD | in | its rising edge copies the shift register to B3..B0 |
| RSTN | in | asynchronous, active low: shift register and outputs to the reset code |
| B0..B3 | out | the code, to dineg_top |

- A word is written as it is shifted: `1000` is code 8 (SDI = 1, 0, 0, 0, then LOAD).
- The outputs change on the rising LOAD edge only, never on SCLK: a word can be shifted in while
  the cell works, and R12 steps once, from the old code to the new, with all four bits switching
  together (the code never passes through a mixture of old and new bits, as it would if B0..B3
  followed the shift register).
- LOAD is an edge, not a transparent latch: with a level-sensitive latch, SCLK activity while
  LOAD is high would ripple through to the DAC.
- A short word (n < 4 bits) shifts the register by n only; LOAD then gives
  ((shift register before) << n | word) mod 16. After a reset (code 8 = 1000, bit 0 clear) a
  3-bit word therefore loads itself: `reset, 101, LOAD` gives 0101. The flow's load step refuses
  a word that is not exactly 4 characters of 0 and 1 (tcl/reg.tcl), naming it.
- Reset mid-word: RSTN low at any time sets the outputs to the reset code at once (no LOAD needed)
  and drops the half-shifted word.

## 2. The reset code: 8

A designer powering up a part, before the first load, wants a safe, mid-range R12:

- Code 8 is the spec's "mid code": the bandwidth, THD and drift rows are held there, so the state
  at power-up is the characterised one (datasheet: R12 about −11.0 kΩ at tt 27 °C, against −39.2 kΩ
  at code 1 and −7.9 kΩ at code 15).
- It is a moderate negative resistance: an LC tank sized for the datasheet's mid code starts, and
  one sized near the limit of code 15 does not start before the user chooses to.
- The supply at code 8 is about two thirds of code 15's (54 µA against 85 µA at tt 27 °C).
- Code 0 is not "off" (cells/dineg_top/design.md: the core's composites still conduct with no I0;
  |G12| at code 0 is about a third of code 1's at tt 27 °C), and after a load of 0000 its residual
  conductance is still moving microseconds later (20 % between the halves of the load bench's
  hold at tt 27 °C). It is no safe power-up state, and the benches print it but do not hold it.
- 1000 has bit 0 clear, which gives the short-word rule above its simple form after a reset.

## 3. Interface timing

The RTL has no timing of its own (no delays; Verilator runs it two-state). The benches drive
exactly this, and a gate-level or transistor register must meet it:

| parameter | value the benches drive (minimum assumed) |
|---|---|
| SCLK period | 100 ns (10 MHz at most) |
| SDI setup before rising SCLK / hold after it | 50 ns / 50 ns (SDI changes on the falling SCLK edge) |
| LOAD rising after the last falling SCLK edge | 50 ns |
| LOAD high | 100 ns |
| RSTN low | 100 ns, after VDD is up |
| edges | 1 ns |

Levels (the co-simulation view's bridges, read by the flow and the datasheet from the view): inputs
low below 0.36 V and high above 0.84 V (0.3 and 0.7 of VDD), outputs 0 and 1.2 V with 1 ns edges.
A load takes 4 × 100 ns + 50 ns + 100 ns = 550 ns at the pins.

## 4. Verification

- **Stand-alone (Icarus Verilog, `make reg-test`)**: power-up reset without LOAD; every code 0..15
  shifted in and read back; nine SCLK pulses with LOAD low leave the code alone; a 3-bit word after
  `0011` loads `1101`; reset in the middle of a word, then a 3-bit word after it; LOAD again without
  a new word changes nothing. The testbench holds the pins against its own model of this note, not
  against the RTL's internals, and the flow refuses a run that did not finish, counts wrong, or lacks
  a kind of check. The planted fault `faults/reg_bits_reversed.tcl` (outputs mirrored) fails 16 of
  34 checks.
- **Co-simulation (ngspice d_cosim, Verilator)**: `ngspice vlnggen` builds the RTL at run time into
  runs/cosim/tune_reg-<digest of the RTL> (once per RTL: 10–15 s), never committed. Each silent
  failure of d_cosim (../shared/notes/sg13g2-flow.md, C) stops the run with an error naming it:
  a library that is missing (before the run) or did not load (ngspice's log after it: it only
  warns and runs on with the outputs at 0); a d_cosim port order other than the built model's
  inputs.h/outputs.h (Verilator puts the clocks first: SCLK LOAD RSTN SDI, not the module's SDI
  SCLK LOAD RSTN); outputs that never move over a run of loads that asks them to; bridges without
  explicit levels (XSPICE's defaults are 3.3 V). Each is proven by a test (tests/test_9_reg.tcl).
- **Through the register** (the benches read B0..B3 back after every load):
  - `load`: R12 at the origin after a serial load of 0001, 1000, 1111, against the same point with
    the code on the pins: within 0.04 % at every named corner and temperature (gate 1 %). About
    1.1 s of ngspice a load at tt 27 °C on its own (the whole top, gear integration, 20 ns steps;
    1.3–2.6 s with eight points running at once).
  - `codeswitch`: 250 mVpp at 1 MHz across V1–V2 while 1111 then 0001 are loaded, each at a peak:
    the run lands on the same run with the code on the pins within 0.004 % (gate 1 %), and on the
    code's DC I–V line within 3.3 % (tt 125 °C; 2 % elsewhere; gate 5 %), 50–205 ns after the
    rising LOAD; no latch at any named corner or temperature. The DC line departs from the 1 MHz
    trace by the cell's own dynamics (the departure is periodic and the same with the code on the
    pins), and at tt 125 °C codes 8 and 15 lie within 3 % of each other, so there only the pins'
    run and the readback tell the codes apart.
  - `agree -words`: the transistor top loaded word by word, the Verilog-A top given each word's
    code as its code parameter (dineg_bias.va `code`): the view-agreement row through the serial
    load, every code, worst +2.0 % (ss 125 °C, as with the code on the pins). The planted fault
    `faults/reg_b3_stuck.tcl` (B3 tied to 0 at the register's output) reads codes 8..15 back as
    0..7 and disagrees by 34–93 % there, agreeing at 1..7.

## 5. Not done here

- No transistor view: the register is modelled (the brief: XSPICE digital models or d_cosim). A
  drawn register (no kit standard cell may be copied) would add its own layout, LVS and the
  timing above as checks.
- Code 0 is not off (section 2): a floor current in the DAC or a pull-down at the core's sink is
  the user's decision.
