#!/usr/bin/env tclsh
# Model characterisation and comparison

source [file join [file dirname [file normalize [info script]]] characterise.tcl]

# Take the figures of a listing, naming its log on failure
proc figures_of {folder name listing names} {
    if {[catch {characterise::listing_figures $listing $names} figures]} {
        measure::fail "$figures (see [file join $folder $name.log])"
    }
    return $figures
}

measure::main model {
    if {[llength $argv] != 0} {
        measure::fail "usage: tclsh tools/model.tcl (with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_ILOAD set)"
    }
    set environment [characterise::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_ILOAD}]
    set root [pwd]
    set header [file normalize [dict get $environment SIGNOFF_HEADER]]
    set netlist [file normalize [dict get $environment SIGNOFF_NETLIST]]
    set folder [file normalize [dict get $environment SIGNOFF_DIR]]
    set vdd [measure::number [dict get $environment SIGNOFF_VDD] SIGNOFF_VDD]
    set iload [measure::number [dict get $environment SIGNOFF_ILOAD] SIGNOFF_ILOAD]
    foreach path [list $header $netlist] {
        if {![file isfile $path]} {
            measure::fail "no such file: $path"
        }
    }
    if {![file isdirectory $folder]} {
        measure::fail "no such folder: $folder"
    }

    # Require the compiled model before any simulation
    set osdi [file join $root build model alphashunt.osdi]
    if {![file isfile $osdi]} {
        measure::fail "the compiled model $osdi is missing; run make model first"
    }
    set channel [open $netlist r]
    set netlist_text [read $channel]
    close $channel

    # Write the start-up file, which loads the model for every deck
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nosdi $osdi"
    close $channel
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "the corner"}]
    set conditions [list vdd $vdd iload $iload cload 0]

    # Transistors' top level
    set listing [characterise::run_deck $folder top "alphashunt top level for the model at $corner" \
        [list $header $netlist] $conditions]
    set top [figures_of $folder top $listing [characterise::top_names]]

    # Transistors' loop gains
    characterise::run_deck $folder loop "alphashunt loop gains for the model at $corner" [list $header $netlist] $conditions
    foreach loop {voltage current} {
        lassign [measure::read_wrdata [file join $folder loop_$loop.txt] 2 complex] frequencies voltage_ratios current_ratios
        set gains [lmap voltage_ratio $voltage_ratios current_ratio $current_ratios {
            measure::double_injection $voltage_ratio $current_ratio
        }]
        set loop_figures($loop) [measure::loop_figures $frequencies $gains]
    }

    # Blocks at the regulator's operating point, with one MIM unit of the core's size
    set units [characterise::mim_units $netlist_text alphashunt_core]
    set size [characterise::unit_size $units]
    set operating_point [dict create vout [dict get $top top_vout] gate [dict get $top top_gate] \
        g [dict get $top top_g] fb [dict get $top top_fb]]
    set listing [characterise::run_deck $folder blocks "alphashunt blocks for the model at $corner" [list $header $netlist] \
        [characterise::block_parameters $vdd $iload $operating_point $size]]
    set block [figures_of $folder blocks $listing [characterise::block_names]]
    lassign [characterise::derive_card $top $block [measure::read_wrdata [file join $folder ota_gm.txt] 1 complex] \
        [measure::read_wrdata [file join $folder source_y1.txt] 1 complex]] card extra

    # Read the MIM capacitance of each capacitor from the netlist
    set omega [expr {2 * $characterise::pi * $characterise::frequency}]
    set unit_capacitance [dict create $size [expr {[dict get $block unit_im] / $omega}]]
    set mim {}
    foreach {label net_a net_b} {cdec GATE VIN cg G GND cout VOUT GND cfilt x2_sense_filtered GND} {
        dict set mim $label [characterise::mim_capacitance $units $net_a $net_b $unit_capacitance]
    }

    # Write the card
    set card_path [file join $folder model_card.inc]
    set channel [open $card_path w]
    puts -nonewline $channel [characterise::card_text $card]
    close $channel

    # Model in the same front end
    set listing [characterise::run_deck $folder model "alphashunt model at $corner" [list $header $card_path] $conditions]
    set warnings [characterise::card_warnings $listing alphashunt_card]
    if {[llength $warnings] > 0} {
        measure::fail "ngspice warned about the card: [lindex $warnings 0] (see [file join $folder model.log])"
    }
    set model [figures_of $folder model $listing [characterise::model_names]]

    # Print the block figures
    set lines {}
    foreach {name value} [list \
            i1_ma [expr {1e3 * [dict get $card i1_0]}] vsg1_v [dict get $card vsg1_0] \
            gm1_ms [expr {1e3 * [dict get $card gm1_0]}] gm1_5mA35_ms [expr {1e3 * [dict get $extra gm1_high]}] \
            n1 [dict get $card n1] y1_1mhz_us [expr {1e6 * hypot([dict get $extra y1_re], [dict get $extra y1_im])}] \
            y1_10mhz_us [expr {1e6 * hypot([dict get $extra y1_upper_re], [dict get $extra y1_upper_im])}] \
            g1_us [expr {1e6 * [dict get $card g1_0]}] y1_re_us [expr {1e6 * [dict get $extra y1_re]}] \
            y1_re_5mA35_us [expr {1e6 * [dict get $extra y1_high_re]}] q1 [dict get $card q1] \
            cx_pf [expr {1e12 * [dict get $card cx]}] g1_lead_us [expr {1e6 * [dict get $card g1_lead]}] \
            f1_lead_mhz [expr {1e-6 * [dict get $card f1_lead]}] gf_us [expr {1e6 * [dict get $card gf_0]}] \
            gf_5mA35_us [expr {1e6 * [dict get $extra gf_high]}] qf [dict get $card qf] \
            cf_pf [expr {1e12 * [dict get $card cf]}] cdec_pf [expr {1e12 * [dict get $card cdec]}] \
            cdec_mim_pf [expr {1e12 * [dict get $mim cdec]}] cp_pf [expr {1e12 * [dict get $card cp]}] \
            cin_pf [expr {1e12 * [dict get $card cin]}] iq_vin_ua [expr {1e6 * [dict get $card iq_vin]}] \
            yin_1mhz_us [expr {1e6 * hypot([dict get $extra yin_re], [dict get $extra yin_im])}] \
            gm_ta_us [expr {1e6 * [dict get $card gm_ta]}] ita_source_ua [expr {1e6 * [dict get $card ita_source]}] \
            ita_sink_ua [expr {1e6 * [dict get $card ita_sink]}] ro_ta_gohm [expr {1e-9 * [dict get $card ro_ta]}] \
            vos_ta_mv [expr {1e3 * [dict get $card vos_ta]}] rfilt_kohm [expr {1e-3 * [dict get $card rfilt]}] \
            cfilt_pf [expr {1e12 * [dict get $card cfilt]}] cfilt_mim_pf [expr {1e12 * [dict get $mim cfilt]}] \
            i2_ua [expr {1e6 * [dict get $card i2_0]}] vsg2_v [dict get $card vsg2_0] \
            gm2_ms [expr {1e3 * [dict get $card gm2_0]}] n2 [dict get $card n2] gds2_us [expr {1e6 * [dict get $card gds2]}] \
            ratio [dict get $card ratio] vref_v [dict get $card vref_0] gmd_us [expr {1e6 * [dict get $card gmd]}] \
            cg_pf [expr {1e12 * [dict get $card cg]}] cg_mim_pf [expr {1e12 * [dict get $mim cg]}] \
            cgs2_pf [expr {1e12 * [dict get $card cgs2]}] iclamp_ua [expr {1e6 * [dict get $card iclamp]}] \
            gclamp_us [expr {1e6 * [dict get $card gclamp]}] gm_ota_us [expr {1e6 * [dict get $card gm_ota]}] \
            ro_ota_mohm [expr {1e-6 * [dict get $card ro_ota]}] fp_ota_mhz [expr {1e-6 * [dict get $card fp_ota]}] \
            iota_max_ua [expr {1e6 * [dict get $card iota_max]}] iq_ota_ua [expr {1e6 * [dict get $card iq_ota]}] \
            rdiv_kohm [expr {1e-3 * [dict get $card rdiv]}] beta [dict get $card beta] \
            cout_pf [expr {1e12 * [dict get $card cout]}] cout_mim_pf [expr {1e12 * [dict get $mim cout]}]] {
        lappend lines [measure::figure $name $value]
    }

    # Print the comparison
    set error [characterise::difference [dict get $top psr_1mhz] [dict get $model psr_1mhz]]
    foreach {name value} [list \
            psr_1mhz_transistors_db [dict get $top psr_1mhz] psr_1mhz_model_db [dict get $model psr_1mhz] \
            psr_1mhz_error_db $error \
            emission_1mhz_transistors_db [dict get $top emission_1mhz] emission_1mhz_model_db [dict get $model emission_1mhz] \
            emission_10mhz_transistors_db [dict get $top emission_10mhz] emission_10mhz_model_db [dict get $model emission_10mhz] \
            vout_transistors_v [dict get $top top_vout] vout_model_v [dict get $model top_vout] \
            input_current_transistors_ma [expr {1e3 * [dict get $top top_input]}] \
            input_current_model_ma [expr {1e3 * [dict get $model top_input]}] \
            crossover_current_transistors_hz [dict get $loop_figures(current) crossover_hz] \
            crossover_current_model_hz [characterise::crossover_current $card] \
            crossover_voltage_transistors_hz [dict get $loop_figures(voltage) crossover_hz] \
            crossover_voltage_model_hz [characterise::crossover_voltage $card]] {
        lappend lines [measure::figure $name $value]
    }
    puts [join $lines \n]
}
