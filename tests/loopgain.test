# Loop gain program tests

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
set scratch [scratch_folder loopgain]
set pi [expr {acos(-1.0)}]

# Write Tv and Ti for a loop gain T(f), split as 1/(1+T) = a/(1+T) + (1-a)/(1+T)
proc write_loop {path gain split {start 1} {stop 1e9} {per_decade 40}} {
    set rows {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set index 0} {$index <= $count} {incr index} {
        set frequency [expr {$start * 10 ** (double($index) / $per_decade)}]
        set one_plus [measure::complex_add [apply $gain $frequency] {1.0 0.0}]
        lassign [measure::complex_add [measure::complex_divide $one_plus [list $split 0.0]] {-1.0 0.0}] tv_real tv_imaginary
        lassign [measure::complex_add [measure::complex_divide $one_plus [list [expr {1 - $split}] 0.0]] {-1.0 0.0}] ti_real ti_imaginary
        lappend rows [list $frequency $tv_real $tv_imaginary $frequency $ti_real $ti_imaginary]
    }
    write_rows $path $rows
}

# Evaluate A / ((1 + s/p1)(1 + s/p2)) with A = 1000, p1 at 100 Hz and p2 at 100 kHz
set two_poles {{f} {
    measure::complex_divide {1000.0 0.0} [measure::complex_multiply [list 1.0 [expr {$f / 100.0}]] [list 1.0 [expr {$f / 1e5}]]]
}}

# Find crossover and phase margin of the two poles in closed form
proc two_pole_answer {} {
    set pi [expr {acos(-1.0)}]
    set quadratic [expr {1 / (100.0 * 100.0 * 1e5 * 1e5)}]
    set linear [expr {1 / (100.0 * 100.0) + 1 / (1e5 * 1e5)}]
    set x [expr {(-$linear + sqrt($linear * $linear - 4 * $quadratic * (1 - 1e6))) / (2 * $quadratic)}]
    set crossover [expr {sqrt($x)}]
    return [list $crossover [expr {180 - (atan($crossover / 100.0) + atan($crossover / 1e5)) * 180 / $pi}]]
}

test loop-integrator {an integrator crosses at 100 kHz with 90 degrees margin} -body {
    set path [write_loop [file join $scratch integrator.txt] {{f} {list 0.0 [expr {-1e5 / $f}]}} 0.75 10 1e8]
    lassign [run_tool loopgain.tcl voltage $path] status output messages
    set figures [figures $output]
    list $status [dict keys $figures] [near [dict get $figures crossover_voltage_hz] 1e5 1e-6] \
        [within [dict get $figures pm_voltage_deg] 90 1e-6] [within [dict get $figures voltage_dc_gain_db] 80 1e-6]
} -result {0 {voltage_dc_gain_db crossover_voltage_hz pm_voltage_deg} 1 1 1}

test loop-two-poles {two poles give the closed-form margin, which Tv alone misses} -body {
    set path [write_loop [file join $scratch two_poles.txt] $two_poles 0.75]
    lassign [run_tool loopgain.tcl current $path] status output messages
    set figures [figures $output]
    lassign [two_pole_answer] crossover margin

    # Read the margin that Tv alone would give
    lassign [measure::read_wrdata $path 2 complex] frequencies voltage_ratios
    set alone [dict get [measure::loop_figures $frequencies $voltage_ratios] pm_deg]

    list $status [near [dict get $figures crossover_current_hz] $crossover 1e-3] \
        [within [dict get $figures pm_current_deg] $margin 0.05] \
        [within [dict get $figures current_dc_gain_db] 60 1e-3] \
        [expr {abs($alone - $margin) > 1}] [dict exists $figures current_gain_margin_db]
} -result {0 1 1 1 1 0}

test loop-gain-margin {three poles give the closed-form gain margin} -body {
    # With A = 4 and three poles at 10 kHz the phase is -180 at sqrt(3) times 10 kHz, where |T| = A/8
    set gain {{f} {
        set pole [list 1.0 [expr {$f / 1e4}]]
        measure::complex_divide {4.0 0.0} [measure::complex_multiply $pole [measure::complex_multiply $pole $pole]]
    }}
    set path [write_loop [file join $scratch three_poles.txt] $gain 0.6 10 1e8 50]
    lassign [run_tool loopgain.tcl voltage $path] status output messages
    set figures [figures $output]
    set x [expr {sqrt(4.0 ** (2.0 / 3.0) - 1)}]
    list $status [dict keys $figures] \
        [within [dict get $figures pm_voltage_deg] [expr {180 - 3 * atan($x) * 180 / $pi}] 0.05] \
        [within [dict get $figures voltage_gain_margin_db] [expr {20 * log10(2.0)}] 0.01]
} -result {0 {voltage_dc_gain_db crossover_voltage_hz pm_voltage_deg voltage_gain_margin_db} 1 1}

test loop-ngspice {ngspice wrdata output of an AC sweep reads as two complex vectors} -body {
    set folder [file join $scratch ngspice]
    file mkdir $folder
    file copy -force [file join $cases wrdata_ac.cir] $folder
    run_ngspice $folder wrdata_ac.cir
    lassign [run_tool loopgain.tcl voltage [file join $folder loop.txt]] status output messages
    set figures [figures $output]

    # Expect a single pole at 1/(2 pi RC) with a gain of 1000
    set pole [expr {1 / (2 * $pi * 1e-3)}]
    set crossover [expr {$pole * sqrt(1e6 - 1)}]
    list $status [near [dict get $figures crossover_voltage_hz] $crossover 1e-4] \
        [within [dict get $figures pm_voltage_deg] [expr {180 - atan($crossover / $pole) * 180 / $pi}] 0.01] \
        [within [dict get $figures voltage_dc_gain_db] 60 1e-3]
} -result {0 1 1 1}

# Check that failures print no figure and exit non-zero

proc refused {args} {
    lassign [run_tool loopgain.tcl {*}$args] status output messages
    list [expr {$status != 0}] $output [string trim $messages]
}

test loop-never {a gain that never reaches 1 is refused} -body {
    set path [write_loop [file join $scratch low.txt] {{f} {measure::complex_divide {0.5 0.0} [list 1.0 [expr {$f / 1e3}]]}} 0.75]
    refused voltage $path
} -match glob -result {1 {} {loopgain: |T| never falls through 1 *}}

test loop-unstable-open {a loop gain with a pole in the right half-plane is refused} -body {
    set path [write_loop [file join $scratch unstable.txt] {{f} {
        measure::complex_divide {1000.0 0.0} [measure::complex_multiply [list 1.0 [expr {-$f / 100.0}]] [list 1.0 [expr {$f / 1e5}]]]
    }} 0.75]
    refused current $path
} -match glob -result {1 {} {loopgain: phase at crossover is +5* degrees, above 0, so the break leaves an unstable open loop}}

test loop-short-range {a sweep that stops before crossover is refused} -body {
    refused current [write_loop [file join $scratch short.txt] $two_poles 0.75 1 1e3]
} -match glob -result {1 {} {loopgain: |T| never falls through 1 *}}

test loop-missing {a missing file is refused} -body {
    refused voltage [file join $scratch nothing.txt]
} -match glob -result {1 {} {loopgain: no such file*}}

test loop-garbled {a line that is not numbers is refused} -body {
    set path [write_loop [file join $scratch garbled.txt] $two_poles 0.75]
    write_file $path [string map {"1.00000000e+00 " "nan "} [read_file $path]]
    refused voltage $path
} -match glob -result {1 {} {loopgain: *is not a number: "nan"}}

test loop-real-vectors {a file of real vectors is refused} -body {
    refused voltage [write_rows [file join $scratch real.txt] {{1 2 1 3} {10 2 10 3}}]
} -match glob -result {1 {} {loopgain: *has 4 columns, expected 6}}

test loop-infinite {Tv + Ti + 2 = 0 is refused} -body {
    refused voltage [write_rows [file join $scratch infinite.txt] {{1 10 0 1 10 0} {10 -1 0 10 -1 0} {100 0.1 0 100 0.1 0}}]
} -match glob -result {1 {} {loopgain: loop gain is not finite* at 10.0 Hz}}

test loop-name {a name that is not a plain word is refused} -body {
    refused "volt age" [write_loop [file join $scratch name.txt] $two_poles 0.75]
} -match glob -result {1 {} {loopgain: loop name "volt age" is not a plain word}}

test loop-arguments {a wrong argument count gives the usage} -body {
    refused voltage
} -match glob -result {1 {} {loopgain: usage: tclsh tools/loopgain.tcl NAME FILE*}}

file delete -force $scratch
cleanupTests
