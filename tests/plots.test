# Datasheet plot tests

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
source [file join $root tools plots.tcl]
set scratch [scratch_folder plots]
set supplies {tt {3.6 27} ss_cold {3.0 -40} ff_hot {5.5 125} ss_cold_5v5 {5.5 -40} ff_hot_3v0 {3.0 125}}

# Make a run folder as signoff leaves it, with a data file from the cases
proc make_run {tree bench corner suffix {data ""} {file ""} {cells plots_cells.spice}} {
    lassign [dict get $::supplies $corner] vdd temp
    set folder [file join $tree $bench [expr {$suffix eq "" ? $corner : "${corner}_$suffix"}]]
    file mkdir $folder
    file copy -force [file join $::cases $cells] [file join $folder cells.spice]
    write_file [file join $folder run.sp] "* run at $corner\n.temp $temp\n.param vdd=$vdd\n.include cells.spice\n.end\n"
    if {$data ne ""} {
        file copy -force [file join $::cases $data] [file join $folder $file]
    }
    return $folder
}

# Make every run that the plots read
proc make_tree {tree} {
    foreach corner [dict keys $::supplies] {
        make_run $tree psr $corner cload_0_iload_0.001 plots_psr.txt psr.txt
        make_run $tree emission $corner cload_0_iload_0.005 plots_psr.txt emission.txt
    }
    foreach load {0.0001 0.005} {
        set folder [make_run $tree loop tt cload_0_iload_$load plots_loop.txt loop_voltage.txt]
        file copy [file join $::cases plots_loop.txt] [file join $folder loop_current.txt]
    }
    make_run $tree step tt cload_0_iload_0 plots_step.txt step.txt
    make_run $tree startup tt cload_0_iload_0.005 plots_startup.txt startup.txt
    make_run $tree line tt cload_0_iload_0.005 plots_line.txt line.txt
    return $tree
}

# Give the message of a call that must fail
proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return $message
}

# Compare rows of numbers within a relative tolerance
proc rows_near {rows expected tolerance} {
    if {[llength $rows] != [llength $expected]} {
        return "[llength $rows] rows, expected [llength $expected]"
    }
    foreach row $rows want $expected {
        if {[llength $row] != [llength $want]} {
            return "row {$row}, expected {$want}"
        }
        foreach value $row target $want {
            if {abs($value - $target) > $tolerance * max(abs($target), 1e-12)} {
                return "row {$row}, expected {$want}"
            }
        }
    }
    return ok
}

# Pick run folders

test plots-pick-corner-forward {each corner finds its own run, ss_cold made before ss_cold_5v5} -body {
    set tree [file join $scratch forward]
    foreach corner {ss_cold ss_cold_5v5 ff_hot ff_hot_3v0} {
        make_run $tree psr $corner cload_0_iload_0.001
    }
    lmap corner {ss_cold ss_cold_5v5 ff_hot ff_hot_3v0} {
        file tail [plots::run_folder $tree psr $corner {cload 0 iload 1e-3}]
    }
} -result {ss_cold_cload_0_iload_0.001 ss_cold_5v5_cload_0_iload_0.001 ff_hot_cload_0_iload_0.001 ff_hot_3v0_cload_0_iload_0.001}

test plots-pick-corner-reverse {each corner finds its own run, ss_cold_5v5 made before ss_cold} -body {
    set tree [file join $scratch reverse]
    foreach corner {ff_hot_3v0 ff_hot ss_cold_5v5 ss_cold} {
        make_run $tree psr $corner cload_0_iload_0.001
    }
    lmap corner {ss_cold ss_cold_5v5 ff_hot ff_hot_3v0} {
        file tail [plots::run_folder $tree psr $corner {cload 0 iload 1e-3}]
    }
} -result {ss_cold_cload_0_iload_0.001 ss_cold_5v5_cload_0_iload_0.001 ff_hot_cload_0_iload_0.001 ff_hot_3v0_cload_0_iload_0.001}

test plots-pick-conditions {the conditions pick one run by value, not by spelling, and samples are passed over} -body {
    set tree [file join $scratch conditions]
    foreach suffix {cload_0_iload_0.0001 cload_2e-10_iload_0.005 cload_0.0_iload_0.005 cload_0_iload_0.005_sample_1 iload_0.005} {
        make_run $tree emission tt $suffix
    }
    list [file tail [plots::run_folder $tree emission tt {cload 0 iload 5e-3}]] \
        [file tail [plots::run_folder $tree emission tt {iload 0.0001 cload 0}]] \
        [file tail [plots::run_folder $tree emission tt {cload 200e-12 iload 0.005}]]
} -result {tt_cload_0.0_iload_0.005 tt_cload_0_iload_0.0001 tt_cload_2e-10_iload_0.005}

test plots-pick-bare {a run without conditions is named by its corner alone} -body {
    set tree [file join $scratch bare]
    foreach name {tt_sample_1 ss_cold tt ff_hot_3v0} {
        file mkdir [file join $tree main $name]
    }
    list [file tail [plots::run_folder $tree main tt {}]] [file tail [plots::run_folder $tree main ss_cold {}]]
} -result {tt ss_cold}

test plots-pick-none {a corner without the conditions is refused} -body {
    set tree [file join $scratch none]
    make_run $tree psr ss_cold_5v5 cload_0_iload_0.001
    make_run $tree psr ss_cold cload_2e-10_iload_0.001
    refusal {plots::run_folder $tree psr ss_cold {cload 0 iload 1e-3}}
} -match glob -result {no run of bench psr at ss_cold cload=0 iload=1e-3 in *}

test plots-pick-twice {two runs at the same conditions are refused} -body {
    set tree [file join $scratch twice]
    make_run $tree psr tt cload_0_iload_0.001
    make_run $tree psr tt cload_0.0_iload_0.001
    refusal {plots::run_folder $tree psr tt {cload 0 iload 1e-3}}
} -match glob -result {more than one run of bench psr at tt cload=0 iload=1e-3: *}

test plots-pick-no-bench {a tree without the bench is refused} -body {
    refusal {plots::run_folder [file join $scratch twice] emission tt {cload 0 iload 5e-3}}
} -match glob -result {no runs of bench emission in *}

# Corners and conditions in words

test plots-corner-label {a run gives its corner's supply and temperature} -body {
    set folder [make_run [file join $scratch labels] psr ss_cold cload_0_iload_0.001]
    plots::corner_label ss_cold [plots::run_corner $folder]
} -result "ss_cold, 3 V, -40 \u00b0C"

test plots-condition-label {load current and capacitance are given in mA and pF} -body {
    list [plots::condition_label {cload 2e-10 iload 1e-4}] [plots::condition_label {cload 0 iload 4.85e-3}]
} -result {{0.1 mA load, 200 pF} {4.85 mA load, 0 pF}}

test plots-schematic {a run of the schematic core is refused} -body {
    set folder [make_run [file join $scratch schematic] psr tt cload_0_iload_0.001 "" "" plots_schematic.spice]
    refusal {plots::run_corner $folder}
} -match glob -result {*cells.spice holds no extracted core, so * did not simulate the layout}

test plots-no-deck {a run without its deck is refused} -body {
    set folder [make_run [file join $scratch nodeck] psr tt cload_0_iload_0.001]
    file delete [file join $folder run.sp]
    refusal {plots::run_corner $folder}
} -match glob -result {no such file: *run.sp}

# Read the data and convert it

test plots-response {a response is read as it was written} -body {
    rows_near [plots::read_response [file join $cases plots_psr.txt]] {{1 190} {1e3 80} {1e6 45} {1e8 42}} 1e-12
} -result ok

test plots-loop {the loop gain from both injections has known magnitude and phase} -body {
    # Tv = Ti = 1 + 2T gives T exactly, and T = -0.1 unwraps to -180 degrees
    set db_14 [expr {20 * log10(sqrt(200.0))}]
    rows_near [plots::read_loop [file join $cases plots_loop.txt]] \
        [list {1 60 0} [list 100 $db_14 -45] {1e4 40 -90} {1e6 -20 -180}] 1e-9
} -result ok

test plots-startup {start-up time is in us and the input current is the negative of i(VSUP) in mA} -body {
    rows_near [plots::read_startup [file join $cases plots_startup.txt]] \
        {{0 0 0 0} {5 1.8 0 0.1} {10 3.6 1.8 2} {300 3.6 1.8 5.5}} 1e-12
} -result ok

test plots-line {a line step is read as time in us, VIN and VOUT} -body {
    rows_near [plots::read_trace [file join $cases plots_line.txt] {1 1}] \
        {{0 3 1.8} {20 3 1.8} {21 5.5 1.79} {140 3 1.8}} 1e-12
} -result ok

# Refuse missing and garbled data

test plots-missing {a missing data file is refused} -body {
    refusal {plots::read_response [file join $scratch nothing.txt]}
} -match glob -result {no such file: *nothing.txt}

test plots-empty {an empty data file is refused} -body {
    refusal {plots::read_response [file join $cases plots_empty.txt]}
} -match glob -result {*plots_empty.txt holds no data}

test plots-garbled-word {a value that is not a number is refused} -body {
    refusal {plots::read_response [file join $cases plots_garbled_word.txt]}
} -match glob -result {*plots_garbled_word.txt line 3 is not a number: "nan"}

test plots-garbled-columns {a short row is refused} -body {
    refusal {plots::read_loop [file join $cases plots_garbled_columns.txt]}
} -match glob -result {*plots_garbled_columns.txt line 3 has 5 columns, expected 6}

test plots-garbled-scale {a repeated time that differs from the first is refused} -body {
    refusal {plots::read_startup [file join $cases plots_garbled_scale.txt]}
} -match glob -result {*plots_garbled_scale.txt row 3: scale of vector 3 differs from the first}

test plots-garbled-order {frequencies out of order are refused} -body {
    refusal {plots::read_response [file join $cases plots_garbled_order.txt]}
} -match glob -result {*plots_garbled_order.txt row 3: scale is not increasing *}

test plots-wrong-file {a trace read with the wrong vector count is refused} -body {
    refusal {plots::read_startup [file join $cases plots_line.txt]}
} -match glob -result {*plots_line.txt line 1 has 4 columns, expected 6}

# Run gnuplot and the whole program

test plots-gnuplot-failure {a gnuplot error is refused} -body {
    set path [file join $scratch broken.png]
    refusal {plots::render "[plots::preamble $path broken]\nplot \$nothing using 1:2" $path}
} -match glob -result {gnuplot failed on *broken.png: *}

test plots-program {the program draws every plot from a whole tree and names each picture} -body {
    set tree [make_tree [file join $scratch whole]]
    set output [file join $scratch pictures]
    lassign [run_tool plots.tcl $tree $output] status printed messages
    set written [regexp -all -line -inline {^plots: wrote \S+} $printed]
    set pictures [lsort [lmap path [glob -nocomplain -directory $output *.png] {file tail $path}]]
    set sizes [lmap name $pictures {expr {[file size [file join $output $name]] > 2000}}]
    list $status [llength $written] $pictures [lsort -unique $sizes] [string trim $messages]
} -result {0 7 {emission.png line.png loop_current.png loop_voltage.png psr.png startup.png step.png} 1 {}}

test plots-program-locale {the program draws every plot with LANG, LC_ALL and LC_CTYPE unset, as on a minimal machine} -setup {
    set saved [array get env]
    foreach name {LANG LC_ALL LC_CTYPE} {
        unset -nocomplain env($name)
    }
} -body {
    set tree [make_tree [file join $scratch bare_locale]]
    set output [file join $scratch bare_locale_pictures]
    lassign [run_tool plots.tcl $tree $output] status printed messages
    list $status [llength [regexp -all -line -inline {^plots: wrote \S+} $printed]] [string trim $messages]
} -cleanup {
    array set env $saved
} -result {0 7 {}}

test plots-program-missing-tree {the program refuses a tree that is not there} -body {
    lassign [run_tool plots.tcl [file join $scratch absent] [file join $scratch unused]] status printed messages
    list $status [string trim $messages]
} -match glob -result {1 {plots: no run tree at *absent}}

test plots-program-missing-file {the program stops at a run without its data} -body {
    set tree [make_tree [file join $scratch partial]]
    file delete [file join $tree startup tt_cload_0_iload_0.005 startup.txt]
    lassign [run_tool plots.tcl $tree [file join $scratch partial_pictures]] status printed messages
    list $status [llength [regexp -all -line -inline {^plots: wrote } $printed]] [string trim $messages]
} -match glob -result {1 5 {plots: no such file: *startup.txt}}

test plots-program-corner-missing {the program stops when a corner's run is missing} -body {
    set tree [make_tree [file join $scratch corner]]
    file delete -force [file join $tree emission ff_hot_cload_0_iload_0.005]
    lassign [run_tool plots.tcl $tree [file join $scratch corner_pictures]] status printed messages
    list $status [string trim $messages]
} -match glob -result {1 {plots: no run of bench emission at ff_hot cload=0 iload=5e-3 in *}}

file delete -force $scratch
cleanupTests
