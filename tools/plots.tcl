#!/usr/bin/env tclsh
# Datasheet plots

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval plots {
    variable corners {tt ss_cold ff_hot ss_cold_5v5 ff_hot_3v0}

    variable terminal {set terminal pngcairo size 640,400 noenhanced font "sans,9"}
    variable colours {"#1f4e9c" "#c0392b" "#1e8449" "#7d3c98" "#d68910"}
    variable degree \u00b0
    variable micro \u00b5

    # Fit the time axis to the run and keep the traces off the frame
    variable time_axis "set xlabel \"time (\u00b5s)\"\nset autoscale xfix\nset offsets 0, 0, graph 0.05, graph 0.05"
}

# Split a run folder's name into its conditions, as {1 conditions}, or give {0 {}} when it is not of this corner
proc plots::folder_conditions {name corner} {
    if {$name eq $corner} {
        return [list 1 [dict create]]
    }
    if {![string match "${corner}_*" $name]} {
        return {0 {}}
    }

    # Each condition is a name and a number, so an odd count or a name that is not a word belongs to a longer corner name
    set words [split [string range $name [string length $corner]+1 end] _]
    if {[llength $words] % 2 != 0} {
        return {0 {}}
    }
    set conditions [dict create]
    foreach {key value} $words {
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $key] || [catch {measure::number $value} number]} {
            return {0 {}}
        }
        dict set conditions $key $number
    }
    return [list 1 $conditions]
}

# Find the one run folder of a bench at a corner and exactly these conditions
proc plots::run_folder {tree bench corner conditions} {
    set folder [file join $tree $bench]
    if {![file isdirectory $folder]} {
        measure::fail "no runs of bench $bench in $tree"
    }
    set matches {}
    foreach path [glob -nocomplain -types d -directory $folder *] {
        lassign [folder_conditions [file tail $path] $corner] matched found
        if {!$matched || [lsort [dict keys $found]] ne [lsort [dict keys $conditions]]} {
            continue
        }
        set same 1
        dict for {key value} $conditions {
            if {[dict get $found $key] != $value} {
                set same 0
            }
        }
        if {$same} {
            lappend matches $path
        }
    }

    set wanted [join [list $corner {*}[lmap {key value} $conditions {format %s=%s $key $value}]] " "]
    if {[llength $matches] == 0} {
        measure::fail "no run of bench $bench at $wanted in $folder"
    }
    if {[llength $matches] > 1} {
        measure::fail "more than one run of bench $bench at $wanted: [join [lsort $matches] {, }]"
    }
    return [lindex $matches 0]
}

# Check that a run simulated the extracted core, and give its supply and temperature
proc plots::run_corner {folder} {
    set deck [file join $folder run.sp]
    if {![measure::extracted_core $folder]} {
        measure::fail "[file join $folder cells.spice] holds no extracted core, so $folder did not simulate the layout"
    }
    if {![file isfile $deck]} {
        measure::fail "no such file: $deck"
    }

    set channel [open $deck r]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase {^\.param\s+vdd\s*=\s*(\S+)\s*$} $text -> vdd]} {
        measure::fail "$deck sets no vdd"
    }
    if {![regexp -line -nocase {^\.temp\s+(\S+)\s*$} $text -> temp]} {
        measure::fail "$deck sets no temperature"
    }
    return [dict create vdd [measure::number $vdd "vdd in $deck"] temp [measure::number $temp "temperature in $deck"]]
}

# Name a corner with its supply and temperature
proc plots::corner_label {corner settings} {
    variable degree
    return [format "%s, %g V, %g %sC" $corner [dict get $settings vdd] [dict get $settings temp] $degree]
}

# Put the load current and capacitance in words
proc plots::condition_label {conditions} {
    set words {}
    if {[dict exists $conditions iload]} {
        lappend words [format "%g mA load" [expr {[dict get $conditions iload] * 1e3}]]
    }
    if {[dict exists $conditions cload]} {
        lappend words [format "%g pF" [expr {[dict get $conditions cload] * 1e12}]]
    }
    return [join $words ", "]
}

# Read one real vector against frequency, as {frequency value} rows
proc plots::read_response {path} {
    lassign [measure::read_wrdata $path 1 real] frequencies values
    foreach frequency $frequencies {
        if {$frequency <= 0} {
            measure::fail "$path has frequency $frequency, which is not positive"
        }
    }
    return [lmap frequency $frequencies value $values {list $frequency $value}]
}

# Read Tv and Ti of a loop, as {frequency |T| in dB, phase of T in degrees} rows
proc plots::read_loop {path} {
    lassign [measure::read_wrdata $path 2 complex] frequencies voltage_ratios current_ratios
    set magnitudes {}
    set phases {}
    foreach frequency $frequencies voltage_ratio $voltage_ratios current_ratio $current_ratios {
        if {$frequency <= 0} {
            measure::fail "$path has frequency $frequency, which is not positive"
        }
        if {[catch {measure::double_injection $voltage_ratio $current_ratio} gain]} {
            measure::fail "$path: $gain at $frequency Hz"
        }
        set size [measure::magnitude $gain]
        if {$size == 0} {
            measure::fail "$path: loop gain is zero at $frequency Hz"
        }
        lappend magnitudes [expr {20 * log10($size)}]
        lappend phases [measure::phase_degrees $gain]
    }
    return [lmap frequency $frequencies magnitude $magnitudes phase [measure::unwrap $phases] {
        list $frequency $magnitude $phase
    }]
}

# Read real vectors against time, as rows of time in us and each vector times its scale
proc plots::read_trace {path scales} {
    set data [measure::read_wrdata $path [llength $scales] real]
    set times [lindex $data 0]
    set rows {}
    for {set index 0} {$index < [llength $times]} {incr index} {
        set row [list [expr {[lindex $times $index] * 1e6}]]
        foreach scale $scales vector [lrange $data 1 end] {
            lappend row [expr {[lindex $vector $index] * $scale}]
        }
        lappend rows $row
    }
    return $rows
}

# Give the startup bench's rows as time in us, VIN and VOUT in V, and the input current in mA
proc plots::read_startup {path} {
    # The bench writes i(VSUP), which flows into the source's positive terminal, so the input current is its negative.
    return [read_trace $path {1 1 -1e3}]
}

# Quote a string for gnuplot
proc plots::quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# Write rows as a gnuplot data block
proc plots::data_block {name rows} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.10g $value}] " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

# Run gnuplot on a script and check its picture
proc plots::render {script path} {
    if {[auto_execok gnuplot] eq ""} {
        measure::fail "gnuplot is not installed"
    }
    file delete -force $path

    # Send the script as UTF-8 to a gnuplot in a UTF-8 locale, as its set encoding line declares. Without
    # LANG and LC_ALL, exec would send ISO 8859-1 and gnuplot would warn that it cannot convert the degree sign.
    set channel [open |[list env LC_ALL=C.UTF-8 gnuplot 2>@1] r+]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $script
    chan close $channel write
    set message [string trim [read $channel]]
    if {[catch {close $channel} reason] && $message eq ""} {
        set message $reason
    }
    if {$message ne ""} {
        measure::fail "gnuplot failed on $path: $message"
    }
    if {![file isfile $path] || [file size $path] == 0} {
        measure::fail "gnuplot wrote no picture at $path"
    }
    puts [format "plots: wrote %s (%.0f kB)" $path [expr {[file size $path] / 1024.0}]]
}

# Start a plot's script with its picture, title and the generator's mark
proc plots::preamble {path title} {
    variable terminal
    return [join [list \
        "set encoding utf8" \
        $terminal \
        "set output [quoted $path]" \
        "set title [quoted $title]" \
        "set label [quoted {made by tools/plots.tcl}] at screen 0.98, 0.025 right font \",7\" textcolor \"gray40\"" \
        "set grid" \
        "set key box opaque"] \n]
}

# Plot one bench's response at every corner against frequency
proc plots::corner_response {tree bench file conditions title ylabel output} {
    variable corners
    variable colours
    set blocks {}
    set curves {}
    foreach corner $corners colour $colours {
        set folder [run_folder $tree $bench $corner $conditions]
        set label [corner_label $corner [run_corner $folder]]
        puts "plots: $bench at $label from $folder"
        set name data_$corner
        lappend blocks [data_block $name [read_response [file join $folder $file]]]
        lappend curves "\$$name using 1:2 with lines linewidth 1.5 linecolor rgb [quoted $colour] title [quoted $label]"
    }
    set script [join [list \
        {*}$blocks \
        [preamble $output "$title of the extracted core, [condition_label $conditions]"] \
        "set logscale x" \
        "set format x \"%.0s%c\"" \
        "set xlabel \"frequency (Hz)\"" \
        "set ylabel [quoted $ylabel]" \
        "plot [join $curves {, }]"] \n]
    render $script $output
}

# Plot a loop gain's magnitude and phase at tt for each load
proc plots::loop_gain {tree loop loads cload output} {
    variable colours
    variable degree
    set blocks {}
    set magnitude_curves {}
    set phase_curves {}
    foreach iload $loads colour [lrange $colours 0 [llength $loads]-1] {
        set conditions [dict create cload $cload iload $iload]
        set folder [run_folder $tree loop tt $conditions]
        set label [corner_label tt [run_corner $folder]]
        puts "plots: $loop loop at $label, [condition_label $conditions] from $folder"
        set name data_[llength $blocks]
        lappend blocks [data_block $name [read_loop [file join $folder loop_$loop.txt]]]
        set style "with lines linewidth 1.5 linecolor rgb [quoted $colour]"
        set key [quoted [format "%g mA load" [expr {$iload * 1e3}]]]
        lappend magnitude_curves "\$$name using 1:2 $style title $key"
        lappend phase_curves "\$$name using 1:3 $style notitle"
    }
    set title "[string totitle $loop] loop gain T of the extracted core, $label, [condition_label [dict create cload $cload]]"
    set script [join [list \
        {*}$blocks \
        [preamble $output $title] \
        "unset title" \
        "set multiplot layout 2, 1 title [quoted $title]" \
        "set logscale x" \
        "set format x \"\"" \
        "set lmargin 10" \
        "set ylabel \"|T| (dB)\"" \
        "plot [join $magnitude_curves {, }]" \
        "unset key" \
        "set format x \"%.0s%c\"" \
        "set xlabel \"frequency (Hz)\"" \
        "set ylabel [quoted "phase of T ($degree)"]" \
        "plot [join $phase_curves {, }]" \
        "unset multiplot"] \n]
    render $script $output
}

# Plot the load step at tt
proc plots::load_step {tree conditions output} {
    variable micro
    variable time_axis
    set folder [run_folder $tree step tt $conditions]
    set label [corner_label tt [run_corner $folder]]
    puts "plots: load step at $label, [condition_label $conditions] from $folder"
    set script [join [list \
        [data_block trace [read_trace [file join $folder step.txt] {1}]] \
        [preamble $output "150 ${micro}A load step on the extracted core, $label, [condition_label $conditions]"] \
        $time_axis \
        "set ylabel \"VOUT (V)\"" \
        "plot \$trace using 1:2 with lines linewidth 1.5 linecolor rgb \"#1f4e9c\"\
            title [quoted "VOUT, step on at 2 ${micro}s and off at 22 ${micro}s"]"] \n]
    render $script $output
}

# Plot start-up at tt, the voltages against the left axis and the input current against the right
proc plots::startup {tree conditions output} {
    variable micro
    variable time_axis
    set folder [run_folder $tree startup tt $conditions]
    set label [corner_label tt [run_corner $folder]]
    puts "plots: start-up at $label, [condition_label $conditions] from $folder"
    set script [join [list \
        [data_block trace [read_startup [file join $folder startup.txt]]] \
        [preamble $output "Start-up of the extracted core from a 10 ${micro}s supply ramp, $label, [condition_label $conditions]"] \
        "set key right center" \
        $time_axis \
        "set ylabel \"voltage (V)\"" \
        "set y2label \"input current (mA)\"" \
        "set ytics nomirror" \
        "set y2tics" \
        "plot \$trace using 1:2 with lines linewidth 1.5 linecolor rgb \"#7f8c8d\" title \"VIN\",\
            \$trace using 1:3 with lines linewidth 1.5 linecolor rgb \"#1f4e9c\" title \"VOUT\",\
            \$trace using 1:4 axes x1y2 with lines linewidth 1.5 linecolor rgb \"#c0392b\" title \"input current\""] \n]
    render $script $output
}

# Plot the line step at tt, VIN above VOUT
proc plots::line_step {tree conditions output} {
    variable time_axis
    set folder [run_folder $tree line tt $conditions]
    set label [corner_label tt [run_corner $folder]]
    puts "plots: line step at $label, [condition_label $conditions] from $folder"
    set title "Supply step on the extracted core, $label, [condition_label $conditions]"
    set script [join [list \
        [data_block trace [read_trace [file join $folder line.txt] {1 1}]] \
        [preamble $output $title] \
        "unset title" \
        "unset key" \
        "set multiplot layout 2, 1 title [quoted $title]" \
        $time_axis \
        "set lmargin 10" \
        "unset xlabel" \
        "set format x \"\"" \
        "set ylabel \"VIN (V)\"" \
        "plot \$trace using 1:2 with lines linewidth 1.5 linecolor rgb \"#7f8c8d\"" \
        $time_axis \
        "set format x \"% h\"" \
        "set ylabel \"VOUT (V)\"" \
        "plot \$trace using 1:3 with lines linewidth 1.5 linecolor rgb \"#1f4e9c\"" \
        "unset multiplot"] \n]
    render $script $output
}

proc plots::main {arguments} {
    if {[llength $arguments] > 2} {
        measure::fail "usage: tclsh tools/plots.tcl \[RUNS \[FOLDER\]\] (default build/signoff/alphashunt/spec doc/plots)"
    }
    set tree [expr {[llength $arguments] > 0 ? [lindex $arguments 0] : "build/signoff/alphashunt/spec"}]
    set folder [expr {[llength $arguments] > 1 ? [lindex $arguments 1] : "doc/plots"}]
    if {![file isdirectory $tree]} {
        measure::fail "no run tree at $tree"
    }
    file mkdir $folder

    # Draw every plot from the rows' own conditions
    corner_response $tree psr psr.txt {cload 0 iload 1e-3} "Supply rejection" "rejection (dB)" \
        [file join $folder psr.png]
    corner_response $tree emission emission.txt {cload 0 iload 5e-3} "Supply current over load current" \
        "emission (dB)" [file join $folder emission.png]
    loop_gain $tree voltage {1e-4 5e-3} 0 [file join $folder loop_voltage.png]
    loop_gain $tree current {1e-4 5e-3} 0 [file join $folder loop_current.png]
    load_step $tree {cload 0 iload 0} [file join $folder step.png]
    startup $tree {cload 0 iload 5e-3} [file join $folder startup.png]
    line_step $tree {cload 0 iload 5e-3} [file join $folder line.png]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::main plots {
        plots::main $argv
    }
}
