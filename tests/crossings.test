# Crossing run tests

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
source [file join $root tools crossings.tcl]

# Give one field of each row, in the order of the rows
proc fields {results key} {
    set values {}
    dict for {name result} $results {
        lappend values $name [dict get $result $key]
    }
    return $values
}

# Read what signoff sim printed

test rows-loop {every row of a loop run is read with its value, limit and conditions} -body {
    set results [crossings::parse_rows [read_file [file join $cases crossings_loop.log]]]
    list [dict keys $results] [fields $results status] [fields $results value] \
        [dict get $results crossover_current]
} -result {{pm_voltage pm_current crossover_current voltage_dc_gain} {pm_voltage met pm_current met crossover_current missed voltage_dc_gain met} {pm_voltage 63.82163 pm_current 81.31547 crossover_current 113406.1 voltage_dc_gain 62.88201} {status missed netlist schematic value 113406.1 unit Hz limits {at most 100000} corner tt_low conditions {cload=2e-10 iload=0.005}}}

test rows-select {only the rows asked for are kept, so a stretch row beside them is left out} -body {
    set results [crossings::parse_rows [read_file [file join $cases crossings_psr.log]]]
    dict keys [crossings::select $results {psr} sf_5v5]
} -result {psr}

test rows-missing {a row that signoff did not print fails} -body {
    set results [crossings::parse_rows [read_file [file join $cases crossings_psr.log]]]
    crossings::select $results {psr emission} sf_5v5
} -returnCodes error -result {signoff printed no row emission at sf_5v5}

test rows-empty {an empty output gives no row to select} -body {
    crossings::select [crossings::parse_rows ""] {psr} sf_5v5
} -returnCodes error -result {signoff printed no row psr at sf_5v5}

test rows-other-corner {a row judged at another corner than the one asked for fails} -body {
    set results [crossings::parse_rows [read_file [file join $cases crossings_psr.log]]]
    crossings::select $results {psr} sf_3v0
} -returnCodes error -result {row psr was judged at sf_5v5, not at sf_3v0}

test rows-not-measured {a row with no value keeps its reason} -body {
    set text "row psr, not measured: 2 of 2 runs gave no value: at tt_low cload=0 iload=0.001, psr_min_db has no value\n"
    dict get [crossings::parse_rows $text] psr
} -result {status {not measured} netlist configured fault {2 of 2 runs gave no value: at tt_low cload=0 iload=0.001, psr_min_db has no value}}

test rows-extracted {a row judged without the schematic note is marked as configured} -body {
    set text "row psr, met: 31.5 dB (at least 30) at tt_low cload=0 iload=0.001\n"
    dict get [crossings::parse_rows $text] psr
} -result {status met netlist configured value 31.5 unit dB limits {at least 30} corner tt_low conditions {cload=0 iload=0.001}}

test rows-negative {a negative value keeps its sign} -body {
    set text "row emission, met on the schematic: -23.8804 dB (at most -20) at tt_low cload=2e-10 iload=0.005; 4 values from -31.3 to -23.88\n"
    dict get [crossings::parse_rows $text] emission value
} -result -23.8804

test rows-garbled-value {a value that is not a number fails} -body {
    crossings::parse_rows "row psr, met on the schematic: 3x.1 dB (at least 30) at tt_low cload=0 iload=0.001\n"
} -returnCodes error -result {row psr on sim output line 1 is not a number: "3x.1"}

test rows-garbled-status {a row line with an unknown status fails} -body {
    crossings::parse_rows "loop tt_low: pm_voltage_deg=63.8\nrow psr, passed: 31.5 dB (at least 30) at tt_low\n"
} -returnCodes error -result {cannot read sim output line 2: "row psr, passed: 31.5 dB (at least 30) at tt_low"}

test rows-garbled-limit {a row line with no limit fails} -body {
    crossings::parse_rows "row psr, met on the schematic: 31.5 dB at tt_low cload=0\n"
} -returnCodes error -result {cannot read row psr on sim output line 1: "31.5 dB at tt_low cload=0"}

test rows-cut {a row line cut short fails} -body {
    crossings::parse_rows "row psr, met on the schem"
} -returnCodes error -result {cannot read sim output line 1: "row psr, met on the schem"}

test rows-twice {a row printed twice fails} -body {
    set line "row psr, met on the schematic: 31.5 dB (at least 30) at tt_low cload=0 iload=0.001\n"
    crossings::parse_rows $line$line
} -returnCodes error -result {row psr is printed twice (sim output line 2)}

test version-read {the version is taken from its line} -body {
    crossings::parse_version "signoff 1.6c\n"
} -result 1.6c

test version-garbled {a version line of another form fails} -body {
    crossings::parse_version "usage: signoff \[-h\]\n"
} -returnCodes error -result {cannot read the signoff version from "usage: signoff [-h]"}

test version-missing {no version line fails} -body {
    crossings::parse_version ""
} -returnCodes error -result {cannot read the signoff version from ""}

# Gather the cases that missed

test misses-orders {a miss is found whether it comes first or last, and a missing value counts} -body {
    set met {status met value 40.1}
    set missed {status missed value 113406.1}
    set none {status {not measured} fault {no value}}
    list [crossings::misses [list [list tt_low psr $met] [list tt_low crossover_current $missed]]] \
        [crossings::misses [list [list ss_low crossover_current $missed] [list ss_low psr $met]]] \
        [crossings::misses [list [list fs_5v5 psr $none]]] \
        [crossings::misses [list [list fs_5v5 psr $met] [list fs_5v5 psr_stretch {status measured value 1}]]]
} -result {{{crossover_current at tt_low (missed)}} {{crossover_current at ss_low (missed)}} {{psr at fs_5v5 (not measured)}} {}}

# Write the configuration

test config-corners {a crossing with moved passives sets res and cap together, a typical one sets neither} -body {
    crossings::config_text signoff/alphashunt.toml {{ss_low ss 3.0 -40 low} {sf_5v5 sf 5.5 27 typical}}
} -result {include = "signoff/alphashunt.toml"

[[corner]]
name = "ss_low"
process = "ss"
vdd = 3
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "sf_5v5"
process = "sf"
vdd = 5.5
temp = 27
}

test config-process {a process that the kit has no corner for fails} -body {
    crossings::config_text signoff/alphashunt.toml {{xx_low xx 3.0 27 low}}
} -returnCodes error -result {corner xx_low has process "xx", not one of tt ss ff sf fs}

test config-passives {a passive corner of another name fails} -body {
    crossings::config_text signoff/alphashunt.toml {{tt_mid tt 3.6 27 mid}}
} -returnCodes error -result {corner tt_mid has passives "mid", not typical, low or high}

test config-short {a corner with a field missing fails} -body {
    crossings::config_text signoff/alphashunt.toml {{tt_low tt 3.6 low}}
} -returnCodes error -result {a corner needs name, process, VIN, temperature and passives, not "tt_low tt 3.6 low"}

test config-garbled {a supply that is not a number fails} -body {
    crossings::config_text signoff/alphashunt.toml {{tt_low tt 3,6 27 low}}
} -returnCodes error -result {VIN of corner tt_low is not a number: "3,6"}

# Write the record

test document-table {the results table holds each case, and a miss is named below it} -body {
    set results [crossings::parse_rows [read_file [file join $cases crossings_loop.log]]]
    set cases {}
    dict for {name result} [crossings::select $results {pm_voltage crossover_current} tt_low] {
        lappend cases [list tt_low $name $result]
    }
    set run {command {tclsh tools/crossings.tcl} sim {signoff sim CONFIG BENCH --corner CORNER}
        version 1.6c commit 0123abc dirty 0 config build/crossings/alphashunt_crossings.toml}
    set text [crossings::document_text {{tt_low tt 3.6 27 low}} $cases $run]
    list [regexp -line {^tt_low +pm_voltage +at least 45 +63\.82 +deg +cload=2e-10 iload=0\.0001 +met$} $text] \
        [regexp -line {^tt_low +crossover_current +at most 100000 +113406 +Hz +cload=2e-10 iload=0\.005 +missed$} $text] \
        [regexp -line {^tt_low +tt +3\.6 +27 +low$} $text] \
        [string match "*1 of 2 cases did not meet their limits: crossover_current at tt_low (missed).*" $text] \
        [string match "*from the schematic netlists*" $text] \
        [string match "*commit 0123abc, with signoff 1.6c*" $text]
} -result {1 1 1 1 1 1}

test document-not-measured {a case with no value is shown as not measured and counted as a miss} -body {
    set run {command c sim s version 1.6c commit 0123abc dirty 1 config c.toml}
    set text [crossings::document_text {{tt_low tt 3.6 27 low}} \
        [list [list tt_low psr {status {not measured} netlist schematic fault {no value}}]] $run]
    list [regexp -line {^tt_low +psr +- +- +- +- +not measured$} $text] \
        [string match "*1 of 1 cases did not meet their limits: psr at tt_low (not measured).*" $text] \
        [string match "*0123abc, with uncommitted changes*" $text]
} -result {1 1 1}

test wrap-width {a paragraph is filled to 78 columns and no word is split} -body {
    set text [crossings::wrap "[string repeat {abcdefghi } 20] [string repeat x 90]"]
    list [lmap line [split $text \n] {string length $line}] [string length [string map {" " "" \n ""} $text]]
} -result {{69 69 59 90} 270}

test table-empty-cell {an empty cell fails, because it would break the table} -body {
    crossings::table {Corner Row} {{tt_low {}}}
} -returnCodes error -result {table row "tt_low {}" has an empty cell}

cleanupTests
