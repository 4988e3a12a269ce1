#!/usr/bin/env tclsh
# Short benches at the crossings

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval crossings {
    # Name, process, VIN, temperature and passives of each crossing
    variable corners {
        {tt_high tt 3.6 27 high}
        {tt_low tt 3.6 27 low}
        {ss_low ss 3.0 -40 low}
        {ff_high ff 5.5 125 high}
        {sf_3v0 sf 3.0 27 typical}
        {sf_5v5 sf 5.5 27 typical}
        {fs_3v0 fs 3.0 27 typical}
        {fs_5v5 fs 5.5 27 typical}
    }

    # Rows of the specification that each bench answers
    variable rows {
        psr {psr}
        emission {emission}
        step {load_step}
        loop {pm_voltage pm_current crossover_current}
    }

    variable project signoff/alphashunt.toml
    variable folder build/crossings
    variable document doc/crossings.rst
    variable cores 2
}

# Write the configuration that adds the crossings to the project's
proc crossings::config_text {include corners} {
    set lines [list "include = \"$include\""]
    foreach corner $corners {
        if {[llength $corner] != 5} {
            measure::fail "a corner needs name, process, VIN, temperature and passives, not \"$corner\""
        }
        lassign $corner name process vdd temp passives
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            measure::fail "corner name \"$name\" is not a plain word"
        }
        if {$process ni {tt ss ff sf fs}} {
            measure::fail "corner $name has process \"$process\", not one of tt ss ff sf fs"
        }
        if {$passives ni {typical low high}} {
            measure::fail "corner $name has passives \"$passives\", not typical, low or high"
        }
        set vdd [measure::number $vdd "VIN of corner $name"]
        set temp [measure::number $temp "temperature of corner $name"]
        lappend lines "" {[[corner]]} "name = \"$name\"" "process = \"$process\"" \
            [format "vdd = %.6g" $vdd] [format "temp = %.6g" $temp]

        # Move resistors and capacitors together, as the kit's corners do
        if {$passives ne "typical"} {
            lappend lines "res = \"$passives\"" "cap = \"$passives\""
        }
    }
    return "[join $lines \n]\n"
}

# Read the row lines that signoff sim prints
proc crossings::parse_rows {text} {
    set results [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {![string match "row *" $line]} {
            continue
        }
        set where "sim output line $line_number"
        if {![regexp {^row ([\w.+-]+), (not measured|measured|met|missed)( on the schematic)?: (.*)$} \
                $line -> name status schematic rest]} {
            measure::fail "cannot read $where: \"$line\""
        }
        if {[dict exists $results $name]} {
            measure::fail "row $name is printed twice ($where)"
        }
        set result [dict create status $status netlist [expr {$schematic ne "" ? "schematic" : "configured"}]]

        # Keep the reason of a row with no value
        if {$status eq "not measured"} {
            dict set result fault [string trim $rest]
            dict set results $name $result
            continue
        }
        if {![regexp {^(\S+)(?: (\S+))? \((at (?:least|most) [^)]+)\) at (\S+)(?: ([^;]*))?(?:; .*)?$} \
                $rest -> value unit limits corner conditions]} {
            measure::fail "cannot read row $name on $where: \"$rest\""
        }
        dict set result value [measure::number $value "row $name on $where"]
        dict set result unit $unit
        dict set result limits $limits
        dict set result corner $corner
        dict set result conditions [string trim $conditions]
        dict set results $name $result
    }
    return $results
}

# Take the rows that a bench answers, each at the corner that was asked for
proc crossings::select {results names corner} {
    set chosen [dict create]
    foreach name $names {
        if {![dict exists $results $name]} {
            measure::fail "signoff printed no row $name at $corner"
        }
        set result [dict get $results $name]
        if {[dict get $result status] ne "not measured" && [dict get $result corner] ne $corner} {
            measure::fail "row $name was judged at [dict get $result corner], not at $corner"
        }
        dict set chosen $name $result
    }
    return $chosen
}

# Read the version line of signoff
proc crossings::parse_version {text} {
    if {![regexp -line {^signoff (\d[\w.-]*)\s*$} $text -> version]} {
        measure::fail "cannot read the signoff version from \"[string trim $text]\""
    }
    return $version
}

# List the cases that did not meet their limits
proc crossings::misses {cases} {
    set missed {}
    foreach case $cases {
        lassign $case corner name result
        if {[dict get $result status] ni {met measured}} {
            lappend missed "$name at $corner ([dict get $result status])"
        }
    }
    return $missed
}

# Lay out a reStructuredText simple table
proc crossings::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            measure::fail "table row \"$row\" has [llength $row] cells, expected [llength $header]"
        }
        set column 0
        foreach cell $row {
            if {$cell eq ""} {
                measure::fail "table row \"$row\" has an empty cell"
            }
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [format_row $header $widths] $rule]
    foreach row $rows {
        lappend lines [format_row $row $widths]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc crossings::format_row {cells widths} {
    set words {}
    foreach cell $cells width $widths {
        lappend words [format "%-*s" $width $cell]
    }
    return [string trimright [join $words "  "]]
}

# Fill a paragraph to 78 columns
proc crossings::wrap {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return [join $lines \n]
}

# Print a figure with four digits, and large ones in full
proc crossings::figure_text {value} {
    if {abs($value) >= 1e4} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

# Give one case as a row of the results table
proc crossings::result_row {case} {
    lassign $case corner name result
    if {[dict get $result status] eq "not measured"} {
        return [list $corner $name - - - - "not measured"]
    }
    set unit [dict get $result unit]
    set conditions [dict get $result conditions]
    return [list $corner $name [dict get $result limits] [figure_text [dict get $result value]] \
        [expr {$unit eq "" ? "-" : $unit}] [expr {$conditions eq "" ? "-" : $conditions}] [dict get $result status]]
}

# Say how many cases missed their limits
proc crossings::verdict {cases} {
    set missed [misses $cases]
    if {[llength $missed] == 0} {
        return "Every case met its limit."
    }
    return "[llength $missed] of [llength $cases] cases did not meet their limits: [join $missed {, }]."
}

# Name the run's commit, and whether the work tree differed from it
proc crossings::commit_text {run} {
    set commit [dict get $run commit]
    if {[dict get $run dirty]} {
        append commit ", with uncommitted changes in cells, benches, signoff or tools"
    }
    return $commit
}

# Write the record of the run
proc crossings::document_text {corners cases run} {
    set corner_rows {}
    foreach corner $corners {
        lassign $corner name process vdd temp passives
        lappend corner_rows [list $name $process [format %.1f $vdd] [format %g $temp] $passives]
    }

    set result_rows {}
    set netlists {}
    foreach case $cases {
        dict set netlists [dict get [lindex $case 2] netlist] 1
        lappend result_rows [result_row $case]
    }
    if {[dict keys $netlists] eq "schematic"} {
        set source "the schematic netlists"
    } else {
        set source "the netlists that the configuration names, schematic or extracted as signoff sim reported for each row"
    }

    set verdict [verdict $cases]
    set commit [commit_text $run]

    # Assemble paragraphs, tables and literal blocks
    set blocks [list \
        "Crossings\n=========" \
        [wrap "The five sign-off corners pair slow transistors with high passives and fast transistors with low\
            passives. The crossings pair them the other way, run the typical transistors with both passive\
            corners, and run the skewed processes (sf and fs) at both ends of the supply range. The psr,\
            emission, step and loop benches are run once at each crossing, outside CI, because they are the\
            shortest benches that hold the rejection, emission, load-step and stability rows."] \
        "Corners\n-------" \
        [table {Corner Process {VIN (V)} {Temperature (C)} Passives} $corner_rows] \
        [wrap "The slow and fast crossings keep the temperature and supply of ss_cold and ff_hot, so that only\
            the passives change against a corner that is signed off. Every other crossing is at 27 C."] \
        "Results\n-------" \
        [wrap "Every figure below comes from $source, in the run given under Run. Each is the worst value over\
            the row's load and load-capacitance conditions at that crossing, as signoff sim reported it, against\
            the specification's limit for the row. A row that signoff could not measure counts as not met."] \
        [table {Corner Row Limit Worst Unit Where Result} $result_rows] \
        [wrap $verdict] \
        "Run\n---" \
        [wrap "The figures were made at commit $commit, with signoff [dict get $run version], by this command::"] \
        "    [dict get $run command]" \
        [wrap "It writes [dict get $run config], which includes the project's configuration and adds the\
            crossings as corners, checks it with ``signoff validate``, and then runs each bench at each\
            crossing as::"] \
        "    [dict get $run sim]" \
        [wrap "The decks and logs of every run are kept in build/crossings/. You can repeat the run with\
            ``make crossings``, which rewrites this file."]]
    return "[join $blocks \n\n]\n"
}

# Run one bench at one corner and return what signoff printed
proc crossings::run_sim {command} {
    lassign [measure::run_command $command] status output

    # Note that signoff sim exits with 1 when a row misses, so only another status means that it could not run.
    if {$status ni {0 1}} {
        measure::fail "[join $command] exited with $status:\n[string trim $output]"
    }
    return $output
}

# Write a configuration into the run's folder and check it, and name it, the signoff version and the commit
proc crossings::write_config {program folder name text} {
    file mkdir $folder
    set config [file join $folder $name]
    set channel [open $config w]
    puts -nonewline $channel $text
    close $channel
    puts "$program: checking $config"
    if {[catch {exec signoff validate $config 2>@1} message]} {
        measure::fail "signoff validate refused $config: $message"
    }
    set version [parse_version [exec signoff --version 2>@1]]
    return [list $config $version {*}[measure::commit {cells benches signoff tools}]]
}

# Run each bench at each corner, keeping what signoff printed, and give the cases of its rows
proc crossings::run_rows {program config corners rows folder cores} {
    set cases {}
    foreach name $corners {
        dict for {bench names} $rows {
            set out [file join $folder runs $name $bench]
            set command [list signoff sim -j $cores --out $out $config $bench --corner $name]
            puts "$program: $bench at $name"
            set output [run_sim $command]
            set channel [open $out.txt w]
            puts -nonewline $channel $output
            close $channel
            set results [select [parse_rows $output] $names $name]
            dict for {row result} $results {
                if {[dict get $result status] eq "not measured"} {
                    puts "  $row not measured: [dict get $result fault]"
                } else {
                    puts [format "  %s %s: %.6g %s (%s)" $row [dict get $result status] \
                        [dict get $result value] [dict get $result unit] [dict get $result limits]]
                }
                lappend cases [list $name $row $result]
            }
        }
    }
    return $cases
}

# Write the record, failures too, then fail where a case missed its limit
proc crossings::record {program document text cases} {
    set channel [open $document w]
    puts -nonewline $channel $text
    close $channel
    puts "$program: wrote $document"

    set missed [misses $cases]
    if {[llength $missed] > 0} {
        measure::fail "[llength $missed] of [llength $cases] cases did not meet their limits: [join $missed {; }]"
    }
    puts "$program: all [llength $cases] cases met their limits"
}

proc crossings::main {argv} {
    variable corners
    variable rows
    variable project
    variable folder
    variable document
    variable cores

    if {[llength $argv] != 0} {
        measure::fail "usage: tclsh tools/crossings.tcl (from the project's root; writes $document)"
    }
    if {![file isfile $project]} {
        measure::fail "no $project here; run from the project's root"
    }

    # Write and check the configuration
    lassign [write_config crossings $folder alphashunt_crossings.toml [config_text $project $corners]] \
        config version commit dirty

    # Run each bench at each crossing
    set cases [run_rows crossings $config [lmap corner $corners {lindex $corner 0}] $rows $folder $cores]

    # Write the record, failures too
    set run [dict create \
        command "tclsh tools/crossings.tcl" \
        sim "signoff sim -j $cores --out $folder/runs/CORNER/BENCH $config BENCH --corner CORNER" \
        version $version commit $commit dirty $dirty config $config]
    record crossings $document [document_text $corners $cases $run] $cases
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::main crossings {
        crossings::main $argv
    }
}
