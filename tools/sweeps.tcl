#!/usr/bin/env tclsh
# Load sweeps on the model

set tools [file dirname [file normalize [info script]]]
source [file join $tools characterise.tcl]
source [file join $tools crossings.tcl]
source [file join $tools plots.tcl]

namespace eval sweeps {
    # Grid of the characterisation: each corner's process and passives at every VIN and temperature
    variable corners {tt ss_cold ff_hot}
    variable supplies {3.0 3.6 4.5 5.5}
    variable temperatures {-40 27 125}
    variable characterised_load 1e-3

    # Load of the specification's rejection row
    variable rated_load 1e-3

    # Loads of the model sweep, 0 to 5 mA in 0.1 mA steps, each at both load capacitances
    variable load_count 51
    variable load_step 1e-4
    variable capacitances {0 2e-10}

    # Limits of the specification, its stretch rows, and the model's agreement with the transistors
    variable psr_limit 30
    variable psr_stretch 40
    variable emission_limit -20
    variable emission_stretch -26
    variable agreement_limit 3

    variable project signoff/alphashunt.toml
    variable folder build/sweeps
    variable document doc/sweeps.rst
    variable psr_plot doc/plots/sweep_psr.png
    variable emission_plot doc/plots/sweep_emission.png
    variable jobs 4

    # Fields of one sweep line, in the order that the deck echoes them
    variable fields {cload iload sink psr psr_hz emission emission_hz}
}

# Loads of the sweep as the words that the deck loops over
proc sweeps::loads {} {
    variable load_count
    variable load_step
    set words {}
    for {set index 0} {$index < $load_count} {incr index} {
        lappend words [format %.6g [expr {$index * $load_step}]]
    }
    return $words
}

# Deck of the model over the loads and load capacitances, one line of figures for each pair.
# Every plot is destroyed before the next operating point, so a failed analysis leaves no old vector
# behind for the figures (the frequency vector only exists in an AC plot).
proc sweeps::deck {head card_path vout vin loads capacitances} {
    return "$head.include \"$card_path\"
NREG VIN VOUT VREF IREF 0 alphashunt_card
.nodeset v(VOUT)=[format %.9g $vout] v(VIN)=[format %.9g $vin]
.option rshunt=1e12

.save v(VOUT) i(VSUP) i(VLOAD)
.control
foreach capacitance [join $capacitances]
  foreach current [join $loads]
    * set the load and rebuild the circuit
    alterparam cload = \$capacitance
    alterparam iload = \$current
    reset
    destroy all

    * sink current
    op
    let sink = i(VLOAD)
    set sink = \"\$&sink\"

    * least rejection from the supply source, 1 Hz to 100 MHz
    alter VSUP ac = 1
    ac dec 20 1 100meg
    let psr = -db(v(VOUT))
    let psr_min = vecmin(psr)
    let psr_hz = vecmax((psr eq psr_min) * real(frequency))
    set psr_min = \"\$&psr_min\"
    set psr_hz = \"\$&psr_hz\"
    alter VSUP ac = 0

    * greatest supply current over load current, 1 MHz to 100 MHz
    alter IMIRROR ac = 1
    ac dec 20 1e6 100meg
    let emission = db(i(VSUP)/i(VLOAD))
    let emission_max = vecmax(emission)
    let emission_hz = vecmax((emission eq emission_max) * real(frequency))
    set emission_max = \"\$&emission_max\"
    set emission_hz = \"\$&emission_hz\"
    alter IMIRROR ac = 0

    echo \"sweep cload=\$capacitance iload=\$current sink=\$sink psr_min_db=\$psr_min psr_min_hz=\$psr_hz emission_max_db=\$emission_max emission_max_hz=\$emission_hz\"
  end
end
.endc
.end
"
}

# Find a value's place in a list of numbers, or -1
proc sweeps::grid_index {value words} {
    set index 0
    foreach word $words {
        if {abs($value - $word) <= 1e-9 * max(abs($word), 1e-12)} {
            return $index
        }
        incr index
    }
    return -1
}

# Read the sweep lines of a listing, as one dict a point in the order of the loads within each capacitance
proc sweeps::parse_listing {text loads capacitances} {
    variable fields
    set faults [measure::ngspice_faults $text]
    if {[llength $faults] > 0} {
        measure::fail "ngspice reported: [lindex $faults 0]"
    }
    set warnings [characterise::card_warnings $text alphashunt_card]
    if {[llength $warnings] > 0} {
        measure::fail "ngspice warned about the card: [lindex $warnings 0]"
    }

    set number {(\S+)}
    set pattern "^sweep cload=$number iload=$number sink=$number psr_min_db=$number psr_min_hz=$number\
        emission_max_db=$number emission_max_hz=$number\\s*\$"
    set found {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {![regexp {^\s*sweep\M} $line]} {
            continue
        }
        set words [regexp -inline $pattern [string trim $line]]
        if {[llength $words] == 0} {
            measure::fail "cannot read listing line $line_number: \"[string trim $line]\""
        }
        set point {}
        foreach field $fields word [lrange $words 1 end] {
            dict set point $field [measure::number $word "$field on listing line $line_number"]
        }
        set column [grid_index [dict get $point cload] $capacitances]
        set row [grid_index [dict get $point iload] $loads]
        if {$column < 0 || $row < 0} {
            measure::fail "listing line $line_number is for iload [dict get $point iload] and cload\
                [dict get $point cload], which the sweep does not hold"
        }
        if {[dict exists $found $column,$row]} {
            measure::fail "iload [dict get $point iload] at cload [dict get $point cload] is printed twice\
                (listing line $line_number)"
        }
        dict set found $column,$row $point
    }

    # Every pair once, and a sink current that rises with the load, so that the load did change
    set points {}
    for {set column 0} {$column < [llength $capacitances]} {incr column} {
        set previous ""
        for {set row 0} {$row < [llength $loads]} {incr row} {
            if {![dict exists $found $column,$row]} {
                measure::fail "the listing holds no sweep line for iload [lindex $loads $row] at cload\
                    [lindex $capacitances $column]"
            }
            set point [dict get $found $column,$row]
            if {$previous ne "" && !([dict get $point sink] > [dict get $previous sink])} {
                measure::fail [format "the sink current does not rise from iload %s to %s at cload %s (%.6g A, then %.6g A)" \
                    [lindex $loads $row-1] [lindex $loads $row] [lindex $capacitances $column] \
                    [dict get $previous sink] [dict get $point sink]]
            }
            set previous $point
            lappend points $point
        }
    }
    return $points
}

# Pick the least or greatest figure over the points, with its load, capacitance and frequency.
# A tie keeps the first point.
proc sweeps::worst {points figure kind} {
    if {$kind ni {min max}} {
        measure::fail "a worst value is the min or the max, not \"$kind\""
    }
    if {[llength $points] == 0} {
        measure::fail "no point to take the worst $figure from"
    }
    set chosen ""
    foreach point $points {
        foreach name [list $figure ${figure}_hz iload cload] {
            if {![dict exists $point $name]} {
                measure::fail "a point has no $name"
            }
        }
        set value [dict get $point $figure]
        if {$chosen eq ""
                || ($kind eq "min" && $value < [dict get $chosen value])
                || ($kind eq "max" && $value > [dict get $chosen value])} {
            set chosen [dict create value $value hz [dict get $point ${figure}_hz] \
                iload [dict get $point iload] cload [dict get $point cload]]
        }
    }
    return $chosen
}

# Judge a figure against a bound that it must reach (min) or stay under (max)
proc sweeps::judge {value bound kind} {
    switch -- $kind {
        min {return [expr {$value >= $bound ? "met" : "missed"}]}
        max {return [expr {$value <= $bound ? "met" : "missed"}]}
        default {measure::fail "a bound is a min or a max, not \"$kind\""}
    }
}

# Read a run folder's header: corner, VIN and temperature, which its .temp and .param lines must repeat
proc sweeps::read_header {path} {
    set text [slurp $path]

    set lines [split $text \n]
    if {![regexp {^\*\s+(\w+)\s+(.*)$} [lindex $lines 0] -> corner conditions]} {
        measure::fail "cannot read the corner from the first line of $path: \"[lindex $lines 0]\""
    }
    set header [dict create corner $corner]
    foreach word [regexp -all -inline {\S+} $conditions] {
        if {![regexp {^(\w+)=(\S+)$} $word -> name value]} {
            measure::fail "cannot read condition \"$word\" in the first line of $path"
        }
        dict set header $name [measure::number $value "$name in $path"]
    }
    foreach name {temp vdd} {
        if {![dict exists $header $name]} {
            measure::fail "the first line of $path names no $name"
        }
    }

    # Require the simulator's own lines to agree with the title
    set temp ""
    set vdd ""
    foreach line $lines {
        if {[regexp -nocase {^\.temp\s+(\S+)\s*$} $line -> word]} {
            set temp [measure::number $word ".temp in $path"]
        } elseif {[regexp -nocase {^\.param\s+vdd\s*=\s*(\S+)\s*$} $line -> word]} {
            set vdd [measure::number $word ".param vdd in $path"]
        }
    }
    foreach {name value} [list temp $temp vdd $vdd] {
        if {$value eq ""} {
            measure::fail "$path sets no $name"
        }
        if {abs($value - [dict get $header $name]) > 1e-9} {
            measure::fail "$path sets $name to $value, not [dict get $header $name] as its first line says"
        }
    }
    return $header
}

# Label of a grid point
proc sweeps::point_name {corner vdd temp} {
    return [format "%s %.1f V %g C" $corner $vdd $temp]
}

# Rows of the rejection or emission table, one for each point
proc sweeps::figure_rows {records figure} {
    variable rated_load
    variable psr_limit
    variable psr_stretch
    variable emission_limit
    variable emission_stretch
    if {$figure eq "psr"} {
        lassign [list min $psr_limit $psr_stretch] kind limit stretch
    } elseif {$figure eq "emission"} {
        lassign [list max $emission_limit $emission_stretch] kind limit stretch
    } else {
        measure::fail "no table for $figure"
    }

    set rows {}
    foreach record $records {
        set head [list [dict get $record corner] [format %.1f [dict get $record vdd]] [format %g [dict get $record temp]]]
        if {[dict get $record status] ne "swept"} {
            lappend rows [concat $head {- - - - failed failed} [expr {$figure eq "psr" ? "-" : {}}]]
            continue
        }
        set chosen [worst [dict get $record points] $figure $kind]
        set value [dict get $chosen value]
        set row [concat $head [list [format %.2f $value] [format %.3g [expr {1e-6 * [dict get $chosen hz]}]] \
            [format %.1f [expr {1e3 * [dict get $chosen iload]}]] [format %g [expr {1e12 * [dict get $chosen cload]}]] \
            [judge $value $limit $kind] [judge $value $stretch $kind]]]

        # Add the rejection at the specification's own load
        if {$figure eq "psr"} {
            lappend row [at_load [dict get $record points] psr $kind $rated_load]
        }
        lappend rows $row
    }
    return $rows
}

# Worst figure at one load over the capacitances, as text, or - when the sweep does not hold the load
proc sweeps::at_load {points figure kind load} {
    set chosen [lmap point $points {
        if {abs([dict get $point iload] - $load) > 1e-9} continue
        set point
    }]
    if {[llength $chosen] == 0} {
        return -
    }
    return [format %.2f [dict get [worst $chosen $figure $kind] value]]
}

# Rows of the agreement table, one for each point
proc sweeps::agreement_rows {records} {
    variable agreement_limit
    set rows {}
    foreach record $records {
        set head [list [dict get $record corner] [format %.1f [dict get $record vdd]] [format %g [dict get $record temp]]]
        if {![dict exists $record agreement]} {
            lappend rows [concat $head {- - - failed}]
            continue
        }
        set agreement [dict get $record agreement]
        set error [dict get $agreement psr_1mhz_error_db]
        lappend rows [concat $head [list [format %.2f [dict get $agreement psr_1mhz_transistors_db]] \
            [format %.2f [dict get $agreement psr_1mhz_model_db]] [format %.2f $error] \
            [judge $error $agreement_limit max]]]
    }
    return $rows
}

# List what did not meet its limit or could not be measured, leaving out the stretch rows
proc sweeps::misses {records} {
    variable psr_limit
    variable emission_limit
    variable agreement_limit
    set missed {}
    foreach record $records {
        set name [point_name [dict get $record corner] [dict get $record vdd] [dict get $record temp]]
        if {[dict exists $record agreement]} {
            set error [dict get $record agreement psr_1mhz_error_db]
            if {[judge $error $agreement_limit max] ne "met"} {
                lappend missed [format "model against transistors at %s (%.2f dB)" $name $error]
            }
        }
        if {[dict get $record status] ne "swept"} {
            lappend missed "$name ([dict get $record reason])"
            continue
        }
        set psr [worst [dict get $record points] psr min]
        if {[judge [dict get $psr value] $psr_limit min] ne "met"} {
            lappend missed [format "rejection at %s (%.2f dB at %.1f mA)" $name [dict get $psr value] \
                [expr {1e3 * [dict get $psr iload]}]]
        }
        set emission [worst [dict get $record points] emission max]
        if {[judge [dict get $emission value] $emission_limit max] ne "met"} {
            lappend missed [format "emission at %s (%.2f dB at %.1f mA)" $name [dict get $emission value] \
                [expr {1e3 * [dict get $emission iload]}]]
        }
    }
    return $missed
}

# Worst figure over every point that was swept, as {value point-name iload cload}
proc sweeps::overall {records figure kind} {
    set best ""
    foreach record $records {
        if {[dict get $record status] ne "swept"} {
            continue
        }
        set chosen [worst [dict get $record points] $figure $kind]
        set value [dict get $chosen value]
        if {$best eq "" || ($kind eq "min" && $value < [lindex $best 0]) || ($kind eq "max" && $value > [lindex $best 0])} {
            set best [list $value [point_name [dict get $record corner] [dict get $record vdd] [dict get $record temp]] \
                [dict get $chosen iload] [dict get $chosen cload]]
        }
    }
    return $best
}

# Write the record of the run
proc sweeps::document_text {records run} {
    variable rated_load
    variable psr_limit
    variable psr_stretch
    variable emission_limit
    variable emission_stretch
    variable agreement_limit
    variable corners
    variable supplies
    variable temperatures

    set missed [misses $records]
    set failed [lmap record $records {
        if {[dict get $record status] eq "swept"} continue
        set record
    }]
    if {[llength $missed] == 0} {
        set verdict "Every point met the rejection and emission limits, and the model agreed with the transistors\
            within $agreement_limit dB at every point."
    } else {
        set verdict "[llength $missed] [expr {[llength $missed] == 1 ? "case" : "cases"}] did not meet their limits or could not be measured: [join $missed {, }]."
    }
    set summary {}
    foreach {figure kind label} {psr min "The least rejection" emission max "The greatest emission"} {
        set best [overall $records $figure $kind]
        if {$best ne ""} {
            lassign $best value name iload cload
            lappend summary [format "%s is %.2f dB, at %s with %.1f mA and %g pF." $label $value $name \
                [expr {1e3 * $iload}] [expr {1e12 * $cload}]]
        }
    }
    set rated ""
    foreach record $records {
        if {[dict get $record status] ne "swept"} {
            continue
        }
        set value [at_load [dict get $record points] psr min $rated_load]
        if {$value ne "-" && ($rated eq "" || $value < [lindex $rated 0])} {
            set rated [list $value [point_name [dict get $record corner] [dict get $record vdd] [dict get $record temp]]]
        }
    }
    if {$rated ne ""} {
        lappend summary [format "At %g mA, the load of the specification's rejection row, the least rejection is %s dB,\
            at %s." [expr {1e3 * $rated_load}] {*}$rated]
    }
    set failures {}
    foreach record $failed {
        lappend failures [format "* %s: %s" [point_name [dict get $record corner] [dict get $record vdd] \
            [dict get $record temp]] [dict get $record reason]]
    }
    set commit [dict get $run commit]
    if {[dict get $run dirty]} {
        append commit ", with uncommitted changes in cells, benches, layout, model, signoff or tools"
    }
    set figure_header {Corner {VIN (V)} {Temp (C)} {dB} {at (MHz)} {Load (mA)} {Cload (pF)}}

    set blocks [list \
        ".. Generated by tools/sweeps.tcl through make sweeps. Edit the generator and run it again, not this file." \
        "Sweeps on the model\n===================" \
        [crossings::wrap "The supply rejection and emission rows are signed off on the extracted core at five corners\
            and a few loads. The sweeps below hold both figures over the whole load range, from 0 to 5 mA in 0.1 mA\
            steps with 0 and 200 pF, at [llength $corners] process corners ([join $corners {, }]), each with its own\
            passives, at VIN of [join $supplies { V, }] V and at [join $temperatures { C, }] C. That is\
            [expr {[llength $corners] * [llength $supplies] * [llength $temperatures]}] points, which include\
            ss_cold_5v5 and ff_hot_3v0. Transistor runs of that size are too long for CI, so the sweeps use the\
            Verilog-A model."] \
        [crossings::wrap "Every figure in this file comes from the model, with parameters from block simulations of\
            the extracted core at each point."] \
        "Method\n------" \
        [crossings::wrap "The sign-off bench named model characterises the core's blocks at each point with a 1 mA load\
            and writes the model's card. It also compares the model with the transistors at 1 MHz. The model is\
            then run alone on that card, behind the same front end as the benches (2 ohm and 2 nH in the supply,\
            the kit's NMOS load sink and MIM load capacitor, with the point's own models and temperature). For each\
            load and capacitance, one AC run from 1 Hz to 100 MHz gives the least rejection from the supply\
            source to VOUT, and a second AC run gives the greatest ratio of supply current to load current from\
            1 MHz to 100 MHz. One ngspice run covers all the loads of a card."] \
        [crossings::wrap "Each table row gives the worst figure over the 102 loads of its point and the load,\
            capacitance and frequency where it occurs. The last column of the rejection table is the least rejection\
            at 1 mA over both capacitances. The specification asks for $psr_limit dB of rejection at\
            1 mA and $emission_limit dB of emission at most from 0.1 to 5 mA, with stretch rows of $psr_stretch dB\
            and $emission_stretch dB. The sweeps hold those limits over every load. A stretch row gates nothing.\
            A point whose characterisation or sweep failed is listed as failed and counts as not met."] \
        "Supply rejection\n----------------" \
        [crossings::table [concat $figure_header [list "$psr_limit dB" "$psr_stretch dB (stretch)" "At 1 mA (dB)"]] \
            [figure_rows $records psr]] \
        ".. image:: plots/sweep_psr.png" \
        "Emission\n--------" \
        [crossings::table [concat $figure_header [list "$emission_limit dB" "$emission_stretch dB (stretch)"]] \
            [figure_rows $records emission]] \
        ".. image:: plots/sweep_emission.png" \
        "Model against transistors\n-------------------------" \
        [crossings::wrap "The characterisation bench runs the transistors and the model side by side at 1 mA and\
            0 pF. The specification asks for agreement on the rejection at 1 MHz within $agreement_limit dB."] \
        [crossings::table [list Corner "VIN (V)" "Temp (C)" "Transistors (dB)" "Model (dB)" "Difference (dB)" \
            "$agreement_limit dB"] [agreement_rows $records]] \
        "Result\n------" \
        [crossings::wrap "[join $summary { }] $verdict"]]
    if {[llength $failures] > 0} {
        lappend blocks "The failed points and their reasons are:" [join $failures \n]
    }
    lappend blocks \
        "Run\n---" \
        [crossings::wrap "The run started at [dict get $run started] at commit $commit, with signoff\
            [dict get $run version], and took [dict get $run minutes] minutes. It was made by this command::"] \
        "    make sweeps" \
        [crossings::wrap "which characterises every point with::"] \
        "    [dict get $run sim]" \
        [crossings::wrap "and then runs ngspice once on each point's card. The decks, listings and run folders are\
            kept in build/sweeps/. Every run of ``make sweeps`` rewrites this file and the two plots."]
    return "[join $blocks \n\n]\n"
}

# Plot a figure against load at tt and 0 pF, one curve for each VIN and temperature
proc sweeps::plot {records figure title ylabel limit path} {
    variable supplies
    variable temperatures
    set colours {"#1f4e9c" "#c0392b" "#1e8449" "#d68910"}
    set dashes {1 2 3}
    set blocks {}
    set curves {}
    foreach vdd $supplies colour $colours {
        foreach temp $temperatures dash $dashes {
            foreach record $records {
                if {[dict get $record corner] ne "tt" || [dict get $record status] ne "swept"
                        || abs([dict get $record vdd] - $vdd) > 1e-9 || abs([dict get $record temp] - $temp) > 1e-9} {
                    continue
                }
                set rows {}
                foreach point [dict get $record points] {
                    if {[dict get $point cload] == 0} {
                        lappend rows [list [expr {1e3 * [dict get $point iload]}] [dict get $point $figure]]
                    }
                }
                set name data_[llength $blocks]
                lappend blocks [plots::data_block $name $rows]
                lappend curves "\$$name using 1:2 with lines linewidth 1.5 dashtype $dash linecolor rgb\
                    [plots::quoted $colour] title [plots::quoted [format "%.1f V, %g C" $vdd $temp]]"
            }
        }
    }
    if {[llength $curves] == 0} {
        measure::fail "no point at tt was swept, so $path has nothing to show"
    }
    lappend curves "$limit with lines linewidth 1 linecolor rgb \"gray30\" title \"limit\""
    set script [join [list \
        {*}$blocks \
        "set encoding utf8" \
        $plots::terminal \
        "set output [plots::quoted $path]" \
        "set title [plots::quoted "$title of the model at tt, 0 pF"]" \
        "set label [plots::quoted {made by tools/sweeps.tcl}] at screen 0.98, 0.025 right font \",7\" textcolor \"gray40\"" \
        "set grid" \
        "set key outside right top box opaque" \
        "set xlabel \"load (mA)\"" \
        "set ylabel [plots::quoted $ylabel]" \
        "set xrange \[0:5\]" \
        "set offsets 0, 0, graph 0.08, graph 0.08" \
        "plot [join $curves {, }]"] \n]
    plots::render $script $path
}

# Read a file whole
proc sweeps::slurp {path} {
    if {![file isfile $path]} {
        measure::fail "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Sweep one characterised point's card and give its points
proc sweeps::sweep_point {run_folder work osdi} {
    set card [file join $run_folder model_card.inc]
    if {![file isfile $card]} {
        measure::fail "the bench wrote no card (see [file join $run_folder command.log])"
    }
    if {![measure::extracted_core $run_folder]} {
        measure::fail "$run_folder did not simulate the extracted core"
    }
    set top [characterise::listing_figures [slurp [file join $run_folder top.log]] [characterise::top_names]]

    file mkdir $work
    set channel [open [file join $work .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nosdi $osdi"
    close $channel
    set header [file join $run_folder header.spice]
    set head [characterise::deck_head "alphashunt model over load" \
        [list $header [file normalize benches/frontend.inc]] [list vdd [dict get [read_header $header] vdd] iload 0 cload 0]]
    set channel [open [file join $work sweep.sp] w]
    puts -nonewline $channel [deck $head $card [dict get $top top_vout] [dict get $top top_vin] \
        [loads] $sweeps::capacitances]
    close $channel

    set listing [measure::run_ngspice $work sweep]
    if {[catch {parse_listing $listing [loads] $sweeps::capacitances} points]} {
        measure::fail "$points (see [file join $work sweep.log])"
    }
    return $points
}

# Find each point's run folder by its header and sweep its card, keeping every failure
proc sweeps::collect {out osdi} {
    variable corners
    variable supplies
    variable temperatures
    variable folder

    # Name each run folder by its header
    set found {}
    foreach run_folder [lsort [glob -nocomplain -type d -directory [file normalize [file join $out spec model]] *]] {
        if {[catch {read_header [file join $run_folder header.spice]} header]} {
            puts "sweeps: $header"
            continue
        }
        dict set found [point_name [dict get $header corner] [dict get $header vdd] [dict get $header temp]] $run_folder
    }

    # Sweep each point's card
    set records {}
    foreach corner $corners {
        foreach vdd $supplies {
            foreach temp $temperatures {
                set name [point_name $corner $vdd $temp]
                set record [dict create corner $corner vdd $vdd temp $temp status failed]
                if {![dict exists $found $name]} {
                    dict set record reason "the model bench left no run folder"
                    puts "sweeps: $name failed, no run folder"
                    lappend records $record
                    continue
                }
                set run_folder [dict get $found $name]
                if {[catch {characterise::listing_figures [slurp [file join $run_folder command.log]] \
                        {psr_1mhz_transistors_db psr_1mhz_model_db psr_1mhz_error_db}} agreement] == 0} {
                    dict set record agreement $agreement
                }
                set work [file join $folder runs [file tail $run_folder]]
                if {[catch {sweep_point $run_folder $work $osdi} points]} {
                    dict set record reason $points
                    puts "sweeps: $name failed, $points"
                } else {
                    dict set record status swept
                    dict set record points $points
                    set psr [worst $points psr min]
                    set emission [worst $points emission max]
                    puts [format "sweeps: %s rejection %.2f dB at %.1f mA, emission %.2f dB at %.1f mA" $name \
                        [dict get $psr value] [expr {1e3 * [dict get $psr iload]}] \
                        [dict get $emission value] [expr {1e3 * [dict get $emission iload]}]]
                }
                lappend records $record
            }
        }
    }
    return $records
}

proc sweeps::main {argv} {
    variable corners
    variable supplies
    variable temperatures
    variable characterised_load
    variable project
    variable folder
    variable document
    variable psr_limit
    variable emission_limit
    variable psr_plot
    variable emission_plot
    variable jobs

    if {[llength $argv] > 1 || ([llength $argv] == 1 && ![string is integer -strict [lindex $argv 0]])} {
        measure::fail "usage: tclsh tools/sweeps.tcl ?jobs? (from the project's root; writes $document)"
    }
    if {[llength $argv] == 1} {
        set jobs [lindex $argv 0]
    }
    if {![file isfile $project]} {
        measure::fail "no $project here; run from the project's root"
    }
    set osdi [file normalize build/model/alphashunt.osdi]
    if {![file isfile $osdi]} {
        measure::fail "the compiled model $osdi is missing; run make model first"
    }
    set started [clock seconds]
    set version [crossings::parse_version [lindex [measure::run_command {signoff --version}] 1]]
    lassign [measure::commit {cells benches layout model signoff tools}] commit dirty

    # Characterise every point of the grid in one call, which runs the points in parallel
    file delete -force $folder
    file mkdir $folder
    set out [file join $folder characterise]
    set sim [list signoff sim -j $jobs --out $out $project model --corner [join $corners ,] \
        --at temp=[join $temperatures ,] --at vdd=[join $supplies ,] --at iload=$characterised_load]
    puts "sweeps: [join $sim]"
    lassign [measure::run_command $sim] status output
    set channel [open $out.txt w]
    puts -nonewline $channel $output
    close $channel

    # Note that signoff sim exits with 1 when the model row misses somewhere, which the agreement table shows.
    if {$status ni {0 1}} {
        measure::fail "[join $sim] exited with $status:\n[string trim $output]"
    }

    # Sweep every card
    set records [collect $out $osdi]

    # Draw the plots, then write the record, failures too
    set problems {}
    foreach {figure title ylabel limit path} [list \
            psr "Least supply rejection, 1 Hz to 100 MHz," "rejection (dB)" $psr_limit $psr_plot \
            emission "Greatest emission, 1 MHz to 100 MHz," "emission (dB)" $emission_limit $emission_plot] {
        if {[catch {plot $records $figure $title $ylabel $limit $path} message]} {
            lappend problems $message
            puts "sweeps: $message"
        }
    }
    set minutes [format %.1f [expr {([clock seconds] - $started) / 60.0}]]
    set run [dict create started [clock format $started -format "%Y-%m-%d %H:%M UTC" -gmt 1] \
        version $version commit $commit dirty $dirty minutes $minutes \
        sim [join $sim]]
    set channel [open $document w]
    puts -nonewline $channel [document_text $records $run]
    close $channel
    puts "sweeps: wrote $document in $minutes minutes"

    set missed [concat [misses $records] $problems]
    if {[llength $missed] > 0} {
        measure::fail "[llength $missed] [expr {[llength $missed] == 1 ? "case" : "cases"}] did not meet their limits or could not run: [join $missed {; }]"
    }
    puts "sweeps: all [llength $records] points met their limits"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::main sweeps {
        sweeps::main $argv
    }
}
