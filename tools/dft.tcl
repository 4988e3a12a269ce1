#!/usr/bin/env tclsh
# Fundamental of load and supply current

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main dft {
    # Check the command line
    if {[llength $argv] != 4} {
        measure::fail "usage: tclsh tools/dft.tcl FILE FREQ START PERIODS\
            (prints load_1mhz_amplitude, supply_1mhz_amplitude and edge_rejection_db;\
            at a FREQ other than 1e6 the amplitudes are named load_amplitude and supply_amplitude)"
    }
    lassign $argv path frequency start periods
    set frequency [measure::number $frequency FREQ]
    set start [measure::number $start START]
    set periods [measure::number $periods PERIODS]

    # Read time, load current and supply current
    lassign [measure::read_wrdata $path 2 real] times load supply

    # Take both fundamentals over the same window
    set load_amplitude [measure::magnitude [measure::fourier $times $load $frequency $start $periods]]
    set supply_amplitude [measure::magnitude [measure::fourier $times $supply $frequency $start $periods]]
    if {$supply_amplitude == 0} {
        measure::fail "the supply current has no component at $frequency Hz"
    }
    if {$load_amplitude == 0} {
        measure::fail "the load current has no component at $frequency Hz"
    }

    # Print the figures
    set label [expr {$frequency == 1e6 ? "_1mhz" : ""}]
    puts [measure::figure load${label}_amplitude $load_amplitude]
    puts [measure::figure supply${label}_amplitude $supply_amplitude]
    puts [measure::figure edge_rejection_db [expr {20 * log10($load_amplitude / $supply_amplitude)}]]
}
