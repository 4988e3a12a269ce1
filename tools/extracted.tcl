#!/usr/bin/env tclsh
# Extracted core in a run's netlist

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main extracted {
    if {[llength $argv] != 1} {
        measure::fail "usage: tclsh tools/extracted.tcl FOLDER (prints core_extracted, 1 when the run's cells.spice holds the extracted core)"
    }
    puts [measure::figure core_extracted [measure::extracted_core [lindex $argv 0]]]
}
