#!/usr/bin/env tclsh
# Operating-point overstress check

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main overstress {
    # Check the command line and the sign-off environment
    # Leave the source pair out where its saturation means nothing, as with the supply pin reversed
    set pair [expr {[lindex $argv 0] ne "-no-source"}]
    if {!$pair} {
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        measure::fail "usage: tclsh tools/overstress.tcl ?-no-source? CIRCUIT ?INSTANCE?\
            (prints margin_1v8 and margin_5v over the devices inside INSTANCE, or over all,\
            and, unless -no-source is given, vsd_margin_m1 and vsd_margin_m1c of the source cell's\
            xm1 and xm1c there, or of their fingers on the source cell's nets in a flat extracted netlist,\
            with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set)"
    }
    set scope [lindex $argv 1]
    set circuit [file normalize [lindex $argv 0]]
    if {![file isfile $circuit]} {
        measure::fail "no such circuit file: $circuit"
    }
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($variable)] || $env($variable) eq ""} {
            measure::fail "$variable is not set"
        }
    }
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set folder [file normalize $env(SIGNOFF_DIR)]
    foreach path [list $header $netlist] {
        if {![file isfile $path]} {
            measure::fail "no such file: $path"
        }
    }
    if {![file isdirectory $folder]} {
        measure::fail "no such folder: $folder"
    }
    set title [expr {[info exists env(SIGNOFF_CORNER)] ? "overstress at $env(SIGNOFF_CORNER)" : "overstress"}]

    # Take the corner's parameters from the header
    set channel [open $header r]
    set parameters [lsearch -all -inline -regexp [split [read $channel] \n] {(?i)^\s*\.param\s}]
    close $channel

    # Write the deck
    set channel [open [file join $folder overstress.sp] w]
    puts -nonewline $channel [measure::overstress_deck $title $header $netlist $circuit $parameters]
    close $channel

    # Write the start-up file with the start folder on sourcepath, because the circuit's own includes are relative to the project root
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    puts $channel "setcs sourcepath = ( \$sourcepath '[pwd]' )"
    close $channel

    # Clear the outputs of an earlier run
    foreach name {overstress.out overstress.err overstress.log} {
        file delete -force [file join $folder $name]
    }

    # Run ngspice
    set listing [measure::run_ngspice $folder overstress]
    set log [file join $folder overstress.log]

    # Judge the listing
    if {[catch {
        set devices [measure::overstress_devices $listing $scope]
        set worst [measure::overstress_worst $devices]
        if {$pair} {
            set channel [open $netlist r]
            set margins [measure::source_margins $devices $scope [read $channel]]
            close $channel
        }
    } reason]} {
        measure::fail "$reason (see $log)"
    }

    # Print the figures, then the worst devices and the source pair as plain text
    puts [join [measure::overstress_report $worst] \n]
    if {$pair} {
        puts [join [measure::source_report $margins] \n]
    }
}
