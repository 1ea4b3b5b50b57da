v {xschem version=3.4.7 file_version=1.2
* dineg_top_va: the tunable floating negative resistor (IHP SG13G2, 1.2 V), its Verilog-A view.
* The instance line calls subckt dineg_top_va with the pins in the order of its .subckt line
* (V1 V2 VDD VSS B0 B1 B2 B3: the order of the B boxes below, which @pinlist follows) and its two
* parameters: corner (0..44: 0..4 = tt ss ff sf fs, the others as the drop-in's header lists) and dtemp (C, an offset from the circuit's .temp).
* The netlist reaches the subckt through spice_sym_def: xschem writes one .include of the
* drop-in wrapper dropin/dineg_top_va.spice beside this symbol (found through the library path,
* abs_sym_path). The attribute holds that .include alone: xschem reads the file it names for the
* .subckt line's pin order, and any more text makes that file name unreadable. The compiled model
* dropin/dineg_top_va.osdi (openvaf dineg_top_va.va -o dineg_top_va.osdi in that folder) is the
* testbench's to load, pre_osdi in a .control block of its code (examples/*_va.sch). No kit
* library is needed (examples/README.md).
}
G {}
K {type=subcircuit
format="@name @pinlist dineg_top_va corner=@corner dtemp=@dtemp"
spice_sym_def="tcleval(.include [file dirname [abs_sym_path dineg_top_va.sym]]/dropin/dineg_top_va.spice
)"
template="name=x1 corner=0 dtemp=0"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 -100 -40 -60 -40 {}
L 4 -100 40 -60 40 {}
L 4 -60 -40 -60 -30 {}
L 4 -60 30 -60 40 {}
L 4 -60 -30 -50 -25 {}
L 4 -50 -25 -70 -15 {}
L 4 -70 -15 -50 -5 {}
L 4 -50 -5 -70 5 {}
L 4 -70 5 -50 15 {}
L 4 -50 15 -70 25 {}
L 4 -70 25 -60 30 {}
L 4 -80 20 -40 -20 {}
L 4 -45 -20 -40 -20 {}
L 4 -40 -20 -40 -15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=V1 dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=V2 dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=B0 dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=B1 dir=in}
B 5 117.5 17.5 122.5 22.5 {name=B2 dir=in}
B 5 117.5 57.5 122.5 62.5 {name=B3 dir=in}
T {@symname} -90 -95 0 0 0.25 0.25 {}
T {@name} 105 -120 0 0 0.25 0.25 {}
T {-R} -40 -10 0 0 0.3 0.3 {}
T {Verilog-A} -90 -70 0 0 0.2 0.2 {}
T {corner=@corner dtemp=@dtemp} 105 100 0 0 0.2 0.2 {}
T {V1} -95 -55 0 0 0.2 0.2 {}
T {V2} -95 45 0 0 0.2 0.2 {}
T {VDD} 10 -95 0 0 0.2 0.2 {}
T {VSS} 10 80 0 0 0.2 0.2 {}
T {B0} 95 -70 0 1 0.2 0.2 {}
T {B1} 95 -30 0 1 0.2 0.2 {}
T {B2} 95 10 0 1 0.2 0.2 {}
T {B3} 95 50 0 1 0.2 0.2 {}
T {code = B0 + 2 B1 + 4 B2 + 8 B3} -90 60 0 0 0.15 0.15 {}
