#!/usr/bin/env tclsh
# Test runner

set here [file dirname [file normalize [info script]]]
set limit_seconds 600
set passed 0
set failed 0
set broken {}

# Run one test file in its own tclsh, echoing its output as it comes
proc run_file {path} {
    global limit_seconds
    set channel [open |[list [info nameofexecutable] $path 2>@1] r]
    fconfigure $channel -blocking 0 -buffering line
    set ::output ""
    set ::done 0
    fileevent $channel readable [list apply {{channel} {
        while {[gets $channel line] >= 0} {
            puts $line
            append ::output $line \n
        }
        if {[eof $channel]} {
            set ::done 1
        }
    }} $channel]

    # Stop a file that hangs, by its own process id
    set timer [after [expr {$limit_seconds * 1000}] [list apply {{channel} {
        catch {exec kill [lindex [pid $channel] 0]}
        set ::done timeout
    }} $channel]]
    vwait ::done
    after cancel $timer

    set status $::done
    fconfigure $channel -blocking 1
    if {[catch {close $channel} reason] && $status ne "timeout"} {
        set status exit
    }
    return [list $status $::output]
}

foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $path]
    puts "==== $name"
    lassign [run_file $path] status output

    # Take the totals that tcltest prints last
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $output -> total file_passed skipped file_failed]} {
        lappend broken "$name did not finish ($status)"
        incr failed
        continue
    }
    incr passed $file_passed
    incr failed $file_failed

    # Count a skipped test as failed, because every test must run
    if {$skipped > 0} {
        lappend broken "$name skipped $skipped tests"
        incr failed $skipped
    }
    if {$status eq "timeout"} {
        lappend broken "$name ran past $limit_seconds s"
        incr failed
    }
}

if {[llength [glob -nocomplain -directory $here *.test]] == 0} {
    lappend broken "no test files in $here"
    incr failed
}
foreach problem $broken {
    puts "problem: $problem"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
