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
} -result {8 m.xtop.xblock.x7.msky130_fd_pr__pfet_g5v0d10v5 {model xtop.xblock.x6:nhv_model.31 vgs -1.2 vds 3.8 vbs -1.2 vdsat 0.0418945} {xtop.xblock.x1 1.89847 vbd 0.05153 xtop.xblock.x6 5 vgd 0.5}}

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

# Give a 1.8 V device at 1.8 V and a 5 V gate at the given voltage
proc gate_at {volts} {
    dict create \
        m.xdut.x1.msky130_fd_pr__nfet_01v8 {model x:nshort_model.1 vgs 1.8 vds 0 vbs 0 vdsat 0.1} \
        m.xdut.x2.msky130_fd_pr__pfet_g5v0d10v5 [list model x:phv_model.1 vgs $volts vds 0 vbs 0 vdsat 0.1]
}

test listing-rounding {a gate held at its rating reads zero margin though rounding put it a few uV over, and a gate 20 uV over reads its excess} -body {
    set result {}
    foreach volts {-5.5000017 5.4999983 -5.50002} {
        lappend result [format %.3g [dict get [measure::overstress_worst [gate_at $volts]] 5v margin]]
    }
    set result
} -result {0 0 -2e-05}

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

# Take the Vsd margins of the source pair

proc margins {name {scope xdut}} {
    set devices [measure::overstress_devices [read_file [file join $::cases $name]] $scope]
    set result {}
    dict for {label fields} [measure::source_margins $devices $scope] {
        lappend result $label [dict get $fields name] [format %.6g [dict get $fields margin]]
    }
    return $result
}

proc least {name} {
    set devices [measure::overstress_devices [read_file [file join $::cases $name]] xdut]
    lindex [measure::source_report [measure::source_margins $devices xdut]] end
}

test source-known {each margin is the device's own vds less its vdsat, in the cell that holds both} -body {
    margins overstress_source.log
} -result {m1 xdut.x1.x1.xm1 0.15 m1c xdut.x1.x1.xm1c 0.98}

test source-no-scope {without a scope the bench's xm1c and another cell's xm1 are passed over} -body {
    margins overstress_source.log ""
} -result {m1 xdut.x1.x1.xm1 0.15 m1c xdut.x1.x1.xm1c 0.98}

test source-report {the figures and the plain lines} -body {
    set devices [measure::overstress_devices [read_file [file join $cases overstress_source.log]] xdut]
    join [measure::source_report [measure::source_margins $devices xdut]] \n
} -result {vsd_margin_m1 = 0.15
vsd_margin_m1c = 0.98
M1 xdut.x1.x1.xm1: Vsd 0.57 V, vdsat 0.42 V
M1C xdut.x1.x1.xm1c: Vsd 1.22 V, vdsat 0.24 V
least Vsd margin: M1, 0.15 V}

test source-orders {the cascode is found the tighter in both listing orders and at any column width} -body {
    list [margins overstress_pair_forward.log] [least overstress_pair_forward.log] \
        [margins overstress_pair_reverse.log] [least overstress_pair_reverse.log]
} -result {{m1 xdut.x1.x1.xm1 0.5 m1c xdut.x1.x1.xm1c 0.1} {least Vsd margin: M1C, 0.1 V} {m1 xdut.x1.x1.xm1 0.5 m1c xdut.x1.x1.xm1c 0.1} {least Vsd margin: M1C, 0.1 V}}

test source-missing {a source cell without its xm1 is refused, though another cell has one} -body {
    margins overstress_source_missing.log
} -returnCodes error -result {no instance inside xdut holds both xm1 and xm1c}

test source-none {a circuit with neither device is refused} -body {
    margins overstress_two_forward.log
} -returnCodes error -result {no device xm1 lies inside xdut}

test source-scope {a scope that holds only another cell's xm1 is refused} -body {
    margins overstress_source.log xdut.x2
} -returnCodes error -result {no device xm1c lies inside xdut.x2}

test source-twice {two cells that each hold xm1 and xm1c are refused} -body {
    margins overstress_source_twice.log
} -returnCodes error -result {more than one instance inside xdut holds xm1 and xm1c: xdut.x1.x1, xdut.x5.x1}

test source-no-vdsat {a listing without the vdsat column is refused} -body {
    margins overstress_source_novdsat.log
} -returnCodes error -result {device m.xdut.x1.x1.xm1.msky130_fd_pr__pfet_g5v0d10v5 has no vdsat in the device table}

test source-garbled {a vdsat that does not parse is refused} -body {
    margins overstress_source_garbled.log
} -returnCodes error -match glob -result {cannot parse listing line 13: "vdsat*0.24e"}

test source-zero {a vdsat of zero is refused} -body {
    margins overstress_source_zero.log
} -returnCodes error -result {device m.xdut.x1.x1.xm1.msky130_fd_pr__pfet_g5v0d10v5 has vdsat 0 V, which is no saturation voltage}

# Take the Vsd margins from a flat extracted netlist, where the pair is drawn in fingers

proc extracted {name {scope xdut} {netlist overstress_extracted.spice}} {
    set devices [measure::overstress_devices [read_file [file join $::cases $name]] $scope]
    set result {}
    dict for {label fields} [measure::source_margins $devices $scope [read_file [file join $::cases $netlist]]] {
        lappend result $label [dict get $fields name] [dict get $fields fingers] [format %.6g [dict get $fields margin]]
    }
    return $result
}

test extracted-known {the fingers on MID are found by their nets, and a finger with drain and source exchanged counts its Vsd from the pair's own side} -body {
    extracted overstress_extracted.log
} -result {m1 xdut.x1.x1 2 0.13 m1c xdut.x1.x3 2 0.97}

test extracted-report {the figures and the plain lines name the least finger} -body {
    set devices [measure::overstress_devices [read_file [file join $cases overstress_extracted.log]] xdut]
    set netlist [read_file [file join $cases overstress_extracted.spice]]
    join [measure::source_report [measure::source_margins $devices xdut $netlist]] \n
} -result {vsd_margin_m1 = 0.13
vsd_margin_m1c = 0.97
M1 xdut.x1.x1 (least of 2 fingers): Vsd 0.55 V, vdsat 0.42 V
M1C xdut.x1.x3 (least of 2 fingers): Vsd 1.22 V, vdsat 0.25 V
least Vsd margin: M1, 0.13 V}

test extracted-reversed {a finger whose Vsd is reversed gives a negative margin, so the sign is never dropped} -body {
    set text [read_file [file join $cases overstress_extracted.log]]
    set text [string map {"vds                 0.57" "vds                -0.20"} $text]
    set devices [measure::overstress_devices $text xdut]
    set netlist [read_file [file join $cases overstress_extracted.spice]]
    set margins [measure::source_margins $devices xdut $netlist]
    list [dict get $margins m1 name] [format %.6g [dict get $margins m1 margin]]
} -result {xdut.x1.x0 -0.62}

test extracted-names-first {a listing with xm1 and xm1c is judged by the names, whatever the netlist holds} -body {
    set devices [measure::overstress_devices [read_file [file join $cases overstress_source.log]] xdut]
    set netlist [read_file [file join $cases overstress_extracted.spice]]
    set result {}
    dict for {label fields} [measure::source_margins $devices xdut $netlist] {
        lappend result $label [dict get $fields name] [dict get $fields fingers] [format %.6g [dict get $fields margin]]
    }
    set result
} -result {m1 xdut.x1.x1.xm1 1 0.15 m1c xdut.x1.x1.xm1c 1 0.98}

test extracted-parent {an instance that lacks one of the subcircuit's MOSFETs does not hold its fingers} -body {
    set text [read_file [file join $cases overstress_extracted.log]]
    regsub {m\.xdut\.x1\.x4\.[^\n]*\n(?:[^m][^\n]*\n)+} $text {} text
    set devices [measure::overstress_devices $text xdut]
    measure::source_margins $devices xdut [read_file [file join $cases overstress_extracted.spice]]
} -returnCodes error -result {no instance inside xdut holds the fingers on the source cell's net mid}

test extracted-twice {two instances of the extracted core are refused} -body {
    extracted overstress_extracted_twice.log
} -returnCodes error -result {more than one instance inside xdut holds fingers on mid: xdut.x1.x1_mid, xdut.x7.x1_mid}

test extracted-one-kind {fingers on MID with no cascode among them are refused} -body {
    set netlist [string map {x1_vcas x1_bias} [read_file [file join $cases overstress_extracted.spice]]]
    set devices [measure::overstress_devices [read_file [file join $cases overstress_extracted.log]] xdut]
    measure::source_margins $devices xdut $netlist
} -returnCodes error -result {the fingers on x1_mid in alphashunt_core are not both a pass device and a cascode}

test extracted-none {a netlist with no fingers on MID leaves the names to be missed} -body {
    set devices [measure::overstress_devices [read_file [file join $cases overstress_extracted.log]] xdut]
    measure::source_margins $devices xdut [string map {x1_mid x1_node} [read_file [file join $cases overstress_extracted.spice]]]
} -returnCodes error -result {no device xm1 lies inside xdut}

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
set netlist [write_file [file join $scratch models cells.spice] {* two devices, both off, and a source pair at fixed voltages
.subckt pair a high vss
x1 a vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
x2 high vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
xs high vss source
.ends
.subckt source high vss
xm1 mid gate high high sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1
xm1c out cascode mid mid sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1
vgate gate vss 1.8
vcascode cascode vss 1.6
vmid mid vss 2.6
vout out vss 1.8
.ends
}]
set bare [write_file [file join $scratch models bare.spice] {* two devices, both off
.subckt pair a high vss
x1 a vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
x2 high vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
.ends
}]

# Take a device's Vsd and vdsat from the program's plain lines
proc source_line {output label} {
    if {![regexp -line "^$label \\S+: Vsd (\\S+) V, vdsat (\\S+) V\$" $output -> vsd vdsat]} {
        error "no line for $label in: $output"
    }
    return [list $vsd $vdsat]
}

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
} -result {0 {margin_1v8 margin_5v vsd_margin_m1 vsd_margin_m1c} 1 1 9 1 1 1 1}

test program-kit-source {on the kit the source pair's Vsd is the one its sources set, and its vdsat is the operating point's} -setup {
    set header [write_file [file join $scratch models header.spice] \
        ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n"]
    signoff_environment [file join $scratch kit_source] $header $netlist
} -body {
    set here [pwd]
    cd $scratch
    lassign [run_tool overstress.tcl bench/circuit.cir] status output messages
    cd $here
    set figures [figures $output]
    lassign [source_line $output M1] vsd_m1 vdsat_m1
    lassign [source_line $output M1C] vsd_m1c vdsat_m1c

    # Read vdsat of both devices through @-syntax in a deck of its own
    set deck [file join $scratch kit_source vdsat.sp]
    write_file $deck [join [list "* vdsat of the source pair" ".include \"$header\"" ".include \"$netlist\"" \
        ".include \"[file join $scratch bench circuit.cir]\"" .control op \
        "print @m.xdut.xs.xm1.msky130_fd_pr__pfet_g5v0d10v5\[vdsat\] @m.xdut.xs.xm1c.msky130_fd_pr__pfet_g5v0d10v5\[vdsat\]" \
        .endc .end] \n]
    set here [pwd]
    cd $scratch
    run_ngspice $scratch $deck
    cd $here
    set log [read_file [file join $scratch ngspice.log]]
    regexp -line {xm1\.\S+\[vdsat\] = (\S+)$} $log -> operating_m1
    regexp -line {xm1c\.\S+\[vdsat\] = (\S+)$} $log -> operating_m1c

    list $status [within $vsd_m1 0.7 2e-3] [within $vsd_m1c 0.8 2e-3] \
        [within $vdsat_m1 $operating_m1 1e-6] [within $vdsat_m1c $operating_m1c 1e-6] \
        [within [dict get $figures vsd_margin_m1] [expr {$vsd_m1 - $operating_m1}] 1e-5] \
        [within [dict get $figures vsd_margin_m1c] [expr {$vsd_m1c - $operating_m1c}] 1e-5] \
        [expr {$operating_m1 > 0.05 && $operating_m1c > 0.05}]
} -cleanup {
    clear_environment
} -result {0 1 1 1 1 1 1 1}

test program-kit-extracted {on the kit a flat netlist's source pair in fingers, one of each with drain and source exchanged, gives the same margins as the named pair} -setup {
    set header [write_file [file join $scratch models header.spice] \
        ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n"]
    set flat [write_file [file join $scratch models flat.spice] {* two devices, both off, and the source pair in fingers, flat as an extraction writes it
.subckt pair a high vss
x1 a vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
x2 high vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
x3 xs_mid gate high high sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1
x4 high gate xs_mid high sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1
x5 out xs_vcasg xs_mid xs_mid sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1
x6 xs_mid xs_vcasg out xs_mid sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1
vgate gate vss 1.8
vcascode xs_vcasg vss 1.6
vmid xs_mid vss 2.6
vout out vss 1.8
.ends
}]
    signoff_environment [file join $scratch kit_extracted] $header $flat
} -body {
    set here [pwd]
    cd $scratch
    lassign [run_tool overstress.tcl bench/circuit.cir] status output messages
    set named [file join $scratch kit_named]
    signoff_environment $named $header $netlist
    lassign [run_tool overstress.tcl bench/circuit.cir] named_status named_output named_messages
    cd $here
    set figures [figures $output]
    set named_figures [figures $named_output]
    list $status $named_status [within [dict get $figures vsd_margin_m1] [dict get $named_figures vsd_margin_m1] 1e-6] \
        [within [dict get $figures vsd_margin_m1c] [dict get $named_figures vsd_margin_m1c] 1e-6] \
        [regexp -line {^M1 xdut\.x[34] \(least of 2 fingers\): Vsd (\S+) V} $output -> vsd_m1] \
        [regexp -line {^M1C xdut\.x[56] \(least of 2 fingers\): Vsd (\S+) V} $output -> vsd_m1c] \
        [within $vsd_m1 0.7 2e-3] [within $vsd_m1c 0.8 2e-3]
} -cleanup {
    clear_environment
} -result {0 0 1 1 1 1 1 1}

test program-no-source {a run on the kit without the source pair prints no figure} -setup {
    set header [write_file [file join $scratch models header.spice] \
        ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n"]
    signoff_environment [file join $scratch kit_bare] $header $bare
} -body {
    set here [pwd]
    cd $scratch
    set result [refused bench/circuit.cir]
    cd $here
    set result
} -cleanup {
    clear_environment
} -match glob -result {1 {} {overstress: no device xm1 lies in the circuit (see *)}}

test program-no-source-flag {with -no-source a run on the kit without the source pair gives the two class margins alone} -setup {
    set header [write_file [file join $scratch models header.spice] \
        ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n"]
    signoff_environment [file join $scratch kit_bare_flag] $header $bare
} -body {
    set here [pwd]
    cd $scratch
    lassign [run_tool overstress.tcl -no-source bench/circuit.cir xdut] status output messages
    cd $here
    set figures [figures $output]
    list $status [dict keys $figures] [within [dict get $figures margin_1v8] 0.15 1e-3] \
        [within [dict get $figures margin_5v] 2.2 1e-3] [llength [split [string trim $output] \n]]
} -cleanup {
    clear_environment
} -result {0 {margin_1v8 margin_5v} 1 1 4}

test program-no-source-usage {-no-source alone names no circuit} -body {
    refused -no-source
} -match glob -result {1 {} {overstress: usage: tclsh tools/overstress.tcl ?-no-source? CIRCUIT ?INSTANCE?*}}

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
