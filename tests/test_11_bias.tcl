# The bias chain of Release 2: the npn13G2 reference ref_dvbe, the DAC idac4 and the top cell
# dineg_top. Each figure against another bench or a hand number, each gate just past its limit
# on each side, and bad input of the top refused by name before anything is written.

# Helper of this file only: a whitespace table without # lines.
proc t11_table {file} {
    set fh [open $file]; set rows {}
    foreach l [split [read $fh] \n] {
        if {[string trim $l] eq "" || [string index $l 0] eq "#" || ![string is double -strict [lindex $l 0]]} continue
        lappend rows [regexp -all -inline {\S+} $l]
    }
    close $fh
    return $rows
}
proc t11_case {name} { return [file join $::here cases $name] }
# Helper of this file only: the DAC bench's i0.dat as a dict seed column name (s<seed>) -> I0 per
# code 0..15, by the names of its header line.
proc t11_i0 {file} {
    set fh [open $file]; set x [read $fh]; close $fh
    if {![regexp -line {^code\s+(.*)$} $x -> names]} { error "$file has no header line 'code s<seed> ...'" }
    set rows [t11_table $file]
    set out {}
    set j 1
    foreach nm [regexp -all -inline {\S+} $names] { dict set out $nm [lmap r $rows {lindex $r $j}]; incr j }
    return $out
}
# Helper of this file only: the sample sigma of a list relative to its mean (%), and its mean.
proc t11_rsig {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ss 0.0; foreach x $xs { set ss [expr {$ss + ($x - $m) ** 2}] }
    return [expr {sqrt($ss / ($n - 1)) / $m * 100}]
}
proc t11_mean {xs} { return [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}] }

proc t11_written {} {
    return [lsort [glob -nocomplain [R meas *] [R meas-mutant *] [R iv-*] [R startup-*] [R dac-*] [R agree-*]]]
}

test top_netlist_bad_input {
    # what earlier tests wrote stays; a refused input adds nothing and removes nothing
    set before [t11_written]
    fails {pin B2 is left open \(no instance connects to it\)} iv -top [t11_case top_b2_open.spice]
    fails {instance XDAC of idac4 has 7 nodes, idac4 has 8 pins} iv -top [t11_case top_badcount.spice]
    fails {no instance of ref_dvbe} iv -top [t11_case top_noref.spice]
    fails {top netlist '[^']*nosuch.spice' is not readable} iv -top [R nosuch.spice]
    fails {-top \(a mutant top netlist\) goes with the sch view} iv -view pex -top [t11_case top_b2_open.spice]
    fails {-top \(a mutant top netlist\) goes with -dut top} iv -dut core -top [t11_case top_b2_open.spice]
    fails {unknown -dut 'chip'} iv -dut chip
    fails {-law 'pow:0' sets an ideal I0 for the core alone} iv -law pow:0
    fails {startup: code 0 sinks no I0} startup -code 0
    fails {startup: -tramp 'x' is not a time} startup -tramp x
    fails {startup: the start-up of the reference needs the top cell} startup -dut core
    fails {dac: seed count -n '-1'} dac -n -1
    fails {dac: the DAC is part of the top cell} dac -dut core
    fails {dac: -split '2' must be 1} dac -n 2 -split 2
    # a top whose DAC output is not the core's bias alone: the split Monte Carlo cannot stand in
    # for it and says so before it writes anything (the planted fault's mutant, made here)
    exec $::TCLSH [dineg::path faults dac_open.tcl] [R t11-split-mutant]
    fails {dac -split 1: the DAC's net IOUT_OPEN .* joins idac4.IOUT, not the core's bias alone} dac -n 2 -top [R t11-split-mutant mutant_top.spice]
    set after [t11_written]
    check {$after eq $before} "a refused top changed the records or run folders: [lmap f $after {expr {$f in $before ? [continue] : $f}}]"
    # the good top passes its own check: every pin used, each block once, nodes counted
    set insts [dineg::top::lint [dineg::top::file]]
    check {[lsort [lmap i $insts {lindex $i 2}]] eq {cap_cmim idac4 negres_core ref_dvbe}} "top instances: $insts"
    return "open code pin, short instance, missing block, unreadable file, -top with pex/core, -dut chip, -law on the top, bad start-up and DAC options, a top the split Monte Carlo cannot take apart refused"
}

# The probed copy the benches simulate is the top: the same instances, the blocks' VDD behind
# 0 V probes, the core's IBIAS behind vpi0, the core rewired by pin name onto the included file
test top_probed_copy {
    set files [dict create negres_core [dineg::path cells negres_core negres_core.spice] \
        ref_dvbe [dineg::top::block_file ref_dvbe] idac4 [dineg::top::block_file idac4]]
    set x [dineg::top::probed [dineg::top::file] $files]
    foreach l {{vpxcore VDD VDD_xcore 0} {vpi0 IBIAS_xcore IBIAS 0} {XCORE V1 V2 IBIAS_xcore VDD_xcore VSS negres_core}
               {vpxref VDD VDD_xref 0} {XREF IREF VDD_xref VSS ref_dvbe} {vpxdac VDD VDD_xdac 0}
               {XDAC IREF IBIAS B0 B1 B2 B3 VDD_xdac VSS idac4} {XCDEC VDD VSS cap_cmim w=25u l=25u m=2}} {
        check {[regexp -line "^[string map {. \\.} $l]\\s*$" $x]} "probed copy has no line '$l':\n$x"
    }
    # a netlist whose core pins come in another order (as an extractor may write them)
    set f [R probed/core_reordered.spice]
    file mkdir [file dirname $f]
    set fh [open $f w]; puts $fh ".subckt negres_core VSS IBIAS V2 VDD V1\n.ends"; close $fh
    set y [dineg::top::probed [dineg::top::file] [dict replace $files negres_core $f]]
    check {[regexp -line {^XCORE VSS IBIAS_xcore V2 VDD_xcore V1 negres_core\s*$} $y]} "core not rewired by pin name:\n$y"
    return "probes on each block's VDD and the core's IBIAS; the core rewired by pin name"
}

# The I-V bench's I0 and supply split on the top against the DAC bench (another deck: V1, V2 held
# by plain sources, a fresh op per code) and the core alone at the same I0.
test dac_transfer_corners {
    set out [ok sweep -bench dac -views sch]
    regexp {sweep dac: [^\n]*} $out line
    set rep {}
    foreach c [dineg::kit::corner_names] {
        foreach t {-40 27 125} {
            set m [R meas dac-sch-$c-$t.tsv]
            check {[meas_value $m dac_monotonic] == 1} "$c $t C: the DAC is not monotonic"
            set dnl [meas_value $m dac_dnl]; set inl [meas_value $m dac_inl]
            check {abs($dnl) < 0.05 && abs($inl) < 0.05} "$c $t C: nominal DNL $dnl, INL $inl LSB (no mismatch: a few 1e-3 at most)"
            # DNL and INL from the bench's own i0.dat, recomputed here
            set rows [t11_table [R dac-sch-$c-$t i0.dat]]
            check {[llength $rows] == 16} "$c $t C: i0.dat holds [llength $rows] codes"
            set is [lmap r $rows {lindex $r 1}]
            set lsb [expr {([lindex $is 15] - [lindex $is 0]) / 15.0}]
            set wd 0.0; set wi 0.0
            for {set k 1} {$k < 16} {incr k} {
                set d [expr {([lindex $is $k] - [lindex $is $k-1]) / $lsb - 1}]
                set i [expr {([lindex $is $k] - [lindex $is 0]) / $lsb - $k}]
                if {abs($d) > abs($wd)} { set wd $d }
                if {abs($i) > abs($wi)} { set wi $i }
            }
            check {abs($wd - $dnl) < 1e-6 && abs($wi - $inl) < 1e-6} "$c $t C: recorded DNL/INL $dnl/$inl, recomputed $wd/$wi"
            check {abs([meas_value $m dac_ilsb] * 1e-6 / $lsb - 1) < 1e-6} "$c $t C: dac_ilsb is not the endpoint LSB"
            dict set lsbs $c $t $lsb
        }
        # I_LSB over temperature: the reference's law, I0(T)/I0(27) = law(T) within 1 %
        foreach t {-40 125} {
            set r [expr {[dict get $lsbs $c $t] / [dict get $lsbs $c 27]}]
            set want [dineg::law::factor ref $t]
            check {abs($r / $want - 1) < 0.01} "$c: I_LSB($t C)/I_LSB(27 C) = $r, the design law gives $want"
        }
        lappend rep [format "%s LSB %.4f/%.4f/%.4f uA" $c {*}[lmap t {-40 27 125} {expr {[dict get $lsbs $c $t] * 1e6}}]]
    }
    # the I-V bench (one transient per code from a fresh op, the code altered on the parsed deck)
    # gives the same I0 at codes 1, 8, 15 at tt 27 C, and its supply split sums to its total
    ok iv -corner tt -temp 27 -codes {1 8 15}
    set rows [t11_table [R dac-sch-tt-27 i0.dat]]
    foreach code {1 8 15} {
        set a [expr {[meas_value [R meas iv-sch-tt-27.tsv] i0_c$code] * 1e-6}]
        set b [lindex $rows $code 1]
        check {abs($a / $b - 1) < 1e-3} "tt 27 C code $code: I0 $a A (iv) against $b A (dac)"
    }
    # against the design: I_LSB at tt 27 C is the kit's 0.6 uA within 2 % (the rppd corner moves
    # it by about 10 %, the reason the named corners differ)
    check {abs([dict get $lsbs tt 27] / [dineg::kit::design ilsb] - 1) < 0.02} "tt 27 C: I_LSB [dict get $lsbs tt 27] A, the design 0.6 uA"
    return "$line\n[join $rep \n]"
}

test dac_linearity_edges {
    # an ideal transfer, one step 0.5 LSB long (DNL +0.5 there, and the endpoint line moves), a
    # step going back (not monotonic), and no transfer at all
    set ideal {}; for {set k 0} {$k < 16} {incr k} { lappend ideal [expr {$k * 1e-6}] }
    set l [dineg::bench::dac_linearity $ideal]
    check {abs([dineg::spec::worst absmax [dict get $l dnl]]) < 1e-9 && [dict get $l monotonic]} "ideal transfer: $l"
    set long $ideal
    for {set k 8} {$k < 16} {incr k} { lset long $k [expr {($k + 0.5) * 1e-6}] }
    set l [dineg::bench::dac_linearity $long]
    set lsb [expr {15.5e-6 / 15}]
    set want [expr {1.5e-6 / $lsb - 1}]
    check {abs([lindex [dict get $l dnl] 7] - $want) < 1e-9} "DNL at 7 -> 8: [lindex [dict get $l dnl] 7], expected $want"
    check {[lindex [dict get $l inl] 0] == 0 && abs([lindex [dict get $l inl] 15]) < 1e-9} "the endpoint INL is not zero at the ends"
    set back $ideal; lset back 8 6.5e-6
    check {![dict get [dineg::bench::dac_linearity $back] monotonic]} "a step back was not seen"
    set caught [catch {dineg::bench::dac_linearity [lrepeat 16 1e-6]} msg]
    check {$caught && [string match "*no transfer*" $msg]} "flat transfer: $msg"
    set caught [catch {dineg::bench::dac_linearity {1 2 3}} msg]
    check {$caught && [string match "*16 codes*" $msg]} "short transfer: $msg"
    # the 3-sigma gate on each side of 0.5 LSB, for both figures
    foreach k {dnl inl} {
        foreach {v want} {0.499 1 0.501 0 -0.501 0 0 1} {
            check {[dineg::bench::dac_gate $k $v] == $want} "$k gate at $v LSB gave [dineg::bench::dac_gate $k $v]"
        }
    }
    return "DNL of a 1.5-LSB step [format %.4f $want] LSB; a step back and a flat transfer seen; gates at 0.499/0.501 LSB"
}

# 60 seeds of the mismatch sections: the 3-sigma DNL and INL against the limit, and the spread of
# the 7 -> 8 step against Pelgrom by hand (the unit's gm/ID from the op point, A_VT of the kit's
# lv NMOS 3.9 mV um as cells/idac4/design.md measured it, sigma(step) = sqrt(15) sigma_unit: the
# eight MSB units against the seven others). The bench runs the Monte Carlo split (the reference
# and the DAC apart, each seed with the top's own draws: tcl/bench_dac.tcl): two seeds of it are
# held against the whole top simulated as one (-split 0), code by code, and the I_LSB spread
# against its two shares and the files they come from.
test dac_mismatch_against_pelgrom {
    dineg::kit::require
    set out [ok dac -corner tt -temp 27 -n 60]
    set m [R meas dac-sch-tt-27-mc.tsv]
    set d3 [meas_value $m dac_dnl3s]; set i3 [meas_value $m dac_inl3s]
    check {[meas_value $m dac_mc_n] == 60} "not 60 seeds"
    check {$d3 > 0 && $d3 <= 0.5 && $i3 > 0 && $i3 <= 0.5} "3-sigma DNL $d3, INL $i3 LSB (limit 0.5)"
    # the per-seed transfers the bench wrote, in the chunks' run folders
    set steps {}
    foreach f [glob [R dac-sch-tt-27-mc* i0.dat]] {
        set rows [t11_table $f]
        set ns [expr {[llength [lindex $rows 0]] - 1}]
        for {set s 1} {$s <= $ns} {incr s} {
            set is [lmap r $rows {lindex $r $s}]
            set lsb [expr {([lindex $is 15] - [lindex $is 0]) / 15.0}]
            lappend steps [expr {([lindex $is 8] - [lindex $is 7]) / $lsb - 1}]
        }
    }
    check {[llength $steps] == 60} "[llength $steps] seeds in the i0.dat files"
    set mean [expr {[tcl::mathop::+ {*}$steps] / 60.0}]
    set ss 0.0; foreach x $steps { set ss [expr {$ss + ($x - $mean) ** 2}] }
    set sig [expr {sqrt($ss / 59)}]
    # the unit's gm/ID at I_LSB from the op point of the top (the DAC's reference diode XMR)
    set dir [R t11-op]; file delete -force $dir; file mkdir $dir
    set cell [dineg::netlist::read [dineg::top::block_file idac4] idac4]
    foreach dv [dict get $cell devices] { if {[dict get $dv name] eq "MR"} { set w [dict get $dv w]; set l [dict get $dv l] } }
    set deck [dineg::sim::deck $dir [t11_case t11_unit_op.spice] [dict create LIBS [dineg::kit::corner_libs tt] \
        W $w L $l I [dineg::kit::design ilsb]]]
    set op [dineg::sim::parse [dineg::sim::run $deck] {gm id} $deck]
    set gmid [expr {[dict get $op gm] / [dict get $op id]}]
    set su [expr {$gmid * 3.9e-3 / sqrt($w * 1e6 * $l * 1e6)}]
    set hand [expr {sqrt(15) * $su}]
    check {$sig / $hand > 0.6 && $sig / $hand < 1.5} "sigma of the 7 -> 8 step [format %.4f $sig] LSB against Pelgrom [format %.4f $hand] LSB"
    # the split against the whole top at seeds 30 and 31 (either side of the chunks' border on
    # two jobs), in a run root of its own: I0 at every code 1..15 within 1e-4, DNL and INL at
    # every code within 5e-4 LSB (over all 60 seeds the two differ by at most 2.1e-5 and 1.2e-4
    # LSB: the core's own mismatch moving V(IBIAS), which the split leaves out, and the solver's
    # tolerance). A factor on I_ref, a swapped source or draws that no longer line up with the
    # top's show here by orders of magnitude.
    set i0 [t11_i0 [R dac-sch-tt-27-mc0 i0.dat]]
    set root [R t11-dac-top]
    ok -env [list DINEG_RUNS $root] dac -corner tt -temp 27 -n 2 -seed0 30 -split 0
    set whole [t11_i0 [file join $root dac-sch-tt-27-mc0 i0.dat]]
    check {[lsort [dict keys $whole]] eq {s30 s31}} "the whole top's run holds [dict keys $whole], not seeds 30 and 31"
    set wr 0.0; set wl 0.0
    foreach s {s30 s31} {
        set a [dict get $i0 $s]; set b [dict get $whole $s]
        for {set c 1} {$c < 16} {incr c} {
            set r [expr {abs([lindex $a $c] / [lindex $b $c] - 1)}]
            check {$r < 1e-4} "seed $s code $c: I0 [lindex $a $c] A split, [lindex $b $c] A on the whole top"
            set wr [expr {max($wr, $r)}]
        }
        set la [dineg::bench::dac_linearity $a]; set lb [dineg::bench::dac_linearity $b]
        foreach k {dnl inl} {
            foreach x [dict get $la $k] y [dict get $lb $k] {
                check {abs($x - $y) < 5e-4} "seed $s: [string toupper $k] $x LSB split, $y LSB on the whole top"
                set wl [expr {max($wl, abs($x - $y))}]
            }
        }
    }
    # the I_LSB spread: the record from the LSBs of i0.dat; its shares, the reference's current
    # (iref.dat, the current source of each seed's DAC run) and the DAC's copy of it (LSB/I_ref),
    # each from the files; the DAC copies I_ref (LSB/I_ref within 1 % of 1 on average, the
    # DAC's gain error by design under 0.5 %); the two independent shares add up in squares to
    # the whole within the sampling of 60 seeds
    set seeds [lmap k [dict keys $i0] {string range $k 1 end}]
    set lsbs [lmap k [dict keys $i0] {expr {([lindex [dict get $i0 $k] 15] - [lindex [dict get $i0 $k] 0]) / 15.0}}]
    set ir {}
    foreach r [t11_table [R dac-sch-tt-27-mc0 iref.dat]] { dict set ir [lindex $r 0] [lindex $r 1] }
    check {[lsort -integer [dict keys $ir]] eq [lsort -integer $seeds]} "iref.dat holds seeds [dict keys $ir], i0.dat [join $seeds]"
    set irefs [lmap s $seeds {dict get $ir $s}]
    set gs [lmap l $lsbs i $irefs {expr {$l / $i}}]
    foreach {id xs} [list dac_lsb_sigma $lsbs dac_lsb_sigma_ref $irefs dac_lsb_sigma_dac $gs] {
        check {abs([meas_value $m $id] - [t11_rsig $xs]) < 1e-6} "$id [meas_value $m $id] %, from the files [t11_rsig $xs] %"
    }
    set gm [t11_mean $gs]
    check {abs($gm - 1) < 0.01} "the DAC's LSB over the reference's current is [format %.4f $gm] on average, not 1"
    set tot [meas_value $m dac_lsb_sigma]; set rs [meas_value $m dac_lsb_sigma_ref]; set ds [meas_value $m dac_lsb_sigma_dac]
    check {abs(hypot($rs, $ds) / $tot - 1) < 0.1} "I_LSB sigma $tot %: the reference's $rs % and the DAC's $ds % give [expr {hypot($rs, $ds)}] %"
    return [format "3-sigma DNL %.3f, INL %.3f LSB; sigma(7 -> 8) %.4f LSB, Pelgrom %.4f LSB (gm/ID %.1f /V, sigma_unit %.2f %%); split against the whole top at seeds 30, 31: I0 within %.1e, DNL/INL within %.1e LSB; I_LSB sigma %.2f %% = reference %.2f %% (+) DAC %.2f %%, LSB/I_ref %.4f" \
        $d3 $i3 $sig $hand $gmid [expr {$su * 100}] $wr $wl $tot $rs $ds $gm]
}

# The temperature bench on the top against the I-V bench (its records at -40/27/125 C, another
# deck: .temp per run, one transient per code from a fresh op), its drift record against drift.dat, and
# I0 against the design law the core was drawn for.
test temp_top_against_iv {
    set out [ok sweep -bench temp -views sch -temps 27]
    # the I-V records of the named corners (test_2 leaves them; made here when run alone)
    foreach c [dineg::kit::corner_names] { foreach t {-40 27 125} {
        if {![file exists [R meas iv-sch-$c-$t.tsv]]} { ok sweep -bench iv -views sch -args {-codes {1 8 15}}; break }
    } }
    set rep {}; set worst 0.0
    foreach c [dineg::kit::corner_names] {
        set rows [t11_table [R temp-sch-$c-27 drift.dat]]
        set ts [lmap r $rows {lindex $r 0}]
        check {[lindex $ts 0] == -40 && [lindex $ts end] == 125 && [llength $ts] >= 8} "$c: drift.dat temperatures $ts"
        set r27 [lindex $rows [lsearch -exact $ts 27] 1]
        set i27 [lindex $rows [lsearch -exact $ts 27] 2]
        foreach t {-40 27 125} {
            set r [lindex $rows [lsearch -exact $ts $t]]
            set riv [meas_value [R meas iv-sch-$c-$t.tsv] r12_c8]
            set iiv [expr {[meas_value [R meas iv-sch-$c-$t.tsv] i0_c8] * 1e-6}]
            check {abs([lindex $r 1] / $riv - 1) < 5e-3} "$c $t C: R12 [lindex $r 1] (temp) against $riv (iv)"
            check {abs([lindex $r 2] / $iiv - 1) < 1e-3} "$c $t C: I0 [lindex $r 2] (temp) against $iiv (iv)"
            set law [expr {$i27 * [dineg::law::factor ref $t]}]
            check {abs([lindex $r 2] / $law - 1) < 0.01} "$c $t C: I0 [lindex $r 2] A off the design law's $law A by more than 1 %"
        }
        set w 0.0
        foreach r $rows { set d [expr {([lindex $r 1] / $r27 - 1) * 100}] ; if {abs($d) > abs($w)} { set w $d } }
        set rec [meas_value [R meas temp-sch-$c-27.tsv] r12_drift]
        check {abs($rec - $w) < 1e-6} "$c: r12_drift recorded $rec, from drift.dat $w"
        if {abs($w) > abs($worst)} { set worst $w }
        lappend rep [format "%s %+.2f %%" $c $w]
    }
    return "r12_drift [join $rep {, }]; temp and iv benches agree on R12 and I0 at -40/27/125 C"
}

# The start-up judgement on synthetic waveforms (each side of the band; a reference that never
# starts) and the join of the bench's fine and coarse transients, then the bench at every named
# corner and temperature: every point starts, its settle time is read back from the waveform the
# bench wrote, on a grid of 5 ns at most up to it, and the waveform spans the whole window.
test startup_every_corner {
    set ts {}; set is {}
    for {set k 0} {$k <= 100} {incr k} { lappend ts [expr {$k * 1e-7}]; lappend is [expr {$k < 30 ? 0 : 1e-6 * (1 - 0.02 * exp(-($k - 30) / 5.0))}] }
    set t [dineg::bench::settle_time $ts $is 1e-6 0.01]
    set want [expr {(30 + ceil(5 * log(2))) * 1e-7}]
    check {abs($t - $want) < 1e-12} "settle time $t, expected $want"
    check {abs([dineg::bench::startup_judge $ts $is 1e-6 synth] - $t) < 1e-15} "judge and settle_time disagree"
    set caught [catch {dineg::bench::startup_judge $ts [lrepeat 101 1e-9] 1e-6 synth} msg]
    check {$caught && [string match "*did not start*" $msg]} "a dead start: $msg"
    set caught [catch {dineg::bench::startup_judge $ts $is 0 synth} msg]
    check {$caught && [string match "*reference is off*" $msg]} "a zero op: $msg"
    set late [lreplace $is end end 1.011e-6]
    check {[catch {dineg::bench::startup_judge $ts $late 1e-6 synth} msg]} "last sample 1.1 % off was taken as started"
    set ok [lreplace $is end end 1.009e-6]
    check {![catch {dineg::bench::startup_judge $ts $ok 1e-6 synth}]} "last sample 0.9 % off was refused"
    set want_t $t
    # the join of the fine transient (to 8 us) and the coarse one (to 21 us) on the same synthetic
    # waveforms: joined when the fine one has settled and the coarse one stays in the band after it,
    # the settle time the fine one's; refused, naming why, otherwise (the bench then runs fine over
    # the whole window)
    set d [R t11-startup-join]
    foreach {case fine coarse want} [list \
        joined $is [lrepeat 22 1e-6] 1 \
        unsettled [lrepeat 101 0.0] [lrepeat 22 1e-6] "*has not settled at the fine transient's end (8 us)*" \
        leaves $is [lreplace [lrepeat 22 1e-6] 15 15 1.011e-6] "*coarse transient leaves the band at 15 us*"] {
        file delete -force $d; file mkdir $d
        foreach {f vals dt n} [list i0_fine.dat [lrange $fine 0 80] 1e-7 81 i0_coarse.dat $coarse 1e-6 22] {
            set fh [open $d/$f w]
            for {set k 0} {$k < $n} {incr k} { puts $fh [format " %.10e  %.10e  %.10e  %.10e " [expr {$k * $dt}] [lindex $vals $k] [expr {$k * $dt}] 1.2] }
            close $fh
        }
        lassign [dineg::bench::startup_join $d 8e-6 1e-6] joined why
        if {$want eq "1"} {
            check {$joined} "$case: not joined: $why"
            set rows [t11_table $d/i0.dat]
            check {[llength $rows] == 81 + 13} "$case: [llength $rows] rows joined, expected 81 fine and 13 coarse"
            set tj [dineg::bench::settle_time [lmap r $rows {lindex $r 0}] [lmap r $rows {lindex $r 1}] 1e-6 0.01]
            check {abs($tj - $want_t) < 1e-12} "$case: joined settle time $tj, the fine transient's $want_t"
        } else {
            check {!$joined && [string match $want $why] && ![file exists $d/i0.dat]} "$case: joined $joined ($why)"
        }
    }
    set out [ok sweep -bench startup -views sch]
    regexp {sweep startup: [^\n]*} $out line
    set rep {}
    foreach c [dineg::kit::corner_names] {
        foreach t {-40 27 125} {
            set rec [meas_value [R meas startup-sch-$c-$t.tsv] ref_startup]
            set rows [t11_table [R startup-sch-$c-$t i0.dat]]
            set final [expr {[meas_value [R meas startup-sch-$c-$t.tsv] i0_final] * 1e-6}]
            set mine [dineg::bench::settle_time [lmap r $rows {lindex $r 0}] [lmap r $rows {lindex $r 1}] $final 0.01]
            check {abs($mine * 1e6 - $rec) < 1e-6} "$c $t C: ref_startup $rec us, from i0.dat [expr {$mine * 1e6}] us"
            # the figure's time resolution: every step of the waveform up to it at most 5 ns
            # (tramp/200, the fine transient's); the coarse transient's points joined on past its end
            set tprev 0.0; set dmax 0.0
            foreach r $rows {
                set tr [lindex $r 0]
                if {$tr > $mine * (1 + 1e-9)} break
                set dmax [expr {max($dmax, $tr - $tprev)}]; set tprev $tr
            }
            check {$dmax <= 5e-9 * (1 + 1e-6)} "$c $t C: a step of [expr {$dmax * 1e9}] ns before the figure"
            check {[file exists [R startup-sch-$c-$t i0_coarse.dat]] && [lindex $rows end 0] > 20.9e-6} "$c $t C: not the fine and coarse transients over the 21 us window"
            check {$rec > 1.0 && $rec < 20.0} "$c $t C: start-up $rec us is not after the 1 us ramp and inside the window"
            # the settled I0 is the I-V bench's at code 8 (another deck)
            set iiv [meas_value [R meas iv-sch-$c-$t.tsv] i0_c8]
            check {abs($final * 1e6 / $iiv - 1) < 2e-3} "$c $t C: settled I0 [expr {$final * 1e6}] uA, iv bench $iiv uA"
            lappend rep "$c/$t [format %.2f $rec]"
        }
    }
    # the slow ramp: the reference follows the supply and is there before the ramp ends
    ok startup -corner tt -temp 27 -tramp 100e-6 -tsettle 40e-6
    set slow [meas_value [R meas startup-sch-tt-27-ramp100us.tsv] startup_100us]
    check {$slow > 50 && $slow < 110} "100 us ramp: settled at $slow us"
    return "$line\nref_startup (us): [join $rep {, }]; 100 us ramp at tt 27 C: $slow us"
}

# The Verilog-A bias (reference + DAC) fitted from the transistor top: the committed parameters
# regenerate from the netlists as they stand at the named triples (a changed reference or DAC
# shows here; the other 40 triples' rows and a triple without a row: tests/test_27_bias45.tcl), and
# the view's I0 and block supplies match the transistors' at a point the fit did not see (code 4).
test bias_params_regenerate {
    set f [R bias_params.tsv]
    ok biasparams -corners [dineg::kit::corner_names] -out $f
    set rows {}
    foreach file [list [dineg::va::bias::paramfile] $f] {
        set fh [open $file]; set x [read $fh]; close $fh
        # the header and the named triples' rows (the fit of the other 40 is held by test_27_bias45)
        lappend rows [lmap l [split [string trim $x] \n] {expr {[lindex [split $l \t] 0] in [concat corner [dineg::kit::corner_names]] ? $l : [continue]}}]
    }
    check {[lindex $rows 0] eq [lindex $rows 1]} "bias_params.tsv does not regenerate (run make biasparams):\n[join [lindex $rows 0] \n]\n--\n[join [lindex $rows 1] \n]"
    set rep {}
    foreach {c t} {tt 27 ss -40 ff 125} {
        # codes 1 8 15 with 4: the records the spec check reads (ratio, supply) stay whole
        foreach v {sch va} { ok iv -view $v -corner $c -temp $t -codes {1 4 8 15} }
        foreach id {i0_c4 isup_ref_c4 isup_dac_c4} lim {2e-3 0.02 0.02} {
            set a [meas_value [R meas iv-sch-$c-$t.tsv] $id]; set b [meas_value [R meas iv-va-$c-$t.tsv] $id]
            check {abs($b / $a - 1) < $lim} "$c $t C: $id va $b against sch $a"
        }
        lappend rep [format "%s/%s I0(4) %.4f/%.4f uA" $c $t [meas_value [R meas iv-sch-$c-$t.tsv] i0_c4] [meas_value [R meas iv-va-$c-$t.tsv] i0_c4]]
    }
    return "regenerates identically; sch/va [join $rep {, }]"
}
