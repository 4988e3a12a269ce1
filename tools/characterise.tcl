# Model characterisation library

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval characterise {
    variable pi [expr {acos(-1.0)}]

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

    # Vectors printed at every operating point of the block deck
    variable point_vectors {
        vin v(VIN) gate v(GATE) vout v(VOUT) g v(G) fb v(FB) pin i(VPIN) rail -i(VHOLD)
        ta i(VGATE) ota i(VG) shunt i(VRET) sense v(SENSE) ref v(IREF)
    }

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

# Print vectors as "name = value" lines
proc characterise::prints {pairs} {
    set lines {}
    foreach {name expression} $pairs {
        lappend lines "let $name = $expression" "print $name"
    }
    return [join $lines \n]
}

# Rejection from the supply source, and supply current over load current, alike for both decks
proc characterise::rejection_lines {} {
    return "* rejection from the supply source
alter VSUP ac = 1
ac dec 20 1e5 1e8
let psr = -db(v(VOUT))
meas ac psr_1mhz find psr at=1e6"
}
proc characterise::emission_lines {} {
    return "* supply current over load current
alter IMIRROR ac = 1
ac dec 20 1e5 1e8
let emission = db(i(VSUP)/i(VLOAD))
meas ac emission_1mhz find emission at=1e6
meas ac emission_10mhz find emission at=1e7"
}

# Deck of the transistors' top level: operating point, rejection and emission
proc characterise::top_deck {title head} {
    return "$head
XDUT VIN VOUT VREF IREF 0 alphashunt

.save v(VOUT) v(VIN) v(xdut.gate) v(xdut.g) v(xdut.fb) v(xdut.sense) v(xdut.ref) i(VSUP) i(VLOAD)
.control
* operating point
op
[prints {
    top_vout v(VOUT) top_vin v(VIN) top_gate v(xdut.gate) top_g v(xdut.g) top_fb v(xdut.fb)
    top_sense v(xdut.sense) top_ref v(xdut.ref) top_input -i(VSUP) top_load i(VLOAD)}]

[rejection_lines]
let follow = real(v(xdut.gate)/v(VIN))
meas ac top_follow find follow at=1e6
alter VSUP ac = 0

[emission_lines]
.endc
.end
"
}

# Names that the top-level and model decks print
proc characterise::top_names {} {
    return {top_vout top_vin top_gate top_g top_fb top_sense top_ref top_input top_load psr_1mhz top_follow emission_1mhz emission_10mhz}
}
proc characterise::model_names {} {
    return {top_vout top_vin top_input top_load psr_1mhz emission_1mhz emission_10mhz}
}

# Deck of the model in the same front end, its operating point solved from zero unless a rail and
# input to start from are given
proc characterise::model_deck {title head card_path {vout ""} {vin ""}} {
    set nodeset ""
    if {$vout ne "" && $vin ne ""} {
        set nodeset [format ".nodeset v(VOUT)=%.9g v(VIN)=%.9g\n" $vout $vin]
    }
    return "$head.include \"$card_path\"
NREG VIN VOUT VREF IREF 0 alphashunt_card
$nodeset
.save v(VOUT) v(VIN) i(VSUP) i(VLOAD)
.control
* operating point
op
[prints {top_vout v(VOUT) top_vin v(VIN) top_input -i(VSUP) top_load i(VLOAD)}]

[rejection_lines]
alter VSUP ac = 0

[emission_lines]
.endc
.end
"
}

# Deck of the loop gains by double injection, the regulator opened at FB and at SENSE
proc characterise::loop_deck {title head} {
    return "$head
XCORE VIN VOUT VREF FBOTA IREF GATE G G SENSE SENSEGM REF VB 0 0 alphashunt_core
XDIVIDER VOUT FBDIVIDER 0 divider
XSTARTUP VIN VOUT GATE SENSE REF VB 0 startup
XWIRES VIN VOUT FBOTA GATE SENSE REF VB 0 alphashunt_wires
.nodeset v(VOUT)=1.8 v(GATE)={vdd-1.6} v(xstartup.ok)=1.8 v(xstartup.en)=0.2 v(xstartup.x)=0

* voltage loop break, divider side JVY, OTA side JVX
VVY JVY FBDIVIDER 0
VVINJ JVY JVX dc 0 ac 0
VVX JVX FBOTA 0
IVINJ 0 JVX dc 0 ac 0

* current loop break, sense diode side JCY, transconductor side JCX
VCY JCY SENSE 0
VCINJ JCY JCX dc 0 ac 0
VCX JCX SENSEGM 0
ICINJ 0 JCX dc 0 ac 0

.save v(JVY) v(JVX) i(VVY) i(VVX) v(JCY) v(JCX) i(VCY) i(VCX)
.control
* inject voltage, then current, in each loop with the other closed
alter VVINJ ac = 1
ac dec 10 1 100meg
let tv = -v(JVY)/v(JVX)
alter VVINJ ac = 0
alter IVINJ ac = 1
ac dec 10 1 100meg
let ti = i(VVY)/i(VVX)
let tv = ac1.tv
wrdata loop_voltage.txt tv ti
alter IVINJ ac = 0
alter VCINJ ac = 1
ac dec 10 1 100meg
let tv = -v(JCY)/v(JCX)
alter VCINJ ac = 0
alter ICINJ ac = 1
ac dec 10 1 100meg
let ti = i(VCY)/i(VCX)
let tv = ac3.tv
wrdata loop_current.txt tv ti
.endc
.end
"
}

# Deck of the core's blocks, held at the regulator's operating point. The operating point is a
# dict of vdd, vout, gate, g and fb; units is a list of MIM unit sizes {width length}.
proc characterise::block_deck {title head operating units ota_path source_path} {
    variable source_high
    variable iref
    variable step_iref
    variable step_gate
    variable step_ta
    variable step_rail
    variable step_fb
    variable step_output
    variable step_clamp
    variable drive_ta
    variable drive_fb
    variable step_shunt_gate
    variable frequency
    variable frequency_upper
    variable frequency_filter
    dict with operating {}

    # One MIM unit of each size, for the corner's unit capacitance
    set unit_lines {}
    set unit_prints {}
    set index 0
    foreach size $units {
        incr index
        lassign $size width length
        lappend unit_lines "VUNIT$index unit$index 0 dc 0 ac 1" \
            "XUNIT$index unit$index 0 sky130_fd_pr__cap_mim_m3_1 w=$width l=$length"
        lappend unit_prints unit${index}_im "imag(-i(VUNIT$index))"
    }

    set gate_up [expr {$gate + $step_gate}]
    set gate_down [expr {$gate - $step_gate}]
    return "$head
* supply through pin and bond wire, pin current measured
VSUP vsupply 0 dc {vdd} ac 0
RPIN vsupply vbond 2
LBOND vbond vpin 2n
VPIN vpin VIN 0

* rail held at the regulator's level
VHOLD VOUT 0 dc [format %.12g $vout] ac 0

* references, and VB from two diodes as in the start-up
VVREF vrefsource 0 0.9
RVREF vrefsource VREF 10k
IIREF 0 IREF dc [format %.12g $iref] ac 0
IVB vsupply VB 1u
XVB1 VB VB VBMID 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XVB2 VBMID VBMID 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* source gate held at DC and open above 1 Hz, so that it follows VIN through CDEC
VGATE gatebias 0 dc [format %.12g $gate]
LGATE gatebias GATE 1e9
IGATE 0 GATE dc 0 ac 0

* TA1's input at REF plus a difference
ESENSE sensebase 0 IREF 0 1
VDIFF SENSEGM sensebase dc 0 ac 0

* shunt gate held through a resistor that opens for the clamp, and FB held
VG ghold 0 dc [format %.12g $g] ac 0
RGH ghold G 1
IG 0 G dc 0
VFB FB 0 dc [format %.12g $fb] ac 0
VRET RET 0 0

XCORE VIN VOUT VREF FB IREF GATE G G SENSE SENSEGM REF VB RET 0 alphashunt_core

* divider alone
VDIVIDER dvout 0 dc [format %.12g $vout]
XDIVIDER dvout dfb 0 divider

* MIM units
[join $unit_lines \n]

.control
* Print ten digits, because the source's DC conductance moves the pin current by nA
set numdgt=10

* pin current with M1 off
alter VGATE dc = [format %.12g $vdd]
op
[point_prints idle]
let pin_idle = idle_pin
set pin_idle = \"\$&pin_idle\"

* regulator's operating point
alter VGATE dc = [format %.12g $gate]
op
[point_prints base]
[prints {divider_current -i(VDIVIDER) divider_fb v(dfb)}]
let current_base = base_pin - \$pin_idle
set current_base = \"\$&current_base\"

* source admittance with the rail driven, and the shunt gate's share
alter VHOLD ac = 1
ac lin 1 $frequency $frequency
[prints [concat {y1_re real(-i(VPIN)) y1_im imag(-i(VPIN)) rail_re real(-i(VHOLD)) rail_im imag(-i(VHOLD))
    g_rail_im imag(i(VG))} $unit_prints]]
ac dec 5 1e4 $frequency_upper
let y1 = -i(VPIN)
wrdata $source_path y1
alter VHOLD ac = 0

* supply drive, rail held
alter VSUP ac = 1
ac lin 1 $frequency $frequency
[prints {
    follow_re real(v(GATE)/v(VIN)) follow_im imag(v(GATE)/v(VIN))
    yin_re real(i(VHOLD)/v(VIN)) yin_im imag(i(VHOLD)/v(VIN))
    yvin_re real(i(VPIN)/v(VIN)) yvin_im imag(i(VPIN)/v(VIN))}]
alter VSUP ac = 0

* source gate node
alter IGATE ac = 1
ac lin 1 $frequency $frequency
[prints {ygate_im imag(1/v(GATE))}]
alter IGATE ac = 0

* shunt gate node
alter VG ac = 1
ac lin 1 $frequency $frequency
[prints {yg_im imag(-i(VG)/v(G))}]
alter VG ac = 0

* TA1's input filter
alter VDIFF ac = 1
ac lin 1 $frequency_filter $frequency_filter
[prints {zsense_re real(-1/i(VDIFF)) zsense_im imag(-1/i(VDIFF))}]
alter VDIFF ac = 0

* OTA transconductance over frequency, shunt gate held
alter VFB ac = 1
ac dec 10 1e4 1e9
let gm_ota = -i(VG)
wrdata $ota_path gm_ota
alter VFB ac = 0

* source gate steps
alter VGATE dc = [format %.12g $gate_up]
op
[point_prints gate_up]
let current_up = gate_up_pin - \$pin_idle
set current_up = \"\$&current_up\"
alter VGATE dc = [format %.12g $gate_down]
op
[point_prints gate_down]
let gm_estimate = (gate_down_pin - \$current_up - \$pin_idle) / [format %.12g [expr {2 * $step_gate}]]

* Find the source at [format %.6g $source_high] A by secant steps from a square law through the operating point
let gate_previous = [format %.12g $gate]
let current_previous = \$current_base
let overdrive = 2 * current_previous / gm_estimate
let gate_next = gate_previous - overdrive * (sqrt([format %.12g $source_high] / current_previous) - 1)
set gate_previous = \"\$&gate_previous\"
set current_previous = \"\$&current_previous\"
set gate_next = \"\$&gate_next\"
repeat 4
  alter VGATE dc = \$gate_next
  op
  let current_now = i(VPIN) - \$pin_idle
  let error_now = current_now - [format %.12g $source_high]
  if abs(error_now) > [format %.6g [expr {1e-4 * $source_high}]]
    let slope = (current_now - \$current_previous) / (\$gate_next - \$gate_previous)
    let gate_new = \$gate_next - error_now / slope
    set gate_previous = \"\$gate_next\"
    set current_previous = \"\$&current_now\"
    set gate_next = \"\$&gate_new\"
  end
end
alter VGATE dc = \$gate_next
op
[point_prints high]
let gate_high = high_gate
set gate_high = \"\$&gate_high\"
let gate_high_up = gate_high + [format %.12g $step_gate]
set gate_high_up = \"\$&gate_high_up\"
let gate_high_down = gate_high - [format %.12g $step_gate]
set gate_high_down = \"\$&gate_high_down\"
alter VHOLD ac = 1
ac lin 1 $frequency $frequency
[prints {high_y1_re real(-i(VPIN)) high_y1_im imag(-i(VPIN))}]
alter VHOLD ac = 0
alter VSUP ac = 1
ac lin 1 $frequency $frequency
[prints {high_follow_re real(v(GATE)/v(VIN)) high_yin_re real(i(VHOLD)/v(VIN)) high_yin_im imag(i(VHOLD)/v(VIN))}]
alter VSUP ac = 0
alter VGATE dc = \$gate_high_up
op
[point_prints high_up]
alter VGATE dc = \$gate_high_down
op
[point_prints high_down]

* TA1 output resistance
alter VGATE dc = [format %.12g [expr {$gate + $step_output}]]
op
[point_prints output_up]
alter VGATE dc = [format %.12g $gate]

* TA1 transconductance and limits
alter VDIFF dc = [format %.12g $step_ta]
op
[point_prints ta_up]
alter VDIFF dc = [format %.12g [expr {-$step_ta}]]
op
[point_prints ta_down]
alter VDIFF dc = [format %.12g $drive_ta]
op
[point_prints ta_high]
alter VDIFF dc = [format %.12g [expr {-$drive_ta}]]
op
[point_prints ta_low]
alter VDIFF dc = 0

* shunt device steps
alter VG dc = [format %.12g [expr {$g + $step_gate}]]
op
[point_prints shunt_up]
alter VG dc = [format %.12g [expr {$g - $step_gate}]]
op
[point_prints shunt_down]
alter VG dc = [format %.12g [expr {$g + $step_shunt_gate}]]
op
[point_prints shunt_second]
alter VG dc = [format %.12g $g]
alter VHOLD dc = [format %.12g [expr {$vout + $step_rail}]]
op
[point_prints rail_up]
alter VHOLD dc = [format %.12g [expr {$vout - $step_rail}]]
op
[point_prints rail_down]
alter VHOLD dc = [format %.12g $vout]

* OTA transconductance, limits, and output resistance with G lowered, clear of the clamp
alter VFB dc = [format %.12g [expr {$fb + $step_fb}]]
op
[point_prints fb_up]
alter VFB dc = [format %.12g [expr {$fb - $step_fb}]]
op
[point_prints fb_down]
alter VFB dc = [format %.12g [expr {$fb - $drive_fb}]]
op
[point_prints fb_low]
alter VFB dc = [format %.12g [expr {$fb + $drive_fb}]]
op
[point_prints fb_high]
alter VFB dc = [format %.12g $fb]
alter VG dc = [format %.12g [expr {$g - $step_output}]]
op
[point_prints ota_down]
alter VG dc = [format %.12g $g]

* diode law
alter IIREF dc = [format %.12g [expr {$iref + $step_iref}]]
op
[point_prints ref_up]
alter IIREF dc = [format %.12g [expr {$iref - $step_iref}]]
op
[point_prints ref_down]
alter IIREF dc = [format %.12g $iref]

* clamp, shunt gate released and the OTA pulling it up
alter RGH = 1e12
alter VFB dc = [format %.12g [expr {$fb - $drive_fb}]]
op
[point_prints clamp]
alter IG dc = [format %.12g $step_clamp]
op
[point_prints clamp_up]
alter IG dc = [format %.12g [expr {-$step_clamp}]]
op
[point_prints clamp_down]
.endc
.end
"
}

# Print the node voltages and branch currents of one operating point under a prefix
proc characterise::point_prints {prefix} {
    variable point_vectors
    set named {}
    foreach {name expression} $point_vectors {
        lappend named ${prefix}_$name $expression
    }
    return [prints $named]
}

# Names that the block deck prints
proc characterise::block_names {unit_count} {
    variable point_vectors
    set names {divider_current divider_fb y1_re y1_im rail_re rail_im g_rail_im
        follow_re follow_im yin_re yin_im yvin_re yvin_im ygate_im yg_im zsense_re zsense_im
        high_y1_re high_y1_im high_follow_re high_yin_re high_yin_im}
    for {set index 1} {$index <= $unit_count} {incr index} {
        lappend names unit${index}_im
    }
    foreach prefix {idle base gate_up gate_down high high_up high_down output_up
            ta_up ta_down ta_high ta_low shunt_up shunt_down shunt_second rail_up rail_down
            fb_up fb_down fb_low fb_high ota_down ref_up ref_down clamp clamp_up clamp_down} {
        foreach {name expression} $point_vectors {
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
# transconductance over frequency comes as {frequencies values}, the MIM unit capacitances as a
# list in the order of the block deck's units.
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
