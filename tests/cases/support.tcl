# Test support

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
source [file join $root tools measure.tcl]

# Show each test as it runs, unless the command line says otherwise
configure -verbose {pass error} {*}$argv

# Make a fresh scratch folder outside the work tree
proc scratch_folder {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base alphashunt-$name-[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write rows of numbers in the layout of ngspice wrdata
proc write_rows {path rows} {
    set lines {}
    foreach row $rows {
        set line ""
        foreach value $row {
            append line [format " %.8e" $value]
        }
        lappend lines "$line "
    }
    return [write_file $path "[join $lines \n]\n"]
}

# Run a tool and return its exit status, output and messages
proc run_tool {script args} {
    set messages [file join $::scratch messages.txt]
    set channel [open |[list [info nameofexecutable] [file join $::root tools $script] {*}$args 2> $messages] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} reason options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $reason
        }
        set status [lindex $code 2]
    }
    return [list $status $output [read_file $messages]]
}

# Read the figures that a tool printed
proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Run ngspice on a deck in a folder of its own
proc run_ngspice {folder deck} {
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >ngspice.log 2>@1} reason]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: $reason"
    }
}

# Write a header of the kit's typical models, as the sign-off tool writes one
proc kit_header {path temp} {
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set combined [file join $kit sky130A libs.tech combined]
    set lines [list "* tt temp=$temp vdd=3.6" ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file {continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice continuous/parameters_cap_nom.spice
            continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice
            continuous/models_diodes.spice continuous/models_resistors.spice continuous/models_capacitors.spice
            corners/tt.spice corners/tt/specialized_cells.spice rescap/res_typical__cap_typical.spice
            rescap/res_typical__cap_typical__lin.spice} {
        set included [file join $combined $file]
        if {![file isfile $included]} {
            error "the kit has no $included"
        }
        lappend lines ".include $included"
    }
    lappend lines ".temp $temp" ".param vdd=3.6"
    return [write_file $path "[join $lines \n]\n"]
}

# Compare numbers within a relative tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Compare numbers within an absolute tolerance
proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}
