# Model characterisation library

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval characterise {
    variable pi [expr {acos(-1.0)}]

    # Decks of the model bench
    variable decks [file join [file dirname [file dirname [file normalize [info script]]]] benches model]

    # Source current of the second characterised point, the budget's worst case
    variable source_high 5.35e-3

    # Reference current that the block deck feeds into IREF
    variable iref 10e-6

    # Steps of the finite differences and the large-signal drives
    variable step_gate 5e-3
    variable step_ta 5e-3
    variable step_rail 5e-3
    variable step_fb 2e-3
    variable step_output 0.1
    variable step_clamp 2e-7
    variable drive_ta 0.5
    variable drive_fb 0.3
    variable step_shunt_gate 0.06
    variable step_iref 1e-7

    # Frequencies of the admittance and filter measurements
    variable frequency 1e6
    variable frequency_upper 1e7
    variable frequency_filter 2e5

    # Vectors that benches/model/point.inc prints at every operating point of the block deck
    variable point_names {vin gate vout g fb pin rail ta ota shunt sense ref}

    # Parameters in the order of the card
    variable card_order {
        i1_0 vsg1_0 gm1_0 n1 vin_0 vout_0 g1_0 q1 cx g1_lead f1_lead gf_0 qf cf cdec cp iq_vin cin
        gm_ta ita_source ita_sink ro_ta vos_ta rfilt cfilt
        i2_0 vsg2_0 gm2_0 n2 gds2 ratio iref_0 vref_0 gmd cg cgs2 iclamp gclamp
        gm_ota ro_ota fp_ota iota_max iq_ota rdiv beta cout
    }
}

# Read the sign-off environment, failing on a name that is missing or empty
proc characterise::environment {names} {
    set values {}
    foreach name $names {
        if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
            measure::fail "$name is not set"
        }
        dict set values $name $::env($name)
    }
    return $values
}

# Take the figures printed as "name = number" from an ngspice listing. Every name must appear
# exactly once, because a measure that failed or ran twice leaves a stale or second value.
proc characterise::listing_figures {text names} {
    set faults [measure::ngspice_faults $text]
    if {[llength $faults] > 0} {
        measure::fail "ngspice reported: [lindex $faults 0]"
    }
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name word]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $names} {
            continue
        }
        if {[dict exists $figures $name]} {
            measure::fail "$name is printed twice in the listing"
        }
        dict set figures $name [measure::number $word $name]
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            measure::fail "the listing holds no value of $name"
        }
    }
    return $figures
}

# List the lines of a listing that warn about the card, such as a misspelt parameter
proc characterise::card_warnings {text card} {
    set warnings {}
    foreach line [split $text \n] {
        if {[regexp -nocase {unknown parameter|unrecognized parameter} $line]
                || ([regexp -nocase {warning} $line] && [regexp -nocase "$card|alphashunt|osdi" $line])} {
            lappend warnings [string trim $line]
        }
    }
    return $warnings
}

# Fit the exponent of i = i_a ((vsg - vt) / (vsg_a - vt))^n with vt = vsg_a - n i_a / gm_a through
# the second point. The ratio (1 + u/n)^n rises with n from 1 toward exp(u), so bisection finds n.
proc characterise::power_law_exponent {current_a vsg_a gm_a current_b vsg_b} {
    foreach {name value} [list current_a $current_a gm_a $gm_a current_b $current_b] {
        if {$value <= 0} {
            measure::fail "$name must be positive, not $value"
        }
    }
    if {$current_b == $current_a || $vsg_b == $vsg_a} {
        measure::fail "the two points of the power law coincide"
    }
    set u [expr {$gm_a * ($vsg_b - $vsg_a) / $current_a}]
    set ratio [expr {log($current_b / $current_a)}]
    if {$u * $ratio <= 0} {
        measure::fail "the current falls as Vsg rises between the two points"
    }
    # Keep 1 + u/n positive, which a falling second point needs
    set low [expr {max(0.2, -1.000001 * $u)}]
    set high 50.0
    foreach bound [list $low $high] {
        if {1 + $u / $bound <= 0} {
            measure::fail [format "no power law of exponent %.3g reaches Vsg %.6g V" $bound $vsg_b]
        }
    }
    set error_low [expr {$low * log(1 + $u / $low) - $ratio}]
    set error_high [expr {$high * log(1 + $u / $high) - $ratio}]
    if {$error_low * $error_high > 0} {
        measure::fail [format "the two points need a power law exponent outside %.3g to %.3g (u %.4g, log ratio %.4g)" \
            $low $high $u $ratio]
    }
    for {set count 0} {$count < 60} {incr count} {
        set middle [expr {0.5 * ($low + $high)}]
        set error [expr {$middle * log(1 + $u / $middle) - $ratio}]
        if {$error * $error_low > 0} {
            set low $middle
            set error_low $error
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Fit the exponent of g = g_a (i / i_a)^q through two points
proc characterise::scaling_exponent {value_a current_a value_b current_b} {
    foreach {name value} [list value_a $value_a current_a $current_a value_b $value_b current_b $current_b] {
        if {$value <= 0} {
            measure::fail "$name must be positive, not $value"
        }
    }
    if {$current_a == $current_b} {
        measure::fail "the two currents of the scaling law coincide"
    }
    return [expr {log($value_b / $value_a) / log($current_b / $current_a)}]
}

# Complex value of a sweep at one frequency, interpolated in log frequency
proc characterise::value_at {frequencies values frequency} {
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set low [lindex $frequencies $index-1]
        set high [lindex $frequencies $index]
        if {$low <= $frequency * (1 + 1e-9) && $frequency <= $high * (1 + 1e-9)} {
            set result {}
            foreach part {0 1} {
                lappend result [measure::interpolate [expr {log10($low)}] [lindex $values $index-1 $part] \
                    [expr {log10($high)}] [lindex $values $index $part] [expr {log10($frequency)}]]
            }
            return $result
        }
    }
    measure::fail [format "the sweep does not reach %.4g Hz" $frequency]
}

# Fit Y1 = g + g_lead s tau / (1 + s tau) + s c to the source's output admittance, swept as
# {frequencies values} with each value {real imaginary}, and g its conductance at DC. The lead's
# frequency comes from where the real part has risen half as far as at frequency_a, g_lead from
# the real part at frequency_a, and c from the imaginary part at frequency_b, so the fit is exact
# at DC and there.
proc characterise::lead_fit {frequencies values g frequency_a frequency_b} {
    variable pi
    if {[llength $frequencies] < 3 || [llength $frequencies] != [llength $values]} {
        measure::fail "the source admittance needs at least three frequencies"
    }
    if {!($frequency_a > 0 && $frequency_b > $frequency_a)} {
        measure::fail "the lead fit needs two rising positive frequencies"
    }
    set admittance_a [value_at $frequencies $values $frequency_a]
    set admittance_b [value_at $frequencies $values $frequency_b]
    set rise_a [expr {[lindex $admittance_a 0] - $g}]
    if {!($rise_a > 0)} {
        measure::fail [format "the real part at %.4g Hz is not above the DC conductance %.6g" $frequency_a $g]
    }

    # Half rise, found downward from frequency_a and interpolated in log frequency
    set half ""
    set above [expr {[lindex $admittance_a 0] - $g}]
    set frequency_above $frequency_a
    for {set index [expr {[llength $frequencies] - 1}]} {$index >= 0} {incr index -1} {
        set frequency [lindex $frequencies $index]
        if {$frequency >= $frequency_a} {
            continue
        }
        set rise [expr {[lindex $values $index 0] - $g}]
        if {$rise < $rise_a / 2} {
            set half [expr {10 ** [measure::interpolate $rise [expr {log10($frequency)}] \
                $above [expr {log10($frequency_above)}] [expr {$rise_a / 2}]]}]
            break
        }
        set above $rise
        set frequency_above $frequency
    }
    if {$half eq ""} {
        measure::fail [format "the real part stays above half its rise down to %.4g Hz" [lindex $frequencies 0]]
    }
    if {$half > $frequency_a / sqrt(2)} {
        measure::fail [format "the real part reaches half its rise at %.4g Hz, too close to %.4g Hz for a lead" \
            $half $frequency_a]
    }

    # Single-pole lead through the half point: (fh/fl)^2 = (m - 2) / m with m = (fa/fh)^2
    set m [expr {($frequency_a / $half) ** 2}]
    set f_lead [expr {$half / sqrt(($m - 2) / $m)}]
    set x_a [expr {$frequency_a / $f_lead}]
    set x_b [expr {$frequency_b / $f_lead}]
    set g_lead [expr {$rise_a * (1 + $x_a * $x_a) / ($x_a * $x_a)}]
    set c [expr {([lindex $admittance_b 1] - $g_lead * $x_b / (1 + $x_b * $x_b)) / (2 * $pi * $frequency_b)}]
    if {!($c > 0)} {
        measure::fail [format "the lead fit gives a capacitance of %.6g, not positive" $c]
    }
    return [dict create g $g g_lead $g_lead f_lead $f_lead c $c]
}

# Crossover of the current loop, T = gm_ta gm1 / (s C_gate N gmd)
proc characterise::crossover_current {card} {
    variable pi
    foreach name {gm_ta gm1_0 cdec cp ratio gmd} {
        if {![dict exists $card $name]} {
            measure::fail "the card has no $name"
        }
    }
    dict with card {
        set denominator [expr {2 * $pi * ($cdec + $cp) * $ratio * $gmd}]
        set numerator [expr {$gm_ta * $gm1_0}]
    }
    if {$denominator <= 0 || $numerator <= 0} {
        measure::fail "the current loop's gain is not positive"
    }
    return [expr {$numerator / $denominator}]
}

# Crossover of the voltage loop, T = (gm_ota beta / (s cg)) (gm2 / (gm2 + s cout))
proc characterise::crossover_voltage {card} {
    variable pi
    foreach name {gm_ota beta cg gm2_0 cout} {
        if {![dict exists $card $name]} {
            measure::fail "the card has no $name"
        }
    }
    dict with card {
        if {$gm_ota <= 0 || $beta <= 0 || $cg <= 0 || $gm2_0 <= 0 || $cout <= 0} {
            measure::fail "the voltage loop's gain is not positive"
        }
        set unity [expr {$gm_ota * $beta / $cg}]
        set pole [expr {$gm2_0 / $cout}]
    }

    # Solve w^2 (1 + w^2 / p^2) = a^2 for w, in the form that keeps its digits for a far pole
    set square [expr {2 * $unity * $unity / (sqrt(1 + 4 * $unity * $unity / ($pole * $pole)) + 1)}]
    return [expr {sqrt($square) / (2 * $pi)}]
}

# Frequency where a transfer's phase first falls through -45 degrees from its low end
proc characterise::pole_frequency {frequencies values} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $values]} {
        measure::fail "the transfer needs at least two frequencies"
    }
    set phases [measure::unwrap [lmap value $values {measure::phase_degrees $value}]]
    set reference [lindex $phases 0]
    if {abs($reference) > 10} {
        measure::fail [format "the transfer's phase at %.4g Hz is %.4g degrees, not near 0" \
            [lindex $frequencies 0] $reference]
    }
    for {set index 0} {$index < [llength $frequencies] - 1} {incr index} {
        set here [expr {[lindex $phases $index] + 45}]
        set there [expr {[lindex $phases $index+1] + 45}]
        if {$here > 0 && $there <= 0} {
            set log_frequency [measure::interpolate $here [expr {log10([lindex $frequencies $index])}] \
                $there [expr {log10([lindex $frequencies $index+1])}] 0.0]
            return [expr {10 ** $log_frequency}]
        }
    }
    measure::fail [format "the transfer's phase never reaches -45 degrees below %.4g Hz" [lindex $frequencies end]]
}

# Absolute difference of two figures in dB
proc characterise::difference {first second} {
    return [expr {abs($first - $second)}]
}

# Count the MIM units of a cell in a netlist by the pair of nets they join, as {net_a net_b} {width length ...}
proc characterise::mim_units {text cell} {
    set lines [measure::spice_lines $text]
    set cell [string tolower $cell]
    set inside 0
    set found 0
    set units {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [lindex $words 3] ne "sky130_fd_pr__cap_mim_m3_1"} {
            continue
        }
        set nets [lsort [lrange $words 1 2]]
        set width ""
        set length ""
        foreach word [lrange $words 4 end] {
            if {[regexp {^w=(\S+)$} $word -> value]} {
                set width [measure::number $value "width of $first"]
            } elseif {[regexp {^l=(\S+)$} $word -> value]} {
                set length [measure::number $value "length of $first"]
            } elseif {[regexp {^m=} $word]} {
                measure::fail "$first carries a multiplier, which the count does not read"
            }
        }
        if {$width eq "" || $length eq ""} {
            measure::fail "$first in $cell has no width or length"
        }
        dict lappend units $nets [list $width $length]
    }
    if {$found == 0} {
        measure::fail "the netlist has no subcircuit $cell"
    }
    return $units
}

# Sum the MIM capacitance between two nets from the units and each unit size's capacitance
proc characterise::mim_capacitance {units net_a net_b unit_capacitance} {
    set nets [lsort [list [string tolower $net_a] [string tolower $net_b]]]
    if {![dict exists $units $nets]} {
        measure::fail "no MIM unit joins $net_a and $net_b"
    }
    set total 0.0
    foreach size [dict get $units $nets] {
        if {![dict exists $unit_capacitance $size]} {
            measure::fail "no unit capacitance for a MIM unit of $size um"
        }
        set total [expr {$total + [dict get $unit_capacitance $size]}]
    }
    return $total
}

# Title, includes and the corner's parameters of a deck. The corner's .param lines come again
# after the includes, because frontend.inc sets its own vdd, iload and cload.
proc characterise::deck_head {title includes parameters} {
    set lines [list "* $title"]
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    foreach {name value} $parameters {
        lappend lines [format ".param %s=%.12g" $name $value]
    }
    return [join $lines \n]\n
}

# Run a deck of benches/model from a wrapper in the run folder, which includes the files and the
# deck and sets the parameters, and give its listing, failing when ngspice fails
proc characterise::run_deck {folder name title includes parameters} {
    variable decks
    set deck [file join $decks $name.sp]
    if {![file isfile $deck]} {
        measure::fail "no such file: $deck"
    }
    set channel [open [file join $folder $name.sp] w]
    puts -nonewline $channel "[deck_head $title [concat $includes [list $deck]] $parameters].end\n"
    close $channel
    puts stderr "model: running $name.sp"
    return [measure::run_ngspice $folder $name]
}

# Names that the top-level and model decks print
proc characterise::top_names {} {
    return {top_vout top_vin top_gate top_g top_fb top_sense top_ref top_input top_load psr_1mhz top_follow emission_1mhz emission_10mhz}
}
proc characterise::model_names {} {
    return {top_vout top_vin top_input top_load psr_1mhz emission_1mhz emission_10mhz}
}

# Take the one size of MIM unit in the units that mim_units counted, because the block deck
# measures a single unit for the corner's unit capacitance
proc characterise::unit_size {units} {
    set sizes [lsort -unique [concat {*}[dict values $units]]]
    if {[llength $sizes] != 1} {
        measure::fail "the block deck measures one size of MIM unit, and the core has [llength $sizes]: [join $sizes {, }]"
    }
    return [lindex $sizes 0]
}

# Parameters of the block deck. The operating point is a dict of vout, gate, g and fb, and size
# is the MIM unit's {width length}.
proc characterise::block_parameters {vdd iload operating size} {
    variable iref
    variable source_high
    variable step_gate
    variable step_ta
    variable step_rail
    variable step_fb
    variable step_output
    variable step_clamp
    variable drive_ta
    variable drive_fb
    variable step_shunt_gate
    variable step_iref
    variable frequency
    variable frequency_upper
    variable frequency_filter
    foreach name {vout gate g fb} {
        if {![dict exists $operating $name]} {
            measure::fail "the operating point has no $name"
        }
    }
    lassign $size width length
    return [list vdd $vdd iload $iload \
        vout_0 [dict get $operating vout] gate_0 [dict get $operating gate] \
        g_0 [dict get $operating g] fb_0 [dict get $operating fb] \
        unit_width $width unit_length $length iref_0 $iref source_high $source_high \
        step_gate $step_gate step_ta $step_ta step_rail $step_rail step_fb $step_fb \
        step_output $step_output step_clamp $step_clamp drive_ta $drive_ta drive_fb $drive_fb \
        step_shunt_gate $step_shunt_gate step_iref $step_iref \
        f_probe $frequency f_upper $frequency_upper f_filter $frequency_filter]
}

# Names that the block deck prints
proc characterise::block_names {} {
    variable point_names
    set names {divider_current divider_fb y1_re y1_im rail_re rail_im g_rail_im unit_im
        follow_re follow_im yin_re yin_im yvin_re yvin_im ygate_im yg_im zsense_re zsense_im
        high_y1_re high_y1_im high_follow_re high_yin_re high_yin_im}
    foreach prefix {idle base gate_up gate_down high high_up high_down output_up
            ta_up ta_down ta_high ta_low shunt_up shunt_down shunt_second rail_up rail_down
            fb_up fb_down fb_low fb_high ota_down ref_up ref_down clamp clamp_up clamp_down} {
        foreach name $point_names {
            lappend names ${prefix}_$name
        }
    }
    return $names
}

# Take a figure of a dict, naming what is missing
proc characterise::take {figures name} {
    if {![dict exists $figures $name]} {
        measure::fail "no figure $name"
    }
    return [dict get $figures $name]
}

# Require a measured value to be positive
proc characterise::positive {name value} {
    if {!($value > 0)} {
        measure::fail [format "%s is %.6g, not positive" $name $value]
    }
    return $value
}

# Derive the card from the top level's operating point and the block deck's figures. The OTA's
# transconductance and the source's output admittance over frequency come as {frequencies values}.
proc characterise::derive_card {top block ota source} {
    variable pi
    variable source_high
    variable step_ta
    variable step_output
    variable step_clamp
    variable frequency
    variable frequency_upper
    variable frequency_filter
    variable iref
    variable step_iref
    set omega [expr {2 * $pi * $frequency}]
    foreach name [dict keys $block] {
        set $name [dict get $block $name]
    }
    foreach name {top_input top_follow} {
        set $name [take $top $name]
    }

    # Source at the regulator's operating point and at the budget's worst case
    set i1_a [positive "source current" [expr {$base_pin - $idle_pin}]]
    set vsg_a [expr {$base_vin - $base_gate}]
    set gm1_a [positive gm1 [expr {($gate_down_pin - $gate_up_pin)
        / (($gate_down_vin - $gate_down_gate) - ($gate_up_vin - $gate_up_gate))}]]
    set i1_b [expr {$high_pin - $idle_pin}]
    if {abs($i1_b / $source_high - 1) > 0.01} {
        measure::fail [format "the source's second point reached %.6g A, not %.6g A" $i1_b $source_high]
    }
    set vsg_b [expr {$high_vin - $high_gate}]
    set gm1_b [positive "gm1 at the second point" [expr {($high_down_pin - $high_up_pin)
        / (($high_down_vin - $high_down_gate) - ($high_up_vin - $high_up_gate))}]]
    dict set card i1_0 $i1_a
    dict set card vsg1_0 $vsg_a
    dict set card gm1_0 $gm1_a
    dict set card n1 [power_law_exponent $i1_a $vsg_a $gm1_a $i1_b $vsg_b]

    # Source seen from the rail, with the lead of the cascode's inner node
    dict set card vin_0 $base_vin
    dict set card vout_0 $base_vout
    set g1_dc [expr {($rail_down_pin - $rail_up_pin) / ($rail_up_vout - $rail_down_vout)}]
    set lead [lead_fit {*}$source $g1_dc $frequency $frequency_upper]
    lassign [value_at {*}$source $frequency_upper] y1_upper_re y1_upper_im
    dict set card g1_0 [dict get $lead g]
    dict set card q1 [scaling_exponent [positive "real part of Y1" $y1_re] $i1_a \
        [positive "real part of Y1 at the second point" $high_y1_re] $i1_b]
    dict set card cx [dict get $lead c]
    dict set card g1_lead [dict get $lead g_lead]
    dict set card f1_lead [dict get $lead f_lead]

    # Gate node, split by how closely GATE follows VIN in the whole regulator. The start-up and the
    # wires load GATE by a tenth of cp, so the core alone would give too small a share.
    set gate_total [positive "capacitance on GATE" [expr {$ygate_im / $omega}]]
    foreach {name value} [list top_follow $top_follow follow_re $follow_re high_follow_re $high_follow_re] {
        if {!($value > 0 && $value < 1)} {
            measure::fail [format "GATE follows VIN by %.6g (%s), not between 0 and 1" $value $name]
        }
    }
    dict set card cdec [expr {$top_follow * $gate_total}]
    dict set card cp [expr {(1 - $top_follow) * $gate_total}]

    # Source seen from VIN with the rail held, beyond the gate's share
    set gf_a [positive "forward conductance" [expr {$yin_re - $gm1_a * (1 - $follow_re)}]]
    set gf_b [positive "forward conductance at the second point" [expr {$high_yin_re - $gm1_b * (1 - $high_follow_re)}]]
    dict set card gf_0 $gf_a
    dict set card qf [scaling_exponent $gf_a $i1_a $gf_b $i1_b]
    dict set card cf [positive cf [expr {$yin_im / $omega}]]

    # Input current besides M1, with what the top level draws beyond the core
    dict set card iq_vin [positive iq_vin [expr {$idle_pin + $top_input - $base_pin}]]
    set series [expr {[dict get $card cdec] * [dict get $card cp] / $gate_total}]
    dict set card cin [positive cin [expr {($yvin_im - $yin_im) / $omega - $series}]]

    # TA1
    set gm_ta [positive gm_ta [expr {($ta_up_ta - $ta_down_ta) / (2 * $step_ta)}]]
    dict set card gm_ta $gm_ta
    dict set card ita_source [positive ita_source $ta_high_ta]
    dict set card ita_sink [positive ita_sink [expr {-$ta_low_ta}]]
    set ro_ta [positive ro_ta [expr {$step_output / ($base_ta - $output_up_ta)}]]
    dict set card ro_ta $ro_ta
    dict set card vos_ta [expr {-$base_ta / $gm_ta + ($base_vin - $base_gate) / ($ro_ta * $gm_ta)}]
    dict set card rfilt [positive rfilt $zsense_re]
    dict set card cfilt [positive cfilt [expr {-1.0 / (2 * $pi * $frequency_filter * $zsense_im)}]]

    # Shunt device, held gate
    set i2_a [positive "shunt current" $base_shunt]
    set vsg2_a [expr {$base_vout - $base_g}]
    set gm2 [positive gm2 [expr {($shunt_down_shunt - $shunt_up_shunt) / ($shunt_up_g - $shunt_down_g)}]]
    dict set card i2_0 $i2_a
    dict set card vsg2_0 $vsg2_a
    dict set card gm2_0 $gm2
    dict set card n2 [power_law_exponent $i2_a $vsg2_a $gm2 [positive "shunt current at the second point" $shunt_second_shunt] \
        [expr {$shunt_second_vout - $shunt_second_g}]]
    dict set card gds2 [positive gds2 [expr {($rail_up_shunt - $rail_down_shunt) / ($rail_up_vout - $rail_down_vout) - $gm2}]]

    # Diodes, and the sense ratio through the sense diode's current
    set gmd [positive gmd [expr {2 * $step_iref / ($ref_up_ref - $ref_down_ref)}]]
    dict set card iref_0 $iref
    dict set card vref_0 $base_ref
    dict set card gmd $gmd
    set sense_current [expr {$iref * exp(($base_sense - $base_ref) * $gmd / $iref)}]
    dict set card ratio [expr {$i2_a / $sense_current}]

    # Shunt gate node
    set cgs2 [positive cgs2 [expr {$g_rail_im / $omega}]]
    dict set card cg [positive cg [expr {$yg_im / $omega - $cgs2}]]
    dict set card cgs2 $cgs2

    # Clamp, with the OTA pulling G up
    dict set card iclamp [positive iclamp $clamp_shunt]
    dict set card gclamp [positive gclamp [expr {2 * $step_clamp / ($clamp_up_g - $clamp_down_g)}]]

    # OTA
    dict set card gm_ota [positive gm_ota [expr {($fb_down_ota - $fb_up_ota) / ($fb_up_fb - $fb_down_fb)}]]
    dict set card ro_ota [positive ro_ota [expr {$step_output / ($ota_down_ota - $base_ota)}]]
    dict set card fp_ota [pole_frequency {*}$ota]
    dict set card iota_max [expr {min([positive "OTA source current" $fb_low_ota], [positive "OTA sink current" [expr {-$fb_high_ota}]])}]
    set idle_sense_current [expr {$iref * exp(($idle_sense - $base_ref) * $gmd / $iref)}]
    dict set card iq_ota [positive iq_ota [expr {$idle_rail - $idle_shunt - $idle_sense_current}]]

    # Divider and rail
    dict set card rdiv [positive rdiv [expr {$base_vout / $divider_current}]]
    dict set card beta [positive beta [expr {$divider_fb / $base_vout}]]
    dict set card cout [positive cout [expr {($rail_im - $y1_im) / $omega - $cgs2}]]

    # Block figures beside the card
    set extra [dict create gm1_high $gm1_b vsg1_high $vsg_b y1_high_re $high_y1_re y1_high_im $high_y1_im \
        y1_re $y1_re y1_im $y1_im y1_upper_re $y1_upper_re y1_upper_im $y1_upper_im \
        yin_re $yin_re yin_im $yin_im gf_high $gf_b sense_current $sense_current]
    return [list $card $extra]
}

# Write the card as one .model line with continuation lines
proc characterise::card_text {card} {
    variable card_order
    set lines [list ".model alphashunt_card alphashunt ("]
    foreach name $card_order {
        if {![dict exists $card $name]} {
            measure::fail "the card has no $name"
        }
        lappend lines [format "+ %s=%.9g" $name [dict get $card $name]]
    }
    lappend lines "+ )"
    return [join $lines \n]\n
}
