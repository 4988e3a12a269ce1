# Overstress check tests

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
set scratch [scratch_folder overstress]

# Judge a saved listing and give the worst device of each class
proc judge {name} {
    set worst [measure::overstress_check [read_file [file join $::cases $name]]]
    set result {}
    foreach class {1v8 5v} {
        dict with worst $class {
            lappend result $name [format %.6g $volts] $pair [format %.6g $margin]
        }
    }
    return $result
}

# Judge listings from ngspice

test listing-good {every kit class is read with whole names, and the worst pair is found} -body {
    set devices [measure::show_table [read_file [file join $cases overstress_good.log]]]
    list [llength [dict keys $devices]] [lindex [dict keys $devices] 1] \
        [dict get $devices m.xtop.xblock.x6.msky130_fd_pr__nfet_g5v0d10v5] [judge overstress_good.log]
} -result {8 m.xtop.xblock.x7.msky130_fd_pr__pfet_g5v0d10v5 {model xtop.xblock.x6:nhv_model.31 vgs -1.2 vds 3.8 vbs -1.2} {xtop.xblock.x1 1.89847 vbd 0.0515326 xtop.xblock.x6 5 vgd 0.5}}

test listing-unknown {a kit device of no known class is named} -body {
    judge overstress_unknown.log
} -returnCodes error -result {device xtop.xblock.x9 is a sky130_fd_pr__nfet_03v3_nvt of no known class}

test listing-custom {a plain MOSFET of no known model is named} -body {
    judge overstress_custom.log
} -returnCodes error -result {device m.xtop.xblock.m9 has model plain of no known class}

test listing-transient-op {an operating point found by the transient fallback is refused} -body {
    judge overstress_tranop.log
} -returnCodes error -result {ngspice reported: Note: Transient op started}

test listing-error {an ngspice error is refused} -body {
    judge overstress_error.log
} -returnCodes error -result {ngspice reported: Undefined parameter [iload]}

# Judge hand-written listings

test listing-orders {the worst device of each class is found in both orders and at any column width} -body {
    list [judge overstress_two_forward.log] [judge overstress_two_reverse.log]
} -result {{xdut.xamp.x1 1.8 vbd 0.15 xdut.xclamp 5.1 vgb 0.4} {xdut.xamp.x1 1.8 vbd 0.15 xdut.xclamp 5.1 vgb 0.4}}

test listing-report {the figures and the plain lines} -body {
    join [measure::overstress_report [measure::overstress_check [read_file [file join $cases overstress_two_forward.log]]]] \n
} -result {margin_1v8 = 0.15
margin_5v = 0.4
worst 1.8 V device: xdut.xamp.x1 at 1.8 V (vbd)
worst 5 V device: xdut.xclamp at 5.1 V (vgb)}

test listing-twice {a device listed twice is refused} -body {
    set text [read_file [file join $cases overstress_two_forward.log]]
    set block "m.xdut.xamp.x1.msky130_fd_pr__nfet_01v8:\n    model = xdut.xamp.x1:nshort_model.19\n"
    measure::show_table [string map [list overstress_table_end "${block}overstress_table_end"] $text]
} -returnCodes error -result {device m.xdut.xamp.x1.msky130_fd_pr__nfet_01v8 appears twice in the device table}

test listing-paged {the paged table of plain show, which cuts names, is refused} -body {
    judge overstress_paged.log
} -returnCodes error -result {cannot parse listing line 3: "BSIM4v5: Berkeley Short Channel IGFET Model-4"}

test listing-garbled {a value that does not parse is refused} -body {
    judge overstress_garbled.log
} -returnCodes error -result {cannot parse listing line 21: "vds                   3.2.1"}

test listing-incomplete {a device without vbs is refused} -body {
    judge overstress_incomplete.log
} -returnCodes error -result {device m.xdut.xamp.x2.msky130_fd_pr__pfet_01v8_lvt has no vbs in the device table}

test listing-cut {a table without its end is refused} -body {
    judge overstress_cut.log
} -returnCodes error -match glob -result {the device table is cut short*}

test listing-empty {an empty listing is refused} -body {
    judge overstress_empty.log
} -returnCodes error -match glob -result {the listing holds no device table*}

test listing-no-5v {a listing without 5 V devices is refused} -body {
    judge overstress_no5v.log
} -returnCodes error -result {the circuit has no 5 V device}

# Run the program

proc refused {args} {
    lassign [run_tool overstress.tcl {*}$args] status output messages
    list [expr {$status != 0}] $output [string trim $messages]
}

# Point the sign-off variables at a run folder
proc signoff_environment {folder header netlist} {
    file mkdir $folder
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_CORNER) tt
}

proc clear_environment {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        unset -nocomplain ::env($name)
    }
}

file mkdir [file join $scratch bench] [file join $scratch parts]
set circuit [write_file [file join $scratch bench circuit.cir] ".include parts/sources.inc\nxdut a high 0 pair\n"]
write_file [file join $scratch parts sources.inc] ".param vdd=3.6\nvdd a 0 {vdd}\nvhigh high 0 3.3\n"
file mkdir [file join $scratch models]
set netlist [write_file [file join $scratch models cells.spice] {* two devices, both off
.subckt pair a high vss
x1 a vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
x2 high vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
.ends
}]

test program-kit {a run on the kit gives the margins of two off devices at the corner's vdd, with includes relative to the start folder} -setup {
    set header [write_file [file join $scratch models header.spice] \
        ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n"]
    signoff_environment [file join $scratch kit] $header $netlist
} -body {
    set here [pwd]
    cd $scratch
    lassign [run_tool overstress.tcl bench/circuit.cir] status output messages
    cd $here
    set figures [figures $output]
    set lines [split [string trim $output] \n]
    list $status [dict keys $figures] [within [dict get $figures margin_1v8] 0.15 1e-3] \
        [within [dict get $figures margin_5v] 2.2 1e-3] [llength $lines] \
        [string match "worst 1.8 V device: xdut.x1 at 1.8* V (v*)" [lindex $lines 2]] \
        [string match "worst 5 V device: xdut.x2 at 3.3* V (v*)" [lindex $lines 3]] \
        [file isfile [file join $scratch kit overstress.sp]] [file isfile [file join $scratch kit .spiceinit]]
} -cleanup {
    clear_environment
} -result {0 {margin_1v8 margin_5v} 1 1 4 1 1 1 1}

test program-ngspice-error {a deck that ngspice cannot run is refused} -setup {
    set header [write_file [file join $scratch plain.spice] ".param vdd=1.8\n"]
    signoff_environment [file join $scratch plain] $header $netlist
} -body {
    refused $circuit
} -cleanup {
    clear_environment
} -match glob -result {1 {} {overstress: ngspice failed (*)*}}

test program-environment {a run without the sign-off variables is refused} -setup {
    clear_environment
} -body {
    refused $circuit
} -match glob -result {1 {} {overstress: SIGNOFF_HEADER is not set}}

test program-circuit {a missing circuit file is refused} -body {
    refused [file join $scratch nothing.cir]
} -match glob -result {1 {} {overstress: no such circuit file*}}

file delete -force $scratch

# Judge only the devices inside one instance

proc judge_inside {scope} {
    set worst [measure::overstress_check [read_file [file join $::cases overstress_bench.log]] $scope]
    list [dict get $worst 1v8 name] [format %.6g [dict get $worst 1v8 volts]] [dict get $worst 5v name]
}

test scope-all {with no scope the testbench's own sink is the worst 1.8 V device} -body {
    judge_inside ""
} -result {xloadsink 1.9 xdut.xpass}

test scope-dut {a scope keeps the testbench's devices and a like-named instance out} -body {
    judge_inside xdut
} -result {xdut.xamp.x1 1.8 xdut.xpass}

test scope-case {a scope is matched whatever its case, as ngspice lowers names} -body {
    judge_inside XDUT
} -result {xdut.xamp.x1 1.8 xdut.xpass}

test scope-empty {a scope that holds no device fails} -body {
    judge_inside xnone
} -returnCodes error -result {no device lies inside the instance xnone}

test scope-one-class {a scope that holds no 5 V device fails} -body {
    judge_inside xdut.xamp
} -returnCodes error -result {the circuit has no 5 V device}

cleanupTests
