# Verilog-A model tests

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
set scratch [scratch_folder model]
set pi [expr {acos(-1.0)}]
set model_source [file join $root model alphashunt.va]

# Complex numbers as {real imaginary}
proc complex_add {args} {
    set real 0.0
    set imaginary 0.0
    foreach z $args {
        lassign $z a b
        set real [expr {$real + $a}]
        set imaginary [expr {$imaginary + $b}]
    }
    return [list $real $imaginary]
}

proc complex_multiply {z w} {
    lassign $z a b
    lassign $w c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

proc complex_divide {z w} {
    lassign $z a b
    lassign $w c d
    set norm [expr {$c * $c + $d * $d}]
    return [list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]]
}

proc complex_magnitude {z} {
    lassign $z a b
    return [expr {hypot($a, $b)}]
}

# Compile the model, failing when OpenVAF is missing or refuses the source
proc compile_model {source target} {
    if {[auto_execok openvaf] eq ""} {
        error "openvaf is not installed"
    }
    file delete -force $target
    if {[catch {exec openvaf --target_cpu generic $source -o $target 2>@1} message]} {
        error "openvaf failed on $source: $message"
    }
    if {![file exists $target]} {
        error "openvaf wrote no $target"
    }
    return $target
}

# Read the parameter defaults from the model source
proc model_defaults {path} {
    set text [read_file $path]
    set defaults {}
    foreach {-> name value} [regexp -all -inline {parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)} $text] {
        dict set defaults $name [measure::number $value]
    }
    if {[dict size $defaults] == 0} {
        error "no parameters in $path"
    }
    return $defaults
}

# Read a card over the defaults; refuse a name the model lacks and a value that is not a number
proc read_card {path defaults} {
    set text [regsub -all {\n\+} [read_file $path] " "]
    set found 0
    set parameters $defaults
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.model\s+\S+\s+alphashunt\M(.*)$} $line -> body]} {
            continue
        }
        incr found
        set body [string trim $body " \t()"]
        foreach word [regexp -all -inline {\S+} [string map {( " " ) " "} $body]] {
            if {![regexp {^(\w+)=(\S+)$} $word -> name value]} {
                error "$path: cannot read \"$word\""
            }
            if {![dict exists $defaults $name]} {
                error "$path: the model has no parameter $name"
            }
            dict set parameters $name [measure::number $value]
        }
    }
    if {$found != 1} {
        error "$path holds $found alphashunt cards, expected 1"
    }
    return $parameters
}

# Run a deck from the cases with a card, in a folder of its own, and return its figures
proc run_model {deck card names {osdi ""}} {
    global scratch cases
    if {$osdi eq ""} {
        set osdi $::osdi
    }
    set folder [file join $scratch run-[incr ::runs]-[file rootname $deck]]
    file mkdir $folder
    file copy [file join $cases $deck] $folder
    file copy [file join $cases $card] [file join $folder model_card.inc]
    write_file [file join $folder .spiceinit] "set num_threads=1\nosdi [file normalize $osdi]\n"
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >ngspice.log 2>@1} reason]
    cd $here
    set log [read_file [file join $folder ngspice.log]]
    if {$failed} {
        error "ngspice failed on $deck with $card: $reason"
    }

    # ngspice only warns about a misspelt parameter, and it falls back from gmin stepping to
    # source stepping by itself, so every other warning or error counts as a failure
    set problems {}
    foreach line [split $log \n] {
        if {[regexp -nocase {gmin stepping failed} $line]} {
            continue
        }
        if {[regexp -nocase {warning|error|unrecognized|unknown parameter|stepping failed|transient op|\mnan\M} $line]} {
            lappend problems [string trim $line]
        }
    }
    if {[llength $problems] > 0} {
        error "$deck with $card: [join $problems { / }]"
    }

    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name [measure::number $value]
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$deck with $card gave no $name"
        }
    }
    return $figures
}

# Device law of the source and the shunt: current at a given Vsg, and the inverse
proc law_current {i0 vsg0 gm0 n vsg} {
    set overdrive [expr {$n * $i0 / $gm0}]
    return [expr {$i0 * pow(max($vsg - $vsg0 + $overdrive, 0.0) / $overdrive, $n)}]
}

proc law_vsg {i0 vsg0 gm0 n current} {
    set overdrive [expr {$n * $i0 / $gm0}]
    return [expr {$vsg0 - $overdrive + $overdrive * pow($current / $i0, 1.0 / $n)}]
}

# Operating point of the regulated rail, with the source at its share of the load
proc operating_point {p vdd iload} {
    dict with p {}
    set vout [expr {(0.9 - $vos_ota) / $beta}]
    set i2 [expr {$ratio * 10e-6 * exp($vos_ta * $gmd / $iref_0)}]
    set rail [expr {$iload + $i2 * (1 + 1.0 / $ratio) + $gds2 * ($vout - $vout_0) + $iq_ota + $vout / $rdiv}]
    set vin [expr {$vdd - 2 * ($rail + $iq_vin)}]
    set i1 $rail
    for {set step 0} {$step < 50} {incr step} {
        set i1 [expr {$rail - $gf_0 * pow($i1 / $i1_0, $qf) * ($vin - $vin_0) + $g1_0 * pow($i1 / $i1_0, $q1) * ($vout - $vout_0)}]
    }
    set vsg1 [law_vsg $i1_0 $vsg1_0 $gm1_0 $n1 $i1]
    set gm1 [expr {$gm1_0 * pow($i1 / $i1_0, 1 - 1.0 / $n1)}]
    set g1 [expr {$g1_0 * pow($i1 / $i1_0, $q1)}]
    set gf [expr {$gf_0 * pow($i1 / $i1_0, $qf)}]
    set gm2 [expr {$gm2_0 * pow($i2 / $i2_0, 1 - 1.0 / $n2)}]
    return [dict create vout $vout vin $vin input [expr {$rail + $iq_vin}] i1 $i1 vsg1 $vsg1 gm1 $gm1 g1 $g1 gf $gf i2 $i2 gm2 $gm2]
}

# Supply rejection and emission from the loop equations of the architecture (Budgets)
proc small_signal {p op frequency} {
    global pi
    dict with p {}
    dict with op {}
    set w [expr {2 * $pi * $frequency}]

    # source: Y1 from the rail with the cascode's lead, and from VIN with GATE's share of the disturbance
    set gate_load [list [expr {1.0 / $ro_ta}] [expr {$w * ($cdec + $cp)}]]
    set lead [complex_divide [list 0 [expr {$frequency / $f1_lead}]] [list 1 [expr {$frequency / $f1_lead}]]]
    set y1 [complex_add [list $g1 [expr {$w * $cx}]] [complex_multiply [list $g1_lead 0] $lead]]
    set y1_supply [complex_add [list $gf [expr {$w * $cf}]] [complex_divide [list 0 [expr {$gm1 * $w * $cp}]] $gate_load]]

    # rail: Y_out = gm2 (1 + T_vrl) + s C_out, with cgs2, the replica and the OTA's lag
    set lag [complex_divide {1 0} [list 1 [expr {$frequency / $fp_ota}]]]
    set g_load [list [expr {1.0 / $ro_ota}] [expr {$w * ($cg + $cgs2)}]]
    set t_vrl [complex_divide [complex_add [complex_multiply [list [expr {$gm_ota * $beta}] 0] $lag] \
        [list 0 [expr {-$w * $cgs2}]]] $g_load]
    set shunt_share [complex_add {1 0} $t_vrl]
    set y_out [complex_add [complex_multiply [list [expr {$gm2 * (1 + 1.0 / $ratio)}] [expr {$w * $cgs2}]] $shunt_share] \
        [list [expr {$gds2 + 1.0 / $rdiv}] [expr {$w * $cout}]]]

    # rejection, with the pin and bond wire against the input capacitance
    set lead [list 2.0 [expr {$w * 2e-9}]]
    set vin_share [complex_divide {1 0} [complex_add {1 0} [complex_multiply $lead [complex_add [list 0 [expr {$w * $cin}]] $y1_supply]]]]
    set rail_share [complex_divide $y1_supply [complex_add $y_out $y1]]
    set psr [expr {-20 * log10([complex_magnitude [complex_multiply $vin_share $rail_share]])}]

    # current loop: T_crl = Gm1 gm1 / (s C_gate N gm_d), behind TA1's input filter
    set filter [complex_divide {1 0} [list 1 [expr {$w * $rfilt * $cfilt}]]]
    set gm_diode [expr {$gmd * $i2 / ($ratio * $iref_0)}]
    set t_crl [complex_divide [complex_multiply [list [expr {$gm1 * $gm_ta / ($ratio * $gm_diode)}] 0] $filter] $gate_load]

    # emission: the load current that the source and the current loop pass to the supply lead
    set y_shunt [complex_multiply [list $gm2 0] $shunt_share]
    set y_loop [complex_add [complex_multiply $t_crl $y_shunt] $y1]
    set v_out [complex_divide {-1 0} [complex_add $y_out $y_loop]]
    set i_source [complex_multiply [complex_multiply {-1 0} $y_loop] $v_out]
    set v_gate [complex_divide [complex_multiply [complex_multiply $t_crl $y_shunt] $v_out] [list $gm1 0]]
    set i_lead [complex_add $i_source [complex_multiply [list [expr {-1.0 / $ro_ta}] [expr {-$w * $cdec}]] $v_gate]]
    set emission [expr {20 * log10([complex_magnitude $i_lead])}]
    return [dict create psr $psr emission $emission]
}

# Gate clamp against the OTA's full pull-up, with the rail held: solve G for the shunt current
proc clamp_current {p vout error} {
    dict with p {}
    set pull_up [expr {$iota_max * tanh($gm_ota * $error / $iota_max)}]
    set gm_clamp [expr {$gm2_0 * pow($iclamp / $i2_0, 1 - 1.0 / $n2)}]
    set low 0.0
    set high $vout
    for {set step 0} {$step < 100} {incr step} {
        set g [expr {($low + $high) / 2}]
        set i2 [law_current $i2_0 $vsg2_0 $gm2_0 $n2 [expr {$vout - $g}]]
        set x [expr {($iclamp - $i2) / $gm_clamp / $vsmooth}]
        set pull_down [expr {$g / $ro_ota + $gclamp * $vsmooth * (max($x, 0) + log(1 + exp(-abs($x))))}]
        if {$pull_down > $pull_up} {
            set high $g
        } else {
            set low $g
        }
    }
    return $i2
}

# Compile once for every test below
puts "compiling the model with openvaf"
set osdi [compile_model $model_source [file join $scratch alphashunt.osdi]]
set runs 0
set defaults [model_defaults $model_source]
set default_card [read_card [file join $cases model_card_default.inc] $defaults]
set typical_card [read_card [file join $cases model_card_typical.inc] $defaults]

# Compilation and cards

test model-compile-broken {a source that OpenVAF refuses fails} -body {
    set broken [write_file [file join $scratch broken.va] "module alphashunt(a); inout a; analog begin I(a) <+ x; end endmodule\n"]
    compile_model $broken [file join $scratch broken.osdi]
} -returnCodes error -match glob -result {openvaf failed*}

test model-defaults {the defaults read from the source are the budget figures} -body {
    lmap name {ratio i2_0 beta gm_ta cdec vsmooth} {dict get $defaults $name}
} -result {25.0 0.00025 0.5 6e-6 5e-11 0.01}

test model-card-read {a card overrides only the names it gives} -body {
    list [dict get $typical_card gm1_0] [dict get $typical_card n2] [dict get $typical_card ratio]
} -result {0.0103 1.8 25.0}

test model-card-misspelt-tcl {a misspelt name on a card is refused when it is read} -body {
    read_card [file join $cases model_card_misspelt.inc] $defaults
} -returnCodes error -match glob -result {*no parameter gm_tta}

test model-card-garbled {a value that is not a number is refused} -body {
    read_card [write_file [file join $scratch garbled.inc] ".model alphashunt_card alphashunt (gm_ta=fast)\n"] $defaults
} -returnCodes error -match glob -result {*not a number*}

test model-card-missing {a missing card is refused} -body {
    read_card [file join $scratch nothing.inc] $defaults
} -returnCodes error -match glob -result {*no such file*}

test model-card-empty {a file with no alphashunt card is refused} -body {
    read_card [write_file [file join $scratch empty.inc] "* nothing here\n"] $defaults
} -returnCodes error -match glob -result {*holds 0 alphashunt cards*}

# Runs that must fail

test model-run-misspelt {ngspice's warning about a misspelt parameter fails the run} -body {
    run_model model_op.sp model_card_misspelt.inc {nominal_vout}
} -returnCodes error -match glob -result {*gm_tta*}

test model-run-missing-osdi {a missing compiled model fails the run} -body {
    run_model model_op.sp model_card_default.inc {nominal_vout} [file join $scratch nothing.osdi]
} -returnCodes error -match glob -result {ngspice failed*}

test model-run-missing-figure {a figure that the deck does not print fails the run} -body {
    run_model model_op.sp model_card_default.inc {nominal_vout absent_figure}
} -returnCodes error -match glob -result {*gave no absent_figure}

# Operating point

foreach card {default typical} {
    test model-op-$card "the $card card regulates at 1.8 V and 250 uA over supply and load, with GATE inside the supply" -body {
        set p [set ${card}_card]
        set cases_run {nominal low_idle low_full high_idle high_full}
        set names {}
        foreach case $cases_run {
            lappend names ${case}_vout ${case}_vin ${case}_gate ${case}_vsg2
        }
        set figures [run_model model_op.sp model_card_$card.inc $names]
        set problems {}
        foreach case $cases_run {
            set vout [dict get $figures ${case}_vout]
            set vin [dict get $figures ${case}_vin]
            set gate [dict get $figures ${case}_gate]
            set i2 [law_current [dict get $p i2_0] [dict get $p vsg2_0] [dict get $p gm2_0] [dict get $p n2] [dict get $figures ${case}_vsg2]]
            if {![within $vout 1.8 0.005]} {
                lappend problems "$case: VOUT $vout"
            }
            if {![near $i2 250e-6 0.02]} {
                lappend problems "$case: shunt current $i2"
            }
            if {$gate <= 0 || $gate >= $vin} {
                lappend problems "$case: GATE $gate outside 0 to $vin"
            }
        }
        join $problems "; "
    } -result {}
}

# Input current

foreach card {default typical} {
    test model-input-$card "the $card card draws what the rail and the input's own branches need, within 0.5 uA" -body {
        set p [set ${card}_card]
        dict with p {}
        set loads {nominal 1e-3 low_idle 0 low_full 5e-3 high_idle 0 high_full 5e-3}
        set names {}
        foreach {case load} $loads {
            lappend names ${case}_vout ${case}_vsg2 ${case}_input
        }
        set figures [run_model model_op.sp model_card_$card.inc $names]
        set problems {}
        foreach {case load} $loads {
            set vout [dict get $figures ${case}_vout]
            set i2 [law_current $i2_0 $vsg2_0 $gm2_0 $n2 [dict get $figures ${case}_vsg2]]
            set expected [expr {$load + $i2 * (1 + 1.0 / $ratio) + $gds2 * ($vout - $vout_0) + $iq_ota + $vout / $rdiv + $iq_vin}]
            set simulated [dict get $figures ${case}_input]
            if {abs($simulated - $expected) > 0.5e-6} {
                lappend problems [format "%s: %.2f uA, expected %.2f uA" $case [expr {1e6 * $simulated}] [expr {1e6 * $expected}]]
            }
        }
        join $problems "; "
    } -result {}
}

# Operating point from zero with the cards of the corners where it once failed

foreach {corner deck} {ss_cold_5v5 model_zero_5v5.sp ff_hot_3v0 model_zero_3v0.sp} {
    test model-zero-$corner "the $corner card's operating point converges from zero to 1.8 V and the sense ratio's shunt current" -body {
        set p [read_card [file join $cases model_card_$corner.inc] $defaults]
        set figures [run_model $deck model_card_$corner.inc {zero_vout zero_input zero_vsg2}]
        dict with p {}
        set i2 [law_current $i2_0 $vsg2_0 $gm2_0 $n2 [dict get $figures zero_vsg2]]
        list [within [dict get $figures zero_vout] 1.8 0.005] [near $i2 [expr {$ratio * 10e-6}] 0.02]
    } -result {1 1}
}

# Rejection and emission against the loop equations

foreach card {default typical} {
    # Run once for the tests below, and let each of them fail if the run did
    set ac_failed($card) [catch {run_model model_ac.sp model_card_$card.inc {
        light_vsg1 light_psr_1mhz light_psr_100mhz light_emission_1mhz
        heavy_vsg1 heavy_psr_1mhz heavy_psr_100mhz heavy_emission_1mhz}} ac_figures($card)]
    test model-ac-run-$card "the $card card's rejection and emission deck runs" -body {
        if {$ac_failed($card)} {
            return $ac_figures($card)
        }
        puts "$card card: [join [lmap {name value} $ac_figures($card) {format "%s %.2f" $name $value}] ", "]"
        return ok
    } -result ok

    foreach {load iload} {light 1e-3 heavy 5e-3} {
        set op($card,$load) [operating_point [set ${card}_card] 3.6 $iload]

        test model-vsg1-$card-$load "the $card card's source follows its law at [expr {$iload * 1e3}] mA" -body {
            within [dict get $ac_figures($card) ${load}_vsg1] [dict get $op($card,$load) vsg1] 0.002
        } -result 1

        foreach {figure frequency column} {psr 1e6 psr_1mhz psr 100e6 psr_100mhz emission 1e6 emission_1mhz} {
            test model-$column-$card-$load "the $card card's $figure at [expr {$frequency / 1e6}] MHz and [expr {$iload * 1e3}] mA is the formula's within 1 dB" -body {
                set expected [dict get [small_signal [set ${card}_card] $op($card,$load) $frequency] $figure]
                set simulated [dict get $ac_figures($card) ${load}_$column]
                if {abs($simulated - $expected) > 1.0} {
                    return "simulated $simulated dB, formula $expected dB"
                }
                return ok
            } -result ok
        }
    }

    test model-load-change-$card "a load of 5 mA lowers the $card card's rejection at 1 MHz by the formula's step, within 1 dB" -body {
        set expected [expr {[dict get [small_signal [set ${card}_card] $op($card,light) 1e6] psr] - [dict get [small_signal [set ${card}_card] $op($card,heavy) 1e6] psr]}]
        set simulated [expr {[dict get $ac_figures($card) light_psr_1mhz] - [dict get $ac_figures($card) heavy_psr_1mhz]}]
        if {$expected < 3.0 || abs($simulated - $expected) > 1.0} {
            return "simulated step $simulated dB, formula $expected dB"
        }
        return ok
    } -result ok
}

# Sign of the current loop

test model-sign-settles {with gm_ta as built, the shunt returns to 250 uA after a 100 uA load step} -body {
    set figures [run_model model_sign.sp model_card_default.inc {start_vsg2 final_vsg2}]
    set p $default_card
    set i2 [law_current [dict get $p i2_0] [dict get $p vsg2_0] [dict get $p gm2_0] [dict get $p n2] [dict get $figures final_vsg2]]
    near $i2 250e-6 0.02
} -result 1

test model-sign-reversed {with gm_ta reversed, the shunt does not settle at 250 uA} -body {
    set figures [run_model model_sign.sp model_card_reversed.inc {start_vsg2 final_vsg2}]
    set p [read_card [file join $cases model_card_reversed.inc] $defaults]
    set i2 [law_current [dict get $p i2_0] [dict get $p vsg2_0] [dict get $p gm2_0] [dict get $p n2] [dict get $figures final_vsg2]]
    expr {abs($i2 - 250e-6) > 50e-6}
} -result 1

# Current limits

set limits_card [read_card [file join $cases model_card_limits.inc] $defaults]

test model-ta1-limits {a large error in either direction gives TA1's own limit, 1.5 uA out and 0.5 uA in} -body {
    set figures [run_model model_ta_limits.sp model_card_limits.inc {
        source_gate_early source_gate_late source_drop_early source_drop_late
        sink_gate_early sink_gate_late sink_drop_early sink_drop_late}]
    dict with limits_card {}
    set result {}
    foreach side {source sink} {
        set early [dict get $figures ${side}_drop_early]
        set late [dict get $figures ${side}_drop_late]
        set gate_change [expr {[dict get $figures ${side}_gate_late] - [dict get $figures ${side}_gate_early]}]
        set current [expr {($cdec * ($late - $early) + $cp * $gate_change) / 0.5e-6 + ($early + $late) / 2 / $ro_ta}]
        lappend result [format %.2f [expr {$current * 1e6}]]
    }
    set result
} -result {1.50 -0.50}

test model-ota-limits {a large error in either direction gives the OTA's limit of 10 uA} -body {
    set figures [run_model model_ota_limits.sp model_card_limits.inc {
        source_g_early source_g_late source_gs_early source_gs_late
        sink_g_early sink_g_late sink_gs_early sink_gs_late}]
    dict with limits_card {}
    set result {}
    foreach side {source sink} {
        set early [dict get $figures ${side}_g_early]
        set late [dict get $figures ${side}_g_late]
        set gate_source_change [expr {[dict get $figures ${side}_gs_late] - [dict get $figures ${side}_gs_early]}]
        set current [expr {($cg * ($late - $early) + $cgs2 * $gate_source_change) / 0.1e-6 + ($early + $late) / 2 / $ro_ota}]
        lappend result [format %.1f [expr {$current * 1e6}]]
    }
    set result
} -result {10.0 -10.0}

# Gate clamp

test model-clamp {with the OTA pulling G up and the rail held, M2 keeps about iclamp} -body {
    set figures [run_model model_clamp.sp model_card_default.inc {hold_current clamp_g source_gate}]
    dict with default_card {}
    set source_current [law_current $i1_0 $vsg1_0 $gm1_0 $n1 [dict get $figures source_gate]]
    set i2 [expr {([dict get $figures hold_current] + $source_current - $gds2 * (1.8 - $vout_0) - $iq_ota - 1.8 / $rdiv) / (1 + 1.0 / $ratio)}]
    set expected [clamp_current $default_card 1.8 [expr {1.5 - $beta * 1.8}]]
    list [near $i2 $expected 0.03] [near $i2 $iclamp 0.25] [expr {$source_current < 1e-9}]
} -result {1 1 1}

cleanupTests
