#!/usr/bin/env tclsh
# Datasheet characteristics

package require csv
package require json
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval datasheet {
    variable block characteristics
    variable table_header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    variable table_columns {about limit worst unit where least greatest status}
    variable values_header {row where value unit netlist}

    # Give these units an SI prefix, chosen per row from its limit
    variable prefixed_units {A V Hz s F}
    variable prefixes {-12 p -9 n -6 u -3 m 0 {} 3 k 6 M 9 G}
}

proc datasheet::read_text {path} {
    if {![file isfile $path]} {
        measure::fail "no such file: $path"
    }
    if {[catch {open $path r} channel]} {
        measure::fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Read signoff's table.md, one dict a row
proc datasheet::read_table {path} {
    variable table_header
    variable table_columns
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne $table_header} {
        measure::fail "$path does not begin with the header \"$table_header\""
    }
    if {![regexp {^(\|---)+\|$} [lindex $lines 1]]} {
        measure::fail "$path line 2 is not the table's rule"
    }

    set rows {}
    set line_number 2
    foreach line [lrange $lines 2 end] {
        incr line_number

        # Split on bars that are not escaped, then restore the escaped ones
        if {![regexp {^\| (.*) \|$} $line -> inner]} {
            measure::fail "$path line $line_number is not a table row: \"$line\""
        }
        set cells [lmap cell [split [string map [list "\\|" \x00] $inner] |] {
            string map [list \x00 |] [string trim $cell]
        }]
        if {[llength $cells] != [llength $table_columns]} {
            measure::fail "$path line $line_number has [llength $cells] cells, expected [llength $table_columns]"
        }
        set row [dict create line $line_number]
        foreach column $table_columns cell $cells {
            dict set row $column $cell
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        measure::fail "$path holds no rows"
    }
    return $rows
}

# Read signoff's values.csv, one dict a value
proc datasheet::read_values {path} {
    variable values_header
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[csv::split [lindex $lines 0]] ne $values_header} {
        measure::fail "$path does not begin with the header \"[join $values_header ,]\""
    }

    set values {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {[catch {csv::split $line} fields] || [llength $fields] != [llength $values_header]} {
            measure::fail "$path line $line_number is not a row of [llength $values_header] fields: \"$line\""
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq ""} {
            measure::fail "$path line $line_number names no row or no place: \"$line\""
        }
        if {$netlist ni {schematic configured layout}} {
            measure::fail "$path line $line_number has an unknown netlist \"$netlist\""
        }
        lappend values [dict create row $row where $where \
            value [measure::number $value "value on $path line $line_number"] unit $unit netlist $netlist]
    }
    return $values
}

# Read a limit as signoff writes it, as a dict of min and max
proc datasheet::parse_limit {text} {
    if {$text eq "no limit"} {
        return [dict create]
    }
    set limit [dict create]
    foreach part [split $text ,] {
        if {![regexp {^\s*at (least|most) (\S+)\s*$} $part -> word bar]} {
            measure::fail "limit \"$text\" is not of the form \"at least X\", \"at most Y\" or both"
        }
        set key [expr {$word eq "least" ? "min" : "max"}]
        if {[dict exists $limit $key]} {
            measure::fail "limit \"$text\" gives its $key twice"
        }
        dict set limit $key [measure::number $bar "limit \"$text\""]
    }
    return $limit
}

# Give a value's margin against a limit, negative when it misses
proc datasheet::margin {limit value} {
    set margins {}
    if {[dict exists $limit min]} {
        lappend margins [expr {$value - [dict get $limit min]}]
    }
    if {[dict exists $limit max]} {
        lappend margins [expr {[dict get $limit max] - $value}]
    }
    if {[llength $margins] == 0} {
        return 0.0
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Pick the least or greatest value, the first one on a tie
proc datasheet::extreme {values order} {
    set chosen {}
    foreach value $values {
        if {$chosen eq "" || [::tcl::mathop::$order [dict get $value value] [dict get $chosen value]]} {
            set chosen $value
        }
    }
    return $chosen
}

proc datasheet::corner_of {value} {
    regexp {^[^ ,]+} [dict get $value where] corner
    return $corner
}

# Pick the value with the least margin, the first one on a tie
proc datasheet::worst {limit values} {
    set chosen {}
    foreach value $values {
        if {$chosen eq "" || [margin $limit [dict get $value value]] < [margin $limit [dict get $chosen value]]} {
            set chosen $value
        }
    }
    return $chosen
}

# Find the project root and configuration of a run tree, which signoff leaves at ROOT/build/signoff/NAME/spec
proc datasheet::run_configuration {tree} {
    set parts [file split [file normalize $tree]]
    if {[llength $parts] < 5 || [lindex $parts end] ne "spec" || [lrange $parts end-3 end-2] ne {build signoff}} {
        measure::fail "$tree is not a run tree of the form ROOT/build/signoff/NAME/spec"
    }
    set root [file join {*}[lrange $parts 0 end-4]]

    # A run of signoff sim is named after its configuration and bench
    regsub {\.sim\..*$} [lindex $parts end-1] "" name
    return [list $root [file join $root signoff $name.toml]]
}

# Read the configuration's [[spec]] rows in signoff's order, included files first
proc datasheet::spec_rows {root path {depth 0}} {
    if {$depth > 8} {
        measure::fail "$path is included too deeply"
    }
    set rows {}
    set table ""
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        set where "$path line $line_number"
        if {[regexp {^\s*\[\[\s*([\w.]+)\s*\]\]} $line -> table]} {
            if {$table eq "spec"} {
                lappend rows [dict create name "" figure "" about "" where $where]
            }
            continue
        }
        if {[regexp {^\s*\[\s*([\w.]+)\s*\]} $line -> table]} {
            continue
        }

        # Follow includes, which come before any table
        if {$table eq "" && [regexp {^\s*include\s*=\s*(.*?)\s*(#.*)?$} $line -> value]} {
            set files [regexp -all -inline {"[^"]*"} $value]
            if {[llength $files] == 0} {
                measure::fail "$where includes nothing that can be read: $value"
            }
            foreach file $files {
                lappend rows {*}[spec_rows $root [file join $root [string trim $file \"]] [expr {$depth + 1}]]
            }
            continue
        }

        if {$table eq "spec" && [regexp {^\s*(name|figure|about)\s*=\s*(.*?)\s*$} $line -> key value]} {
            if {![regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $value -> text]} {
                measure::fail "$where gives $key as \"$value\", which is not a plain string"
            }
            set row [lindex $rows end]
            dict set row $key [string map {\\\" \" \\\\ \\} $text]
            lset rows end $row
        }
    }
    foreach row $rows {
        if {[dict get $row name] eq ""} {
            measure::fail "the \[\[spec\]\] row at [dict get $row where] has no name"
        }
    }
    return $rows
}

# Read why each row of a run has no value, from signoff's report beside the tree
proc datasheet::reasons {tree} {
    set path [file join [file dirname $tree] report.json]
    set text [read_text $path]
    if {[catch {json::json2dict $text} report]} {
        measure::fail "$path is not a signoff report: $report"
    }
    if {[catch {dict get $report checks spec} spec]} {
        measure::fail "$path holds no spec check"
    }
    set reasons {}
    foreach item [expr {[dict exists $spec items] ? [dict get $spec items] : {}}] {
        if {[dict exists $item name] && [dict exists $item text]} {
            dict set reasons [dict get $item name] [dict get $item text]
        }
    }
    foreach note [expr {[dict exists $spec notes] ? [dict get $spec notes] : {}}] {
        if {[regexp {^stretch row (\S+), not measured: (.*)$} $note -> name text]} {
            dict set reasons $name $text
        }
    }
    return $reasons
}

# Attach to each table row its configuration row and values, checking the table's own figures against them
proc datasheet::join_rows {table specs values path} {
    if {[llength $table] != [llength $specs]} {
        measure::fail "$path has [llength $table] rows, but its configuration has [llength $specs]"
    }
    set rows {}
    foreach row $table spec $specs {
        set where "$path line [dict get $row line]"
        set name [dict get $spec name]
        set about [expr {[dict get $spec about] eq "" ? $name : [dict get $spec about]}]
        if {[dict get $row about] ne $about} {
            measure::fail "$where is \"[dict get $row about]\", but the configuration's row there is $name, \"$about\""
        }
        set limit [parse_limit [dict get $row limit]]
        set status [dict get $row status]
        set stretch [regsub { \(stretch\)$} $status "" status]
        set own [lmap value $values {
            if {[dict get $value row] ne $name} continue
            set value
        }]
        dict set row name $name
        dict set row bench [regsub {\.[^.]*$} [dict get $spec figure] ""]
        dict set row figure [regsub {^[^.]*\.} [dict get $spec figure] ""]
        dict set row stretch $stretch
        dict set row limits $limit
        dict set row values $own

        # A row that no run measured has no values and no figures
        if {[dict get $row worst] eq ""} {
            if {$status ne "not measured" || [llength $own] > 0} {
                measure::fail "$where has no figure, yet its status is \"$status\" and it has [llength $own] values"
            }
            foreach column {where least greatest} {
                if {[dict get $row $column] ne ""} {
                    measure::fail "$where has no figure, yet gives its $column"
                }
            }
            lappend rows $row
            continue
        }

        if {[llength $own] == 0} {
            measure::fail "$where has figures, but there are no values of row $name"
        }
        set numbers [lmap value $own {dict get $value value}]
        set chosen [worst $limit $own]
        set checks [list \
            unit [dict get [lindex $own 0] unit] \
            worst [format %.5g [dict get $chosen value]] \
            least [format %.5g [tcl::mathfunc::min {*}$numbers]] \
            greatest [format %.5g [tcl::mathfunc::max {*}$numbers]]]
        foreach {column expected} $checks {
            if {[dict get $row $column] ne $expected} {
                measure::fail "$where gives $column \"[dict get $row $column]\", but the values of row $name give \"$expected\""
            }
        }
        foreach value $own {
            if {[dict get $value unit] ne [dict get $row unit]} {
                measure::fail "row $name mixes the units [dict get $row unit] and [dict get $value unit]"
            }
        }

        # Hold the status to the limit, so a table that disagrees with its values is caught
        if {[dict size $limit] == 0} {
            set expected measured
        } else {
            set expected [expr {[margin $limit [dict get $chosen value]] >= 0 ? "met" : "missed"}]
        }
        if {$status ne $expected && $status ne "$expected on the schematic"} {
            measure::fail "$where has the status \"$status\", but its worst value [format %.7g [dict get $chosen value]] is $expected"
        }
        dict set row status $expected
        lappend rows $row
    }

    set names [lmap row $rows {dict get $row name}]
    foreach value $values {
        if {[dict get $value row] ni $names} {
            measure::fail "the values of row [dict get $value row] belong to no row of $path"
        }
    }
    return $rows
}

# Name the run folders of one place of a bench: one, or each sample's
proc datasheet::point_folders {bench_folder where} {
    if {[regexp {^(.+), \S+ of (\d+) samples$} $where -> point count]} {
        set base [regsub -all {[^\w.+-]} $point _]
        set folders [glob -nocomplain -types d -directory $bench_folder ${base}_sample_*]
        if {[llength $folders] != $count} {
            measure::fail "$bench_folder holds [llength $folders] sample runs at $point, not $count"
        }
        return [lsort $folders]
    }
    set folder [file join $bench_folder [regsub -all {[^\w.+-]} $where _]]
    if {![file isdirectory $folder]} {
        measure::fail "no run folder $folder"
    }
    return [list $folder]
}

# Tell where a value comes from: the model, the extracted core or the schematic. The model bench
# also prints its block simulations of the core, which are the transistors' own figures.
proc datasheet::value_source {bench_folder figure value} {
    if {[file tail $bench_folder] eq "model" && [regexp {(^|_)(model|error)(_|$)} $figure]} {
        return model
    }
    if {[dict get $value netlist] eq "layout"} {
        return extracted
    }
    set marks [lsort -unique [lmap folder [point_folders $bench_folder [dict get $value where]] {
        measure::extracted_core $folder
    }]]
    if {[llength $marks] > 1} {
        measure::fail "the runs of [file tail $bench_folder] at [dict get $value where] mix the extracted core and the schematic"
    }
    return [expr {$marks ? "extracted" : "schematic"}]
}

# Choose a row's SI prefix from its limit, and none for a limit of zero
proc datasheet::scale {row} {
    variable prefixed_units
    variable prefixes
    set unit [dict get $row unit]
    set sizes [lmap bar [dict values [dict get $row limits]] {expr {abs($bar)}}]
    if {$unit ni $prefixed_units || [llength $sizes] == 0 || [tcl::mathfunc::max {*}$sizes] == 0} {
        return [list 1.0 $unit]
    }
    set size [tcl::mathfunc::max {*}$sizes]
    set power [expr {min(9, max(-12, 3 * int(floor(log10($size) / 3.0))))}]
    return [list [expr {10.0 ** -$power}] "[dict get $prefixes $power]$unit"]
}

proc datasheet::figure {number factor} {
    return [format %.5g [expr {$number * $factor}]]
}

# Turn a joined row into the datasheet's cells
proc datasheet::characteristic {tree row} {
    lassign [scale $row] factor unit
    set limits [dict get $row limits]
    set words {}
    foreach {key word} {min "at least" max "at most"} {
        if {[dict exists $limits $key]} {
            lappend words "$word [figure [dict get $limits $key] $factor]"
        }
    }
    set about [dict get $row about]
    if {[dict get $row stretch] && ![string match "*(stretch)" $about]} {
        append about " (stretch)"
    }
    set line [dict create about $about limit [expr {[llength $words] ? [join $words ", "] : "none"}] unit $unit]

    # Keep a row without values, with signoff's reason
    if {[llength [dict get $row values]] == 0} {
        return [dict merge $line [dict create least "" typical "" greatest "" \
            status "not measured: [dict get $row reason]" source ""]]
    }

    set bench_folder [file join $tree [dict get $row bench]]
    set values [dict get $row values]
    set least [extreme $values <]
    set greatest [extreme $values >]
    set typical [worst $limits [lmap value $values {
        if {[corner_of $value] ne "tt"} continue
        set value
    }]]

    # Name one source when the figures agree, and each figure's otherwise
    set sources {}
    foreach {word value} [list least $least typical $typical greatest $greatest] {
        if {$value ne ""} {
            dict set sources $word [value_source $bench_folder [dict get $row figure] $value]
        }
    }
    set kinds [lsort -unique [dict values $sources]]
    if {[llength $kinds] == 1} {
        set source $kinds
    } else {
        set source [join [lmap kind $kinds {
            format "%s (%s)" $kind [join [dict keys [dict filter $sources value $kind]] ", "]
        }] ", "]
    }

    set worst [worst $limits $values]
    switch -- [dict get $row status] {
        met {set status met}
        missed {
            set status "[expr {[dict get $row stretch] ? "missed" : "open"}] at [figure [dict get $worst value] $factor] $unit"
        }
        default {set status measured}
    }
    return [dict merge $line [dict create \
        least [figure [dict get $least value] $factor] \
        typical [if {$typical eq ""} {string cat n/a} else {figure [dict get $typical value] $factor}] \
        greatest [figure [dict get $greatest value] $factor] \
        status $status source $source]]
}

# Read one run tree into datasheet lines
proc datasheet::tree_lines {tree} {
    if {![file isdirectory $tree]} {
        measure::fail "no run tree at $tree"
    }
    set table_path [file join $tree table.md]
    set values_path [file join $tree values.csv]
    lassign [run_configuration $tree] root configuration
    set rows [join_rows [read_table $table_path] [spec_rows $root $configuration] [read_values $values_path] $table_path]

    # Take the reasons only where a row has no value, so a run of signoff sim needs no report
    if {[llength [lsearch -all -exact [lmap row $rows {llength [dict get $row values]}] 0]] > 0} {
        set reasons [reasons $tree]
        set rows [lmap row $rows {
            if {[llength [dict get $row values]] == 0} {
                if {![dict exists $reasons [dict get $row name]]} {
                    measure::fail "the report of $tree gives no reason why row [dict get $row name] has no value"
                }
                dict set row reason [dict get $reasons [dict get $row name]]
            }
            set row
        }]
    }
    return [lmap row $rows {characteristic $tree $row}]
}

# Write the lines as a markdown table with the run under it
proc datasheet::table_text {lines run} {
    set text [list \
        "| Characteristic | Limit | Least | Typical | Greatest | Unit | Status | Source |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach line $lines {
        set cells [lmap column {about limit least typical greatest unit status source} {
            string map {| \\|} [dict get $line $column]
        }]
        lappend text "| [join $cells { | }] |"
    }
    lappend text "" "Figures from the $run. Typical is the worst figure at tt (n/a where the row is not run at tt),\
        and least and greatest are taken over every corner and condition of the row."
    return [join $text \n]
}

# Name the lines that bound a generated block
proc datasheet::markers {name} {
    if {![regexp {^[a-z]+( [a-z]+)*$} $name]} {
        measure::fail "block name \"$name\" is not lower-case words"
    }
    return [list "<!-- $name: begin (generated by tools/datasheet.tcl) -->" "<!-- $name: end -->"]
}

# Replace the text between the markers of a document
proc datasheet::replace_block {document block {name ""}} {
    if {$name eq ""} {
        set name $datasheet::block
    }
    lassign [markers $name] begin_marker end_marker
    set lines [split [read_text $document] \n]
    foreach marker [list $begin_marker $end_marker] {
        set found [lsearch -all -exact $lines $marker]
        if {[llength $found] != 1} {
            measure::fail "$document holds the line \"$marker\" [llength $found] times, expected once"
        }
    }
    set begin [lsearch -exact $lines $begin_marker]
    set end [lsearch -exact $lines $end_marker]
    if {$end < $begin} {
        measure::fail "$document has its end marker before its begin marker"
    }
    set text [join [concat [lrange $lines 0 $begin] [split $block \n] [lrange $lines $end end]] \n]
    set channel [open $document w]
    puts -nonewline $channel $text
    close $channel
}

proc datasheet::main {arguments} {
    variable block

    # Take the regulator's two trees, or with -block any number of trees into a block of that name
    set name $block
    if {[lindex $arguments 0] eq "-block" && [llength $arguments] >= 5} {
        set name [lindex $arguments 1]
        set trees [lrange $arguments 2 end-2]
    } elseif {[llength $arguments] == 4} {
        set trees [lrange $arguments 0 1]
    } else {
        measure::fail "usage: tclsh tools/datasheet.tcl REGULATOR_RUNS CORE_RUNS DOCUMENT \"RUN NAME\",\
            or tclsh tools/datasheet.tcl -block NAME RUNS ?RUNS ...? DOCUMENT \"RUN NAME\""
    }
    lassign [lrange $arguments end-1 end] document run
    if {[string trim $run] eq ""} {
        measure::fail "the run has no name"
    }
    markers $name

    # Read every tree before the document is touched
    set lines {}
    foreach tree $trees {
        set found [tree_lines $tree]
        puts "datasheet: [llength $found] rows from $tree"
        lappend lines {*}$found
    }
    replace_block $document [table_text $lines $run] $name
    puts "datasheet: wrote [llength $lines] rows into the $name of $document"
    foreach line $lines {
        if {![string match met* [dict get $line status]]} {
            puts "datasheet: [dict get $line status]: [dict get $line about]"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::main datasheet {
        datasheet::main $argv
    }
}
