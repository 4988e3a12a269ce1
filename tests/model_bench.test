# Model bench tests

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
source [file join $root tools characterise.tcl]
set scratch [scratch_folder model_bench]

# Read the saved listings of one characterisation
proc saved_figures {} {
    set top [characterise::listing_figures [read_file [file join $::cases model_top.log]] [characterise::top_names]]
    set block [characterise::listing_figures [read_file [file join $::cases model_blocks.log]] [characterise::block_names]]
    set ota [measure::read_wrdata [file join $::cases model_ota.txt] 1 complex]
    set source [measure::read_wrdata [file join $::cases model_source_y1.txt] 1 complex]
    return [list $top $block $ota $source]
}

proc rounded {value} {
    return [format %.4g $value]
}

# Power laws

test power-square {a square law through two points gives n = 2} -body {
    # i = 2 mA/V2 (vsg - 0.8)^2 at 1.2 V and 1.6 V
    rounded [characterise::power_law_exponent 3.2e-4 1.2 1.6e-3 1.28e-3 1.6]
} -result 2

test power-cube {a cube law gives n = 3, from either side of the first point} -body {
    # i = (vsg - 0.5)^3 at 1.0 V, 1.5 V and 0.8 V
    list [rounded [characterise::power_law_exponent 0.125 1.0 0.75 1.0 1.5]] \
        [rounded [characterise::power_law_exponent 0.125 1.0 0.75 0.027 0.8]]
} -result {3 3}

test power-reversed {a current that falls as Vsg rises is refused} -body {
    characterise::power_law_exponent 1.28e-3 1.2 1.6e-3 3.2e-4 1.6
} -returnCodes error -result {the current falls as Vsg rises between the two points}

test power-beyond {a second point beyond any power law is refused} -body {
    # 100 times the current for a step that an exponential of the same slope takes to e^2
    characterise::power_law_exponent 1e-4 1.0 1e-3 1e-2 1.2
} -returnCodes error -match glob -result {the two points need a power law exponent outside*}

test power-zero {a zero current is refused} -body {
    characterise::power_law_exponent 0 1.2 1.6e-3 1.28e-3 1.6
} -returnCodes error -result {current_a must be positive, not 0}

test scaling-both-orders {the scaling exponent is the same from either end} -body {
    list [rounded [characterise::scaling_exponent 10e-6 1e-3 20e-6 4e-3]] \
        [rounded [characterise::scaling_exponent 20e-6 4e-3 10e-6 1e-3]]
} -result {0.5 0.5}

test scaling-negative {a negative conductance is refused} -body {
    characterise::scaling_exponent -1e-6 1e-3 2e-6 4e-3
} -returnCodes error -result {value_a must be positive, not -1e-6}

# Lead of the source's output admittance

# Sweep of g + g_lead s tau / (1 + s tau) + s c over ten points a decade from 100 Hz to 10 MHz
proc lead_sweep {g g_lead f_lead c} {
    set frequencies {}
    set values {}
    for {set step 0} {$step <= 50} {incr step} {
        set frequency [expr {100 * 10 ** ($step / 10.0)}]
        set x [expr {$frequency / $f_lead}]
        lappend frequencies $frequency
        lappend values [list [expr {$g + $g_lead * $x * $x / (1 + $x * $x)}] \
            [expr {$g_lead * $x / (1 + $x * $x) + 2 * acos(-1) * $frequency * $c}]]
    }
    return [list $frequencies $values]
}

proc rounded_fit {fit} {
    lmap name {g g_lead f_lead c} {format %.3g [dict get $fit $name]}
}

test lead-known {a lead of 10 uS at 70 kHz over 2 uS and 1.2 pF is found from its sweep} -body {
    rounded_fit [characterise::lead_fit {*}[lead_sweep 2e-6 10e-6 70e3 1.2e-12] 2e-6 1e6 1e7]
} -result {2e-06 1e-05 7e+04 1.2e-12}

test lead-near {a lead at 400 kHz is found within 2 %} -body {
    set fit [characterise::lead_fit {*}[lead_sweep 0.5e-6 12e-6 400e3 1e-12] 0.5e-6 1e6 1e7]
    list [near [dict get $fit f_lead] 400e3 0.02] [near [dict get $fit g_lead] 12e-6 0.02] [near [dict get $fit c] 1e-12 0.02]
} -result {1 1 1}

test lead-value-at {the sweep's value between two points is interpolated in log frequency} -body {
    lmap part [characterise::value_at {1e5 1e6 1e7} {{1 10} {3 20} {5 40}} [expr {sqrt(10) * 1e6}]] {format %.4g $part}
} -result {4 30}

test lead-beyond {a frequency beyond the sweep fails} -body {
    characterise::value_at {1e5 1e6} {{1 10} {3 20}} 1e7
} -returnCodes error -result {the sweep does not reach 1e+07 Hz}

test lead-no-rise {a DC conductance above the real part at 1 MHz gives no lead} -body {
    characterise::lead_fit {*}[lead_sweep 2e-6 10e-6 70e3 1.2e-12] 20e-6 1e6 1e7
} -returnCodes error -match glob -result {the real part at 1e+06 Hz is not above the DC conductance 2e-05}

test lead-late {a real part that steps up just below 1 MHz is no lead} -body {
    lassign [lead_sweep 2e-6 0 70e3 1.2e-12] frequencies values
    set values [lmap frequency $frequencies value $values {
        list [expr {[lindex $value 0] + ($frequency > 0.9e6 ? 10e-6 : 0)}] [lindex $value 1]
    }]
    characterise::lead_fit $frequencies $values 2e-6 1e6 1e7
} -returnCodes error -match glob -result {the real part reaches half its rise at*too close to 1e+06 Hz for a lead}

test lead-short {a sweep that starts above the lead is refused} -body {
    lassign [lead_sweep 2e-6 10e-6 70e3 1.2e-12] frequencies values
    characterise::lead_fit [lrange $frequencies 30 end] [lrange $values 30 end] 2e-6 1e6 1e7
} -returnCodes error -match glob -result {the real part stays above half its rise down to*}

test lead-empty {an empty sweep is refused} -body {
    characterise::lead_fit {} {} 0 1e6 1e7
} -returnCodes error -result {the source admittance needs at least three frequencies}

# Crossovers from a card

test crossover-current {the current loop's integrator crosses at gm_ta gm1 / (2 pi C N gmd)} -body {
    # 10 uS times 10 mS over 2 pi 50 pF 25 200 uS is 63.66 kHz
    rounded [characterise::crossover_current {gm_ta 10e-6 gm1_0 10e-3 cdec 49e-12 cp 1e-12 ratio 25 gmd 200e-6}]
} -result 6.366e+04

test crossover-current-sign {a reversed TA1 gives no crossover} -body {
    characterise::crossover_current {gm_ta -10e-6 gm1_0 10e-3 cdec 49e-12 cp 1e-12 ratio 25 gmd 200e-6}
} -returnCodes error -result {the current loop's gain is not positive}

test crossover-voltage-far {with the output pole far above, the crossover is gm_ota beta / (2 pi cg)} -body {
    rounded [characterise::crossover_voltage {gm_ota 120e-6 beta 0.5 cg 10e-12 gm2_0 1 cout 1e-15}]
} -result 9.549e+05

test crossover-voltage-pole {the output pole pulls the crossover to where |T| is exactly 1} -body {
    set card {gm_ota 120e-6 beta 0.5 cg 10e-12 gm2_0 5e-3 cout 100e-12}
    set omega [expr {2 * acos(-1) * [characterise::crossover_voltage $card]}]
    set gain [expr {120e-6 * 0.5 / ($omega * 10e-12) / hypot(1, $omega * 100e-12 / 5e-3)}]
    list [rounded [expr {$omega / (2 * acos(-1))}]] [format %.6f $gain]
} -result {9.482e+05 1.000000}

test crossover-missing {a card without cg is refused} -body {
    characterise::crossover_voltage {gm_ota 120e-6 beta 0.5 gm2_0 5e-3 cout 100e-12}
} -returnCodes error -result {the card has no cg}

# One-pole lag

test pole-known {a one-pole transfer at 2 MHz is found at 2 MHz} -body {
    set frequencies {}
    set values {}
    foreach exponent {4 4.5 5 5.5 6 6.2 6.4 6.6 7 7.5 8} {
        set frequency [expr {10 ** $exponent}]
        set x [expr {$frequency / 2e6}]
        lappend frequencies $frequency
        lappend values [list [expr {1e-4 / (1 + $x * $x)}] [expr {-1e-4 * $x / (1 + $x * $x)}]]
    }
    expr {abs([characterise::pole_frequency $frequencies $values] / 2e6 - 1) < 0.02}
} -result 1

test pole-inverted {an inverted transfer is refused} -body {
    characterise::pole_frequency {1e4 1e5 1e6} {{-1e-4 0} {-1e-4 0} {-1e-4 0}}
} -returnCodes error -result {the transfer's phase at 1e+04 Hz is -180 degrees, not near 0}

# Listings

test listing-figures {figures are taken by name and in any case} -body {
    characterise::listing_figures "Note: start\nfirst = 1.5e-3\nSECOND  =  -2\nother = 7\n" {first second}
} -result {first 0.0015 second -2.0}

test listing-missing {a missing figure fails} -body {
    characterise::listing_figures "first = 1.5e-3\n" {first second}
} -returnCodes error -result {the listing holds no value of second}

test listing-twice {a figure printed twice fails} -body {
    characterise::listing_figures "first = 1\nfirst = 2\n" {first}
} -returnCodes error -result {first is printed twice in the listing}

test listing-garbled {a garbled number fails} -body {
    characterise::listing_figures "first = 1.5e-3x\n" {first}
} -returnCodes error -result {first is not a number: "1.5e-3x"}

test listing-error {an ngspice error fails} -body {
    characterise::listing_figures "Error: no such vector idle_pin\nfirst = 1\n" {first}
} -returnCodes error -result {ngspice reported: Error: no such vector idle_pin}

test card-warnings {a misspelt card parameter is seen} -body {
    characterise::card_warnings "Note: ok\nWarning: unknown parameter gm_otaa on model alphashunt_card, ignored\n" alphashunt_card
} -result {{Warning: unknown parameter gm_otaa on model alphashunt_card, ignored}}

test card-clean {a clean listing has no warning} -body {
    characterise::card_warnings "Note: Simulation executed from .control section\n" alphashunt_card
} -result {}

# Parameter extraction from a saved characterisation

# The saved listings are the figure lines of one run of the bench at tt, 1 mA, on the extracted core
test derive-card {the saved listings give the card's known values} -body {
    lassign [saved_figures] top block ota source
    lassign [characterise::derive_card $top $block $ota $source] card extra
    lmap name {i1_0 gm1_0 n1 vin_0 vout_0 g1_0 g1_lead f1_lead cx gf_0 cf cdec cp gm_ta i2_0 gm2_0 cg gm_ota fp_ota rdiv cout} {
        rounded [dict get $card $name]
    }
} -result {0.00142 0.01058 1.909 3.597 1.8 3.237e-07 6.312e-06 5.953e+04 9.799e-13 3.963e-06 5.469e-13 6.947e-11 1.429e-13 8.253e-06 0.000264 0.004258 1.156e-11 0.0001243 3.253e+07 3.056e+05 1.074e-10}

test derive-gate-split {GATE's capacitance is split by how closely GATE follows VIN at the top level} -body {
    lassign [saved_figures] top block ota source
    dict set top top_follow 0.99
    set card [lindex [characterise::derive_card $top $block $ota $source] 0]
    set total [expr {[dict get $block ygate_im] / (2 * acos(-1) * 1e6)}]
    list [rounded [expr {[dict get $card cp] / $total}]] [rounded [expr {[dict get $card cdec] / $total}]]
} -result {0.01 0.99}

test derive-gate-missing {a top-level listing without GATE's share fails} -body {
    lassign [saved_figures] top block ota source
    dict unset top top_follow
    characterise::derive_card $top $block $ota $source
} -returnCodes error -result {no figure top_follow}

test derive-gate-beyond {GATE that follows VIN by more than 1 is refused} -body {
    lassign [saved_figures] top block ota source
    dict set top top_follow 1.2
    characterise::derive_card $top $block $ota $source
} -returnCodes error -result {GATE follows VIN by 1.2 (top_follow), not between 0 and 1}

test derive-forward {the forward conductance is what VIN drives into the held rail beyond the gate's share} -body {
    lassign [saved_figures] top block ota source
    set card [lindex [characterise::derive_card $top $block $ota $source] 0]
    set share [expr {[dict get $card gm1_0] * (1 - [dict get $block follow_re])}]
    dict set block yin_re [expr {$share + 5e-6}]
    rounded [dict get [lindex [characterise::derive_card $top $block $ota $source] 0] gf_0]
} -result 5e-06

test derive-forward-sign {a supply drive that the gate's share outweighs is refused} -body {
    lassign [saved_figures] top block ota source
    dict set block yin_re 1e-6
    characterise::derive_card $top $block $ota $source
} -returnCodes error -match glob -result {forward conductance is -*, not positive}

test derive-iota-orders {the OTA limit is the smaller side, whichever it is} -body {
    lassign [saved_figures] top block ota source
    set result {}
    foreach {low high} {8e-6 -12e-6 12e-6 -8e-6} {
        dict set block fb_low_ota $low
        dict set block fb_high_ota $high
        lappend result [rounded [dict get [lindex [characterise::derive_card $top $block $ota $source] 0] iota_max]]
    }
    set result
} -result {8e-06 8e-06}

test derive-sign {a TA1 of the wrong sign is refused} -body {
    lassign [saved_figures] top block ota source
    dict set block ta_up_ta [expr {-[dict get $block ta_up_ta]}]
    dict set block ta_down_ta [expr {-[dict get $block ta_down_ta]}]
    characterise::derive_card $top $block $ota $source
} -returnCodes error -match glob -result {gm_ta is -*, not positive}

test derive-missing {a block listing with a figure missing fails} -body {
    set text [read_file [file join $cases model_blocks.log]]
    characterise::listing_figures [regsub -line {^yg_im = .*$} $text ""] [characterise::block_names]
} -returnCodes error -result {the listing holds no value of yg_im}

test card-text {the card lists every parameter once} -body {
    lassign [saved_figures] top block ota source
    set text [characterise::card_text [lindex [characterise::derive_card $top $block $ota $source] 0]]
    list [lindex [split $text \n] 0] [regexp -all -line {^\+ \w+=} $text] [regexp -all -line {^\+ gm_ota=} $text]
} -result {{.model alphashunt_card alphashunt (} 46 1}

test difference-orders {the rejection error is the same in both orders} -body {
    list [characterise::difference 44.5 42.0] [characterise::difference 42.0 44.5]
} -result {2.5 2.5}

# MIM units from a netlist

set mim_netlist {* cells
.subckt alphashunt_core VIN VOUT GATE G GND
X1 GATE VIN sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 VIN GATE sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 VOUT GND sky130_fd_pr__cap_mim_m3_1 l=20
+ w=20
X4 a b c d sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
.ends alphashunt_core
.subckt divider VOUT FB GND
X9 VOUT GND sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends divider
}

test mim-count {units are counted per net pair and size, inside the cell only} -body {
    set units [characterise::mim_units $mim_netlist alphashunt_core]
    list $units [characterise::mim_capacitance $units VIN GATE {{30.0 30.0} 1.8e-12 {20.0 20.0} 0.8e-12}] \
        [characterise::mim_capacitance $units GND VOUT {{30.0 30.0} 1.8e-12 {20.0 20.0} 0.8e-12}]
} -result {{{gate vin} {{30.0 30.0} {30.0 30.0}} {gnd vout} {{20.0 20.0}}} 3.6e-12 8e-13}

test mim-missing-cell {a netlist without the cell fails} -body {
    characterise::mim_units $mim_netlist nokit_core
} -returnCodes error -result {the netlist has no subcircuit nokit_core}

test mim-missing-pair {a capacitor with no units fails} -body {
    characterise::mim_capacitance [characterise::mim_units $mim_netlist alphashunt_core] G GND {{30.0 30.0} 1.8e-12}
} -returnCodes error -result {no MIM unit joins G and GND}

test mim-unit-size {the core's one size of MIM unit is taken} -body {
    characterise::unit_size [characterise::mim_units $mim_netlist divider]
} -result {30.0 30.0}

test mim-unit-sizes {a core with two sizes of MIM unit is refused, because the block deck measures one} -body {
    characterise::unit_size [characterise::mim_units $mim_netlist alphashunt_core]
} -returnCodes error -result {the block deck measures one size of MIM unit, and the core has 2: 20.0 20.0, 30.0 30.0}

# Decks of the model bench

set operating {vout 1.8 gate 2.34 g 0.81 fb 0.9}

# Write the start-up file, the kit's header and the core's schematic netlist, as signoff gives them
proc blocks_folder {name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    kit_header [file join $folder header.spice] 27
    set text ""
    foreach cell {alphashunt_core source current_gm shunt voltage_ota output_cap divider} {
        append text [read_file [file join $::root cells $cell.spice]] \n
    }
    write_file [file join $folder cells.spice] $text
    return $folder
}

test block-parameters {the operating point, the unit's size and the measurement's steps reach the deck} -body {
    set parameters [characterise::block_parameters 3.6 1e-3 $operating {30.0 30.0}]
    lmap name {vdd iload vout_0 gate_0 g_0 fb_0 unit_width unit_length iref_0 source_high step_gate f_probe f_filter} {
        dict get $parameters $name
    }
} -result {3.6 1e-3 1.8 2.34 0.81 0.9 30.0 30.0 10e-6 5.35e-3 5e-3 1e6 2e5}

test block-parameters-missing {an operating point without FB is refused} -body {
    characterise::block_parameters 3.6 1e-3 {vout 1.8 gate 2.34 g 0.81} {30.0 30.0}
} -returnCodes error -result {the operating point has no fb}

test blocks-deck {the block deck holds the schematic core at the given point, steps it as set, and prints every figure once} -body {
    set folder [blocks_folder blocks]
    set listing [characterise::run_deck $folder blocks "alphashunt blocks at a known point" \
        [list [file join $folder header.spice] [file join $folder cells.spice]] \
        [characterise::block_parameters 3.6 1e-3 $operating {30.0 30.0}]]
    set block [characterise::listing_figures $listing [characterise::block_names]]
    set omega [expr {2 * acos(-1) * 1e6}]
    set frequencies [lindex [measure::read_wrdata [file join $folder ota_gm.txt] 1 complex] 0]
    dict with block {
        list [format %.6g $base_vout] [format %.6g $base_gate] [format %.4g $base_g] [format %.6g $base_fb] \
            [format %.6g $idle_gate] [format %.6g [expr {$gate_up_gate - $gate_down_gate}]] \
            [format %.6g [expr {$rail_up_vout - $rail_down_vout}]] [format %.6g [expr {$fb_low_fb - $fb_up_fb}]] \
            [expr {abs(($high_pin - $idle_pin) / 5.35e-3 - 1) < 1e-3}] [format %.4g [expr {$unit_im / $omega}]] \
            [format %.6g [expr {$divider_fb / $base_vout}]] [format %.3g [lindex $frequencies 0]] [format %.3g [lindex $frequencies end]]
    }
} -result {1.8 2.34 0.81 0.9 3.6 0.01 0.01 -0.302 1 1.818e-12 0.5 1e+04 1e+09}

test blocks-deck-missing-parameter {a block deck without the shunt gate's level fails in ngspice} -body {
    set folder [blocks_folder blocks_missing]
    set parameters [characterise::block_parameters 3.6 1e-3 $operating {30.0 30.0}]
    dict unset parameters g_0
    characterise::run_deck $folder blocks "alphashunt blocks without g_0" \
        [list [file join $folder header.spice] [file join $folder cells.spice]] $parameters
} -returnCodes error -match glob -result {ngspice failed (Undefined parameter \[g_0\]), see *blocks.log}

test blocks-deck-missing-netlist {a block deck on a netlist that is not there fails in ngspice} -body {
    set folder [blocks_folder blocks_nonetlist]
    characterise::run_deck $folder blocks "alphashunt blocks without cells" \
        [list [file join $folder header.spice] [file join $folder nocells.spice]] \
        [characterise::block_parameters 3.6 1e-3 $operating {30.0 30.0}]
} -returnCodes error -match glob -result {ngspice failed (Error: Could not find include file *nocells.spice), see *blocks.log}

test run-deck-unknown {a deck that benches/model does not hold is refused before ngspice runs} -body {
    characterise::run_deck $scratch nokit "alphashunt nothing" {} {}
} -returnCodes error -match glob -result {no such file: */benches/model/nokit.sp}

# Environment and the script's own failures

test environment-missing {a missing condition fails} -setup {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
} -body {
    set env(SIGNOFF_HEADER) header.spice
    characterise::environment {SIGNOFF_HEADER SIGNOFF_ILOAD}
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
} -returnCodes error -result {SIGNOFF_ILOAD is not set}

test script-no-iload {the script fails without SIGNOFF_ILOAD} -body {
    set folder [file join $scratch noload]
    file mkdir $folder
    write_file [file join $folder header.spice] "* header\n"
    write_file [file join $folder cells.spice] "* cells\n"
    set code [catch {exec env -u SIGNOFF_ILOAD SIGNOFF_HEADER=[file join $folder header.spice] \
        SIGNOFF_NETLIST=[file join $folder cells.spice] SIGNOFF_DIR=$folder SIGNOFF_VDD=3.6 \
        [info nameofexecutable] [file join $root tools model.tcl]} message]
    list $code [string match *SIGNOFF_ILOAD* $message]
} -result {1 1}

test script-no-model {the script fails with a clear message when the compiled model is missing} -body {
    set folder [file join $scratch nomodel]
    file mkdir $folder
    write_file [file join $folder header.spice] "* header\n"
    write_file [file join $folder cells.spice] "* cells\n"
    set here [pwd]
    cd $folder
    set code [catch {exec env SIGNOFF_HEADER=[file join $folder header.spice] \
        SIGNOFF_NETLIST=[file join $folder cells.spice] SIGNOFF_DIR=$folder SIGNOFF_VDD=3.6 SIGNOFF_ILOAD=1e-3 \
        [info nameofexecutable] [file join $root tools model.tcl]} message]
    cd $here
    list $code [regexp {compiled model \S+alphashunt.osdi is missing} $message]
} -result {1 1}

file delete -force $scratch
cleanupTests
