# The datasheet: from a synthetic measurement set whose every figure is known (the side-by-side
# tables of schematic and extracted layout, the drift per I0 law with its sign, missing records
# printed as "—", the plots and their links), and from everything the suite measured (every
# section there, one worst case per table, misses marked, plots linked only when made).

namespace eval dstest {}

# A table row of the markdown as a list of trimmed cells, for the rows whose first cells are
# $lead (a list); "" when there is none.
proc dstest::row {x lead} {
    foreach l [split $x \n] {
        if {![string match "|*|" $l]} continue
        set cells [lmap c [split [string range $l 1 end-1] |] { string trim $c }]
        if {[lrange $cells 0 [llength $lead]-1] eq $lead} { return $cells }
    }
    return ""
}

# The markdown from the heading $h to the next heading of any level.
proc dstest::section {x h} {
    set i [string first $h $x]
    if {$i < 0} { return "" }
    set rest [string range $x [expr {$i + [string length $h]}] end]
    set j [regexp -indices -inline {\n#} $rest]
    return [expr {[llength $j] ? [string range $rest 0 [lindex $j 0 0]] : $rest}]
}

# The synthetic run root: records and the benches' data files, written as the benches write
# them. Returns the design alpha.
proc dstest::synth {root} {
    file delete -force $root
    set span [dict get [dineg::spec::row r12_drift] temps]
    set recs {}
    # R12 at codes 1, 8, 15: schematic at tt/ss/ff 27, tt -40 (code 15 missing), ss 125; extracted
    # at tt 27 (+1 % at code 8), tt -40 (code 8 only), ff 27 (code 15 the worst, +5.26 %)
    foreach {id v vw c t} {
        r12_c1 -39000 sch tt 27   r12_c8 -11000 sch tt 27   r12_c15 -7900 sch tt 27
        r12_c1 -39390 pex tt 27   r12_c8 -11110 pex tt 27   r12_c15 -7979 pex tt 27
        r12_c1 -42000 sch tt -40  r12_c8 -11200 sch tt -40
        r12_c8 -11312 pex tt -40
        r12_c1 -42000 sch ff 27   r12_c8 -10700 sch ff 27   r12_c15 -7600 sch ff 27
        r12_c1 -42042 pex ff 27   r12_c8 -10721.4 pex ff 27 r12_c15 -8000 pex ff 27
        r12_c1 -50000 sch ss 125  r12_c8 -12000 sch ss 125  r12_c15 -23600 sch ss 125
        tuning_ratio 4.937 sch tt 27   tuning_ratio 2.119 sch ss 125
        thd 0.284 sch tt 27  thd 0.300 pex tt 27  thd 0.957 sch tt -40  thd 1.204 pex tt -40
        thd 0.31 sch ss 27   hd3 0.28 sch tt 27
        bw_z12 220.0 sch tt 27  bw_z12 170.0 pex tt 27  z12_peak_db 0.24 sch tt 27  z12_peak_db 0 pex tt 27
        bw_z12 95.5 pex ss 125  z12_peak_db 1.65 pex ss 125
    } { lappend recs [list $id $v $vw $c $t] }
    # I0 the DAC sinks (uA): tt 27 and ff 27 rising, ss 125 falling at code 15
    foreach {id v c t} {
        i0_c1 0.601 tt 27  i0_c8 4.805 tt 27  i0_c15 9.008 tt 27
        i0_c1 0.669 ff 27  i0_c8 5.348 ff 27  i0_c15 10.026 ff 27
        i0_c1 0.777 ss 125 i0_c8 6.217 ss 125 i0_c15 6.100 ss 125
    } { lappend recs [list $id $v sch $c $t] }
    # supply at code 15 and its split: tt 27 split, ff 125 the worst and a miss without a split
    foreach {id v c t} {
        isupply_c15 75.9 tt 27  isup_core_c15 66.0 tt 27  isup_ref_c15 7.16 tt 27  isup_dac_c15 2.74 tt 27
        isupply_c15 160.2 ff 125
    } { lappend recs [list $id $v sch $c $t] }
    # temperature (top): drift at tt positive and inside, ss negative and outside the limit, ff
    # inside, sf the drift only, fs nothing; I0 against the design law at tt, ss, ff
    foreach {c d e} {tt 7.2 -0.09  ss -12.3 0.45  ff 7.62 -0.17} {
        lappend recs [list r12_drift $d sch $c $span] [list i0_tc $e sch $c $span]
    }
    lappend recs [list r12_drift 7.38 sch sf $span]
    # start-up: ss -40 the slowest (a miss), ff 125 inside; the 100 us ramp at tt 27 only
    foreach {id v c t} {
        ref_startup 3.28 tt 27  ref_startup 3.40 tt -40  ref_startup 3.46 ss -40  ref_startup 1.90 ff 125
        i0_final 4.8045 tt 27  startup_100us 83.6 tt 27
    } { lappend recs [list $id $v sch $c $t] }
    # the reference's loops: tt 27 C stable, ss -40 C the CTAT loop under the phase-margin floor
    foreach {c t a0p ugp pmp a0c ugc pmc} {tt 27 62.1 1.25e6 71.3 55.0 2.5e6 58.2  ss -40 63.0 0.9e6 74.0 56.1 3.1e6 40.5} {
        foreach id {ref_a0_ptat ref_ugf_ptat ref_pm_ptat ref_a0_ctat ref_ugf_ctat ref_pm_ctat} v [list $a0p $ugp $pmp $a0c $ugc $pmc] {
            lappend recs [list $id $v sch $c $t]
        }
    }
    # DAC: tt 27 clean; ss 125 a DNL beyond the limit and not monotonic; Monte Carlo at tt 27
    # with the INL beyond the limit
    foreach {id v c t} {
        dac_ilsb 0.6005 tt 27  dac_gain 0.09 tt 27  dac_dnl 0.0001 tt 27  dac_inl 0.0004 tt 27  dac_monotonic 1 tt 27
        dac_ilsb 0.55 ss 125  dac_gain -9.5 ss 125  dac_dnl -0.62 ss 125  dac_inl 0.3 ss 125  dac_monotonic 0 ss 125
        dac_dnl3s 0.143 tt 27  dac_inl3s 0.62 tt 27  dac_mc_n 60 tt 27  dac_lsb_sigma 1.234 tt 27
    } { lappend recs [list $id $v sch $c $t] }
    # corner triples beyond the named ones: ss_bcs_wcs at every temperature (its ratio at 125 C
    # the worst of all, a miss; THD a miss at -40 C, start-up a miss at 125 C, its drift),
    # ff_wcs_typ at 27 C only (the supply a miss)
    foreach {c t r rs i s thd su} {
        ss_bcs_wcs -40 4.95 -47000 3.06 54.1 1.25 3.1  ss_bcs_wcs 27 4.51 -12030 4.355 75.3 0.4 3.2
        ss_bcs_wcs 125 2.100 -12800 6.2 98.0 0.6 3.9   ff_wcs_typ 27 5.40 -10050 5.33 151.0 - -
    } {
        lappend recs [list tuning_ratio $r sch $c $t] [list isupply_c15 $s sch $c $t]
        if {$t == 27} { lappend recs [list r12_c8 $rs sch $c $t] [list i0_c8 $i sch $c $t] }
        if {$thd ne "-"} { lappend recs [list thd $thd sch $c $t] [list ref_startup $su sch $c $t] }
    }
    lappend recs [list r12_drift 8.1 sch ss_bcs_wcs $span]
    # through the tuning register: the serial load at tt 27 (inside) and ss 125 (a miss and a word
    # read back wrong), the code change at tt 27, the agreement through the serial load at tt 27
    foreach {id v c t} {
        r12_serial_c1 -39211 tt 27  r12_serial_c8 -11020 tt 27  r12_serial_c15 -7861 tt 27  load_vs_pins 0.021 tt 27
        load_readback_errors 0 tt 27  load_vs_pins -1.3 ss 125  load_readback_errors 1 ss 125
        switch_land 0.002 tt 27  switch_line 0.66 tt 27  switch_sep 27.1 tt 27  switch_settle_ns 51 tt 27  switch_glitch 52.4 tt 27
        switch_land 0.003 ss 125  switch_line 3.26 ss 125  switch_sep 2.9 ss 125  switch_settle_ns 133 ss 125  switch_glitch 41.1 ss 125
    } { lappend recs [list $id $v sch $c $t] }
    lappend recs [list view_agreement_serial -0.37 va tt 27]
    set byfile {}
    foreach r $recs { dict lappend byfile [lindex $r 2]-[lindex $r 3]-[lindex $r 4] $r }
    dict for {k rs} $byfile { dineg::spec::record [file join $root meas synth-$k.tsv] $rs }
    # drift.dat of the top (T, R12, I0, I0 under the design law) at tt, ss, ff in the bench's
    # folder temp-sch-..., at sf in the first Release 2 runs' temp_top-sch-...; fs has only a core
    # alone's law-grid drift.dat, which is not the top's. R12 = -11000 k (1 + 0.04 (dT/100 K)^2); I0 = 4.8 uA k L(T) (1 + e dT/100 K)
    set ts {-40 -20 0 27 50 75 100 125}
    foreach c {tt ss ff sf} k {1.0 1.04 0.97 1.01} e {0 0.003 -0.001 0} {
        set dir [expr {$c eq "sf" ? "temp_top-sch-$c-27" : "temp-sch-$c-27"}]
        file mkdir [file join $root $dir]
        set fh [open [file join $root $dir drift.dat] w]
        puts $fh "# top cell, code 8, sch $c: T_C R12_ohm I0_A I0_designlaw_A (law from I0 at 27 C)"
        foreach t $ts {
            set x [expr {($t - 27) / 100.0}]
            set law [expr {4.8e-6 * $k * [dineg::law::factor ref $t]}]
            puts $fh [format "%s %.2f %.6e %.6e" $t [expr {-11000 * $k * (1 + 0.04 * $x * $x)}] [expr {$law * (1 + $e * $x)}] $law]
        }
        close $fh
    }
    file mkdir [file join $root temp-sch-fs-27]
    set fh [open [file join $root temp-sch-fs-27 drift.dat] w]
    puts $fh "# R12 (ohm) at code 8, sch fs; design alpha 1.2, best alpha 1.3\n# T_C n=0 a=1 a=1.2 a=1.3"
    foreach t $ts { puts $fh "$t -11000 -11100 -11200 -11300" }
    close $fh
    # start-up waveforms (time I0 time VDD, wrdata's layout) at tt 27 and ss -40: VDD ramps over
    # 1 us, I0 wakes at 1.4 us and settles exponentially
    foreach {c t fin} {tt 27 4.8e-6 ss -40 3.06e-6} {
        file mkdir [file join $root startup-sch-$c-$t]
        set fh [open [file join $root startup-sch-$c-$t i0.dat] w]
        for {set i 0} {$i <= 210} {incr i} {
            set tm [expr {$i * 1e-7}]
            set i0 [expr {$tm < 1.4e-6 ? 0.0 : $fin * (1 - exp(-($tm - 1.4e-6) / 0.4e-6))}]
            puts $fh [format " %.10e  %.10e  %.10e  %.10e " $tm $i0 $tm [expr {min(1.2, 1.2 * $tm / 1e-6)}]]
        }
        close $fh
    }
    # DAC transfers (code, I0 per seed) as the bench writes them: plain sections at tt, ss, ff 27;
    # the Monte Carlo's first chunk at tt 27 with 5 seeds
    foreach {c lsb} {tt 0.6005e-6 ss 0.544e-6 ff 0.668e-6} {
        file mkdir [file join $root dac-sch-$c-27]
        set fh [open [file join $root dac-sch-$c-27 i0.dat] w]
        puts $fh "# I0 (A) per code, $c 27 C, plain section\ncode s0"
        for {set code 0} {$code < 16} {incr code} { puts $fh "$code [expr {$code * $lsb + 7.9e-12}]" }
        close $fh
    }
    file mkdir [file join $root dac-sch-tt-27-mc0]
    set fh [open [file join $root dac-sch-tt-27-mc0 i0.dat] w]
    puts $fh "# I0 (A) per code, tt 27 C, mismatch seeds 1..5\ncode s1 s2 s3 s4 s5"
    for {set code 0} {$code < 16} {incr code} {
        puts $fh "$code [join [lmap s {1 2 3 4 5} { expr {$code * 0.6e-6 * (1 + 0.002 * $s * (($code % 3) - 1))} }]]"
    }
    close $fh
    # the load bench's waveform at tt 27: the reset (code 8), then word 0101 at the first LOAD
    lassign [dineg::bench::load_schedule 0101] wins
    set tl [dict get [lindex $wins 0] tl]
    file mkdir [file join $root load-sch-tt-27]
    set fh [open [file join $root load-sch-tt-27 wave.dat] w]
    puts $fh " time v(SDI) v(SCLK) v(LOAD) v(RSTN) v(B0) v(B1) v(B2) v(B3) i0t"
    for {set i 0} {$i <= 200} {incr i} {
        set t [expr {$i * 10e-9}]
        set code [expr {$t < 20e-9 ? 0 : $t < $tl ? 8 : 5}]
        set bits [lmap k {0 1 2 3} {expr {1.2 * (($code >> $k) & 1)}}]
        puts $fh [join [list $t 0 [expr {$i % 10 < 5 ? 0 : 1.2}] [expr {$t >= $tl && $t < $tl + 100e-9 ? 1.2 : 0}] \
            [expr {$t >= 20e-9 && $t < 120e-9 ? 0 : 1.2}] {*}$bits [expr {$code * 0.6e-6}]]]
    }
    close $fh
    file mkdir [file join $root drc]
    set fh [open [file join $root drc summary.txt] w]; puts $fh "violations 0"; close $fh
    return [format %.6g [dineg::kit::design alpha]]
}

test datasheet_synthetic {
    dineg::spec::load [dineg::path spec spec.tsv]
    set root [R ds-synth]
    set ad [dstest::synth $root]
    ok -env [list DINEG_RUNS $root] datasheet -out $root/ds/negres_core.md
    set fh [open $root/ds/negres_core.md]; set x [read $fh]; close $fh
    # the product is the top cell, its blocks from its netlist
    check {[string match "# dineg_top — *" $x]} "the title is not the top cell's: [lindex [split $x \n] 0]"
    set s [dstest::section $x "## Product"]
    foreach {inst cell} {XCORE negres_core XREF ref_dvbe XDAC idac4 XCDEC cap_cmim} {
        check {[lrange [dstest::row $s $inst] 0 1] eq [list $inst $cell]} "block $inst ($cell) missing from the product table"
    }
    # the bias and its law, from kit.tcl and law.tcl
    set a [dineg::law::design_alpha]
    set b [string map {- −} [format %.6g [expr {1.0 - $a}]]]
    check {[string first "**Design α = [format %.6g $a], β = $b**" $x] >= 0} "the design law (α [format %.6g $a], β $b) is not named"
    check {[string first "I_LSB = [format %.6g [expr {[dineg::kit::design ilsb] * 1e6}]] µA" $x] >= 0} "I_LSB is not the kit's"
    set r [dstest::row $x {-40}]
    check {[lindex $r 3] eq [format %.4f [dineg::law::factor ref -40]]} "L(-40 C) in the law table is '[lindex $r 3]', law.tcl gives [format %.4f [dineg::law::factor ref -40]]"
    check {[lindex [dstest::row $x {27}] end] eq "4.805" && [lindex $r end] eq "—"} "measured I0 at code 8, tt in the law table: 27 C '[lindex [dstest::row $x {27}] end]', -40 C '[lindex $r end]'"
    # pins: the top's, in its order, the code bits with their weight and levels; IBIAS internal
    set s [dstest::section $x "## Pins"]
    set pins [lmap l [split $s \n] { expr {[regexp {^\| (\S+) \| (code bit|terminal|[0-9.]+ V supply|ground)} $l -> p] ? $p : [continue]} }]
    check {$pins eq [dineg::subckt_pins [dineg::top::file] dineg_top]} "pin table '$pins' is not the top's pins"
    check {$pins eq {V1 V2 VDD VSS B0 B1 B2 B3}} "pins '$pins'"
    set r [dstest::row $s B2]
    check {[string match "code bit 2 (weight 4: adds 2.4 µA × L(T) to I0), 1.2 V CMOS input: 0 = VSS, 1 = VDD" [lindex $r 1]]} "B2 pin: '[lindex $r 1]'"
    check {[string first "code = B0 + 2·B1 + 4·B2 + 8·B3" $s] >= 0} "the code's weights are not given"
    set r [dstest::row $x IBIAS]
    check {[string match "*out of*" [lindex $r 1]] && [string match "*PMOS diode*" [lindex $r 1]] && [string match "*XDAC.IOUT*" [lindex $r 2]]} "IBIAS net: '$r'"
    check {[string first "**out of** IBIAS" $x] >= 0} "the header does not say I0 is drawn out of IBIAS"
    # tuning: R12 and beside it the I0 per corner; I0 falling at a code is named
    set s [dstest::section $x "## Tuning"]
    check {[dstest::row $s {8 4.80}] eq {8 4.80 -11.000 — -10.700 — — 4.805 — 5.348 — —}} "tuning row 27 C code 8: [dstest::row $s {8 4.80}]"
    check {[regexp {\| monotonic \| \| yes \| no: rises at code 15 ✗ \| yes \| yes \| yes \| — \| no: falls at code 15 ✗ \| — \| — \| — \|} $s]} "R12 rising and I0 falling at 125 C, ss, not flagged"
    # R12 side by side: the difference, a missing schematic figure, points without an extracted record left out
    set s [dstest::section $x "### Schematic against extracted layout"]
    check {[dstest::row $s {tt 27 8}] eq {tt 27 8 -11.000 -11.110 {+1.00 %}}} "R12 tt 27 code 8: [dstest::row $s {tt 27 8}]"
    check {[dstest::row $s {tt -40 8}] eq {tt -40 8 -11.200 -11.312 {+1.00 %}}} "R12 tt -40 code 8: [dstest::row $s {tt -40 8}]"
    check {[dstest::row $s {tt -40 15}] eq {tt -40 15 — — —}} "R12 tt -40 code 15 (no record): [dstest::row $s {tt -40 15}]"
    check {[dstest::row $s {ff 27 15}] eq {ff 27 15 -7.600 -8.000 {**+5.26 %**}}} "R12 ff 27 code 15 (the worst difference): [dstest::row $s {ff 27 15}]"
    check {[dstest::row $s {ss 125 8}] eq ""} "a point without an extracted record appears in the side-by-side table"
    check {[regexp -all -line {^\| (tt|ss|ff|sf|fs) \|} $s] == 9} "the R12 side-by-side table has not 3 points x 3 codes"
    # THD side by side
    set s [dstest::section $x "## Linearity"]
    check {[dstest::row $s {tt 27 0.284}] eq {tt 27 0.284 0.300 +0.016}} "THD tt 27: [dstest::row $s {tt 27 0.284}]"
    check {[dstest::row $s {tt -40 0.957}] eq {tt -40 0.957 {**1.204 ✗**} +0.247}} "THD tt -40: [dstest::row $s {tt -40 0.957}]"
    check {[dstest::row $s {ss 27 0.310}] eq ""} "a THD point without an extracted record appears side by side"
    # bandwidth side by side, with the peaking, at every point either view has
    set s [dstest::section $x "## Impedance"]
    # the peaking rise, extracted less schematic, with its sign; none where a view is missing
    check {[dstest::row $s {tt 27 220.0}] eq {tt 27 220.0 170.0 {-22.7 %} 0.24 0.00 -0.24}} "bandwidth tt 27: [dstest::row $s {tt 27 220.0}]"
    check {[dstest::row $s {ss 125 —}] eq {ss 125 — {**95.5 ✗**} — — 1.65 —}} "bandwidth ss 125: [dstest::row $s {ss 125 —}]"
    # temperature: drift signs kept, the miss marked, I0 against the law, R12 and I0 at the span's
    # ends from drift.dat; a corner whose only drift.dat is the core's law grid all "—"
    set s [dstest::section $x "## Temperature"]
    set l40 [dineg::law::factor ref -40]; set l125 [dineg::law::factor ref 125]
    set want [list tt +7.20 -0.09 -11.198 -11.000 -11.423 [format %.3f [expr {4.8 * $l40}]] 4.800 [format %.3f [expr {4.8 * $l125}]]]
    check {[dstest::row $s tt] eq $want} "temperature tt: [dstest::row $s tt], expected $want"
    set r [dstest::row $s ss]
    check {[lrange $r 0 2] eq {ss {**-12.30 ✗**} +0.45} && [lindex $r 4] eq "-11.440"} "temperature ss (negative, a miss, the worst): $r"
    set r [dstest::row $s sf]
    check {[lrange $r 0 2] eq {sf +7.38 —} && [lindex $r 4] eq "-11.110"} "temperature sf (drift only; drift.dat in temp_top-sch-sf-27): $r"
    check {[dstest::row $s fs] eq {fs — — — — — — — —}} "temperature fs (no record, only the core's law grid): [dstest::row $s fs]"
    # drift per temperature from drift.dat: +0.04 % x (dT/100 K)^2
    set r [dstest::row $s {tt +1.80}]
    check {[llength $r] == 9 && [lindex $r 4] eq "+0.00" && [lindex $r end] eq "+3.84"} "drift by temperature, tt: '$r'"
    check {[regexp -all -line {^\| (tt|ss|ff|sf) \| \+1\.80 \|} $s] == 4 && ![regexp -line {^\| fs \| [-+]} $s]} \
        "drift by temperature: not one row per corner with the top's drift.dat"
    # the spec table holds the drift row as a miss at ss
    regexp -line {^.*drift from -40 to 125 C at mid code.*$} $x r
    check {[string match "*| miss | -12.3 % | ss/-40..125 |" $r]} "spec table drift row: $r"
    # start-up: the slowest point bold and a miss, one inside, the 100 us ramp where measured
    set s [dstest::section $x "## Bias reference start-up"]
    check {[dstest::row $s ss] eq {ss {**3.46 ✗**} — —}} "start-up ss: [dstest::row $s ss]"
    check {[dstest::row $s ff] eq {ff — — 1.90}} "start-up ff (inside the limit): [dstest::row $s ff]"
    check {[dstest::row $s {tt 27 83.6}] eq {tt 27 83.6} && [regexp -all -line {^\| [a-z]+ \| -?[0-9]+ \| [0-9.]+ \|$} $s] == 1} \
        "100 us ramp: not one row, tt 27 C: [dstest::row $s {tt 27}]"
    set s [dstest::section $x "### Loop stability of the reference"]
    check {[dstest::row $s {tt 27}] eq {tt 27 62.1 1.25 71.3 55.0 2.5 58.2}} "loop gain tt 27: [dstest::row $s {tt 27}]"
    check {[dstest::row $s {ss -40}] eq {ss -40 63.0 0.9 74.0 56.1 3.1 {40.5 ✗}}} "loop gain ss -40 (CTAT under the floor): [dstest::row $s {ss -40}]"
    # DAC: the figures per point, the misses marked, the worst row; the Monte Carlo against 0.5 LSB
    set s [dstest::section $x "## DAC"]
    check {[dstest::row $s {tt 27}] eq {tt 27 0.6005 +0.09 +0.0001 +0.0004 yes}} "DAC tt 27: [dstest::row $s {tt 27}]"
    check {[dstest::row $s {ss 125}] eq {ss 125 0.5500 -9.50 {-0.6200 ✗} +0.3000 {no ✗}}} "DAC ss 125: [dstest::row $s {ss 125}]"
    check {[dstest::row $s worst] eq {worst {} 0.5500..0.6005 {-9.50 at ss/125} {-0.6200 at ss/125} {+0.3000 at ss/125} {1 not monotonic}}} \
        "DAC worst row: [dstest::row $s worst]"
    set s [dstest::section $x "### Mismatch Monte Carlo"]
    set r [dstest::row $s [list "DNL (worst code of each seed), mean + 3 sigma"]]
    check {[lrange $r 1 end] eq {60 0.1430 {max 0.5} holds}} "DAC MC DNL: $r"
    set r [dstest::row $s [list "INL (worst code of each seed), mean + 3 sigma"]]
    check {[lrange $r 1 end] eq {60 {0.6200 ✗} {max 0.5} misses}} "DAC MC INL: $r"
    set r [dstest::row $s [list "I_LSB spread, sigma (%)"]]
    check {[lrange $r 1 end] eq {60 1.23 — —}} "DAC MC I_LSB spread: $r"
    # supply: the split where measured, the worst total bold and a miss
    set s [dstest::section $x "## Supply current"]
    check {[dstest::row $s {tt 27}] eq {tt 27 75.9 66.0 7.16 2.74}} "supply split tt 27: [dstest::row $s {tt 27}]"
    check {[dstest::row $s {ff 125}] eq {ff 125 {**160.2 ✗**} — — —}} "supply split ff 125: [dstest::row $s {ff 125}]"
    # corners: every triple a row; the named ones by their name; the worst ratio bold and where
    set s [dstest::section $x "## Corners"]
    check {[regexp -all -line {^\| [a-z]+_[a-z]+_[a-z]+( \([a-z]+\))? \|} $s] == 45} "the corner table has not 45 triples"
    check {[dstest::row $s ss_bcs_wcs] eq {ss_bcs_wcs {**2.100 ✗** (125 °C)} -12.030 4.355 {98.0 (125 °C)} {1.250 ✗ (-40 °C)} +8.10 {3.90 ✗ (125 °C)}}} \
        "triple ss_bcs_wcs: [dstest::row $s ss_bcs_wcs]"
    check {[dstest::row $s ff_wcs_typ] eq {ff_wcs_typ {5.400 (27 °C)} -10.050 5.330 {151.0 ✗ (27 °C)} — — —}} "triple ff_wcs_typ: [dstest::row $s ff_wcs_typ]"
    check {[dstest::row $s {{tt_typ_typ (tt)}}] eq {{tt_typ_typ (tt)} {4.937 (27 °C)} -11.000 4.805 {75.9 (27 °C)} {0.957 (-40 °C)} +7.20 {3.40 ✗ (-40 °C)}}} \
        "named triple tt: [dstest::row $s {{tt_typ_typ (tt)}}]"
    check {[dstest::row $s fs_bcs_bcs] eq {fs_bcs_bcs — — — — — — —}} "a triple without records: [dstest::row $s fs_bcs_bcs]"
    check {[string first "39 of 45 triples have no record yet: run `make corners`" $s] >= 0} "the corner table does not count the triples not run"
    # the tuning register: the interface from tcl/reg.tcl and the view's bridges, the benches
    # through it from their records, the miss and the wrong readback marked
    set s [dstest::section $x "## Tuning register and serial load"]
    set lv [dineg::reg::levels]
    check {[string match "*low below [dict get $lv in_low] V, high above [dict get $lv in_high] V*" [lindex [dstest::row $s SDI] 2]]} "SDI levels: [dstest::row $s SDI]"
    check {[lrange [dstest::row $s {B0..B3}] 0 2] eq {B0..B3 {out, to dineg_top} {0 / 1.2 V, 1 ns edges}}} "B0..B3: [dstest::row $s {B0..B3}]"
    check {[dstest::row $s {{SDI setup before the rising SCLK edge}}] eq {{SDI setup before the rising SCLK edge} {50 ns}}} "setup: [dstest::row $s {{SDI setup before the rising SCLK edge}}]"
    check {[string first "**Reset code $dineg::reg::reset_code ([dineg::reg::code_word $dineg::reg::reset_code])**" $s] >= 0} "the reset code is not given"
    set s [dstest::section $x "### R12 after a serial load"]
    check {[dstest::row $s {tt 27}] eq {tt 27 -39.211 -11.020 -7.861 +0.021 0}} "serial load tt 27: [dstest::row $s {tt 27}]"
    check {[dstest::row $s {ss 125}] eq {ss 125 — — — {**-1.300 ✗**} {1 ✗}}} "serial load ss 125: [dstest::row $s {ss 125}]"
    set s [dstest::section $x "### Code change under"]
    check {[dstest::row $s {tt 27}] eq {tt 27 0.002 0.66 27.1 51 52.4}} "code change tt 27: [dstest::row $s {tt 27}]"
    check {[dstest::row $s {ss 125}] eq {ss 125 0.003 **3.26** 2.9 133 41.1}} "code change ss 125: [dstest::row $s {ss 125}]"
    check {[string first "At ss/125 °C another code's line lies within the line gate" $s] >= 0 && [string first "tt/27" $s] < 0} "the points where the line gate cannot tell codes apart are not named"
    set s [dstest::section $x "### Agreement through the serial load"]
    check {[dstest::row $s tt] eq {tt — -0.37 —}} "agreement through the serial load: [dstest::row $s tt]"
    # missing sections print "not measured" / "—"
    check {[string first "## Noise" $x] >= 0 && [string first "not measured" [dstest::section $x "## Noise"]] >= 0} "noise without records is not 'not measured'"
    check {[lindex [dstest::row $x [list "LVS, the kit's KLayout deck against the CDL of negres_core.spice"]] 1] eq "not run"} "LVS without a summary is not 'not run'"
    check {[lindex [dstest::row $x [list "DRC, the kit's KLayout deck: main, extra and antenna rules; density left out (not a finished tile)"]] 1] eq "0 violations; decks not recorded"} "DRC summary not read"
    foreach what {{device structure} {guard rings} {RC extraction \(Magic\)} {LEF against the GDS}} {
        check {[regexp -line "^\\| $what\[^|\]*\\| not run \\|$" $x]} "the sign-off row '$what' without its summary is not 'not run'"
    }
    # plots: made from the data files, linked; none without its data
    foreach p {drift r12_temp i0_temp startup dac_code dac_mc serial_load} {
        check {[file exists $root/ds/$p.png] && [file size $root/ds/$p.png] > 5000} "$p.png is missing or too small to be a plot"
        check {[string first "($p.png)" $x] >= 0} "$p.png is not linked"
    }
    foreach p {z12 iv_views r12_code} { check {![file exists $root/ds/$p.png] && [string first "($p.png)" $x] < 0} "$p.png made without its data" }
    set gp {}
    foreach p {drift r12_temp i0_temp startup dac_code dac_mc serial_load} { set fh [open $root/plots/$p.gp]; dict set gp $p [read $fh]; close $fh }
    check {[string first "Serial load of word 0101 after the power-up reset (code 1000)" [dict get $gp serial_load]] >= 0} "timing diagram: not the word the waveform loads"
    set fh [open $root/plots/serial_load.dat]; set sl [split [string trim [read $fh]] \n]; close $fh
    check {[llength $sl] > 100 && abs([lindex $sl end end] - 3.0) < 1e-9} "timing diagram data: I0 after the load is [lindex $sl end end] uA, the waveform's 3.0"
    foreach p {drift r12_temp} {
        check {[regexp -all {title '(tt|ss|ff|sf|fs)'} [dict get $gp $p]] == 4} "$p plot: not the 4 corners with the top's drift.dat"
    }
    set lim [dict get [dineg::spec::row r12_drift] limit]
    check {[string first "-40,$lim to 125,$lim" [dict get $gp drift]] >= 0} "drift plot lacks the ±$lim % limit"
    check {[string first "α = $ad" [dict get $gp i0_temp]] >= 0 && [regexp -all {title '(tt|ss|ff|sf)'} [dict get $gp i0_temp]] == 8} "I0(T) plot: not the 4 corners under α $ad"
    check {[string first "I0, tt 27 C, settled in 3.28 us" [dict get $gp startup]] >= 0 && [string first "I0, ss -40 C, settled in 3.46 us" [dict get $gp startup]] >= 0} \
        "start-up plot: not tt 27 C and the slowest point, ss -40 C"
    check {[regexp -all {title '(tt|ss|ff|sf|fs)'} [dict get $gp dac_code]] == 3} "DAC plot: not the 3 corners with a transfer"
    check {[string first "5 mismatch seeds" [dict get $gp dac_mc]] >= 0} "DAC Monte Carlo plot: not the 5 seeds"
    return "top cell's pins, I0 beside R12, temperature, start-up, DAC, register, supply split and 45 triples from records; 7 plots"
}

# A run root without a record or a data file: every section is still written, each figure "—"
# or "not measured", the corner table points at make corners, and no plot is drawn.
test datasheet_empty {
    set root [R ds-empty]
    file delete -force $root; file mkdir $root
    ok -env [list DINEG_RUNS $root] datasheet -out $root/ds/negres_core.md
    set fh [open $root/ds/negres_core.md]; set x [read $fh]; close $fh
    foreach {h what} {"## Temperature" "not measured (`make temp`)" "## Bias reference start-up" "not measured (`make startup`)"
                      "## DAC" "not measured (`make dac`)" "### Mismatch Monte Carlo" "not measured (`make dac-mc`)"
                      "## Supply current" "not measured (`make iv`)" "## Corners" "run `make corners`"
                      "### Loop stability of the reference" "not measured (`make loopgain`)"
                      "### R12 after a serial load" "not measured (`make load`)" "### Code change under" "not measured (`make codeswitch`)"
                      "### Agreement through the serial load" "not measured"} {
        check {[string first $what [dstest::section $x $h]] >= 0} "section '$h' without records lacks '$what'"
    }
    check {[dstest::row [dstest::section $x "## Bias reference start-up"] tt] eq ""} "start-up table without records"
    check {[regexp {\| — \| — \|( — \|){10}} [dstest::section $x "## Tuning"]]} "tuning table without records is not all '—'"
    check {[lindex [dstest::row $x {27}] end] eq "—"} "measured I0 in the law table without a record"
    check {![llength [glob -nocomplain -directory $root/ds *.png]]} "plots drawn without data: [glob -nocomplain -directory $root/ds *.png]"
    check {![regexp {\*\*[-+0-9.]} $x]} "a worst case marked without records"
    return "every section written, no plot"
}

test datasheet_full {
    set d [R datasheet-full]
    file delete -force $d
    # R12 and I0 against every code at 27 C for the tuning plot (a superset of the codes 1, 8, 15 records)
    ok sweep -bench iv -views sch -temps 27 -args "-codes {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}"
    ok datasheet -out $d/negres_core.md
    set fh [open $d/negres_core.md]; set x [read $fh]; close $fh
    check {[string match "# dineg_top — *" $x]} "the datasheet's title is not the top cell's"
    foreach s {"## Product" "## Bias and its temperature law" "## Pins" "## Specification" "### Schematic against extracted layout"
               "### Tuning ratio" "## View agreement" "## Impedance" "## Linearity" "## Temperature"
               "## Bias reference start-up" "### Loop stability of the reference" "## DAC" "### Mismatch Monte Carlo" "## Supply current" "## Noise"
               "## Zero-crossing offset" "## Corners" "## Sign-off" "## Tuning register and serial load" "### R12 after a serial load"
               "### Code change under" "### Agreement through the serial load" "## Using the cell" "### Conditions of use"
               "## Sizing an oscillator" "## Large signal" "## LC oscillator"} {
        check {[string first $s $x] >= 0} "datasheet lacks '$s'"
    }
    # the I-V sweep on the top cell: R12 and the I0 the DAC sinks at every corner, 27 C, code 8,
    # I0 within 20 % of the design's code x I_LSB; the supply split at code 15 at every corner
    set r [dstest::row [dstest::section $x "## Tuning"] {8 4.80}]
    check {[llength $r] == 12 && "—" ni $r} "tuning row 27 C code 8 not measured at every corner: $r"
    foreach i0 [lrange $r 7 end] { check {abs($i0 / 4.8 - 1) < 0.2} "I0 at code 8, 27 C is $i0 uA, the design 4.8 uA" }
    set s [dstest::section $x "## Supply current"]
    foreach c [dineg::kit::corner_names] {
        set r [dstest::row $s [list $c 27]]
        check {[llength $r] == 6 && "—" ni $r} "supply split at $c 27 C: '$r'"
        lassign [lmap v [lrange $r 2 end] { string trim [string map {** "" ✗ ""} $v] }] tot core ref dac
        check {abs($core + $ref + $dac - $tot) <= 0.2 + 0.005 * $tot} "supply split at $c 27 C: $core + $ref + $dac is not the total $tot"
    }
    # one worst case at most per table
    set nbold 0
    foreach t [regexp -all -inline {(?:\n\|[^\n]*)+} $x] {
        set n [regexp -all {\*\*[-+0-9.]+( %)?( ✗)?\*\*} $t]
        check {$n <= 1} "a table marks $n worst cases:$t"
        incr nbold $n
    }
    check {$nbold >= 2} "only $nbold worst cases marked (tuning ratio and supply at least)"
    # every tuning ratio that misses its limit is marked, and none that holds
    set lim [dict get [dineg::spec::row tuning_ratio] limit]
    foreach l [split [dstest::section $x "### Tuning ratio"] \n] {
        if {![regexp {^\| (tt|ss|ff|sf|fs) \|} $l]} continue
        foreach c [lrange [split $l |] 2 end-1] {
            set c [string trim [string map {** ""} $c]]
            if {$c eq "—"} continue
            set v [lindex $c 0]
            check {($v < $lim) == [string match "*✗" $c]} "tuning ratio '$c' against the limit $lim"
        }
    }
    set made {}
    foreach p [dineg::plot::names] {
        if {[file exists $d/$p.png]} { lappend made $p; check {[file size $d/$p.png] > 5000} "$p.png is too small to be a plot" }
        check {([string first "($p.png)" $x] >= 0) == [file exists $d/$p.png]} "$p.png and the datasheet's link to it disagree"
    }
    check {"r12_code" in $made} "no R12 against code plot after the iv sweep"
    return "plots: $made; $nbold worst cases marked"
}

test plot_bad_data {
    set f [R bad.dat]
    set fh [open $f w]; puts $fh "# f z\n1e5 abc"; close $fh
    set caught [catch {dineg::plot::table $f} msg]
    check {$caught && [string match "*bad.dat*not a number*" $msg]} "bad plot data not refused: $msg"
    set fh [open $f w]; puts $fh "# f z"; close $fh
    set caught [catch {dineg::plot::table $f} msg]
    check {$caught && [string match "*bad.dat*empty*" $msg]} "empty plot data not refused: $msg"
    # a drift.dat without the 27 C reference row is named, not plotted against another row
    set fh [open $f w]; puts $fh "# T_C n=0 a=1\n-40 -9000 -10000\n125 -14000 -12000"; close $fh
    lassign [dineg::plot::table $f] - rows
    set caught [catch {dineg::plot::ref_row $f $rows} msg]
    check {$caught && [string match "*bad.dat*no row at 27*" $msg]} "drift data without 27 C not refused: $msg"
    # the load bench's waveform with a column missing is named, not drawn as the timing diagram
    set root [R ds-badwave]
    file mkdir $root/load-sch-tt-27
    set fh [open $root/load-sch-tt-27/wave.dat w]; puts $fh " time v(SDI) v(SCLK) v(LOAD) v(B0) v(B1) v(B2) v(B3) i0t\n0 0 0 0 0 0 0 1.2 4.8e-6"; close $fh
    set saved $::env(DINEG_RUNS); set ::env(DINEG_RUNS) $root
    set st [catch {dineg::plot::serial_load {} $root $root/serial_load.png} msg]
    set ::env(DINEG_RUNS) $saved
    check {$st && [string match "*wave.dat*columns*" $msg]} "a waveform without RSTN not refused: $msg"
    fails {tool .gnuplot. is missing} -env {PATH /nonexistent} datasheet -out [R ds-nognuplot/x.md]
    check {![file exists [R ds-nognuplot/x.md]]} "a datasheet was written without its plots"
}

# The tuning table's monotonic row: |R12| must fall at every code step; a rise is named by its code.
test datasheet_tuning_monotonic {
    dineg::kit::require
    set meas {}
    foreach c [dineg::kit::corner_names] {
        for {set code 1} {$code <= 15} {incr code} {
            set r [expr {-40000.0 / sqrt($code)}]
            # ss folds back from code 12 on, ff has an equal step at code 9 (a flat step is no fall)
            if {$c eq "ss" && $code >= 12} { set r [expr {-40000.0 / sqrt(11) - 500 * ($code - 11)}] }
            if {$c eq "ff" && $code == 9} { set r [expr {-40000.0 / sqrt(8)}] }
            lappend meas [list r12_c$code $r sch $c 125]
        }
    }
    set t [dineg::datasheet::tuning_table $meas 125]
    check {[regexp {\| monotonic \| \| yes \| no: rises at code 12 ✗ \| no: rises at code 9 ✗ \| yes \| yes \|} $t]} "monotonic row wrong:\n$t"
    check {[regexp {\| 1 \| 0\.86 \|} $t]} "I0 at code 1, 125 C is not I_LSB x L(125 C):\n$t"
    set tnone [dineg::datasheet::tuning_table {} 125]
    check {![regexp {monotonic} $tnone] && [regexp {\| — \| — \|} $tnone]} "an empty table claims monotonic:\n$tnone"
    return "fold-back at code 12 and a flat step at code 9 flagged; no records, no claim"
}
