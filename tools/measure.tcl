# Measurement library

namespace eval measure {
    variable pi [expr {acos(-1.0)}]

    # Class kit devices by subcircuit name and by model, and give each class its limit
    variable kit_class {
        nfet_01v8 1v8  pfet_01v8 1v8  nfet_01v8_lvt 1v8  pfet_01v8_lvt 1v8  pfet_01v8_hvt 1v8
        nfet_g5v0d10v5 5v  pfet_g5v0d10v5 5v
    }
    variable model_class {
        nshort_model 1v8  pshort_model 1v8  nlowvt_model 1v8  plowvt_model 1v8  phighvt_model 1v8
        nhv_model 5v  phv_model 5v
    }
    variable limit {1v8 1.95 5v 5.5}

    # ngspice's show prints six significant digits, so a terminal voltage between 1 V and 10 V is
    # known to 10 uV. Margins are given to that step, because a device held exactly at its rating
    # (a gate on a reversed pin) would otherwise read a few uV over it from rounding alone.
    variable margin_step 1e-5
    variable class_label {1v8 "1.8 V" 5v "5 V"}

    # Name the source cell's pass device and cascode by their instances
    variable source_pair {m1 xm1 m1c xm1c}

    # A flat extracted netlist keeps neither name. There the pair is every finger with a drain or
    # source on the source cell's inner net MID, and the cascode's fingers have the gate on VCASG,
    # behind the gate stopper.
    variable source_mid mid
    variable source_vcas vcasg

    # Mark the device table in the overstress listing
    variable table_begin overstress_table_begin
    variable table_end overstress_table_end

    # Signoff heads the extracted core in a run's cells.spice with this line
    variable extracted_mark "* alphashunt_core, extracted by Magic"
}

# Name the commit, and whether the given folders differ from it
proc measure::commit {paths} {
    if {[catch {exec git rev-parse --short HEAD} head]} {
        measure::fail "cannot name the commit: $head"
    }
    if {[catch {exec git status --porcelain -- {*}$paths} changes]} {
        measure::fail "cannot read the work tree's state: $changes"
    }
    return [list $head [expr {$changes ne ""}]]
}

# Run one command and give its exit status and output, failing only when it cannot start
proc measure::run_command {command} {
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        measure::fail "cannot run [join $command]: $channel"
    }
    set output [read $channel]
    set status 0
    if {[catch {close $channel} reason options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            measure::fail "[join $command] failed: $reason"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Run ngspice on NAME.sp in a folder and give its listing. The two streams are kept apart so that a
# message never lands inside a table, then joined in NAME.log.
proc measure::run_ngspice {folder name} {
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp >$name.out 2>$name.err} reason]
    cd $here

    set listing ""
    foreach suffix {out err} {
        set path [file join $folder $name.$suffix]
        if {[file isfile $path]} {
            set channel [open $path r]
            append listing [read $channel] \n
            close $channel
        }
    }
    set log [file join $folder $name.log]
    set channel [open $log w]
    puts -nonewline $channel $listing
    close $channel
    if {$failed} {
        set faults [ngspice_faults $listing]
        fail "ngspice failed ([string trim [lindex [concat $faults [list $reason]] 0]]), see $log"
    }
    return $listing
}

# Join SPICE continuation lines, in lower case
proc measure::spice_lines {text} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Report a measurement failure
proc measure::fail {message} {
    return -code error -errorcode MEASURE $message
}

# Run a program body, sending failures to stderr with a non-zero exit
proc measure::main {program body} {
    if {[catch {uplevel 1 $body} message options]} {
        if {[dict get $options -errorcode] eq "MEASURE"} {
            puts stderr "$program: $message"
        } else {
            puts stderr "$program: [dict get $options -errorinfo]"
        }
        exit 1
    }
}

# Tell whether a run folder's cells.spice holds the extracted core
proc measure::extracted_core {folder} {
    variable extracted_mark
    set cells [file join $folder cells.spice]
    if {![file isfile $cells]} {
        fail "no such file: $cells"
    }
    set channel [open $cells r]
    set text [read $channel]
    close $channel
    return [expr {[lsearch -exact [split $text \n] $extracted_mark] >= 0}]
}

# Format a figure for the sign-off tool
proc measure::figure {name value} {
    return [format "%s = %.9g" $name $value]
}

# Convert a word to a finite number
proc measure::number {word {what number}} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $word]} {
        fail "$what is not a number: \"$word\""
    }
    set value [expr {double($word)}]
    if {abs($value) == Inf} {
        fail "$what is not finite: \"$word\""
    }
    return $value
}

# Read a file of numbers with a fixed column count
proc measure::read_columns {path columns} {
    if {![file isfile $path]} {
        fail "no such file: $path"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number

        # Skip blank lines, which hold no sample
        if {[string trim $line] eq ""} {
            continue
        }

        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            fail "$path line $line_number has [llength $words] columns, expected $columns"
        }
        set row {}
        foreach word $words {
            lappend row [number $word "$path line $line_number"]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        fail "$path holds no data"
    }
    return $rows
}

# Read ngspice wrdata output of real or complex vectors
proc measure::read_wrdata {path vectors kind} {
    # Note that wrdata repeats the scale before every vector.
    switch -- $kind {
        real {set width 2}
        complex {set width 3}
        default {fail "unknown vector kind $kind"}
    }
    set rows [read_columns $path [expr {$width * $vectors}]]

    set scale {}
    for {set vector 0} {$vector < $vectors} {incr vector} {
        set data($vector) {}
    }
    set row_number 0
    foreach row $rows {
        incr row_number
        set point [lindex $row 0]

        # Check the repeated scale and its order
        for {set vector 1} {$vector < $vectors} {incr vector} {
            if {[lindex $row [expr {$width * $vector}]] != $point} {
                fail "$path row $row_number: scale of vector [expr {$vector + 1}] differs from the first"
            }
        }
        if {[llength $scale] > 0 && $point <= [lindex $scale end]} {
            fail "$path row $row_number: scale is not increasing ($point after [lindex $scale end])"
        }
        lappend scale $point

        # Collect the values of each vector
        for {set vector 0} {$vector < $vectors} {incr vector} {
            set column [expr {$width * $vector + 1}]
            if {$kind eq "real"} {
                set value [lindex $row $column]
            } else {
                set value [lrange $row $column [expr {$column + 1}]]
            }
            lappend data($vector) $value
        }
    }
    set result [list $scale]
    for {set vector 0} {$vector < $vectors} {incr vector} {
        lappend result $data($vector)
    }
    return $result
}

# Interpolate linearly between two points
proc measure::interpolate {x0 y0 x1 y1 x} {
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Take the sine component at one frequency over whole periods
proc measure::fourier {times values frequency start periods} {
    variable pi

    if {$frequency <= 0} {
        fail "frequency must be positive, not $frequency"
    }
    if {$periods != round($periods) || $periods < 1} {
        fail "the window must be a whole number of periods, not $periods"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        fail "the signal needs at least two samples"
    }
    set stop [expr {$start + $periods / double($frequency)}]
    set first [lindex $times 0]
    set last [lindex $times end]

    # Allow for the digits that wrdata prints, so that a run ending exactly at the window end is taken.
    set slack [expr {1e-8 * max(abs($start), abs($stop))}]
    if {$start < $first - $slack || $stop > $last + $slack} {
        fail [format "window %.9g s to %.9g s is not inside the data (%.9g s to %.9g s)" $start $stop $first $last]
    }
    set start [expr {max($start, $first)}]
    set stop [expr {min($stop, $last)}]

    # Gather the samples of the window, interpolated at both ends
    set window_times [list $start]
    set window_values {}
    set previous_time $first
    set previous_value [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $start && [llength $window_values] == 0} {
            lappend window_values [expr {$time == $start ? $value
                : [interpolate $previous_time $previous_value $time $value $start]}]
        }
        if {$time > $start && $time < $stop} {
            lappend window_times $time
            lappend window_values $value
        }
        if {$time >= $stop} {
            lappend window_times $stop
            lappend window_values [expr {$time == $stop ? $value
                : [interpolate $previous_time $previous_value $time $value $stop]}]
            break
        }
        set previous_time $time
        set previous_value $value
    }

    # Integrate x(t) exp(-j w t) by trapezoids
    set omega [expr {2 * $pi * $frequency}]
    set real 0.0
    set imaginary 0.0
    set previous_time {}
    foreach time $window_times value $window_values {
        set cosine [expr {$value * cos($omega * $time)}]
        set sine [expr {-$value * sin($omega * $time)}]
        if {$previous_time ne ""} {
            set step [expr {$time - $previous_time}]
            set real [expr {$real + 0.5 * $step * ($cosine + $previous_cosine)}]
            set imaginary [expr {$imaginary + 0.5 * $step * ($sine + $previous_sine)}]
        }
        set previous_time $time
        set previous_cosine $cosine
        set previous_sine $sine
    }

    # Scale to the amplitude of the sine
    set scale [expr {2.0 / ($stop - $start)}]
    return [list [expr {$scale * $real}] [expr {$scale * $imaginary}]]
}

# Add, multiply and divide {real imaginary} pairs
proc measure::complex_add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        fail "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc measure::magnitude {a} {
    lassign $a real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc measure::phase_degrees {a} {
    variable pi
    lassign $a real imaginary
    return [expr {atan2($imaginary, $real) * 180.0 / $pi}]
}

# Combine the two injection ratios into the loop gain
proc measure::double_injection {voltage_ratio current_ratio} {
    set numerator [complex_add [complex_multiply $voltage_ratio $current_ratio] {-1.0 0.0}]
    set denominator [complex_add [complex_add $voltage_ratio $current_ratio] {2.0 0.0}]
    if {[catch {complex_divide $numerator $denominator} gain]} {
        fail "loop gain is not finite (Tv + Ti + 2 = 0)"
    }
    foreach part $gain {
        if {abs($part) == Inf || $part != $part} {
            fail "loop gain is not finite"
        }
    }
    return $gain
}

# Unwrap a phase trace from its first point
proc measure::unwrap {phases} {
    # Start in (-270, 90] so that positive feedback at DC reads -180 (no margin) and not +180.
    set first [lindex $phases 0]
    while {$first > 90} {set first [expr {$first - 360}]}
    while {$first <= -270} {set first [expr {$first + 360}]}
    set result [list $first]
    set offset [expr {$first - [lindex $phases 0]}]

    # Keep every step within half a turn
    set previous [lindex $phases 0]
    foreach phase [lrange $phases 1 end] {
        set step [expr {$phase - $previous}]
        set offset [expr {$offset - 360 * round($step / 360.0)}]
        lappend result [expr {$phase + $offset}]
        set previous $phase
    }
    return $result
}

# Find loop gain figures from T over frequency
proc measure::loop_figures {frequencies gains} {
    # The loop gain is positive real at DC for negative feedback, so phase margin = 180 + unwrapped phase.
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $gains]} {
        fail "the loop gain needs at least two frequencies"
    }
    set log_frequencies {}
    set log_magnitudes {}
    set phases {}
    foreach frequency $frequencies gain $gains {
        if {$frequency <= 0} {
            fail "frequency $frequency is not positive"
        }
        set size [magnitude $gain]
        if {$size == 0} {
            fail "loop gain is zero at $frequency Hz"
        }
        lappend log_frequencies [expr {log10($frequency)}]
        lappend log_magnitudes [expr {log10($size)}]
        lappend phases [phase_degrees $gain]
    }
    set phases [unwrap $phases]
    set result [dict create dc_gain_db [expr {20 * [lindex $log_magnitudes 0]}]]

    # Find the first fall of |T| through 1
    set crossing -1
    for {set index 0} {$index < [llength $frequencies] - 1} {incr index} {
        if {[lindex $log_magnitudes $index] >= 0 && [lindex $log_magnitudes [expr {$index + 1}]] < 0} {
            set crossing $index
            break
        }
    }
    if {$crossing < 0} {
        fail [format "|T| never falls through 1 between %.6g Hz and %.6g Hz (%.4g dB to %.4g dB)" \
            [lindex $frequencies 0] [lindex $frequencies end] \
            [expr {20 * [lindex $log_magnitudes 0]}] [expr {20 * [lindex $log_magnitudes end]}]]
    }
    set next [expr {$crossing + 1}]
    set log_crossover [interpolate [lindex $log_magnitudes $crossing] [lindex $log_frequencies $crossing] \
        [lindex $log_magnitudes $next] [lindex $log_frequencies $next] 0.0]
    set crossover_phase [interpolate [lindex $log_frequencies $crossing] [lindex $phases $crossing] \
        [lindex $log_frequencies $next] [lindex $phases $next] $log_crossover]
    dict set result crossover_hz [expr {10 ** $log_crossover}]
    dict set result pm_deg [expr {180 + $crossover_phase}]

    # Refuse a phase above 0 at crossover. Only an open loop that is unstable by itself shows one
    # (for example a second path around the break), and its margin would pass any limit.
    if {$crossover_phase > 0} {
        fail [format "phase at crossover is %+.4g degrees, above 0, so the break leaves an unstable open loop" $crossover_phase]
    }

    # Find the first pass of the phase through -180 above crossover
    for {set index $crossing} {$index < [llength $frequencies] - 1} {incr index} {
        set next [expr {$index + 1}]
        set here [expr {[lindex $phases $index] + 180}]
        set there [expr {[lindex $phases $next] + 180}]
        if {$here * $there > 0 || $here == $there} {
            continue
        }
        set log_frequency [interpolate $here [lindex $log_frequencies $index] $there [lindex $log_frequencies $next] 0.0]
        if {$log_frequency <= $log_crossover} {
            continue
        }
        set log_magnitude [interpolate [lindex $log_frequencies $index] [lindex $log_magnitudes $index] \
            [lindex $log_frequencies $next] [lindex $log_magnitudes $next] $log_frequency]
        dict set result gain_margin_db [expr {-20 * $log_magnitude}]
        break
    }
    return $result
}

# Write the deck that prints every MOSFET's operating point
proc measure::overstress_deck {title header netlist circuit parameters} {
    variable table_begin
    variable table_end
    # Repeat the corner's parameters after the circuit, because the last .param wins and the circuit may hold its own defaults.
    # Set altshow so that show prints whole names, because its default pages cut names and models to 21 characters.
    # Ask for vdsat too, for the saturation margins of the source pair.
    return [join [list \
        "* $title" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$circuit\"" \
        {*}$parameters \
        ".control" \
        "op" \
        "set altshow" \
        "echo $table_begin" \
        "show m : vgs vds vbs vdsat" \
        "echo $table_end" \
        ".endc" \
        ".end"] \n]\n
}

# List the lines of an ngspice listing that void its operating point
proc measure::ngspice_faults {text} {
    set patterns {
        {(?i)\merror\M}
        {(?i)\mfatal\M}
        {(?i)transient op}
        {(?i)simulation\(s\) aborted}
        {(?i)iteration limit}
        {(?i)no convergence}
        {(?i)timestep too small}
        {(?i)could not be simulated}
        {(?i)undefined parameter}
        {(?i)unable to open}
        {(?i)no such (command|device|vector)}
        {(?i)is not a valid .* line, ignored}
        {(?i)too (few|many) parameters for subcircuit}
    }
    set faults {}
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[regexp $pattern $line]} {
                lappend faults [string trim $line]
                break
            }
        }
    }
    return $faults
}

# Parse the device table of an overstress listing
proc measure::show_table {text} {
    variable table_begin
    variable table_end

    set lines [split $text \n]
    set begin [lsearch -regexp $lines "^\\s*$table_begin\\s*\$"]
    set end [lsearch -regexp $lines "^\\s*$table_end\\s*\$"]
    if {$begin < 0} {
        fail "the listing holds no device table ($table_begin is missing)"
    }
    if {$end < $begin} {
        fail "the device table is cut short ($table_end is missing)"
    }

    set devices {}
    set name ""
    for {set index [expr {$begin + 1}]} {$index < $end} {incr index} {
        set line [lindex $lines $index]
        set words [regexp -all -inline {\S+} $line]
        set where "listing line [expr {$index + 1}]"
        if {[llength $words] == 0} {
            continue
        }

        # Start a device at its name
        set word [lindex $words 0]
        if {[llength $words] == 1 && [string index $word end] eq ":" && [string length $word] > 1} {
            set name [string range $word 0 end-1]
            if {[dict exists $devices $name]} {
                fail "device $name appears twice in the device table"
            }
            dict set devices $name {}
            continue
        }
        if {$name eq ""} {
            fail "cannot parse $where: \"[string trim $line]\""
        }

        # Take the model, the terminal voltages and the saturation voltage
        if {[llength $words] == 3 && [lindex $words 0] eq "model" && [lindex $words 1] eq "="} {
            set key model
            set value [lindex $words 2]
        } elseif {[llength $words] == 2 && [lindex $words 0] in {vgs vds vbs vdsat}} {
            set key [lindex $words 0]
            if {[catch {number [lindex $words 1]} value]} {
                fail "cannot parse $where: \"[string trim $line]\""
            }
        } else {
            fail "cannot parse $where: \"[string trim $line]\""
        }
        if {[dict exists $devices $name $key]} {
            fail "device $name has $key twice in the device table"
        }
        dict set devices $name $key $value
    }

    # Check that every device is complete, leaving vdsat to the checks that use it
    dict for {name fields} $devices {
        foreach key {model vgs vds vbs} {
            if {![dict exists $fields $key]} {
                fail "device $name has no $key in the device table"
            }
        }
    }
    return $devices
}

# Class a device by its kit name and its model
proc measure::device_class {instance model} {
    variable kit_class
    variable model_class

    set kit ""
    regexp {\.msky130_fd_pr__(\w+)$} $instance -> kit
    set base [regsub {\.[0-9]+$} [regsub {^.*:} $model ""] ""]

    set by_kit [expr {[dict exists $kit_class $kit] ? [dict get $kit_class $kit] : ""}]
    set by_model [expr {[dict exists $model_class $base] ? [dict get $model_class $base] : ""}]
    if {$kit ne "" && $by_kit eq ""} {
        fail "device [device_name $instance] is a sky130_fd_pr__$kit of no known class"
    }
    if {$by_kit ne "" && $by_model ne "" && $by_kit ne $by_model} {
        fail "device [device_name $instance] is a sky130_fd_pr__$kit but its model $base is of another class"
    }
    if {$by_kit ne ""} {
        return $by_kit
    }
    if {$by_model eq ""} {
        fail "device [device_name $instance] has model $base of no known class"
    }
    return $by_model
}

# Name a kit device by its subcircuit instance
proc measure::device_name {instance} {
    if {[regexp {^m\.(.+)\.msky130_fd_pr__\w+$} $instance -> path]} {
        return $path
    }
    return $instance
}

# Find the largest voltage between any two terminals
proc measure::terminal_peak {vgs vds vbs} {
    set pairs [dict create \
        vgs $vgs vds $vds vbs $vbs \
        vgd [expr {$vgs - $vds}] vbd [expr {$vbs - $vds}] vgb [expr {$vgs - $vbs}]]
    set peak -1
    dict for {pair volts} $pairs {
        if {abs($volts) > $peak} {
            set peak [expr {abs($volts)}]
            set worst $pair
        }
    }
    return [list $peak $worst]
}

# Pick the worst device of each class
proc measure::overstress_worst {devices} {
    variable limit
    variable class_label
    variable margin_step

    set worst {}
    dict for {instance fields} $devices {
        set class [device_class $instance [dict get $fields model]]
        lassign [terminal_peak [dict get $fields vgs] [dict get $fields vds] [dict get $fields vbs]] peak pair
        set margin [expr {round(([dict get $limit $class] - $peak) / $margin_step) * $margin_step}]
        if {![dict exists $worst $class] || $margin < [dict get $worst $class margin]} {
            dict set worst $class [dict create name [device_name $instance] volts $peak pair $pair margin $margin]
        }
    }

    # Require a device of every class
    foreach class [dict keys $limit] {
        if {![dict exists $worst $class]} {
            fail "the circuit has no [dict get $class_label $class] device"
        }
    }
    return $worst
}

# Judge an overstress listing and keep the devices inside one instance where a scope is given
proc measure::overstress_devices {listing {scope ""}} {
    set faults [ngspice_faults $listing]
    if {[llength $faults] > 0} {
        fail "ngspice reported: [lindex $faults 0]"
    }
    set devices [show_table $listing]
    if {$scope ne ""} {
        set prefix [string tolower $scope.]
        set devices [dict filter $devices script {instance fields} {
            string equal -length [string length $prefix] $prefix [string tolower [device_name $instance]]
        }]
        if {[dict size $devices] == 0} {
            fail "no device lies inside the instance $scope"
        }
    }
    return $devices
}

# Judge an overstress listing and pick its worst devices, inside one instance where a scope is given
proc measure::overstress_check {listing {scope ""}} {
    return [overstress_worst [overstress_devices $listing $scope]]
}

# Write the figures and the worst devices as lines of text
proc measure::overstress_report {worst} {
    variable class_label
    set lines [list \
        [figure margin_1v8 [dict get $worst 1v8 margin]] \
        [figure margin_5v [dict get $worst 5v margin]]]
    foreach class {1v8 5v} {
        lappend lines [format "worst %s device: %s at %.6g V (%s)" [dict get $class_label $class] \
            [dict get $worst $class name] [dict get $worst $class volts] [dict get $worst $class pair]]
    }
    return $lines
}

# Read the kit MOSFETs of each subcircuit in a netlist, by instance: drain, gate, source and model
proc measure::netlist_mosfets {text} {
    variable kit_class

    set lines [spice_lines $text]

    set cells {}
    set cell ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set cell [lindex $words 1]
            dict set cells $cell {}
            continue
        }
        if {$first eq ".ends"} {
            set cell ""
            continue
        }
        if {$cell eq "" || [string index $first 0] ne "x"} {
            continue
        }

        # The nets run up to the subcircuit's name, the last word before the first parameter
        set end [lsearch -glob $words *=*]
        if {$end < 0} {
            set end [llength $words]
        }
        set model [lindex $words $end-1]
        if {![regexp {^sky130_fd_pr__(\w+)$} $model -> kit] || ![dict exists $kit_class $kit]} {
            continue
        }
        set nets [lrange $words 1 $end-2]
        if {[llength $nets] != 4} {
            fail "$first in $cell is a $kit with [llength $nets] nets"
        }
        lassign $nets drain gate source
        dict set cells $cell $first [dict create drain $drain gate $gate source $source model $kit]
    }
    return $cells
}

# Find the source pair's fingers in the subcircuits of a flat netlist by the nets that join them.
# Gives {cell {prefix {m1 fingers m1c fingers}}}, where fingers is {leaf sign ...} and the sign
# turns the finger's listed vds into the Vsd that the pair is meant to have.
proc measure::netlist_source_fingers {mosfets} {
    variable source_mid
    variable source_vcas
    set found {}
    dict for {cell devices} $mosfets {
        dict for {leaf fields} $devices {
            dict with fields {}
            if {$drain eq $source} {
                continue
            }
            set prefix ""
            if {[regexp "^(.*_)?$source_mid\$" $drain -> prefix]} {
                set side drain
            } elseif {[regexp "^(.*_)?$source_mid\$" $source -> prefix]} {
                set side source
            } else {
                continue
            }

            # M1's drain and M1C's source are meant to be on MID
            if {$gate eq "$prefix$source_vcas"} {
                set label m1c
                set sign [expr {$side eq "source" ? 1 : -1}]
            } else {
                set label m1
                set sign [expr {$side eq "drain" ? 1 : -1}]
            }
            set list [expr {[dict exists $found $cell $prefix $label] ? [dict get $found $cell $prefix $label] : {}}]
            dict set found $cell $prefix $label [concat $list [list $leaf $sign]]
        }
    }
    return $found
}

# Find the source cell's pass device and cascode, as the one instance that holds both. Gives
# {m1 {instance sign ...} m1c {instance sign ...}}, one instance each unless the pair is found by
# its fingers in the netlist text.
proc measure::source_devices {devices {scope ""} {netlist ""}} {
    variable source_pair
    set where [expr {$scope eq "" ? "in the circuit" : "inside $scope"}]
    lassign [dict values $source_pair] first second

    # Index the devices by leaf name and parent instance
    set found {}
    set children {}
    dict for {instance fields} $devices {
        set path [split [string tolower [device_name $instance]] .]
        set parent [join [lrange $path 0 end-1] .]
        dict set found [lindex $path end] $parent $instance
        dict set children $parent [lindex $path end] $instance
    }
    if {![dict exists $found $first] && ![dict exists $found $second] && $netlist ne ""} {
        set mosfets [netlist_mosfets $netlist]
        set fingers [netlist_source_fingers $mosfets]
        if {[dict size $fingers] > 0} {
            return [source_fingers $fingers $mosfets $children $where]
        }
    }
    foreach leaf [list $first $second] {
        if {![dict exists $found $leaf]} {
            fail "no device $leaf lies $where"
        }
    }

    # Keep the parents that hold both
    set parents {}
    foreach parent [dict keys [dict get $found $first]] {
        if {[dict exists $found $second $parent]} {
            lappend parents $parent
        }
    }
    if {[llength $parents] == 0} {
        fail "no instance $where holds both $first and $second"
    }
    if {[llength $parents] > 1} {
        fail "more than one instance $where holds $first and $second: [join [lsort $parents] {, }]"
    }

    set parent [lindex $parents 0]
    set pair {}
    dict for {label leaf} $source_pair {
        dict set pair $label [list [dict get $found $leaf $parent] 1]
    }
    return $pair
}

# Place the fingers of a flat netlist's source pair in the one instance whose MOSFETs are exactly
# those of the subcircuit that holds them
proc measure::source_fingers {fingers mosfets children where} {
    variable source_mid
    set matches {}
    dict for {cell prefixes} $fingers {
        dict for {prefix pair} $prefixes {
            if {![dict exists $pair m1] || ![dict exists $pair m1c]} {
                fail "the fingers on $prefix$source_mid in $cell are not both a pass device and a cascode"
            }
        }
        set leaves [lsort [dict keys [dict get $mosfets $cell]]]
        dict for {parent held} $children {
            if {[lsort [dict keys $held]] eq $leaves} {
                dict for {prefix pair} $prefixes {
                    lappend matches [list $parent $prefix $pair]
                }
            }
        }
    }
    if {[llength $matches] == 0} {
        fail "no instance $where holds the fingers on the source cell's net $source_mid"
    }
    if {[llength $matches] > 1} {
        set names [lmap match $matches {format %s.%s%s {*}[lrange $match 0 1] $source_mid}]
        fail "more than one instance $where holds fingers on $source_mid: [join [lsort $names] {, }]"
    }

    lassign [lindex $matches 0] parent prefix pair
    set result {}
    foreach label {m1 m1c} {
        set instances {}
        foreach {leaf sign} [dict get $pair $label] {
            lappend instances [dict get $children $parent $leaf] $sign
        }
        dict set result $label $instances
    }
    return $result
}

# Give the Vsd margin of the source pair, its drain voltage less its saturation voltage, and of
# a pair drawn in fingers the least over them
proc measure::source_margins {devices {scope ""} {netlist ""}} {
    set margins {}
    dict for {label instances} [source_devices $devices $scope $netlist] {
        set least ""
        foreach {instance sign} $instances {
            set fields [dict get $devices $instance]
            if {![dict exists $fields vdsat]} {
                fail "device $instance has no vdsat in the device table"
            }
            set vdsat [dict get $fields vdsat]
            if {$vdsat <= 0} {
                fail "device $instance has vdsat [format %g $vdsat] V, which is no saturation voltage"
            }

            # Show gives vds in the device's own polarity, so for a PMOS it is Vsd. A finger
            # extracted with drain and source exchanged lists it negative.
            set vsd [expr {$sign * [dict get $fields vds]}]
            set margin [expr {$vsd - $vdsat}]
            if {$least eq "" || $margin < [dict get $least margin]} {
                set least [dict create name [device_name $instance] vsd $vsd vdsat $vdsat margin $margin]
            }
        }
        dict set least fingers [expr {[llength $instances] / 2}]
        dict set margins $label $least
    }
    return $margins
}

# Write the Vsd margins as figures and lines of text
proc measure::source_report {margins} {
    set lines {}
    dict for {label fields} $margins {
        lappend lines [figure vsd_margin_$label [dict get $fields margin]]
    }
    set least ""
    dict for {label fields} $margins {
        set fingers [dict get $fields fingers]
        lappend lines [format "%s %s%s: Vsd %.6g V, vdsat %.6g V" [string toupper $label] \
            [dict get $fields name] [expr {$fingers > 1 ? " (least of $fingers fingers)" : ""}] \
            [dict get $fields vsd] [dict get $fields vdsat]]
        if {$least eq "" || [dict get $fields margin] < [dict get $margins $least margin]} {
            set least $label
        }
    }
    lappend lines [format "least Vsd margin: %s, %.6g V" [string toupper $least] [dict get $margins $least margin]]
    return $lines
}
