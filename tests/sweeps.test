# Model sweep tests

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
source [file join $root tools sweeps.tcl]
set scratch [scratch_folder sweeps]

set listing [read_file [file join $cases sweeps_listing.log]]
set small_loads {0 0.001 0.005}
set small_capacitances {0 2e-10}

# Give one field of every point
proc field {points name} {
    lmap point $points {dict get $point $name}
}

# Make a point of the sweep
proc point {iload cload psr psr_hz emission emission_hz} {
    dict create cload $cload iload $iload sink $iload psr $psr psr_hz $psr_hz emission $emission emission_hz $emission_hz
}

# Make a record of a swept point
proc record {corner vdd temp points {agreement {}}} {
    set record [dict create corner $corner vdd $vdd temp $temp status swept points $points]
    if {$agreement ne ""} {
        dict set record agreement [dict create psr_1mhz_transistors_db 40.0 psr_1mhz_model_db [expr {40.0 + $agreement}] \
            psr_1mhz_error_db [expr {abs($agreement)}]]
    }
    return $record
}

# Grid of loads

test loads-grid {the sweep runs 0 to 5 mA in 51 steps of 0.1 mA} -body {
    set loads [sweeps::loads]
    list [llength $loads] [lindex $loads 0] [lindex $loads 1] [lindex $loads 10] [lindex $loads end]
} -result {51 0 0.0001 0.001 0.005}

# Read the listing of a sweep

test listing-read {every point of a real listing is read in the order of the loads within each capacitance} -body {
    set points [sweeps::parse_listing $listing $small_loads $small_capacitances]
    list [llength $points] [field $points iload] [field $points cload] [field $points psr] [field $points emission]
} -result {6 {0.0 0.001 0.005 0.0 0.001 0.005} {0.0 0.0 0.0 2e-10 2e-10 2e-10} {41.6149 41.623 34.8199 48.4116 42.8067 34.8274} {-41.5707 -41.5704 -40.4812 -46.1414 -42.0237 -39.3042}}

test listing-frequencies {the frequencies of the worst values and the sink current are kept} -body {
    set point [lindex [sweeps::parse_listing $listing $small_loads $small_capacitances] 2]
    list [dict get $point psr_hz] [dict get $point emission_hz] [dict get $point sink]
} -result {1995260.0 1000000.0 0.00526285}

test listing-error {an ngspice error voids the listing} -body {
    sweeps::parse_listing "Error: no such vector v(vout)\n$listing" $small_loads $small_capacitances
} -returnCodes error -result {ngspice reported: Error: no such vector v(vout)}

test listing-transient-op {an operating point that fell back to a transient one voids the listing} -body {
    sweeps::parse_listing "$listing\nNote: Transient op started\n" $small_loads $small_capacitances
} -returnCodes error -result {ngspice reported: Note: Transient op started}

test listing-misspelt {a real listing with a misspelt card parameter fails} -body {
    sweeps::parse_listing [read_file [file join $cases sweeps_misspelt.log]] $small_loads $small_capacitances
} -returnCodes error -result {ngspice warned about the card: unrecognized parameter (gm_tx) - ignored}

test listing-garbled-value {a figure that is not a number fails} -body {
    sweeps::parse_listing [string map {psr_min_db=41.623 psr_min_db=41.6x3} $listing] $small_loads $small_capacitances
} -returnCodes error -match glob -result {psr on listing line * is not a number: "41.6x3"}

test listing-empty-value {an empty figure, as ngspice echoes an unset variable, fails} -body {
    sweeps::parse_listing [string map {psr_min_db=41.623 psr_min_db=} $listing] $small_loads $small_capacitances
} -returnCodes error -match glob -result {cannot read listing line *: "sweep cload=0 iload=0.001 sink=0.00109626 psr_min_db= psr_min_hz=1E+08*}

test listing-cut {a sweep line cut short fails} -body {
    sweeps::parse_listing [string map {"psr_min_db=34.8199 psr_min_hz=1.99526E+06 emission_max_db=-40.4812 emission_max_hz=1E+06" \
        "psr_min_db=34.8199 psr_mi"} $listing] $small_loads $small_capacitances
} -returnCodes error -match glob -result {cannot read listing line *: "sweep cload=0 iload=0.005 sink=0.00526285 psr_min_db=34.8199 psr_mi"}

test listing-missing {a point that the listing does not hold fails} -body {
    sweeps::parse_listing $listing {0 0.001 0.002 0.005} $small_capacitances
} -returnCodes error -result {the listing holds no sweep line for iload 0.002 at cload 0}

test listing-off-grid {a point outside the sweep fails} -body {
    sweeps::parse_listing $listing {0 0.005} $small_capacitances
} -returnCodes error -match glob -result {listing line * is for iload 0.001 and cload 0.0, which the sweep does not hold}

test listing-twice {a point printed twice fails} -body {
    set line "sweep cload=0 iload=0.001 sink=0.00109626 psr_min_db=41.623 psr_min_hz=1E+08 emission_max_db=-41.5704 emission_max_hz=1E+08"
    sweeps::parse_listing "$listing\n$line\n" $small_loads $small_capacitances
} -returnCodes error -match glob -result {iload 0.001 at cload 0.0 is printed twice (listing line *)}

test listing-load-unchanged {a sink current that does not rise with the load fails, so a load that was never set is caught} -body {
    sweeps::parse_listing [string map {sink=0.00526285 sink=0.00109626} $listing] $small_loads $small_capacitances
} -returnCodes error -result {the sink current does not rise from iload 0.001 to 0.005 at cload 0 (0.00109626 A, then 0.00109626 A)}

test listing-none {a listing with no sweep line fails} -body {
    sweeps::parse_listing "Note: Simulation executed from .control section\n" $small_loads $small_capacitances
} -returnCodes error -result {the listing holds no sweep line for iload 0 at cload 0}

# Worst value over the loads

set points_up [list [point 0 0 41.0 1e8 -45.0 1e6] [point 1e-3 0 38.5 2e6 -40.0 3e6] [point 5e-3 2e-10 35.25 1.25e6 -41.0 1e6]]

test worst-psr-both-orders {the least rejection and its load are found in either order} -body {
    list [sweeps::worst $points_up psr min] [sweeps::worst [lreverse $points_up] psr min]
} -result {{value 35.25 hz 1.25e6 iload 5e-3 cload 2e-10} {value 35.25 hz 1.25e6 iload 5e-3 cload 2e-10}}

test worst-emission-both-orders {the greatest emission and its load are found in either order} -body {
    list [sweeps::worst $points_up emission max] [sweeps::worst [lreverse $points_up] emission max]
} -result {{value -40.0 hz 3e6 iload 1e-3 cload 0} {value -40.0 hz 3e6 iload 1e-3 cload 0}}

test worst-sign {the greatest emission is the one nearest zero, not the largest magnitude} -body {
    dict get [sweeps::worst [list [point 0 0 40 1 -21.0 1e6] [point 1e-3 0 40 1 -35.0 1e6]] emission max] value
} -result -21.0

test worst-empty {no point gives no worst value} -body {
    sweeps::worst {} psr min
} -returnCodes error -result {no point to take the worst psr from}

test worst-incomplete {a point without the figure fails} -body {
    sweeps::worst [list [dict create iload 0 cload 0 psr 40]] psr min
} -returnCodes error -result {a point has no psr_hz}

test worst-kind {a worst value that is neither min nor max fails} -body {
    sweeps::worst $points_up psr mean
} -returnCodes error -result {a worst value is the min or the max, not "mean"}

# Judging against the limits

test judge-edges {a figure exactly at its limit meets it, and one just past it misses, on either side} -body {
    list [sweeps::judge 30.0 30 min] [sweeps::judge 29.99 30 min] [sweeps::judge -20.0 -20 max] [sweeps::judge -19.99 -20 max]
} -result {met missed met missed}

test judge-sign {an emission of +25 dB misses -20 dB, although its magnitude is larger} -body {
    sweeps::judge 25 -20 max
} -result missed

test rows-psr {a row gives the least rejection, its frequency, load and capacitance, the limit, the stretch row and the figure at 1 mA} -body {
    sweeps::figure_rows [list [record tt 3.6 27 $points_up] [record ss_cold 3.0 -40 [list [point 0 0 29.5 1 -30 1e6]]]] psr
} -result {{tt 3.6 27 35.25 1.25 5.0 200 met missed 38.50} {ss_cold 3.0 -40 29.50 1e-06 0.0 0 missed missed -}}

test rows-emission {a row gives the greatest emission against -20 dB and the stretch row's -26 dB} -body {
    sweeps::figure_rows [list [record ff_hot 5.5 125 $points_up] [record tt 3.6 27 [list [point 0 0 40 1 -24 1e7]]]] emission
} -result {{ff_hot 5.5 125 -40.00 3 1.0 0 met met} {tt 3.6 27 -24.00 10 0.0 0 met missed}}

test rows-failed {a point that failed keeps its row, marked failed} -body {
    set failed [dict create corner ff_hot vdd 3.0 temp 125 status failed reason "the bench wrote no card"]
    list [sweeps::figure_rows [list $failed] psr] [sweeps::figure_rows [list $failed] emission]
} -result {{{ff_hot 3.0 125 - - - - failed failed -}} {{ff_hot 3.0 125 - - - - failed failed}}}

test rows-agreement {the agreement row holds the difference against 3 dB} -body {
    sweeps::agreement_rows [list [record tt 3.6 27 $points_up 0.5] [record tt 3.0 27 $points_up -3.5] \
        [record tt 4.5 27 $points_up]]
} -result {{tt 3.6 27 40.00 40.50 0.50 met} {tt 3.0 27 40.00 36.50 3.50 missed} {tt 4.5 27 - - - failed}}

test misses-listed {misses name the point, figure and load, leave out stretch rows and keep failures} -body {
    set failed [dict create corner ff_hot vdd 3.0 temp 125 status failed reason "the bench wrote no card"]
    sweeps::misses [list [record tt 3.6 27 $points_up 0.2] [record ss_cold 5.5 -40 [list [point 5e-3 0 29.0 1e6 -19.5 1e6]] 3.2] $failed]
} -result {{model against transistors at ss_cold 5.5 V -40 C (3.20 dB)} {rejection at ss_cold 5.5 V -40 C (29.00 dB at 5.0 mA)} {emission at ss_cold 5.5 V -40 C (-19.50 dB at 5.0 mA)} {ff_hot 3.0 V 125 C (the bench wrote no card)}}

test misses-none {points that meet every limit but miss a stretch row give no miss} -body {
    sweeps::misses [list [record tt 3.6 27 [list [point 0 0 35.0 1 -22.0 1e6]] 1.0]]
} -result {}

test overall-worst {the worst over all points names the point and load} -body {
    sweeps::overall [list [record tt 3.6 27 $points_up] [record ss_cold 5.5 -40 [list [point 2e-3 0 33.0 1e6 -41.5 1e6]]]] psr min
} -result {33.0 {ss_cold 5.5 V -40 C} 2e-3 0}

# Run folder headers

test header-read {corner, VIN and temperature come from a run folder's header} -body {
    sweeps::read_header [file join $cases sweeps_header.spice]
} -result {corner tt iload 0.001 temp -40.0 vdd 3.6}

test header-temp {a .temp line that disagrees with the title fails} -body {
    sweeps::read_header [file join $cases sweeps_header_temp.spice]
} -returnCodes error -match glob -result {*sweeps_header_temp.spice sets temp to 27.0, not -40.0 as its first line says}

test header-missing {a missing header fails} -body {
    sweeps::read_header [file join $scratch nothing.spice]
} -returnCodes error -match glob -result {no such file: *nothing.spice}

test header-no-vdd {a header that sets no VIN fails} -body {
    set text [read_file [file join $cases sweeps_header.spice]]
    sweeps::read_header [write_file [file join $scratch novdd.spice] [string map {".param vdd=3.6\n" ""} $text]]
} -returnCodes error -match glob -result {*novdd.spice sets no vdd}

test header-garbled {a header whose title is not a corner and conditions fails} -body {
    sweeps::read_header [write_file [file join $scratch garbled.spice] "* tt temp=cold vdd=3.6\n.temp -40\n.param vdd=3.6\n"]
} -returnCodes error -match glob -result {temp in *garbled.spice is not a number: "cold"}

# Record

test document-record {the record says it is generated, names the model, and keeps failures and misses} -body {
    set failed [dict create corner ff_hot vdd 3.0 temp 125 status failed reason "the bench wrote no card"]
    set run [dict create started "2000-01-01 00:00 UTC" version 1.0 commit abc1234 dirty 0 minutes 1.0 \
        sim "signoff sim model"]
    set text [sweeps::document_text [list [record tt 3.6 27 $points_up 0.2] $failed] $run]
    set flat [regsub -all {\s+} $text " "]
    list [string match ".. Generated by tools/sweeps.tcl*" $text] \
        [string match "*Every figure in this file comes from the model, with parameters from block simulations of the extracted core at each point.*" $flat] \
        [regexp -line {^tt\s+3\.6\s+27\s+35\.25\s+1\.25\s+5\.0\s+200\s+met\s+missed\s+38\.50$} $text] \
        [regexp -line {^ff_hot\s+3\.0\s+125\s+-\s+-\s+-\s+-\s+failed\s+failed$} $text] \
        [regexp -line {^\* ff_hot 3\.0 V 125 C: the bench wrote no card$} $text] \
        [string match "*At 1 mA, the load of the specification's rejection row, the least rejection is 38.50 dB, at tt 3.6 V 27 C.*" $flat] \
        [string match "*1 case did not meet their limits or could not be measured: ff_hot 3.0 V 125 C (the bench wrote no card).*" $flat]
} -result {1 1 1 1 1 1 1}

# Deck against the benches' own measures

# Compile the model into the scratch folder and write its start-up file
proc prepare_model {folder} {
    if {[auto_execok openvaf] eq ""} {
        error "openvaf is not installed"
    }
    set osdi [file join $folder alphashunt.osdi]
    exec openvaf --target_cpu generic [file join $::root model alphashunt.va] -o $osdi 2>@1
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nosdi $osdi\n"
}

# Run a deck in a folder and return its listing
proc run_listing {folder deck} {
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >$deck.out 2>$deck.err} reason]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: $reason"
    }
    return "[read_file [file join $folder $deck.out]]\n[read_file [file join $folder $deck.err]]"
}

# Take the extreme of a written response within a window, with its frequency
proc extreme {path kind low high} {
    lassign [measure::read_wrdata $path 1 real] frequencies values
    set chosen {}
    foreach frequency $frequencies value $values {
        if {$frequency < $low * (1 - 1e-9) || $frequency > $high * (1 + 1e-9)} {
            continue
        }
        if {$chosen eq "" || ($kind eq "min" && $value < [lindex $chosen 0]) || ($kind eq "max" && $value > [lindex $chosen 0])} {
            set chosen [list $value $frequency]
        }
    }
    return $chosen
}

test deck-benches {the sweep's least rejection and greatest emission, and their frequencies, agree with the benches' own sweeps on the default card} -setup {
    set folder [file join $scratch deck]
    file mkdir $folder
    prepare_model $folder
    set header [kit_header [file join $folder header.spice] 27]
    set frontend [file join $root benches frontend.inc]
    set card [file join $cases model_card_default.inc]
} -body {
    set head [characterise::deck_head "alphashunt model over load" [list $header $frontend] {vdd 3.6 iload 0 cload 0}]
    write_file [file join $folder sweep.sp] [sweeps::deck $head $card 1.8 3.6 {0.001 0.005} {0 2e-10}]
    set points [sweeps::parse_listing [run_listing $folder sweep.sp] {0.001 0.005} {0 2e-10}]

    # Sweep each load alone as the psr and emission benches do, and take the extremes here
    set results {}
    foreach point $points {
        set head [characterise::deck_head "alphashunt model at one load" [list $header $frontend] \
            [list vdd 3.6 iload [dict get $point iload] cload [dict get $point cload]]]
        write_file [file join $folder bench.sp] "$head.include \"$card\"
NREG VIN VOUT VREF IREF 0 alphashunt_card
.nodeset v(VOUT)=1.8 v(VIN)=3.6
.option rshunt=1e12
.control
alter VSUP ac = 1
ac dec 20 1 100meg
let psr = -db(v(VOUT))
wrdata bench_psr.txt psr
alter VSUP ac = 0
alter IMIRROR ac = 1
ac dec 20 1e5 100meg
let emission = db(i(VSUP)/i(VLOAD))
wrdata bench_emission.txt emission
.endc
.end
"
        run_listing $folder bench.sp
        lassign [extreme [file join $folder bench_psr.txt] min 1 100e6] psr psr_hz
        lassign [extreme [file join $folder bench_emission.txt] max 1e6 100e6] emission emission_hz
        lappend results [within [dict get $point psr] $psr 0.01] [near [dict get $point psr_hz] $psr_hz 1e-3] \
            [within [dict get $point emission] $emission 0.01] [near [dict get $point emission_hz] $emission_hz 1e-3]
    }

    # Keep the figures near the default card's budget, so a sweep that reads nothing cannot agree
    set psr [sweeps::worst $points psr min]
    set emission [sweeps::worst $points emission max]
    list $results [expr {[dict get $psr value] > 25 && [dict get $psr value] < 45}] [dict get $psr iload] \
        [expr {[dict get $emission value] > -45 && [dict get $emission value] < -25}] [dict get $emission iload]
} -result {{1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1} 1 0.005 1 0.005}

test deck-missing-card {a sweep on a card that is not there fails} -setup {
    set folder [file join $scratch deck_missing]
    file mkdir $folder
    prepare_model $folder
    set header [kit_header [file join $folder header.spice] 27]
} -body {
    set head [characterise::deck_head "alphashunt model over load" [list $header [file join $root benches frontend.inc]] \
        {vdd 3.6 iload 0 cload 0}]
    write_file [file join $folder sweep.sp] [sweeps::deck $head [file join $folder nocard.inc] 1.8 3.6 {0.001} {0}]
    set listing ""
    catch {run_listing $folder sweep.sp}
    foreach suffix {out err} {
        set path [file join $folder sweep.sp.$suffix]
        if {[file isfile $path]} {
            append listing [read_file $path] \n
        }
    }
    sweeps::parse_listing $listing {0.001} {0}
} -returnCodes error -match glob -result {ngspice reported: *}

file delete -force $scratch
cleanupTests
