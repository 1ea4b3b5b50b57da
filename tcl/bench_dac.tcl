# DAC bench: the transfer of the bias chain, I0 against the code on B0..B3, on the top cell
# (the reference's I_LSB through idac4 into the core's IBIAS, as the core loads it).
#   tclsh tcl/flow.tcl dac -corner tt -temp 27 [-n 60 -seed0 1]
# With -n 0 the corner's plain section: I0 at codes 0..15, monotonicity, DNL and INL against the
# endpoint line (LSB = (I0(15) - I0(0))/15), gain against code x I_LSB of the design (0.6 uA at
# 27 C under the design law). With -n N the corner's _mismatch sections over seeds
# seed0..seed0+N-1 (one setseed and reset per seed; every code of a seed sees the same draw):
# the worst |DNL| and |INL| of each seed, their mean and sigma, and |mean| + 3 sigma.
# Records: dac_dnl, dac_inl (LSB, worst signed), dac_monotonic (1/0), dac_ilsb (uA), dac_gain
# (%, I0(15) against 15 x the design I_LSB at the temperature) for -n 0; dac_dnl3s, dac_inl3s
# (LSB) and dac_lsb_sigma (%, the spread of I_LSB: a gain error) for -n N, filed under the
# point's name with -mc. Files: i0.dat (code, I0 per seed).
# The gate: the issue's limits below, on the nominal monotonicity and on the 3-sigma figures.

namespace eval dineg::bench {
    # DNL and INL at 3 sigma, in LSB (the bias chain's own figure; not a row of the brief)
    variable dac_limits {dnl 0.5 inl 0.5}
}

proc dineg::bench::dac_defaults {} { return {n 0 seed0 1} }

# The gate on a 3-sigma figure (k: dnl or inl, v in LSB): 1 when within the limit.
proc dineg::bench::dac_gate {k v} {
    variable dac_limits
    return [expr {abs($v) <= [dict get $dac_limits $k]}]
}

# DNL and INL of a transfer (I0 per code 0..15, in order) against the endpoint line.
# Returns {dnl {per code 1..15} inl {per code 0..15} lsb <A> monotonic 0|1}.
proc dineg::bench::dac_linearity {is} {
    if {[llength $is] != 16} { error "dac: a transfer has 16 codes, got [llength $is]" }
    set lsb [expr {([lindex $is 15] - [lindex $is 0]) / 15.0}]
    if {$lsb <= 0} { error "dac: I0(15) [lindex $is 15] A is not above I0(0) [lindex $is 0] A: no transfer" }
    set dnl {}; set inl {}; set mono 1
    for {set k 0} {$k < 16} {incr k} {
        lappend inl [expr {([lindex $is $k] - [lindex $is 0] - $k * $lsb) / $lsb}]
        if {$k} {
            set step [expr {[lindex $is $k] - [lindex $is $k-1]}]
            lappend dnl [expr {$step / $lsb - 1}]
            if {$step <= 0} { set mono 0 }
        }
    }
    return [dict create dnl $dnl inl $inl lsb $lsb monotonic $mono]
}

# The control lines of one seed's walk over the codes: the bit sources altered, then a fresh op
# per code. (A DC sweep of one code source, each point starting from the last, was tried: it
# landed on points that are not the circuit's solution, I0 off by up to 15 % at the upper codes
# with the reference's supply current jumping between 2.7 and 12.6 uA, worse with tighter
# tolerances; a fresh op per code is exact and takes about 0.3 s.)
proc dineg::bench::dac_walk {tagpfx} {
    set vdd [dineg::kit::design vdd]
    set o {}
    for {set c 0} {$c < 16} {incr c} {
        for {set i 0} {$i < 4} {incr i} { lappend o "alter VB$i dc=[expr {(($c >> $i) & 1) * $vdd}]" }
        lappend o "op" "let i0x=i(v.xdut.vpi0)" "echo \"@@RES ${tagpfx}c$c \$&i0x\""
    }
    return $o
}

proc dineg::bench::dac {argv} {
    variable dac_limits
    set o [options [dac_defaults] $argv]
    if {[dutof $o] ne "top"} { error "dac: the DAC is part of the top cell (-dut top)" }
    if {[dict get $o view] eq "va"} { error "dac: the Verilog-A view's DAC is code x I_LSB by construction (use -view sch)" }
    set n [dict get $o n]
    if {![string is integer -strict $n] || $n < 0 || $n > 10000} { error "dac: seed count -n '$n' is not an integer in 0..10000" }
    set seed0 [dict get $o seed0]
    if {![string is integer -strict $seed0] || $seed0 < 1 || $seed0 > 2000000000} {
        error "dac: first seed -seed0 '$seed0' is not an integer in 1..2000000000"
    }
    set mm [expr {$n > 0}]
    set t0 [clock milliseconds]
    if {$mm} {
        # the seeds in chunks, one deck each, run in parallel over the cores
        set seeds {}
        for {set s $seed0} {$s < $seed0 + $n} {incr s} { lappend seeds $s }
        file delete -force [measfile dac [dict replace $o variant mc]]
        set nch [expr {max(1, min([dineg::pool::jobs], $n / 5))}]
        set per [expr {($n + $nch - 1) / $nch}]
        set decks {}
        for {set k 0} {$k < $nch} {incr k} {
            set body {}
            foreach s [lrange $seeds [expr {$k * $per}] [expr {($k + 1) * $per - 1}]] {
                lappend body "setseed $s" "reset" {*}[dac_walk s${s}_]
            }
            if {![llength $body]} break
            lappend decks [deck dac [dict replace $o variant mc$k] [dict create BODY [join $body \n]] 1]
        }
        dict set o variant mc
        set res {}
        foreach text [dineg::hand::run_decks $decks] d $decks { set res [dict merge $res [dineg::sim::parse $text {} $d]] }
        set deck [lindex $decks 0]
    } else {
        set seeds 0
        set deck [deck dac $o [dict create BODY [join [dac_walk s0_] \n]]]
        set res [run $deck {}]
    }
    foreach s $seeds {
        for {set c 0} {$c < 16} {incr c} {
            if {![dict exists $res s${s}_c$c] || ![string is double -strict [dict get $res s${s}_c$c]]} {
                error "dac: no I0 for seed $s code $c (log: [file dirname $deck]/ngspice.log)"
            }
        }
    }
    set dir [file dirname $deck]
    set fh [open [file join $dir i0.dat] w]
    puts $fh "# I0 (A) per code, [dict get $o corner] [dict get $o temp] C, [expr {$mm ? "mismatch seeds $seed0..[expr {$seed0 + $n - 1}]" : "plain section"}]"
    puts $fh "code [join [lmap s $seeds {string cat s $s}]]"
    for {set c 0} {$c < 16} {incr c} { puts $fh "$c [join [lmap s $seeds {dict get $res s${s}_c$c}]]" }
    close $fh
    set pt "[dict get $o corner] [dict get $o temp] C"
    if {!$mm} {
        set is {}
        for {set c 0} {$c < 16} {incr c} { lappend is [dict get $res s0_c$c] }
        set lin [dac_linearity $is]
        set dnl [dineg::spec::worst absmax [dict get $lin dnl]]
        set inl [dineg::spec::worst absmax [dict get $lin inl]]
        set ideal [expr {15 * [ilsb [dict get $o temp]]}]
        set gain [expr {([lindex $is 15] / $ideal - 1) * 100}]
        record dac $o [list [list dac_dnl $dnl] [list dac_inl $inl] [list dac_monotonic [dict get $lin monotonic]] \
            [list dac_ilsb [expr {[dict get $lin lsb] * 1e6}]] [list dac_gain $gain]]
        puts [format "DAC %s %s: I0 %s uA" [dict get $o view] $pt [join [lmap i $is {format %.3f [expr {$i * 1e6}]}] " "]]
        puts [format "  LSB %.4f uA, gain %+.2f %% against the design law, worst DNL %+.4f LSB, worst INL %+.4f LSB, %s" \
            [expr {[dict get $lin lsb] * 1e6}] $gain $dnl $inl [expr {[dict get $lin monotonic] ? "monotonic" : "NOT monotonic"}]]
        if {![dict get $lin monotonic]} { error "dac: the transfer at $pt is not monotonic" }
        return [dict create is $is dnl $dnl inl $inl gain $gain]
    }
    set wd {}; set wi {}; set lsbs {}
    foreach s $seeds {
        set is {}
        for {set c 0} {$c < 16} {incr c} { lappend is [dict get $res s${s}_c$c] }
        set lin [dac_linearity $is]
        lappend wd [dineg::spec::worst absmax [dict get $lin dnl]]
        lappend wi [dineg::spec::worst absmax [dict get $lin inl]]
        lappend lsbs [dict get $lin lsb]
    }
    # the spread of I_LSB itself (the reference's offsets and the DAC's reference diode): a gain
    # error of the whole transfer, which moves R12 by half of it and no DNL or INL
    set lm [expr {[tcl::mathop::+ {*}$lsbs] / double($n)}]
    set ls 0.0
    foreach x $lsbs { set ls [expr {$ls + ($x - $lm) ** 2}] }
    set lsig [expr {$n > 1 ? sqrt($ls / ($n - 1)) / $lm * 100 : 0.0}]
    set out {}
    foreach k {dnl inl} v [list $wd $wi] {
        set a [lmap x $v {expr {abs($x)}}]
        set mean [expr {[tcl::mathop::+ {*}$a] / double($n)}]
        set ss 0.0
        foreach x $a { set ss [expr {$ss + ($x - $mean) ** 2}] }
        set sig [expr {$n > 1 ? sqrt($ss / ($n - 1)) : 0.0}]
        dict set out $k [expr {$mean + 3 * $sig}]
        dict set out ${k}_mean $mean; dict set out ${k}_sigma $sig
        dict set out ${k}_max [tcl::mathfunc::max {*}$a]
    }
    record dac $o [list [list dac_dnl3s [dict get $out dnl]] [list dac_inl3s [dict get $out inl]] [list dac_mc_n $n] \
        [list dac_lsb_sigma $lsig]]
    puts [format "DAC mismatch %s, %d seeds from %d: worst |DNL| mean %.4f sigma %.4f -> 3 sigma %.4f LSB (largest %.4f);\
 worst |INL| mean %.4f sigma %.4f -> 3 sigma %.4f LSB (largest %.4f); I_LSB sigma %.2f %%" $pt $n $seed0 \
        [dict get $out dnl_mean] [dict get $out dnl_sigma] [dict get $out dnl] [dict get $out dnl_max] \
        [dict get $out inl_mean] [dict get $out inl_sigma] [dict get $out inl] [dict get $out inl_max] $lsig]
    foreach k {dnl inl} {
        if {![dac_gate $k [dict get $out $k]]} {
            error [format "dac: %s at 3 sigma %.3f LSB at %s is beyond the %.2f LSB limit" [string toupper $k] [dict get $out $k] $pt [dict get $dac_limits $k]]
        }
    }
    return $out
}
