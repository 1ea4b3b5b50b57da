#### xschemrc for the dineg examples: the kit's configuration, and the folder of the cell's symbols
#### (cells/dineg_top) on the library path, so the schematics here place {dineg_top.sym} and
#### {dineg_top_va.sym} from wherever xschem is started. xschem reads ./xschemrc when started in
#### this folder; from anywhere else give it as --rcfile (examples/README.md).
# xschem passes over an error raised in an rc file without a word (and then every symbol of the
# cell is missing): a wrong setting is printed and stops it
proc dineg_rc_stop {msg} { puts stderr "dineg examples/xschemrc: $msg"; exit 1 }
if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem]]} {
  dineg_rc_stop "PDK_ROOT must name the folder that holds the kit, with ihp-sg13g2/libs.tech/xschem in it"
}
# the kit's xschemrc finds its models through PDK (and sources its DRC and menu files only when it
# is set); ngspice started from xschem needs it too
if {![info exists env(PDK)]} { set env(PDK) ihp-sg13g2 }
if {$env(PDK) ne "ihp-sg13g2"} { dineg_rc_stop "PDK is '$env(PDK)'; the examples are for ihp-sg13g2" }
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [info script]] .. cells dineg_top]]
