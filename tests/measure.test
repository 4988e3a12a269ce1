# Measurement library tests

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
set scratch [scratch_folder measure]
set pi [expr {acos(-1.0)}]

# Read numbers and tables

test number-plain {a number in ngspice's format reads back} -body {
    expr {[measure::number -1.23456789e-06] == -1.23456789e-6}
} -result 1

test number-word {a word is refused} -body {
    measure::number 1.2.3
} -returnCodes error -match glob -result {*not a number*}

test number-nan {nan is refused, although Tcl takes it as a double} -body {
    measure::number nan
} -returnCodes error -match glob -result {*not a number*}

test number-overflow {a number past double range is refused} -body {
    measure::number 1e400
} -returnCodes error -match glob -result {*not finite*}

test columns-missing {a missing file is refused} -body {
    measure::read_columns [file join $scratch nothing.txt] 4
} -returnCodes error -match glob -result {no such file*}

test columns-empty {an empty file is refused} -body {
    measure::read_columns [write_file [file join $scratch empty.txt] ""] 4
} -returnCodes error -match glob -result {*holds no data}

test columns-count {a row with the wrong column count is refused} -body {
    measure::read_columns [write_file [file join $scratch short.txt] " 0 1 0 2\n 1 1 1\n"] 4
} -returnCodes error -match glob -result {*line 2 has 3 columns, expected 4}

test columns-garbled {a word among the numbers is refused} -body {
    measure::read_columns [write_file [file join $scratch garbled.txt] " 0 1 0 2\n 1 x 1 3\n"] 4
} -returnCodes error -match glob -result {*line 2 is not a number: "x"}

test wrdata-real {two real vectors come apart from their repeated scale} -body {
    set path [write_rows [file join $scratch real.txt] {{0 1 0 5} {1e-9 2 1e-9 6}}]
    lassign [measure::read_wrdata $path 2 real] times load supply
    list [expr {[lindex $times 1] == 1e-9}] $load $supply
} -result {1 {1.0 2.0} {5.0 6.0}}

test wrdata-complex {two complex vectors come apart as pairs} -body {
    set path [write_rows [file join $scratch complex.txt] {{10 1 2 10 3 4} {100 5 6 100 7 8}}]
    measure::read_wrdata $path 2 complex
} -result {{10.0 100.0} {{1.0 2.0} {5.0 6.0}} {{3.0 4.0} {7.0 8.0}}}

test wrdata-scale {a repeated scale that differs is refused} -body {
    measure::read_wrdata [write_rows [file join $scratch scale.txt] {{0 1 0 5} {1 2 2 6}}] 2 real
} -returnCodes error -match glob -result {*scale of vector 2 differs*}

test wrdata-order {a scale that goes back is refused} -body {
    measure::read_wrdata [write_rows [file join $scratch order.txt] {{0 1 0 5} {2 2 2 6} {1 3 1 7}}] 2 real
} -returnCodes error -match glob -result {*scale is not increasing*}

test wrdata-repeat {a repeated time point is refused} -body {
    measure::read_wrdata [write_rows [file join $scratch repeat.txt] {{0 1 0 5} {1 2 1 6} {1 3 1 7}}] 2 real
} -returnCodes error -match glob -result {*scale is not increasing*}

# Take Fourier components

# Sample a signal at sorted random times that include both ends
proc random_grid {count stop} {
    set times [list 0.0 $stop]
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {rand() * $stop}]
    }
    return [lsort -real -unique $times]
}

test fourier-sine {a sine on a random grid gives its amplitude} -setup {
    expr {srand(1)}
    set times [random_grid 3000 6e-6]
    set values {}
    foreach time $times {
        lappend values [expr {20e-6 + 150e-6 * sin(2 * $pi * 1e6 * $time + 0.7)}]
    }
} -body {
    set amplitude [measure::magnitude [measure::fourier $times $values 1e6 0.37e-6 4]]
    list [near $amplitude 150e-6 1e-3] $amplitude
} -match glob -result {1 *}

test fourier-phase {the component of a cosine is real and of a sine is negative imaginary} -setup {
    set times {}
    for {set index 0} {$index <= 2000} {incr index} {
        lappend times [expr {$index * 1e-9}]
    }
    set cosines {}
    set sines {}
    foreach time $times {
        lappend cosines [expr {cos(2 * $pi * 1e6 * $time)}]
        lappend sines [expr {sin(2 * $pi * 1e6 * $time)}]
    }
} -body {
    lassign [measure::fourier $times $cosines 1e6 0 2] cosine_real cosine_imaginary
    lassign [measure::fourier $times $sines 1e6 0 2] sine_real sine_imaginary
    list [within $cosine_real 1 1e-4] [within $cosine_imaginary 0 1e-4] \
        [within $sine_real 0 1e-4] [within $sine_imaginary -1 1e-4]
} -result {1 1 1 1}

test fourier-square {a square wave gives 4/pi of its amplitude} -setup {
    expr {srand(2)}
    set times {}
    set values {}
    foreach time [random_grid 4000 5e-6] {
        set phase [expr {fmod($time * 1e6, 1.0)}]
        lappend times $time
        lappend values [expr {$phase < 0.5 ? 2.5e-3 : -2.5e-3}]
    }

    # Build each edge from two samples 1 fs apart
    for {set edge 1} {$edge < 10} {incr edge} {
        set time [expr {$edge * 0.5e-6}]
        lappend times [expr {$time - 5e-16}] [expr {$time + 5e-16}]
        lappend values [expr {$edge % 2 ? 2.5e-3 : -2.5e-3}] [expr {$edge % 2 ? -2.5e-3 : 2.5e-3}]
    }
    set order [lsort -real -indices $times]
    set times [lmap index $order {lindex $times $index}]
    set values [lmap index $order {lindex $values $index}]
} -body {
    set amplitude [measure::magnitude [measure::fourier $times $values 1e6 1e-6 3]]
    list [near $amplitude [expr {4 / $pi * 2.5e-3}] 1e-3] $amplitude
} -match glob -result {1 *}

test fourier-ends {the window ends are interpolated and the trapezoids summed} -body {
    # Sum the trapezoids by hand from 0.5 s to 2.5 s, one period at 0.5 Hz
    set result [measure::fourier {0 1 2 3} {0 2 1 5} 0.5 0.5 1]
    set points {{0.5 1} {1 2} {2 1} {2.5 3}}
    set real 0.0
    set imaginary 0.0
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left t0 x0
        lassign $right t1 x1
        set real [expr {$real + 0.5 * ($t1 - $t0) * ($x0 * cos($pi * $t0) + $x1 * cos($pi * $t1))}]
        set imaginary [expr {$imaginary - 0.5 * ($t1 - $t0) * ($x0 * sin($pi * $t0) + $x1 * sin($pi * $t1))}]
    }
    lassign $result got_real got_imaginary
    list [within $got_real $real 1e-12] [within $got_imaginary $imaginary 1e-12]
} -result {1 1}

test fourier-rounded-end {a run that ends at the window end, printed a digit short, is taken} -setup {
    set times {}
    set values {}
    for {set index 0} {$index <= 5000} {incr index} {
        lappend times [expr {$index * 1e-9}]
        lappend values [expr {sin(2 * $pi * 1e6 * $index * 1e-9)}]
    }
    lset times end 4.99999999e-06
} -body {
    near [measure::magnitude [measure::fourier $times $values 1e6 0 5]] 1.0 1e-4
} -result 1

test fourier-half-period {a window of 2.5 periods is refused} -body {
    measure::fourier {0 1e-6 2e-6 3e-6} {0 1 0 1} 1e6 0 2.5
} -returnCodes error -match glob -result {*whole number of periods*}

test fourier-outside {a window past the data is refused} -body {
    measure::fourier {0 1e-6 2e-6 3e-6} {0 1 0 1} 1e6 1e-6 3
} -returnCodes error -match glob -result {*not inside the data*}

test fourier-before {a window before the data is refused} -body {
    measure::fourier {1e-6 2e-6 3e-6} {0 1 0} 1e6 0 1
} -returnCodes error -match glob -result {*not inside the data*}

test fourier-frequency {a frequency of zero is refused} -body {
    measure::fourier {0 1e-6 2e-6} {0 1 0} 0 0 1
} -returnCodes error -match glob -result {*frequency must be positive*}

# Find loop gain figures

# Sample a loop gain T(s) on a log grid
proc loop_gain {gain start stop per_decade} {
    set frequencies {}
    set gains {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set index 0} {$index <= $count} {incr index} {
        set frequency [expr {$start * 10 ** (double($index) / $per_decade)}]
        lappend frequencies $frequency
        lappend gains [apply $gain [expr {2 * acos(-1.0) * $frequency}]]
    }
    return [list $frequencies $gains]
}

# Evaluate A / ((1 + s/p1)(1 + s/p2)) at s = j w
set two_poles {{w} {
    set a 1000.0
    set p1 [expr {2 * acos(-1.0) * 100}]
    set p2 [expr {2 * acos(-1.0) * 1e5}]
    measure::complex_divide [list $a 0.0] [measure::complex_multiply [list 1.0 [expr {$w / $p1}]] [list 1.0 [expr {$w / $p2}]]]
}}

test injection-combination {Tv and Ti combine by 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)} -body {
    set gain {3.0 -4.0}
    set one_plus [measure::complex_add $gain {1.0 0.0}]
    set voltage_ratio [measure::complex_add [measure::complex_divide $one_plus {0.75 0.0}] {-1.0 0.0}]
    set current_ratio [measure::complex_add [measure::complex_divide $one_plus {0.25 0.0}] {-1.0 0.0}]
    lassign [measure::double_injection $voltage_ratio $current_ratio] real imaginary
    list [within $real 3.0 1e-12] [within $imaginary -4.0 1e-12]
} -result {1 1}

test injection-equal {equal ratios X give T = (X - 1)/2} -body {
    measure::double_injection {5.0 2.0} {5.0 2.0}
} -result {2.0 1.0}

test injection-infinite {Tv + Ti + 2 = 0 is refused} -body {
    measure::double_injection {-1.0 0.0} {-1.0 0.0}
} -returnCodes error -match glob -result {*not finite*}

test unwrap-wrap {a phase that wraps past -180 continues below it} -body {
    measure::unwrap {-10 -100 -170 170 100}
} -result {-10 -100 -170 -190 -260}

test unwrap-start {a start near +180 is taken as -180, so positive feedback shows no margin} -body {
    measure::unwrap {179 -179}
} -result {-181 -179}

test loop-integrator {an integrator crosses at w0 with 90 degrees margin} -body {
    lassign [loop_gain {{w} {list 0.0 [expr {-2 * acos(-1.0) * 1e5 / $w}]}} 10 1e8 20] frequencies gains
    set figures [measure::loop_figures $frequencies $gains]
    list [near [dict get $figures crossover_hz] 1e5 1e-6] [within [dict get $figures pm_deg] 90 1e-9] \
        [within [dict get $figures dc_gain_db] 80 1e-9] [dict exists $figures gain_margin_db]
} -result {1 1 1 0}

test loop-two-poles {two poles give the crossover and margin of the closed form} -body {
    # Solve |T| = 1 for x = w^2, then take the phase there
    set a 1000.0
    set p1 [expr {2 * $pi * 100}]
    set p2 [expr {2 * $pi * 1e5}]
    set quadratic [expr {1 / ($p1 * $p1 * $p2 * $p2)}]
    set linear [expr {1 / ($p1 * $p1) + 1 / ($p2 * $p2)}]
    set x [expr {(-$linear + sqrt($linear * $linear - 4 * $quadratic * (1 - $a * $a))) / (2 * $quadratic)}]
    set crossover [expr {sqrt($x) / (2 * $pi)}]
    set margin [expr {180 - (atan(sqrt($x) / $p1) + atan(sqrt($x) / $p2)) * 180 / $pi}]

    lassign [loop_gain $two_poles 1 1e9 50] frequencies gains
    set figures [measure::loop_figures $frequencies $gains]
    list [near [dict get $figures crossover_hz] $crossover 1e-3] [within [dict get $figures pm_deg] $margin 0.05] \
        [within [dict get $figures dc_gain_db] 60 1e-3] [format %.1f $margin]
} -result {1 1 1 51.9}

test loop-three-poles {three equal poles give the margins of the closed form} -body {
    # With A = 4 the phase is -180 where w = p sqrt(3), and |T| = A/8 there
    set gain {{w} {
        set pole [list 1.0 [expr {$w / (2 * acos(-1.0) * 1e4)}]]
        measure::complex_divide {4.0 0.0} [measure::complex_multiply $pole [measure::complex_multiply $pole $pole]]
    }}
    lassign [loop_gain $gain 10 1e8 50] frequencies gains
    set x [expr {sqrt(4.0 ** (2.0 / 3.0) - 1)}]
    set margin [expr {180 - 3 * atan($x) * 180 / $pi}]
    set figures [measure::loop_figures $frequencies $gains]
    list [near [dict get $figures crossover_hz] [expr {$x * 1e4}] 1e-3] \
        [within [dict get $figures pm_deg] $margin 0.05] \
        [within [dict get $figures gain_margin_db] [expr {20 * log10(2.0)}] 0.01]
} -result {1 1 1}

test loop-interpolation {the crossover is found by log-log interpolation and the phase in log frequency} -body {
    set figures [measure::loop_figures {1e3 1e5} [list {5.0 -8.660254037844387} [list [expr {-0.1 * 0.5}] [expr {-0.1 * sqrt(3) / 2}]]]]
    list [near [dict get $figures crossover_hz] 1e4 1e-9] [within [dict get $figures pm_deg] 90 1e-9]
} -result {1 1}

test loop-never {a loop whose gain stays below 1 is refused} -body {
    lassign [loop_gain {{w} {measure::complex_divide {0.5 0.0} [list 1.0 [expr {$w / 1e4}]]}} 1 1e8 10] frequencies gains
    measure::loop_figures $frequencies $gains
} -returnCodes error -match glob -result {*never falls through 1*}

test loop-above {a range that ends before crossover is refused} -body {
    lassign [loop_gain $two_poles 1 1e4 10] frequencies gains
    measure::loop_figures $frequencies $gains
} -returnCodes error -match glob -result {*never falls through 1*}

test loop-unstable-open {a pole in the right half-plane is refused, not given a margin above 180 degrees} -body {
    # Take the two-pole magnitude with the first pole mirrored, so the phase rises to nearly +90
    set gain {{w} {
        set p1 [expr {2 * acos(-1.0) * 100}]
        set p2 [expr {2 * acos(-1.0) * 1e5}]
        measure::complex_divide {1000.0 0.0} [measure::complex_multiply [list 1.0 [expr {-$w / $p1}]] [list 1.0 [expr {$w / $p2}]]]
    }}
    lassign [loop_gain $gain 1 1e9 50] frequencies gains
    measure::loop_figures $frequencies $gains
} -returnCodes error -match glob -result {phase at crossover is +5* degrees, above 0*}

# Judge overstress

test peak-pairs {each of the six terminal pairs can be the worst} -body {
    list [terminal_peak_pair 1.9 0.1 0.1] [terminal_peak_pair 0.1 1.9 0.1] [terminal_peak_pair -0.1 -0.1 -1.9] \
        [terminal_peak_pair 1.0 -0.9 0.0] [terminal_peak_pair 0.0 1.0 -0.9] [terminal_peak_pair 1.0 0.0 -0.9]
} -setup {
    proc terminal_peak_pair {vgs vds vbs} {
        lassign [measure::terminal_peak $vgs $vds $vbs] volts pair
        return "$pair [format %.6g $volts]"
    }
} -result {{vgs 1.9} {vds 1.9} {vbs 1.9} {vgd 1.9} {vbd 1.9} {vgb 1.9}}

test class-kit {a kit device is classed by its subcircuit name} -body {
    list [measure::device_class m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt xdut.x1:phighvt_model.19] \
        [measure::device_class m.xdut.x2.msky130_fd_pr__nfet_g5v0d10v5 xdut.x2:nhv_model.31]
} -result {1v8 5v}

test class-model {a plain M element is classed by its model} -body {
    measure::device_class m.xdut.m1 xdut:plowvt_model.3
} -result 1v8

test class-unknown {a kit device of no known class is named} -body {
    measure::device_class m.xdut.x3.msky130_fd_pr__nfet_05v0_nvt xdut.x3:nhvnative_model.2
} -returnCodes error -result {device xdut.x3 is a sky130_fd_pr__nfet_05v0_nvt of no known class}

test class-disagree {a kit name and a model of different classes are refused} -body {
    measure::device_class m.xdut.x4.msky130_fd_pr__nfet_01v8 xdut.x4:nhv_model.3
} -returnCodes error -match glob -result {*model nhv_model is of another class}

# Give two devices of each class unequal peaks
set low_first {
    m.xa.x1.msky130_fd_pr__nfet_01v8 {model xa.x1:nshort_model.1 vgs 0.7 vds 1.6 vbs -0.2}
    m.xa.x2.msky130_fd_pr__nfet_01v8 {model xa.x2:nshort_model.1 vgs 1.1 vds 0.4 vbs 0.0}
    m.xb.x1.msky130_fd_pr__nfet_g5v0d10v5 {model xb.x1:nhv_model.1 vgs 1.0 vds 3.0 vbs 0.0}
    m.xb.x2.msky130_fd_pr__nfet_g5v0d10v5 {model xb.x2:nhv_model.1 vgs 4.1 vds 0.5 vbs -1.0}
}
set low_last {}
foreach name [lreverse [dict keys $low_first]] {
    dict set low_last $name [dict get $low_first $name]
}

test worst-order {the worst device is the same in both orders} -body {
    set forward [measure::overstress_worst $low_first]
    set backward [measure::overstress_worst $low_last]
    list [expr {[dict keys $low_first] eq [lreverse [dict keys $low_last]]}] \
        [expr {[dict get $forward 1v8] eq [dict get $backward 1v8]}] \
        [expr {[dict get $forward 5v] eq [dict get $backward 5v]}] \
        [dict get $forward 1v8 name] [dict get $forward 1v8 pair] [format %.6g [dict get $forward 1v8 margin]] \
        [dict get $forward 5v name] [dict get $forward 5v pair] [format %.6g [dict get $forward 5v margin]]
} -result {1 1 1 xa.x1 vbd 0.15 xb.x2 vgb 0.4}

test worst-missing-class {a circuit without 5 V devices is refused} -body {
    measure::overstress_worst [dict remove $low_first m.xb.x1.msky130_fd_pr__nfet_g5v0d10v5 m.xb.x2.msky130_fd_pr__nfet_g5v0d10v5]
} -returnCodes error -result {the circuit has no 5 V device}

# Run a program and join SPICE lines

test run-command-status {a program's exit status and output come back, 3 and not 0} -body {
    measure::run_command {sh -c "echo reached; exit 3"}
} -result {3 {reached
}}

test run-command-missing {a program that cannot start fails} -body {
    measure::run_command {/nonexistent/program}
} -returnCodes error -match glob -result {cannot run /nonexistent/program*}

test spice-lines {continuation lines join their card, in lower case} -body {
    measure::spice_lines "* Title\nXM1 D G S B nfet W=1\n+ L=2\n+ NF=4\nR1 a b 1k"
} -result {{* title} {xm1 d g s b nfet w=1  l=2  nf=4} {r1 a b 1k}}

# Name the commit of a run

test commit-clean {a new repository names its commit, clean and then with a changed folder} -body {
    set repository [file join $scratch repository]
    file delete -force $repository
    file mkdir [file join $repository cells]
    set here [pwd]
    cd $repository
    try {
        exec git init -q
        write_file [file join cells a.spice] "* a\n"
        exec git add cells
        exec git -c user.name=test -c user.email=test@localhost commit -q -m first
        set clean [measure::commit {cells}]
        write_file [file join cells a.spice] "* b\n"
        set changed [measure::commit {cells}]
        set other [measure::commit {benches}]
    } finally {
        cd $here
    }
    list [regexp {^[0-9a-f]{7,}$} [lindex $clean 0]] [lindex $clean 1] [lindex $changed 1] [lindex $other 1]
} -result {1 0 1 0}

test commit-outside {a folder that is no repository fails} -body {
    set outside [file join $scratch outside]
    file mkdir $outside
    set here [pwd]
    cd $outside
    try {
        measure::commit {cells}
    } finally {
        cd $here
    }
} -returnCodes error -match glob -result {cannot name the commit*}

file delete -force $scratch
cleanupTests
