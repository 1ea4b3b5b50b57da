# kit.tcl: the process kit, its corners and the tools, checked before any step runs.
# Every entry point calls dineg::kit::require first, so a missing kit or tool stops the
# step with a message that names it and before anything is written.

namespace eval dineg::kit {
    variable name ""
    variable root ""
    # Corners. A corner is a triple of kit sections, one from each corner file: MOS (cornerMOSlv:
    # tt ss ff sf fs), RES (cornerRES: typ wcs bcs), HBT (cornerHBT: typ wcs bcs), written
    # <mos>_<res>_<hbt> (e.g. ss_bcs_wcs): 5 x 3 x 3 = 45 triples, all of which `make corners` runs.
    # Five of them carry a short name: the typical triple and the MOS corners each with the RES
    # and HBT extremes that go with them (slow MOS with worst-case resistor and HBT, fast with
    # best case, the skewed MOS corners with typical). Between them every corner of each file
    # appears, at its extremes: this is the set the spec rows are held at and CI runs. A triple
    # equal to a named corner is that corner (same run folder, same records).
    variable corners {
        tt {mos mos_tt hbt hbt_typ res res_typ}
        ss {mos mos_ss hbt hbt_wcs res res_wcs}
        ff {mos mos_ff hbt hbt_bcs res res_bcs}
        sf {mos mos_sf hbt hbt_typ res res_typ}
        fs {mos mos_fs hbt hbt_typ res res_typ}
    }
    # each family's corners, as a triple spells them (the kit section is <fam>_<name>)
    variable family_corners {mos {tt ss ff sf fs} res {typ wcs bcs} hbt {typ wcs bcs}}
    # Design constants of the cell's interface (hand analysis in cells/negres_core/design.md)
    # temps: the temperatures every bench runs at (the specification's -40..125 C range and room)
    # alpha: the design I0 law, I0 = code ilsb (alpha PTAT(T) + (1 - alpha) CTAT(T)) (tcl/law.tcl,
    # bench option -law ref), the law the drift row is held at. R12 = -(8 K I0)^-1/2 wants
    # I0 ~ 1/K(T), K falling as T^-1.45 (cold) .. T^-1.84 (hot): steeper than PTAT, so alpha > 1
    # and beta = 1 - alpha < 0, the reference's PTAT current less a CTAT current. 1.32 would
    # minimise the drift alone (+5.7 % worst); 1.19..1.38 keep every corner inside +-8 %
    # (cells/negres_core/ilaw.md). The design takes 1.2, near the low end of that window: a
    # lower alpha gives I0 more current cold and less hot, and the two binding rows the quad is
    # shortest of are the THD at -40 C (Vov0 smallest) and the tuning ratio at 125 C (VGS0 at
    # code 15 largest); hand.md and explore.md give the numbers.
    # ilsb: I_LSB at 27 C (every law is normalised there).
    # ibias: I0 is drawn out of the IBIAS pin (the DAC sinks it; a PMOS diode inside the cell)
    variable design {vdd 1.2 vcm 0.6 ilsb 0.6e-6 codes {0 15} temps {-40 27 125} tnom 27 alpha 1.2 ibias out}
    # The kit file that holds each corner family. Every deck loads all three: the core's rhigh
    # zero resistors and the reference's rppd come from cornerRES, its npn13G2 from cornerHBT.
    variable libfiles {mos cornerMOSlv.lib hbt cornerHBT.lib res cornerRES.lib}
    variable loaded {mos res hbt}
    # cornerCAP for the top's cap_cmim decoupling: held at its typical section (a decoupling
    # capacitor's value sets no figure; the brief names MOS, RES and HBT corners only)
    variable fixedlibs {cornerCAP.lib cap_typ}
}

# The kit in use: DINEG_KIT from the environment (make KIT=...), default ihp-sg13g2.
proc dineg::kit::require {} {
    variable name; variable root
    set name ihp-sg13g2
    if {[info exists ::env(DINEG_KIT)] && $::env(DINEG_KIT) ne ""} { set name $::env(DINEG_KIT) }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit '$name': PDK_ROOT is not set; it must point at the folder that holds the kit"
    }
    if {![file isdirectory [file join $::env(PDK_ROOT) $name]]} {
        error "kit '$name' is not installed: no folder [file join $::env(PDK_ROOT) $name]"
    }
    if {$name ne "ihp-sg13g2"} {
        error "kit '$name' is not supported: dineg is drawn for ihp-sg13g2 only"
    }
    set root [file join $::env(PDK_ROOT) $name]
    foreach f {libs.tech/ngspice/models/cornerMOSlv.lib libs.tech/ngspice/.spiceinit
               libs.tech/magic/ihp-sg13g2.magicrc libs.tech/klayout/tech/drc/run_drc.py
               libs.tech/klayout/tech/lvs/run_lvs.py} {
        if {![file exists [file join $root $f]]} {
            error "kit '$name' is not installed: [file join $root $f] is missing"
        }
    }
    # ngspice's .spiceinit resolves the OSDI models through $PDK
    set ::env(PDK) $name
    set ::env(OMP_NUM_THREADS) 1
    return $root
}

# A kit file by relative path.
proc dineg::kit::path {rel} {
    variable root
    return [file join $root $rel]
}

# A tool on PATH, or a clear error naming it.
proc dineg::kit::tool {exe} {
    if {$exe eq "python"} {
        if {[info exists ::env(PYTHON_EXE)] && [file executable $::env(PYTHON_EXE)]} { return $::env(PYTHON_EXE) }
        error "tool 'python with klayout' is missing: set PYTHON_EXE to a Python that has the klayout module"
    }
    set p [auto_execok $exe]
    if {$p eq ""} { error "tool '$exe' is missing: it is not on PATH" }
    return [lindex $p 0]
}

proc dineg::kit::corner_names {} {
    variable corners
    return [dict keys $corners]
}

# Every corner triple, <mos>_<res>_<hbt>, in canonical form (the named ones by their name).
proc dineg::kit::all_corners {} {
    variable family_corners
    set out {}
    foreach m [dict get $family_corners mos] {
        foreach r [dict get $family_corners res] {
            foreach h [dict get $family_corners hbt] { lappend out [corner ${m}_${r}_$h] }
        }
    }
    return $out
}

# The kit sections of a corner, {mos <section> hbt <section> res <section>}, or an error naming
# the corner and the part that is wrong.
proc dineg::kit::corner_sections {corner} {
    variable corners; variable family_corners
    if {[dict exists $corners $corner]} { return [dict get $corners $corner] }
    set syntax "a corner is one of [join [dict keys $corners] {, }] or a triple <mos>_<res>_<hbt> such as ss_bcs_wcs"
    set parts [split $corner _]
    set n [llength $parts]
    if {$n == 1} { error "unknown corner '$corner': $syntax" }
    if {$n > 3} { error "corner '$corner' has $n parts, a triple has 3: $syntax" }
    # read in order mos, res, hbt: a part left empty or cut off at the end is missing
    set miss {}
    foreach f {MOS RES HBT} p [lrange [concat $parts {"" ""}] 0 2] { if {$p eq ""} { lappend miss $f } }
    if {[llength $miss]} { error "corner triple '$corner' has a missing part ([join $miss {, }]): $syntax" }
    set out {}
    foreach fam {mos res hbt} p $parts {
        if {$p ni [dict get $family_corners $fam]} {
            error "unknown [string toupper $fam] corner '$p' in corner '$corner' ([string toupper $fam] corners: [join [dict get $family_corners $fam] {, }])"
        }
        dict set out $fam ${fam}_$p
    }
    return [dict create mos [dict get $out mos] hbt [dict get $out hbt] res [dict get $out res]]
}

# The canonical name of a corner: a named corner, or a triple that is none of them.
proc dineg::kit::corner {corner} {
    variable corners
    set s [corner_sections $corner]
    dict for {name secs} $corners {
        if {[dict get $secs mos] eq [dict get $s mos] && [dict get $secs res] eq [dict get $s res] \
            && [dict get $secs hbt] eq [dict get $s hbt]} { return $name }
    }
    set t {}
    foreach fam {mos res hbt} { lappend t [string range [dict get $s $fam] [string length $fam]+1 end] }
    return [join $t _]
}

# The .lib lines of one corner, or an error naming the corner. mismatch 1 loads each family's
# _mismatch section (per-instance Pelgrom offsets, drawn anew at each reset).
proc dineg::kit::corner_libs {corner {mismatch 0}} {
    variable libfiles; variable loaded; variable fixedlibs
    set c [corner_sections $corner]
    set o ""
    foreach fam $loaded {
        set sec [dict get $c $fam]
        if {$mismatch} { append sec _mismatch }
        append o ".lib [dict get $libfiles $fam] $sec\n"
    }
    dict for {f sec} $fixedlibs { append o ".lib $f $sec\n" }
    return $o
}

# The .LIB section names a kit corner file defines (for the corner-map test).
proc dineg::kit::lib_sections {fam} {
    variable libfiles
    set f [path libs.tech/ngspice/models/[dict get $libfiles $fam]]
    set fh [open $f]; set x [read $fh]; close $fh
    set out {}
    foreach {- s} [regexp -all -inline -line {^\.LIB\s+(\S+)} $x] { lappend out $s }
    return $out
}

proc dineg::kit::design {key} {
    variable design
    return [dict get $design $key]
}

# A DAC code: an integer in 0..15, or an error naming the input.
proc dineg::kit::code {c} {
    lassign [design codes] lo hi
    if {![string is integer -strict $c] || $c < $lo || $c > $hi} {
        error "code '$c' is out of range: a 4-bit DAC code is an integer in $lo..$hi"
    }
    return [expr {int($c)}]
}

# A view of the cell: sch (schematic), pex (RC-extracted layout), va (Verilog-A).
proc dineg::kit::view {v} {
    if {$v ni {sch pex va}} { error "unknown view '$v' (known views: sch, pex, va)" }
    return $v
}

# A temperature in degrees C, or an error naming the input.
proc dineg::kit::temp {t} {
    if {![string is double -strict $t] || $t < -55 || $t > 150} {
        error "temperature '$t' is not a number of degrees C in -55..150"
    }
    return $t
}
