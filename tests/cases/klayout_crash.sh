#!/usr/bin/env bash
# Stands in for $PYTHON_EXE running run_drc.py: writes a cut-short result database, as a
# KLayout that segfaults on exit can, and dies with SIGSEGV's status. Counts its calls.
for a in "$@"; do case $a in --run_dir=*) dir=${a#--run_dir=};; esac; done
echo call >> "$(dirname "$dir")/crash_calls"
printf "<?xml version='1.0'?>\n<report-database>\n <items>\n" > "$dir/cell_cell_full.lyrdb"
exit 139
