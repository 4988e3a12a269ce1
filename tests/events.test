# Supply event run tests

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
source [file join $root tools events.tcl]

test events-config {each event adds its bench and its rows with the load conditions} -body {
    set text [events::config_text signoff/macro.toml {
        dip {benches/dip.sp {{dip_peak dip_peak {max = 1.95} V "Peak"}}}
    } {at = { iload = 0 }}]
    split [string trim $text] \n
} -result {{include = "signoff/macro.toml"} {} {[[bench]]} {name = "dip"} {deck = "benches/dip.sp"} {} {[[spec]]} {name = "dip_peak"} {figure = "dip.dip_peak"} {max = 1.95} {unit = "V"} {about = "Peak"} {at = { iload = 0 }}}

test events-config-short-row {a row with a field missing fails} -body {
    events::config_text x.toml {dip {benches/dip.sp {{dip_peak dip_peak {max = 1.95} V}}}} {}
} -returnCodes error -result {an event row needs name, figure, limit, unit and words, not "dip_peak dip_peak {max = 1.95} V"}

test events-config-bad-limit {a limit that is not min or max with a number fails} -body {
    events::config_text x.toml {dip {benches/dip.sp {{dip_peak dip_peak {below 1.95} V "Peak"}}}} {}
} -returnCodes error -result {row dip_peak has limit "below 1.95", not min or max with a number}

test events-rows {the rows of each event are named in order} -body {
    events::row_names $events::events
} -result {slow_ramp {slow_ramp_peak slow_ramp_settle} dip {dip_peak dip_recovery}}

test events-document-missed {a missed case is listed in the verdict and in the table} -body {
    set cases [list \
        [list tt dip_peak [dict create status met netlist configured value 1.83 unit V limits {at most 1.95} corner tt conditions {cload=0 iload=0}]] \
        [list ss_cold dip_recovery [dict create status missed netlist configured value 3.5 unit % limits {at most 2} corner ss_cold conditions {cload=2e-10 iload=0.005}]]]
    set run [dict create command "tclsh tools/events.tcl" sim "signoff sim X" version 1.6c commit abc1234 dirty 0 config build/events/x.toml]
    set text [events::document_text $cases $run]
    list [regexp {1 of 2 cases did not meet their limits: dip_recovery at ss_cold \(missed\)\.} $text] \
        [regexp -line {^ss_cold\s+dip_recovery\s+at most 2\s+3\.5\s+%\s+cload=2e-10 iload=0\.005\s+missed$} $text] \
        [regexp {commit abc1234, with signoff 1\.6c} $text]
} -result {1 1 1}

test events-document-met {a run with every case met says so} -body {
    set cases [list [list tt dip_peak [dict create status met netlist configured value 1.83 unit V limits {at most 1.95} corner tt conditions {cload=0 iload=0}]]]
    set run [dict create command c sim s version 1.6c commit abc1234 dirty 1 config x.toml]
    set text [events::document_text $cases $run]
    list [regexp {Every case met its limit\.} $text] [regexp {abc1234, with uncommitted changes} $text]
} -result {1 1}

cleanupTests
