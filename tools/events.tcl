#!/usr/bin/env tclsh
# Supply events on the macro

source [file join [file dirname [file normalize [info script]]] crossings.tcl]

namespace eval events {
    variable corners {tt ss_cold ff_hot ss_cold_5v5 ff_hot_3v0}

    # Bench, deck and rows of each event, each row as name, figure, limit and what it holds
    variable events {
        slow_ramp {benches/macro/slow_ramp.sp {
            {slow_ramp_peak slow_ramp_peak {max = 1.95} V "Output peak over a 1 ms supply ramp"}
            {slow_ramp_settle slow_ramp_settle_error_pct {max = 2} % "Output error against its final value from 100 us after the pin passes 3.0 V on a 1 ms ramp"}
        }}
        dip {benches/macro/dip.sp {
            {dip_peak dip_peak {max = 1.95} V "Output peak over a dip of the supply to 2.0 V for 20 us and its return"}
            {dip_recovery dip_recovery_error_pct {max = 2} % "Output error against its value before the dip, from 100 us after the supply returns"}
        }}
    }
    variable conditions {at = { iload = [0, 5e-3], cload = [0, 2e-10] }}

    variable project signoff/alphashunt_macro.toml
    variable folder build/events
    variable document doc/supply_events.rst
    variable cores 4
}

# Write the configuration that adds the events' benches and rows to the macro's
proc events::config_text {include events conditions} {
    set lines [list "include = \"$include\""]
    dict for {bench event} $events {
        lassign $event deck rows
        lappend lines "" {[[bench]]} "name = \"$bench\"" "deck = \"$deck\""
        foreach row $rows {
            if {[llength $row] != 5} {
                measure::fail "an event row needs name, figure, limit, unit and words, not \"$row\""
            }
            lassign $row name figure limit unit about
            if {![regexp {^(min|max) = [-+0-9.e]+$} $limit]} {
                measure::fail "row $name has limit \"$limit\", not min or max with a number"
            }
            lappend lines "" {[[spec]]} "name = \"$name\"" "figure = \"$bench.$figure\"" $limit \
                "unit = \"$unit\"" "about = \"$about\"" $conditions
        }
    }
    return "[join $lines \n]\n"
}

# Name the rows of every event, in order
proc events::row_names {events} {
    set names {}
    dict for {bench event} $events {
        lappend names $bench [lmap row [lindex $event 1] {lindex $row 0}]
    }
    return $names
}

# Write the record of the run
proc events::document_text {cases run} {
    set result_rows [lmap case $cases {crossings::result_row $case}]
    set verdict [crossings::verdict $cases]
    set commit [crossings::commit_text $run]

    set blocks [list \
        "Supply events\n=============" \
        [crossings::wrap "The macro must restart cleanly after two supply events that CI does not run, because\
            each takes longer than the macro's share of CI's time. The slow_ramp bench ramps the supply pin from\
            0 V to the corner's VIN in 1 ms, and the output must settle within 2 % from 100 us after the pin\
            passes 3.0 V. The dip bench starts regulated, drops the pin to 2.0 V with 1 us edges for 20 us and\
            brings it back, and the output must return within 2 % of its value before the dip from 100 us after\
            the pin returns. Neither may lift the output above 1.95 V. Each runs at the five sign-off corners,\
            at 0 and 5 mA and at 0 and 200 pF of load."] \
        "Results\n-------" \
        [crossings::wrap "Every figure below comes from the netlists of the macro's configuration (the extracted\
            core, and the other cells as schematics with estimated wire loads), in the run given under Run. Each\
            is the worst value over the row's load and load-capacitance conditions at that corner, as signoff sim\
            reported it. A row that signoff could not measure counts as not met."] \
        [crossings::table {Corner Row Limit Worst Unit Where Result} $result_rows] \
        [crossings::wrap $verdict] \
        "Run\n---" \
        [crossings::wrap "The figures were made at commit $commit, with signoff [dict get $run version], by\
            this command::"] \
        "    [dict get $run command]" \
        [crossings::wrap "It writes [dict get $run config], which includes the macro's configuration and adds the\
            two benches with their rows, checks it with ``signoff validate``, and then runs each bench at each\
            corner as::"] \
        "    [dict get $run sim]" \
        [crossings::wrap "The decks and logs of every run are kept in build/events/. You can repeat the run with\
            ``make events``, which rewrites this file."]]
    return "[join $blocks \n\n]\n"
}

proc events::main {argv} {
    variable corners
    variable events
    variable conditions
    variable project
    variable folder
    variable document
    variable cores

    if {[llength $argv] != 0} {
        measure::fail "usage: tclsh tools/events.tcl (from the project's root; writes $document)"
    }
    if {![file isfile $project]} {
        measure::fail "no $project here; run from the project's root"
    }

    # Write and check the configuration
    lassign [crossings::write_config events $folder alphashunt_macro_events.toml \
        [config_text $project $events $conditions]] config version commit dirty

    # Run each bench at each corner
    set cases [crossings::run_rows events $config $corners [row_names $events] $folder $cores]

    # Write the record, failures too
    set run [dict create \
        command "tclsh tools/events.tcl" \
        sim "signoff sim -j $cores --out $folder/runs/CORNER/BENCH $config BENCH --corner CORNER" \
        version $version commit $commit dirty $dirty config $config]
    crossings::record events $document [document_text $cases $run] $cases
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::main events {
        events::main $argv
    }
}
