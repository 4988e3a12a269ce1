# Datasheet table tests

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
source [file join $root tools datasheet.tcl]
set scratch [scratch_folder datasheet]

# Make a run folder with the cells that signoff would have written
proc make_folder {tree bench point cells} {
    set folder [file join $tree $bench $point]
    file mkdir $folder
    write_file [file join $folder cells.spice] \
        [string map [list BENCH $bench] [read_file [file join $::cases datasheet_$cells.spice]]]
    return $folder
}

# Make both run trees of a project root, with their configurations and report
proc make_run {root {values ""}} {
    if {$values eq ""} {
        set values [file join $::cases datasheet_values.csv]
    }
    set regulator [file join $root build signoff alphashunt spec]
    set core [file join $root build signoff alphashunt_core spec]
    file mkdir $regulator $core [file join $root signoff]
    foreach {case path} [list \
        datasheet_limits.toml signoff/alphashunt.limits.toml \
        datasheet_regulator.toml signoff/alphashunt.toml \
        datasheet_core.toml signoff/alphashunt_core.toml \
        datasheet_report.json build/signoff/alphashunt/report.json \
        datasheet_table.md build/signoff/alphashunt/spec/table.md \
        datasheet_core_table.md build/signoff/alphashunt_core/spec/table.md \
        datasheet_core_values.csv build/signoff/alphashunt_core/spec/values.csv] {
        file copy -force [file join $::cases $case] [file join $root $path]
    }
    file copy -force $values [file join $regulator values.csv]

    foreach point {tt_cload_0_iload_0.001 tt_cload_2e-10_iload_0.001 ss_cold_cload_0_iload_0.001 ff_hot_cload_0_iload_0.001} {
        make_folder $regulator psr $point extracted
    }
    foreach point {tt_iload_0.0001 tt_iload_0.005 ss_cold_iload_0.005 ff_hot_iload_0.005} {
        make_folder $regulator emission $point schematic
    }
    foreach point {tt_iload_0.001 ff_hot_iload_0.001} {
        make_folder $regulator model $point extracted
    }

    # A second bench at the start-up's places, with the schematic, shows that the bench is taken from the row's figure
    foreach point {tt_cload_0_iload_0 ss_cold_cload_0_iload_0} {
        make_folder $regulator startup $point extracted
        make_folder $regulator late_vref $point schematic
    }
    foreach sample {1 2 3} {
        make_folder $regulator ramp ss_cold_cload_0_sample_$sample extracted
    }
    make_folder $regulator line tt_iload_0.005 schematic
    make_folder $regulator line ss_cold_iload_0.005 extracted

    # The core's netlist column says layout, so its schematic cells file is not read
    make_folder $core psr tt_cload_0_iload_0.001 schematic
    make_folder $core psr ff_hot_3v0_cload_0_iload_0.001 schematic
    return [list $regulator $core]
}

# Give the cells of each line in the order of the datasheet's columns
proc cells {lines} {
    lmap line $lines {
        lmap column {about limit least typical greatest unit status source} {dict get $line $column}
    }
}

proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return $message
}

set expected_regulator [lmap line {
    {{Supply rejection, least from DC to 100 MHz} {at least 30} 35 39.25 45 dB met extracted}
    {{Supply rejection, least from DC to 100 MHz (stretch)} {at least 40} 35 39.25 45 dB {missed at 35 dB} extracted}
    {{Supply current over load current, greatest from 1 MHz to 100 MHz} {at most -20} -35 -27.5 -22 dB met schematic}
    {{Input current at zero load, settled} {at most 700} 332 332 332 uA met extracted}
    {{Model against transistors, supply rejection at 1 MHz} {at most 3} 1.25 1.25 2.5 dB met model}
    {{Output peak after a 10 us supply ramp} {at most 1.95} 1.81 1.84 1.84 V met extracted}
    {{Least shunt current over the load ramp, mean less 3 sigma of mismatch} {at least 50} 45 n/a 65 uA {open at 45 uA} extracted}
    {{Output deviation for a supply step | from 3.0 V to 5.5 V} {at most 79} 13 13 21 mV met {extracted (greatest), schematic (least, typical)}}
    {{Output admittance of the source at 1 MHz} {at most 30} {} {} {} uS {not measured: there is no [[bench]] named source yet} {}}
} {set line}]

# Limits and worst values

test datasheet-limit {limits are read as signoff writes them} -body {
    list [datasheet::parse_limit "at least 30"] [datasheet::parse_limit "at most -20"] \
        [datasheet::parse_limit "at least 1.728, at most 1.872"] [datasheet::parse_limit "no limit"]
} -result {{min 30.0} {max -20.0} {min 1.728 max 1.872} {}}

test datasheet-limit-garbled {a limit in other words is refused} -body {
    refusal {datasheet::parse_limit "above 30"}
} -result {limit "above 30" is not of the form "at least X", "at most Y" or both}

test datasheet-worst-forward {the worst against a least limit is the lower value, given first} -body {
    set values [list [dict create value 32.0 where a] [dict create value 35.0 where b]]
    dict get [datasheet::worst {min 30.0} $values] where
} -result a

test datasheet-worst-reverse {the worst against a least limit is the lower value, given last} -body {
    set values [list [dict create value 35.0 where b] [dict create value 32.0 where a]]
    dict get [datasheet::worst {min 30.0} $values] where
} -result a

test datasheet-worst-most {the worst against a most limit is the higher value, in both orders} -body {
    set low [dict create value -31.0 where low]
    set high [dict create value -22.0 where high]
    list [dict get [datasheet::worst {max -20.0} [list $low $high]] where] \
        [dict get [datasheet::worst {max -20.0} [list $high $low]] where]
} -result {high high}

test datasheet-extremes {least and greatest do not depend on the order} -body {
    set low [dict create value 13.0 where low]
    set high [dict create value 21.0 where high]
    lmap order {< >} {
        list [dict get [datasheet::extreme [list $low $high] $order] where] \
            [dict get [datasheet::extreme [list $high $low] $order] where]
    }
} -result {{low low} {high high}}

# Whole trees

test datasheet-regulator {every row of the regulator's run has its known figures, status and source} -body {
    lassign [make_run [file join $scratch regulator]] regulator core
    cells [datasheet::tree_lines $regulator]
} -result $expected_regulator

test datasheet-reversed {each row's values in the reverse order give the same lines} -body {
    set lines [lrange [split [read_file [file join $cases datasheet_values.csv]] \n] 1 end-1]
    set reversed [list row,where,value,unit,netlist]
    set names [lsort -unique [lmap line $lines {lindex [split $line ,] 0}]]
    foreach name $names {
        lappend reversed {*}[lreverse [lsearch -all -inline -glob $lines "$name,*"]]
    }
    write_file [file join $scratch reversed.csv] "[join $reversed \n]\n"
    lassign [make_run [file join $scratch reversed] [file join $scratch reversed.csv]] regulator core
    cells [datasheet::tree_lines $regulator]
} -result $expected_regulator

test datasheet-core {the core's layout column marks its figure extracted, and a stretch mark is not doubled} -body {
    lassign [make_run [file join $scratch core]] regulator core
    cells [datasheet::tree_lines $core]
} -result {{{Supply rejection of the drawn core (stretch)} {at least 30} 38 38.6 38.6 dB met extracted}}

test datasheet-model-bench {the model bench's comparison is the model's, and its block simulations are the core's} -body {
    set tree [file join $scratch model_bench]
    file delete -force $tree
    set extracted [make_folder $tree model tt_iload_0.001 extracted]
    set schematic [make_folder $tree model ff_hot_iload_0.001 schematic]
    set value [dict create where "tt iload=0.001" netlist schematic]
    set other [dict create where "ff_hot iload=0.001" netlist schematic]
    list [datasheet::value_source [file join $tree model] psr_1mhz_error_db $value] \
        [datasheet::value_source [file join $tree model] emission_1mhz_model_db $other] \
        [datasheet::value_source [file join $tree model] gm_ota_us $value] \
        [datasheet::value_source [file join $tree model] gm_ota_us $other]
} -result {model model extracted schematic}

test datasheet-schematic-bench {a bench run on the schematic is marked so} -body {
    lassign [make_run [file join $scratch schematic]] regulator core
    foreach folder [glob -directory [file join $regulator psr] *] {
        make_folder $regulator psr [file tail $folder] schematic
    }
    lindex [cells [datasheet::tree_lines $regulator]] 0 end
} -result schematic

# Refusals

test datasheet-no-reason {a row with no value and no report of why is refused} -body {
    lassign [make_run [file join $scratch noreport]] regulator core
    file delete [file join [file dirname $regulator] report.json]
    refusal {datasheet::tree_lines $regulator}
} -match glob -result {no such file: *noreport/build/signoff/alphashunt/report.json}

test datasheet-garbled-report {a report that is not JSON is refused} -body {
    lassign [make_run [file join $scratch badreport]] regulator core
    write_file [file join [file dirname $regulator] report.json] "checks: none\n"
    refusal {datasheet::tree_lines $regulator}
} -match glob -result {*badreport/build/signoff/alphashunt/report.json is not a signoff report: *}

test datasheet-garbled-fields {a values line with a field missing is refused} -body {
    lassign [make_run [file join $scratch fields] [file join $cases datasheet_garbled_fields.csv]] regulator core
    refusal {datasheet::tree_lines $regulator}
} -match glob -result {*values.csv line 12 is not a row of 5 fields: "emission,ss_cold iload=0.005,-22.0,dB"}

test datasheet-garbled-value {a value that is not a number is refused} -body {
    lassign [make_run [file join $scratch value] [file join $cases datasheet_garbled_value.csv]] regulator core
    refusal {datasheet::tree_lines $regulator}
} -match glob -result {value on *values.csv line 17 is not a number: "1.8.4"}

test datasheet-garbled-table {a table line with a cell missing is refused} -body {
    lassign [make_run [file join $scratch table]] regulator core
    set path [file join $regulator table.md]
    write_file $path [string map {"| 1.81 | 1.84 | met on the schematic |" "| 1.81 | met on the schematic |"} [read_file $path]]
    refusal {datasheet::tree_lines $regulator}
} -match glob -result {*table.md line 8 has 7 cells, expected 8}

test datasheet-configuration-of-sim {a run of signoff sim finds its configuration by the name before .sim.} -body {
    datasheet::run_configuration /project/build/signoff/alphashunt.sim.psr/spec
} -result {/project /project/signoff/alphashunt.toml}

test datasheet-missing-values {a tree without its values is refused} -body {
    lassign [make_run [file join $scratch novalues]] regulator core
    file delete [file join $regulator values.csv]
    refusal {datasheet::tree_lines $regulator}
} -match glob -result {no such file: *novalues/build/signoff/alphashunt/spec/values.csv}

test datasheet-missing-table {a tree without its table is refused} -body {
    lassign [make_run [file join $scratch notable]] regulator core
    file delete [file join $regulator table.md]
    refusal {datasheet::tree_lines $regulator}
} -match glob -result {no such file: *notable/build/signoff/alphashunt/spec/table.md}

test datasheet-missing-configuration {a tree whose configuration is gone is refused} -body {
    lassign [make_run [file join $scratch noconfig]] regulator core
    file delete [file join $scratch noconfig signoff alphashunt.limits.toml]
    refusal {datasheet::tree_lines $regulator}
} -match glob -result {no such file: *noconfig/signoff/alphashunt.limits.toml}

test datasheet-not-a-tree {a folder outside build/signoff is refused} -body {
    refusal {datasheet::tree_lines $scratch}
} -match glob -result {* is not a run tree of the form ROOT/build/signoff/NAME/spec}

test datasheet-missing-run {a value whose run folder is gone is refused} -body {
    lassign [make_run [file join $scratch norun]] regulator core
    file delete -force [file join $regulator line ss_cold_iload_0.005]
    refusal {datasheet::tree_lines $regulator}
} -match glob -result {no run folder *line/ss_cold_iload_0.005}

test datasheet-missing-sample {a statistic whose sample runs are short is refused} -body {
    lassign [make_run [file join $scratch nosample]] regulator core
    file delete -force [file join $regulator ramp ss_cold_cload_0_sample_2]
    refusal {datasheet::tree_lines $regulator}
} -match glob -result {*ramp holds 2 sample runs at ss_cold cload=0, not 3}

test datasheet-table-disagrees {a table whose least figure differs from its values is refused} -body {
    lassign [make_run [file join $scratch disagree]] regulator core
    set path [file join $regulator table.md]
    write_file $path [string map {"| 1.25 | 2.5 | met |" "| 1.2 | 2.5 | met |"} [read_file $path]]
    refusal {datasheet::tree_lines $regulator}
} -match glob -result {*table.md line 7 gives least "1.2", but the values of row model_psr give "1.25"}

test datasheet-status-disagrees {a table that calls a missed row met is refused} -body {
    lassign [make_run [file join $scratch status]] regulator core
    set path [file join $regulator table.md]
    write_file $path [string map {"6.5e-05 | missed on the schematic" "6.5e-05 | met on the schematic"} [read_file $path]]
    refusal {datasheet::tree_lines $regulator}
} -match glob -result {*table.md line 9 has the status "met on the schematic", but its worst value 4.5e-05 is missed}

test datasheet-configuration-disagrees {a table whose rows are not the configuration's is refused} -body {
    lassign [make_run [file join $scratch rows]] regulator core
    set path [file join $regulator table.md]
    write_file $path [string map {"| Input current at zero load, settled |" "| Input current |"} [read_file $path]]
    refusal {datasheet::tree_lines $regulator}
} -match glob -result {*table.md line 6 is "Input current", but the configuration's row there is input_current, "Input current at zero load, settled"}

test datasheet-stray-values {values of a row that is not in the table are refused} -body {
    lassign [make_run [file join $scratch stray]] regulator core
    set path [file join $regulator values.csv]
    write_file $path "[read_file $path]old_row,tt,1.0,dB,schematic\n"
    refusal {datasheet::tree_lines $regulator}
} -match glob -result {the values of row old_row belong to no row of *table.md}

# Document

test datasheet-replace {the block between the markers is replaced and the rest is kept} -body {
    set path [file join $scratch document.md]
    file copy -force [file join $cases datasheet_document.md] $path
    datasheet::replace_block $path "| New |\n\nRun."
    read_file $path
} -result {# Test datasheet

Text above the table.

<!-- characteristics: begin (generated by tools/datasheet.tcl) -->
| New |

Run.
<!-- characteristics: end -->

Text below the table.
}

test datasheet-no-end-marker {a document without its end marker is refused and kept} -body {
    set path [file join $scratch no_end.md]
    file copy -force [file join $cases datasheet_no_end.md] $path
    list [refusal {datasheet::replace_block $path "| New |"}] \
        [expr {[read_file $path] eq [read_file [file join $cases datasheet_no_end.md]]}]
} -match glob -result {{* holds the line "<!-- characteristics: end -->" 0 times, expected once} 1}

test datasheet-twice-marker {a document with two begin markers is refused} -body {
    set path [file join $scratch twice.md]
    file copy -force [file join $cases datasheet_twice.md] $path
    refusal {datasheet::replace_block $path "| New |"}
} -match glob -result {* holds the line "<!-- characteristics: begin (generated by tools/datasheet.tcl) -->" 2 times, expected once}

# Program

test datasheet-program {the program writes both trees' rows and names the run under the table} -body {
    lassign [make_run [file join $scratch program]] regulator core
    set path [file join $scratch program.md]
    file copy -force [file join $cases datasheet_document.md] $path
    lassign [run_tool datasheet.tcl $regulator $core $path "test run at 0000000"] status printed messages
    set text [read_file $path]
    list $status [string trim $messages] [regexp -all -line {^\| } $text] \
        [regexp -line {^\| Output deviation for a supply step \\\| from 3.0 V to 5.5 V \| at most 79 \| 13 \| 13 \| 21 \| mV \|} $text] \
        [regexp -line {^Figures from the test run at 0000000\.} $text] \
        [string match "# Test datasheet\n\nText above the table.\n\n<!-- characteristics: begin*" $text] \
        [string match "*<!-- characteristics: end -->\n\nText below the table.\n" $text] \
        [regexp -all -line {^datasheet: } $printed]
} -result {0 {} 11 1 1 1 1 6}

test datasheet-program-missing-file {the program stops at a missing file and leaves the document as it was} -body {
    lassign [make_run [file join $scratch program_missing]] regulator core
    file delete [file join $core values.csv]
    set path [file join $scratch program_missing.md]
    file copy -force [file join $cases datasheet_document.md] $path
    lassign [run_tool datasheet.tcl $regulator $core $path "test run"] status printed messages
    list $status [string trim $messages] [expr {[read_file $path] eq [read_file [file join $cases datasheet_document.md]]}]
} -match glob -result {1 {datasheet: no such file: *alphashunt_core/spec/values.csv} 1}

test datasheet-program-usage {the program refuses a missing run name} -body {
    lassign [run_tool datasheet.tcl a b c] status printed messages
    list $status [string trim $messages]
} -result {1 {datasheet: usage: tclsh tools/datasheet.tcl REGULATOR_RUNS CORE_RUNS DOCUMENT "RUN NAME", or tclsh tools/datasheet.tcl -block NAME RUNS ?RUNS ...? DOCUMENT "RUN NAME"}}

test datasheet-program-block {with -block the rows of one tree go into the block of that name, and the regulator's block is kept} -body {
    lassign [make_run [file join $scratch program_block]] regulator core
    set path [file join $scratch program_block.md]
    set document [read_file [file join $cases datasheet_document.md]]
    write_file $path "$document\n<!-- macro characteristics: begin (generated by tools/datasheet.tcl) -->\n<!-- macro characteristics: end -->\n"
    lassign [run_tool datasheet.tcl -block "macro characteristics" $core $path "test run at 0000000"] status printed messages
    set text [read_file $path]
    list $status [string trim $messages] \
        [string match "*<!-- characteristics: begin (generated by tools/datasheet.tcl) -->\n| Old | Table |\n<!-- characteristics: end -->*" $text] \
        [regexp {<!-- macro characteristics: begin[^\n]*\n\| Characteristic \|[^<]*Figures from the test run at 0000000\.[^<]*<!-- macro characteristics: end -->} $text]
} -result {0 {} 1 1}

test datasheet-program-block-missing {a block that the document lacks is refused} -body {
    lassign [make_run [file join $scratch program_block_missing]] regulator core
    set path [file join $scratch program_block_missing.md]
    file copy -force [file join $cases datasheet_document.md] $path
    lassign [run_tool datasheet.tcl -block macro $core $path "test run"] status printed messages
    list $status [string trim $messages]
} -match glob -result {1 {datasheet: * holds the line "<!-- macro: begin (generated by tools/datasheet.tcl) -->" 0 times, expected once}}

test datasheet-program-block-name {a block name that is not lower-case words is refused} -body {
    lassign [run_tool datasheet.tcl -block "Macro-1" a b "test run"] status printed messages
    list $status [string trim $messages]
} -result {1 {datasheet: block name "Macro-1" is not lower-case words}}

file delete -force $scratch
cleanupTests
