# Fundamental program tests

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
set scratch [scratch_folder dft]
set pi [expr {acos(-1.0)}]

# Write a load and a supply sine at 1 MHz on a random grid
proc write_sines {path load supply {supply_offset -2e-3}} {
    expr {srand(3)}
    set times [list 0.0 5e-6]
    for {set index 0} {$index < 2000} {incr index} {
        lappend times [expr {rand() * 5e-6}]
    }
    set rows {}
    foreach time [lsort -real -unique $times] {
        set phase [expr {2 * acos(-1.0) * 1e6 * $time}]
        set load_current [expr {$load * sin($phase) + 1e-4}]
        set supply_current [expr {$supply * cos($phase + 0.3) + $supply_offset}]
        lappend rows [list $time $load_current $time $supply_current]
    }
    write_rows $path $rows
}

test dft-sines {the figures of two known sines} -body {
    set path [write_sines [file join $scratch sines.txt] 150e-6 15e-6]
    lassign [run_tool dft.tcl $path 1e6 0.5e-6 4] status output messages
    set figures [figures $output]
    list $status [dict keys $figures] \
        [near [dict get $figures load_1mhz_amplitude] 150e-6 1e-3] \
        [near [dict get $figures supply_1mhz_amplitude] 15e-6 1e-3] \
        [within [dict get $figures edge_rejection_db] 20 0.01]
} -result {0 {load_1mhz_amplitude supply_1mhz_amplitude edge_rejection_db} 1 1 1}

test dft-swapped {swapped columns give the negative rejection} -body {
    set path [write_sines [file join $scratch swapped.txt] 15e-6 150e-6]
    lassign [run_tool dft.tcl $path 1e6 0.5e-6 4] status output messages
    list $status [within [dict get [figures $output] edge_rejection_db] -20 0.01]
} -result {0 1}

test dft-other-frequency {a frequency other than 1 MHz drops the 1mhz label} -body {
    set path [write_sines [file join $scratch other.txt] 150e-6 15e-6]
    lassign [run_tool dft.tcl $path 2e6 0.5e-6 8] status output messages
    set figures [figures $output]
    list $status [dict keys $figures] [expr {[dict get $figures load_amplitude] < 1e-6}]
} -result {0 {load_amplitude supply_amplitude edge_rejection_db} 1}

test dft-ngspice {ngspice wrdata output of a transient reads as two real vectors} -body {
    set folder [file join $scratch ngspice]
    file mkdir $folder
    file copy -force [file join $cases wrdata_tran.cir] $folder
    run_ngspice $folder wrdata_tran.cir
    set path [file join $folder main.txt]

    # Check that the time steps are uneven, so that the grid is as the bench gives it
    lassign [measure::read_wrdata $path 2 real] times
    set steps [lmap left [lrange $times 0 end-1] right [lrange $times 1 end] {expr {$right - $left}}]
    set uneven [expr {[tcl::mathfunc::max {*}$steps] > 1.5 * [tcl::mathfunc::min {*}$steps]}]

    lassign [run_tool dft.tcl $path 1e6 1e-6 3] status output messages
    set figures [figures $output]
    list $status $uneven [near [dict get $figures load_1mhz_amplitude] 1e-3 1e-3] \
        [near [dict get $figures supply_1mhz_amplitude] 1e-4 1e-3] \
        [within [dict get $figures edge_rejection_db] 20 0.01]
} -result {0 1 1 1 1}

# Check that failures print no figure and exit non-zero

proc refused {args} {
    lassign [run_tool dft.tcl {*}$args] status output messages
    list [expr {$status != 0}] $output [string trim $messages]
}

test dft-missing {a missing file is refused} -body {
    refused [file join $scratch nothing.txt] 1e6 0 1
} -match glob -result {1 {} {dft: no such file*}}

test dft-empty {an empty file is refused} -body {
    refused [write_file [file join $scratch empty.txt] ""] 1e6 0 1
} -match glob -result {1 {} {dft: *holds no data}}

test dft-garbled {a line that is not numbers is refused} -body {
    set path [write_sines [file join $scratch garbled.txt] 150e-6 15e-6]
    write_file $path "[read_file $path] 5.1e-06 1.0e-04 5.1e-06 -2.0e-03x\n"
    refused $path 1e6 0.5e-6 4
} -match glob -result {1 {} {dft: *is not a number: "-2.0e-03x"}}

test dft-columns {a file of three columns is refused} -body {
    refused [write_rows [file join $scratch three.txt] {{0 1 2} {1e-6 1 2} {2e-6 1 2}}] 1e6 0 1
} -match glob -result {1 {} {dft: *has 3 columns, expected 4}}

test dft-order {a time column that goes back is refused} -body {
    refused [write_rows [file join $scratch order.txt] {{0 1 0 2} {2e-6 1 2e-6 2} {1e-6 1 1e-6 2}}] 1e6 0 1
} -match glob -result {1 {} {dft: *scale is not increasing*}}

test dft-outside {a window past the data is refused} -body {
    set path [write_sines [file join $scratch outside.txt] 150e-6 15e-6]
    refused $path 1e6 2e-6 4
} -match glob -result {1 {} {dft: window * is not inside the data*}}

test dft-half-period {a window of non-integer periods is refused} -body {
    set path [write_sines [file join $scratch half.txt] 150e-6 15e-6]
    refused $path 1e6 0.5e-6 2.5
} -match glob -result {1 {} {dft: *whole number of periods*}}

test dft-quiet-supply {a supply without a 1 MHz component is refused} -body {
    refused [write_sines [file join $scratch quiet.txt] 150e-6 0 0] 1e6 0.5e-6 4
} -match glob -result {1 {} {dft: the supply current has no component*}}

test dft-arguments {a wrong argument count gives the usage} -body {
    refused only-one
} -match glob -result {1 {} {dft: usage: tclsh tools/dft.tcl FILE FREQ START PERIODS*}}

file delete -force $scratch
cleanupTests
