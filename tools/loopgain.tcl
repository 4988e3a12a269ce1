#!/usr/bin/env tclsh
# Loop gain by double injection

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main loopgain {
    # Check the command line
    if {[llength $argv] != 2} {
        measure::fail "usage: tclsh tools/loopgain.tcl NAME FILE\
            (prints NAME_dc_gain_db, crossover_NAME_hz, pm_NAME_deg and, where the phase reaches -180, NAME_gain_margin_db)"
    }
    lassign $argv name path
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        measure::fail "loop name \"$name\" is not a plain word"
    }

    # Read frequency, Tv and Ti
    lassign [measure::read_wrdata $path 2 complex] frequencies voltage_ratios current_ratios

    # Combine the two injections at every frequency
    set gains {}
    foreach frequency $frequencies voltage_ratio $voltage_ratios current_ratio $current_ratios {
        if {[catch {measure::double_injection $voltage_ratio $current_ratio} gain]} {
            measure::fail "$gain at $frequency Hz"
        }
        lappend gains $gain
    }
    set figures [measure::loop_figures $frequencies $gains]

    # Print the figures
    puts [measure::figure ${name}_dc_gain_db [dict get $figures dc_gain_db]]
    puts [measure::figure crossover_${name}_hz [dict get $figures crossover_hz]]
    puts [measure::figure pm_${name}_deg [dict get $figures pm_deg]]
    if {[dict exists $figures gain_margin_db]} {
        puts [measure::figure ${name}_gain_margin_db [dict get $figures gain_margin_db]]
    }
}
