# alphashunt core layout

# Device sizes as in cells/: w over all fingers, l, and the fingers drawn, which equal the
# schematic's nf. A resistor gives its width, length and stripes.
set sizes {
    source      XM1     2400  2    96
    source      XM1C    3300  1    120
    source      XMCD    0.42  2    1
    source      XMCN    2     1    1
    source      XMCR    12    2    3
    source      XRG     5.73  1    1
    current_gm  XMBN1   4     2    1
    current_gm  XMBN2   4     2    1
    current_gm  XMBC    10    1    1
    current_gm  XMBP1   5     20   1
    current_gm  XMBP2   5     20   1
    current_gm  XMTA    5     20   1
    current_gm  XMTB    5     20   1
    current_gm  XMIA    100   2    8
    current_gm  XMIB    100   2    8
    current_gm  XRDEG   0.35  131  10
    current_gm  XRFILT  0.35  393  30
    current_gm  XMDA    5     20   2
    current_gm  XMDB    5     20   2
    current_gm  XMSN    5     20   2
    current_gm  XMMN    5     20   2
    current_gm  XMSC    10    1    1
    current_gm  XMSU    10    1    1
    current_gm  XMMC    10    1    1
    current_gm  XMMU    10    1    1
    current_gm  XMPM    10    20   4
    current_gm  XMPO    10    20   4
    current_gm  XMPMC   20    1    4
    current_gm  XMPOC   20    1    4
    shunt       XM2     800   0.5  100
    shunt       XM2R    32    0.5  4
    shunt       XMS     40    2    10
    shunt       XMR     40    2    10
    shunt       XRREF   0.35  50   10
    voltage_ota XMR1    8     2    2
    voltage_ota XMPB    8     4    2
    voltage_ota XMPN    4     4    1
    voltage_ota XMNB    4     2    1
    voltage_ota XMPV    4     4    1
    voltage_ota XMNV    1     16   1
    voltage_ota XMNP    4     2    1
    voltage_ota XMPP1   2     6    1
    voltage_ota XMPP2   2     6    1
    voltage_ota XMT     40    2    10
    voltage_ota XMIP    40    0.5  8
    voltage_ota XMIN    40    0.5  8
    voltage_ota XMSP    44    4    11
    voltage_ota XMSM    44    4    11
    voltage_ota XMCP    16    1    4
    voltage_ota XMCM    16    1    4
    voltage_ota XMKP    12    1    2
    voltage_ota XMKM    12    1    2
    voltage_ota XMBP    4     2    2
    voltage_ota XMBM    4     2    2
    voltage_ota XMRS    4     2    1
    voltage_ota XMRT    4     2    1
    voltage_ota XMRP    6     0.5  1
    voltage_ota XMCT    48    4    12
    voltage_ota XMCA    32    1    8
    voltage_ota XMCB    32    1    8
    voltage_ota XMCM1   8     2    2
    voltage_ota XMCM2   8     2    2
    voltage_ota XMCD    2     0.5  2
    voltage_ota XMPD    12    0.5  12
}

# Capacitor units of 30 um by 30 um
set cout_units 56
set cdec_units 32
set ccas_units 12
set cg_units 6
set cfilt_units 1
set cap_rows 7
set mim_unit 30

# TA1's widest bands, the PMOS mirror rows, are this wide in um. Its channel follows them.
set ta1_width 124.1

foreach {cell device w l fingers} $sizes {
    set size($cell,$device) [list $w $l $fingers]
}

# Finger width, length and count of a device. A finger wider than 28 um leaves its middle more
# than 15 um from the ring's tap (latch-up rule LU.3), so such a device needs more fingers.
proc finger {cell device} {
    lassign $::size($cell,$device) w l fingers
    set w [expr {double($w) / $fingers}]
    if {$w > 28.0} {
        error "$cell $device: fingers of $w um are too wide, draw more of them"
    }
    list $w $l $fingers
}

# Finger width and length shared by devices drawn on one diffusion
proc shared {cell args} {
    set first [lrange [finger $cell [lindex $args 0]] 0 1]
    foreach device $args {
        if {[lrange [finger $cell $device] 0 1] ne $first} {
            error "$cell: $args share one diffusion and need equal fingers"
        }
    }
    return $first
}

# Drawing primitives
proc grid {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# A via centred on (x, y), at least the cut's minimum contact
proc via {level x y {w 0} {h 0}} {
    set size [dict get {1 0.26 2 0.28 3 0.32} $level]
    set w [expr {max($w, $size)}]
    set h [expr {max($h, $size)}]
    rect via$level [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# A via1 on a narrow met1 stripe, which is widened to hold the cut
proc stripe_via {x y h} {
    rect m1 [expr {$x - 0.18}] [expr {$y - $h / 2}] [expr {$x + 0.18}] [expr {$y + $h / 2}]
    via 1 $x $y 0.26 [expr {max($h - 0.04, 0.26)}]
}

# A label at a point on the given metal
proc pin {net layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
}

# Routing channels
# Every net of a channel owns one vertical met3 track. Bars on met2 run from the devices to
# their net's track, and each track is drawn at the end from its lowest to its highest tap.
proc channel {name x0 nets} {
    global track
    set x $x0
    foreach item $nets {
        lassign $item net width
        if {$width eq ""} {set width 0.4}
        set track($name,$net) [list [grid [expr {$x + $width / 2}]] $width]
        set x [expr {$x + $width + 0.3}]
    }
    return $x
}

# A via2 from a bar onto its net's track
proc tap {chan net y1 y2} {
    global track span
    lassign $track($chan,$net) x width
    via 2 $x [expr {($y1 + $y2) / 2}] [expr {$width - 0.1}] [expr {$y2 - $y1 - 0.02}]
    lappend span($chan,$net) $y1 $y2
}

# A met2 bar over xa..xb that runs on to its net's track
proc bar {chan net xa xb y1 y2} {
    global track
    lassign $track($chan,$net) x width
    rect m2 [expr {min($xa - 0.2, $xb - 0.2, $x - $width / 2)}] $y1 \
        [expr {max($xa + 0.2, $xb + 0.2, $x + $width / 2)}] $y2
    tap $chan $net $y1 $y2
}

# Draw every track that has taps
proc tracks {} {
    global track span
    foreach key [array names span] {
        lassign $track($key) x width
        set ys [lsort -real $span($key)]
        set y1 [expr {[lindex $ys 0] - 0.1}]
        set y2 [expr {max([lindex $ys end] + 0.1, $y1 + 1.0)}]
        rect m3 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
    }
}

# Give a port's track a stub below its lowest via, and return where its label goes
proc port_stub {chan net} {
    global track span
    lassign $track($chan,$net) x width
    set y [lindex [lsort -real $span($chan,$net)] 0]
    lappend span($chan,$net) [expr {$y - 1.0}]
    list $x [expr {$y - 0.6}]
}

# A met4 lane from y to y + h joining the net's track in each channel given
proc lane {net y h chans} {
    global track
    set xs {}
    foreach chan $chans {
        lassign $track($chan,$net) x width
        lappend xs [expr {$x - $width / 2}] [expr {$x + $width / 2}]
        via 3 $x [expr {$y + $h / 2}] [expr {$width - 0.1}] [expr {$h - 0.1}]
        lappend ::span($chan,$net) $y [expr {$y + $h}]
    }
    set xs [lsort -real $xs]
    rect m4 [lindex $xs 0] $y [lindex $xs end] [expr {$y + $h}]
}

# Place a generated cell with its lower left corner at (x, y). Returns its box and the boxes of
# the layers asked for, in um. Magic's internal unit is 5 nm with this kit's rc file.
proc place {name cell x y params layers} {
    set x [grid $x]
    set y [grid $y]
    box values 0 0 0 0
    magic::gencell sky130::$cell $name {*}$params
    pushstack [instance list celldef $name]
    select top cell
    set whole [box values]
    set found {}
    foreach layer $layers {
        select clear
        box values {*}$whole
        select area $layer
        lappend found [select bbox]
    }
    select clear
    popstack
    select cell $name
    move to ${x}um ${y}um
    select clear
    set dx [expr {$x - [lindex $whole 0] * 0.005}]
    set dy [expr {$y - [lindex $whole 1] * 0.005}]
    set result {}
    foreach one [linsert $found 0 $whole] {
        lassign $one x1 y1 x2 y2
        lappend result [list [expr {$x1 * 0.005 + $dx}] [expr {$y1 * 0.005 + $dy}] \
            [expr {$x2 * 0.005 + $dx}] [expr {$y2 * 0.005 + $dy}]]
    }
    return $result
}

array set kit {
    nfet {sky130_fd_pr__nfet_01v8 ndc psc}
    nlvt {sky130_fd_pr__nfet_01v8_lvt ndc psc}
    pfet {sky130_fd_pr__pfet_01v8 pdc nsc}
    plvt {sky130_fd_pr__pfet_01v8_lvt pdc nsc}
    nhv {sky130_fd_pr__nfet_g5v0d10v5 mvndc mvpsc}
    phv {sky130_fd_pr__pfet_g5v0d10v5 mvpdc mvnsc}
}

# Transistor and resistor bands
# A band is a row of generated devices side by side, each in its own guard ring, wired to the
# channel beside it. A transistor is {name kind w l nf diff gates body}, where diff names the net
# of each of the nf + 1 source and drain stripes and gates the net of each finger. A resistor is
# {name res width length stripes {end1 end2} body}. Stripes rise on met1 to one met2 bar a net
# above the band, gate contacts fall to bars below it, and every ring is tapped on the channel's
# side. A net named with a leading ~ joins nothing outside its own diffusion. Returns the top.
proc band {x y devices args} {
    global kit chan
    set opts [dict merge {-side w -wide {} -gap 2.0} $args]
    set side [dict get $opts -side]
    set wide [dict get $opts -wide]

    # Collect the gate nets, whose bars set how high the devices sit
    set below {}
    foreach device $devices {
        lassign $device name kind w l nf diff gates body
        if {$kind eq "res"} {set body $gates}
        set nets [expr {$kind ne "res" ? $gates : $nf % 2 ? [lrange $diff 0 0] : $diff}]
        foreach net $nets {
            if {$net ni $below && [string index $net 0] ne "~"} {lappend below $net}
        }
    }
    set drop 0.3
    foreach net $below {
        set drop [expr {$drop + [barh $wide $net] + 0.15}]
    }

    # Place the devices and find their stripes and contacts
    set xd $x
    set ups {}
    set downs {}
    set taps {}
    set top $y
    foreach device $devices {
        lassign $device name kind w l nf diff gates body
        if {$kind eq "res"} {
            set body $gates
            set cell [format "sky130_fd_pr__res_high_po_%s" [string map {. p} [format %.2f $w]]]
            set params [list l [grid [expr {double($l) / $nf}]] nx $nf viagl 100 viagr 100]
            set layers {xpc psc}
        } else {
            if {[llength $diff] != $nf + 1 || [llength $gates] != $nf} {
                error "$name: $nf fingers need [expr {$nf + 1}] stripes and $nf gates"
            }
            lassign $kit($kind) cell diffusion_contact tap_contact
            set params [list w $w l $l nf $nf topc 0 botc 1 viagl 100 viagr 100]
            set layers [list $diffusion_contact pc $tap_contact]
        }
        set found [place $name $cell $xd [expr {$y + $drop}] $params $layers]
        lassign [lindex $found 0] ix1 iy1 ix2 iy2
        set ring [lindex $found end]
        set rx [expr {$side eq "w" ? [lindex $ring 0] + 0.085 : [lindex $ring 2] - 0.085}]
        lappend taps $body $rx [lindex $ring 1] [lindex $ring 3]
        if {$kind eq "res"} {
            # Join the stripes alternately at top and bottom. The kit's end contacts are about
            # 2.1 um long, and their met1 sits 0.06 um inside them.
            lassign [lindex $found 1] cx1 cy1 cx2 cy2
            set pitch [expr {$nf > 1 ? ($cx2 - $cx1 - $w) / ($nf - 1) : 0}]
            set x0 [expr {$cx1 + $w / 2}]
            for {set i 0} {$i < $nf - 1} {incr i} {
                set ends [expr {$i % 2 ? [list $cy1 [expr {$cy1 + 2.1}]] : [list [expr {$cy2 - 2.1}] $cy2]}]
                rect m1 [expr {$x0 + $i * $pitch - 0.125}] [expr {[lindex $ends 0] + 0.06}] \
                    [expr {$x0 + ($i + 1) * $pitch + 0.125}] [expr {[lindex $ends 1] - 0.06}]
            }
            lassign $diff first last
            lappend downs $first $x0 [expr {$cy1 + 2.0}] 0.36
            set xn [expr {$x0 + ($nf - 1) * $pitch}]
            if {$nf % 2} {
                lappend ups $last $xn [expr {$cy2 - 2.0}]
            } else {
                lappend downs $last $xn [expr {$cy1 + 2.0}] 0.36
            }
        } else {
            lassign [lindex $found 1] sx1 sy1 sx2 sy2
            set pitch [expr {$nf > 0 ? ($sx2 - $sx1 - 0.17) / $nf : 0}]
            set x0 [expr {$sx1 + 0.085}]
            set pady [expr {([lindex $found 2 1] + [lindex $found 2 3]) / 2}]
            set padw [expr {min($l - 0.04, 1.0)}]
            for {set k 0} {$k <= $nf} {incr k} {
                lappend ups [lindex $diff $k] [expr {$x0 + $k * $pitch}] [expr {$sy2 + 0.06}]
            }
            for {set i 0} {$i < $nf} {incr i} {
                lappend downs [lindex $gates $i] [expr {$x0 + ($i + 0.5) * $pitch}] $pady $padw
            }
        }
        set top [expr {max($top, $iy2)}]
        set xd [expr {$ix2 + [dict get $opts -gap]}]
    }
    set ::xmax [expr {max($::xmax, $xd - [dict get $opts -gap])}]

    # Draw the source and drain bars above the band
    set yb [expr {$top + 0.3}]
    set above {}
    foreach {net xk yk} $ups {
        if {$net ni $above && [string index $net 0] ne "~"} {lappend above $net}
    }
    foreach net $above {
        set h [barh $wide $net]
        set xs {}
        foreach {stripe xk yk} $ups {
            if {$stripe ne $net} continue
            rect m1 [expr {$xk - 0.115}] [expr {$yk - 0.1}] [expr {$xk + 0.115}] [expr {$yb + $h}]
            stripe_via $xk [expr {$yb + $h / 2}] $h
            lappend xs $xk
        }
        bar $chan $net [lindex $xs 0] [lindex $xs end] $yb [expr {$yb + $h}]
        set yb [expr {$yb + $h + 0.15}]
    }
    set ytop [expr {$yb + 0.15}]

    # Draw the gate bars below it
    set yb [expr {$y + $drop - 0.3}]
    foreach net $below {
        set h [barh $wide $net]
        set xs {}
        foreach {gate xi yi padw} $downs {
            if {$gate ne $net} continue
            rect m1 [expr {$xi - max($padw, 0.36) / 2}] [expr {$yb - $h}] \
                [expr {$xi + max($padw, 0.36) / 2}] [expr {$yi + 0.1}]
            via 1 $xi [expr {$yb - $h / 2}] 0.26 [expr {max($h - 0.04, 0.26)}]
            lappend xs $xi
        }
        bar $chan $net [lindex $xs 0] [lindex $xs end] [expr {$yb - $h}] $yb
        set yb [expr {$yb - $h - 0.15}]
    }

    # Tap the rings on the channel's side, one bar a net
    set bodies {}
    foreach {net rx ry1 ry2} $taps {
        if {$net ni $bodies} {lappend bodies $net}
    }
    set yb [expr {$y + $drop + 0.9}]
    foreach net $bodies {
        set h [barh $wide $net]
        set xs {}
        foreach {body rx ry1 ry2} $taps {
            if {$body ne $net} continue
            if {$yb < $ry1 + 0.2 || $yb + $h > $ry2 - 0.2} {
                error "no room for the $net tap at $rx"
            }
            stripe_via $rx [expr {$yb + $h / 2}] $h
            lappend xs $rx
        }
        bar $chan $net [lindex $xs 0] [lindex $xs end] $yb [expr {$yb + $h}]
        set yb [expr {$yb + $h + 0.15}]
    }
    return $ytop
}

# A bar's height: 0.3 um unless the band widens it for this net
proc barh {wide net} {
    if {[dict exists $wide $net]} {return [dict get $wide $net]}
    return 0.3
}

# A substrate ring on the box's edges, tapped to the channel's track at its lower left corner
proc guard {net x1 y1 x2 y2} {
    global chan
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sky130::subconn_guard_draw
    set xt [expr {$x1 + 0.6}]
    rect mcon [expr {$xt - 0.085}] [expr {$y1 - 0.085}] [expr {$xt + 0.085}] [expr {$y1 + 0.085}]
    stripe_via $xt $y1 0.3
    bar $chan $net $xt $xt [expr {$y1 - 0.15}] [expr {$y1 + 0.15}]
}

# Fingers in pairs around drains, sources shared. Each item of drains is {drain gate} for one
# pair. With dummies, an extra finger at each end is tied to the source. Returns {diff gates}.
proc pairs {source drains {dummies 1}} {
    set diff [lrepeat [expr {$dummies + 1}] $source]
    set gates [lrepeat $dummies $source]
    foreach pair $drains {
        lassign $pair drain gate
        lappend diff $drain $source
        lappend gates $gate $gate
    }
    if {$dummies} {
        lappend diff $source
        lappend gates $source
    }
    return [list $diff $gates]
}

# The order ABBA ABBA ... for n pairs of each of two devices
proc abba {n a b} {
    set order {}
    for {set p 0} {$p < 2 * $n} {incr p} {
        lappend order [expr {$p % 4 == 0 || $p % 4 == 3 ? $a : $b}]
    }
    return $order
}

# A device spec from a diff and gates list
proc fet {name kind w l pattern body} {
    lassign $pattern diff gates
    list $name $kind $w $l [llength $gates] $diff $gates $body
}

# A cap_mim_m3_1 array with its lower left corner at (x, y). Its bottom plates are merged into
# one met3 sheet and its top plates are joined by a met4 bus along the lower edge. Returns
# {x1 y1 x2 y2 bus_x1 bus_x2}.
proc mim {name x y nx ny} {
    global mim_unit
    lassign [place $name sky130_fd_pr__cap_mim_m3_1 $x $y \
        [list w $mim_unit l $mim_unit nx $nx ny $ny bconnect 0] {}] whole
    lassign $whole x1 y1 x2 y2
    set pitch [expr {$mim_unit + 3.06}]
    rect m3 $x1 [expr {$y1 + 0.6}] $x2 [expr {$y2 - 0.6}]
    set bx1 [expr {$x1 + $mim_unit / 2.0 - 0.06}]
    set bx2 [expr {$x1 + ($nx - 1) * $pitch + $mim_unit / 2.0 + 0.46}]
    # The met4 of a column's top plates reaches below the column, but a lone unit's starts 0.4 um
    # inside it, so the bus rises further there
    rect m4 $bx1 [expr {$y1 - 1.0}] $bx2 [expr {$y1 + ($ny > 1 ? 0.3 : 1.0)}]
    return [list $x1 $y1 $x2 $y2 $bx1 $bx2]
}

# Extend a capacitor's foot bus to a track and drop onto it. The drop sits below the bus, so
# that the track ends 1.34 um short of the capacitors.
proc bus_to {chan net box fy} {
    global track
    lassign $track($chan,$net) x width
    rect m4 [expr {min($x - $width / 2, [lindex $box 4])}] [expr {$fy - 1.0}] \
        [expr {max($x + $width / 2, [lindex $box 5])}] [expr {$fy + 0.3}]
    rect m4 [expr {$x - $width / 2}] [expr {$fy - 1.6}] [expr {$x + $width / 2}] [expr {$fy - 0.9}]
    via 3 $x [expr {$fy - 1.3}] [expr {$width - 0.1}] 0.32
    lappend ::span($chan,$net) [expr {$fy - 1.55}] [expr {$fy - 1.05}]
}

# Run a track up into a bottom plate sheet
proc sheet_to {chan net fy} {
    lappend ::span($chan,$net) [expr {$fy + 3.0}]
}

# A met4 strap from a capacitor's foot bus at y1..y2 to a track
proc strap_to {chan net x y1 y2} {
    global track
    lassign $track($chan,$net) xt width
    rect m4 [expr {min($x, $xt - $width / 2)}] $y1 [expr {max($x, $xt + $width / 2)}] $y2
    via 3 $xt [expr {($y1 + $y2) / 2}] [expr {$width - 0.1}] [expr {$y2 - $y1 - 0.1}]
    lappend ::span($chan,$net) $y1 $y2
}

# Columns of units of ny rows, the last one shorter, and one top plate bus along the foot
proc mim_field {name x y units ny} {
    set full [expr {$units / $ny}]
    set rest [expr {$units % $ny}]
    set box [mim $name $x $y $full $ny]
    if {$rest} {
        set more [mim ${name}_rest [expr {[lindex $box 2] + 1.2}] $y 1 $rest]
        lset box 2 [lindex $more 2]
        lset box 5 [lindex $more 5]
        rect m4 [lindex $box 4] [expr {$y - 1.0}] [lindex $box 5] [expr {$y + 0.3}]
        rect m3 [lindex $box 0] [expr {$y + 0.6}] [lindex $box 2] [expr {[lindex $more 3] - 0.6}]
    }
    return $box
}

# Columns that a field of units takes, and the rows of its last column
proc columns {units} {
    expr {$units / $::cap_rows + ($units % $::cap_rows > 0)}
}

proc last_rows {units} {
    expr {$units % $::cap_rows ? $units % $::cap_rows : $::cap_rows}
}

# A met4 path from a capacitor's foot bus at x down to height y, and along it to a track
proc foot_to {chan net x fy y} {
    global track
    lassign $track($chan,$net) xt width
    rect m4 [expr {$x - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.5}] [expr {$fy - 0.9}]
    rect m4 [expr {min($x, $xt - $width / 2)}] [expr {$y - 0.4}] [expr {max($x, $xt + $width / 2)}] [expr {$y + 0.4}]
    via 3 $xt $y [expr {$width - 0.1}] 0.7
    lappend ::span($chan,$net) [expr {$y - 0.4}] [expr {$y + 0.4}]
}

# Alternate two nets along the nf + 1 stripes of a diffusion, starting with the first
proc alternate {nf first second} {
    set diff {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend diff [expr {$k % 2 ? $second : $first}]
    }
    return $diff
}

# Shunt device with its replica spread along it
proc shunt_band {x y} {
    lassign [shared shunt XM2 XM2R] w l
    set drains [expr {([lindex [finger shunt XM2] 2] + [lindex [finger shunt XM2R] 2]) / 2}]
    set replicas [expr {[lindex [finger shunt XM2R] 2] / 2}]
    set sense {}
    for {set i 0} {$i < $replicas} {incr i} {
        lappend sense [expr {int(($i + 0.5) * $drains / $replicas)}]
    }
    set m2 {}
    for {set p 0} {$p < $drains} {incr p} {
        lappend m2 [expr {$p in $sense ? {SENSE G} : {RET G}}]
    }
    band $x $y [list [fet m2 pfet $w $l [pairs VOUT $m2] VOUT]] -wide {VOUT 1.0 RET 1.0}
}

# Sense and reference diodes interleaved by pairs, and REF's filter
proc sense_devices {} {
    lassign [shared shunt XMS XMR] w l
    set diodes [abba [expr {[lindex [finger shunt XMS] 2] / 2}] {SENSE SENSE} {IREF REF}]
    lassign $::size(shunt,XRREF) width length stripes
    list [fet diodes nfet $w $l [pairs GND $diodes] GND] \
        [list rref res $width $length $stripes {IREF REF} GND]
}

# The clamp mirror as two fingers of each, ABBA around two ground stripes
proc clamp_mirror {cell} {
    if {[lindex [finger $cell XMCM1] 2] != 2 || [lindex [finger $cell XMCM2] 2] != 2} {
        error "$cell: the clamp mirror is drawn as two fingers of XMCM1 and XMCM2 each"
    }
    list {CLAMPDIODE GND CLAMPGATE GND CLAMPDIODE} [lrepeat 4 CLAMPDIODE]
}

# Folded-cascode OTA and the clamp on G
proc ota_bands {x y more} {
    set cell voltage_ota

    # Draw the input pair, tail and REF copies
    lassign [shared $cell XMIP XMIN] pw pl
    set pair [pairs TAIL [abba [expr {[lindex [finger $cell XMIP] 2] / 2}] {FOLDREF VREF} {FOLDFB FB}]]
    lassign [finger $cell XMT] tw tl tf
    set tail [pairs GND [lrepeat [expr {$tf / 2}] {TAIL NBIAS}] 0]
    set y [band $x $y [list \
        [fet pair nlvt $pw $pl $pair GND] \
        [fet tail nfet $tw $tl $tail GND] \
        [list pbias_sink nfet {*}[shared $cell XMR1] 2 {PBIAS GND PBIAS} {REF REF} GND] \
        [list nbias_units nfet {*}[shared $cell XMNB XMNP] 2 {NBIAS GND VCASP} {NBIAS NBIAS} GND] \
        [list clamp_sink nfet {*}[shared $cell XMRS XMRT] 2 {GND ~CLAMPMID CLAMPREF} {NBIAS NBIAS} GND] \
        [list vcasn_diode nfet {*}[shared $cell XMNV] 1 {VCASN GND} VCASN GND] \
    ]]

    # Draw the output sinks and cascodes, clamp mirror and pull-down, and the devices given
    if {[lindex [finger $cell XMCD] 2] != 2} {
        error "$cell: the clamp's diode is drawn as two fingers ahead of the pull-down"
    }
    set pulldown [concat GND CLAMPGATE [alternate [lindex [finger $cell XMPD] 2] GND G]]
    set fingers [expr {[llength $pulldown] - 1}]
    set y [band $x [expr {$y + 0.5}] [list \
        [fet clamp_mirror nlvt {*}[shared $cell XMCM1 XMCM2] [clamp_mirror $cell] GND] \
        [list pulldown nfet {*}[shared $cell XMCD XMPD] $fingers $pulldown [lrepeat $fingers CLAMPGATE] GND] \
        [list cascode_fb nfet {*}[shared $cell XMKP XMKM] 2 {SINKFB G SINKFB} {VCASN VCASN} GND] \
        [list cascode_ref nfet {*}[shared $cell XMKP XMKM] 2 {SINKREF MIRROR SINKREF} {VCASN VCASN} GND] \
        [fet mirror nfet {*}[shared $cell XMBP XMBM] [pairs GND {{SINKFB MIRROR} {SINKREF MIRROR}}] GND] \
        {*}$more \
    ]]

    # Draw the folded sources, one odd finger of each at the ends and a dummy beyond it, and
    # their cascodes
    lassign [shared $cell XMSP XMSM] fw fl
    set diff {FOLDFB FOLDFB VOUT}
    set gates {FOLDFB PBIAS}
    for {set p 0} {$p < [lindex [finger $cell XMSP] 2] - 1} {incr p} {
        lappend diff [expr {$p % 2 ? "FOLDFB" : "FOLDREF"}] VOUT
        lappend gates PBIAS PBIAS
    }
    lappend diff FOLDREF FOLDREF
    lappend gates PBIAS FOLDREF
    set y [band $x [expr {$y + 0.5}] [list \
        [fet fold plvt $fw $fl [list $diff $gates] VOUT] \
        [fet cascode_pfb plvt {*}[shared $cell XMCP] [pairs FOLDFB \
            [lrepeat [expr {[lindex [finger $cell XMCP] 2] / 2}] {G VCASP}] 0] VOUT] \
        [fet cascode_pref plvt {*}[shared $cell XMCM] [pairs FOLDREF \
            [lrepeat [expr {[lindex [finger $cell XMCM] 2] / 2}] {MIRROR VCASP}] 0] VOUT] \
    ]]

    # Draw the PBIAS copies, VCASP stack, clamp replica and clamp pair
    lassign [finger $cell XMCT] tw tl tf
    lassign [shared $cell XMCA XMCB] cw cl
    set clamp [pairs CLAMPTAIL [abba [expr {[lindex [finger $cell XMCA] 2] / 2}] \
        {CLAMPDIODE GCLAMP} {CLAMPGATE CLAMPREF}]]
    set y [band $x [expr {$y + 0.5}] [list \
        [fet clamp_pair plvt $cw $cl $clamp VOUT] \
        [list clamp_replica pfet {*}[shared $cell XMRP] 1 {CLAMPREF VOUT} CLAMPREF VOUT] \
        [fet clamp_tail plvt $tw $tl [pairs VOUT [lrepeat [expr {$tf / 2}] {CLAMPTAIL PBIAS}] 0] VOUT] \
        [list pbias_diode plvt {*}[shared $cell XMPB] 2 {PBIAS VOUT PBIAS} {PBIAS PBIAS} VOUT] \
        [list pbias_copies plvt {*}[shared $cell XMPN XMPV] 2 {NBIAS VOUT VCASN} {PBIAS PBIAS} VOUT] \
        [list vcasp_stack plvt {*}[shared $cell XMPP1 XMPP2] 2 {VOUT ~VCASPM VCASP} {VCASP VCASP} VOUT] \
    ]]
    return $y
}

# Current-loop transconductor TA1, wired to the channel on its right
proc gm_bands {x y} {
    set cell current_gm

    # Draw the NMOS diodes and sinks, a pair of each per row, common centroid over two rows
    lassign [shared $cell XMDA XMDB XMSN XMMN] w l
    foreach name {diodes_a diodes_b} order {{{drain_a drain_a} {sink_b drain_b}}
                                            {{sink_a drain_a} {drain_b drain_b}}} {
        set y [band $x $y [list [fet $name nfet $w $l [pairs GND $order] GND]] -side e]
        set y [expr {$y + 0.5}]
    }

    # Draw the PMOS mirror the same way
    lassign [shared $cell XMPM XMPO] w l
    foreach name {mirror_a mirror_b} order {{{mirror_low mirror} {source_low mirror}}
                                            {{source_low mirror} {mirror_low mirror}}} {
        set y [band $x $y [list [fet $name phv $w $l [pairs VIN $order] VIN]] -side e]
        set y [expr {$y + 1.0}]
    }

    # Draw the tails, pbias stack and mirror cascodes
    set cascodes [lrepeat [expr {[lindex [finger $cell XMPMC] 2] / 2}] {mirror pbias}]
    set outputs [lrepeat [expr {[lindex [finger $cell XMPOC] 2] / 2}] {GATE pbias}]
    set y [band $x $y [list \
        [list tails phv {*}[shared $cell XMTA XMTB] 2 {tail_a VIN tail_b} {pbias pbias} VIN] \
        [list pbias_stack phv {*}[shared $cell XMBP1 XMBP2] 2 {VIN ~bias_top pbias} {pbias pbias} VIN] \
        [fet mirror_cascode phv {*}[shared $cell XMPMC] [pairs mirror_low $cascodes 0] VIN] \
        [fet source_cascode phv {*}[shared $cell XMPOC] [pairs source_low $outputs 0] VIN] \
    ] -gap 2.5 -side e]
    set y [expr {$y + 1.0}]

    # Draw the input pair ABBA in four wells of its own, then the NMOS cascodes, bias units
    # and the degeneration
    lassign [shared $cell XMIA XMIB] w l
    set half [lrepeat [expr {[lindex [finger $cell XMIA] 2] / 4}] x]
    set devices {}
    foreach name {pair_a1 pair_b1 pair_b2 pair_a2} side {a b b a} gate {sense_filtered REF REF sense_filtered} {
        set drains [lmap _ $half {list drain_$side $gate}]
        lappend devices [fet $name phv $w $l [pairs tail_$side $drains] tail_$side]
    }
    lassign $::size($cell,XRDEG) width length stripes
    lappend devices \
        [list bias_cascode nhv {*}[shared $cell XMBC] 1 {pbias bias_low} VOUT GND] \
        [list sink_a_stack nhv {*}[shared $cell XMSC XMSU] 2 {sink_a ~stack_a GATE} {VOUT pbias} GND] \
        [list sink_b_stack nhv {*}[shared $cell XMMC XMMU] 2 {sink_b ~stack_b mirror} {VOUT pbias} GND] \
        [list bias_units nfet {*}[shared $cell XMBN1 XMBN2] 2 {GND ~bias_stack bias_low} {REF REF} GND] \
        [list rdeg res $width $length $stripes {tail_a tail_b} GND]
    set y [band $x $y $devices -gap 2.5 -side e]
    return $y
}

# TA1's input filter and the cascode's bias, in a column between TA1's channel and the
# source's. XRFILT is wired to TA1's channel on its left, the bias to the source's on its right,
# and CFILT sits on top. Returns the column's top.
proc filter_column {x y} {
    global chan mim_unit
    lassign $::size(current_gm,XRFILT) width length stripes
    set chan gm
    set y [band $x $y [list [list rfilt res $width $length $stripes {SENSEGM sense_filtered} GND]]]

    set cell source
    lassign [finger $cell XMCR] w l nf
    set chan right
    set y [band $x [expr {$y + 0.5}] [list \
        [list vcas_diode phv {*}[shared $cell XMCD] 1 {VCAS VIN} VCAS VIN] \
        [list vcas_cascode nhv {*}[shared $cell XMCN] 1 {VCAS CASLOW} VB GND] \
        [list vcas_sink nfet $w $l $nf [alternate $nf CASLOW GND] [lrepeat $nf REF] GND] \
    ] -gap 2.5 -side e]

    # Draw the cascode's gate stopper. Its bars cross the source's channel to VCAS and VCASG, so
    # it sits where they pass between the source's bars.
    lassign $::size($cell,XRG) width length stripes
    set y [band $x [expr {$y + 0.4}] [list [list gate_stopper res $width $length $stripes {VCAS VCASG} GND]] \
        -gap 2.5 -side e]

    # Draw CFILT, its top plate strapped to TA1's channel and its bottom plate to the source's
    # GND track through the contact strip on the unit's right edge. The strap to the top plate
    # runs 0.7 um below it, because a lone unit's plate does not reach down to its bus.
    lassign [mim cfilt $x [expr {$y + 1.5}] 1 $::cfilt_units] cx1 cy1 cx2 cy2 bx1 bx2
    strap_to gm sense_filtered $bx1 [expr {$cy1 - 1.4}] [expr {$cy1 - 0.3}]
    strap_to right GND [expr {$cx1 + $mim_unit + 1.6}] [expr {$cy1 + 1.0}] [expr {$cy1 + 2.0}]
    return $cy2
}

# Rail current source and its cascode, half of each device a row, both rows in one substrate ring
proc source_bands {x y} {
    set cell source
    lassign [finger $cell XM1] w1 l1 nf1
    lassign [finger $cell XM1C] w2 l2 nf2
    if {$nf1 % 2 || $nf2 % 2} {
        error "$cell: XM1 and XM1C are drawn in two rows and need even finger counts"
    }
    set half1 [expr {$nf1 / 2}]
    set half2 [expr {$nf2 / 2}]

    # Draw M1 next to the channel in each row, so that GATE stays short and its bars lie below
    # the rows, away from VOUT's bars above them
    set ring_y $y
    foreach row {a b} {
        set y [band $x [expr {$y + 1.0}] [list \
            [list m1_$row phv $w1 $l1 $half1 [alternate $half1 VIN MID] [lrepeat $half1 GATE] VIN] \
            [list m1c_$row phv $w2 $l2 $half2 [alternate $half2 MID VOUT] [lrepeat $half2 VCASG] MID] \
        ] -wide {VIN 1.5 MID 1.5 VOUT 1.5 GATE 1.0}]
    }
    guard GND [expr {$x - 0.6}] $ring_y [expr {$::xmax + 1.0}] [expr {$y + 0.3}]
    return [expr {$y + 0.6}]
}

# Draw the core. Magic goes on after an error in a script, so stop here with a failing status.
file delete build/layout/alphashunt_core.gds
if {[catch {
    drc off
    load alphashunt_core
    set pitch [expr {$mim_unit + 3.06}]
    set xmax 0

    # Draw the OTA with the shunt device over it, wired to the channel on their left. The sense
    # and reference diodes share a band with the OTA's sinks.
    puts "drawing the OTA and the shunt device"
    set chan left
    set x [channel left 0 {{GND 1.0} {VOUT 1.0} {G 0.6} {RET 1.0} PBIAS NBIAS VCASN VCASP TAIL
        FOLDREF FOLDFB VREF FB MIRROR SINKFB SINKREF CLAMPREF CLAMPTAIL CLAMPDIODE CLAMPGATE
        GCLAMP SENSE IREF REF}]
    set y [ota_bands [expr {$x + 1.0}] 0 [sense_devices]]
    set top(left) [shunt_band [expr {$x + 1.0}] [expr {$y + 0.5}]]
    set x_gm [expr {$xmax + 3.0}]

    # Draw TA1 with its channel just past its widest bands, the PMOS mirror rows. VIN's track lies
    # between VOUT's and GATE's, because a few fF from VOUT to GATE add several uS to Y1.
    set gm_nets {{GND 1.0} {VOUT 0.6} {VIN 1.0} {GATE 1.0} pbias bias_low tail_a tail_b drain_a
        drain_b SENSEGM sense_filtered REF sink_a sink_b mirror mirror_low source_low}
    set x [channel gm [expr {$x_gm + $ta1_width + 0.5}] $gm_nets]
    puts "drawing TA1"
    set chan gm
    set xmax 0
    set top(gm) [gm_bands $x_gm 0]
    if {$xmax > [lindex $track(gm,GND) 0] - 1.0} {
        error "TA1 reaches [grid $xmax] um and runs into its channel"
    }

    # Draw the filter column between the two channels, then the source. CFILT keeps 1.5 um from
    # the tracks on either side (capm.11 and capm.2b). GATE crosses from TA1's channel to the
    # source's under the column.
    puts "drawing the filter column and the source"
    set x_filter [expr {$x + 1.2}]
    set x [channel right [expr {$x_filter + $mim_unit + 3.36}] {{VIN 2.0} {GATE 1.0} {GND 1.0}
        {MID 2.0} {VOUT 2.0} VCAS VCASG CASLOW VB REF}]
    set xmax 0
    set top(filter) [filter_column $x_filter 0]
    if {$xmax > [lindex $track(right,VIN) 0] - 1.5} {
        error "the filter column reaches [grid $xmax] um and runs into the source's channel"
    }
    set chan right
    set xmax 0
    set top(source) [source_bands [expr {$x + 1.0}] 0]

    # Join the channels with met4 lanes over the transistors. VOUT also rises on its own track to
    # the output capacitor's bus.
    set track(riser,VOUT) [list [grid [expr {2 * $pitch - 16.0}]] 2.0]
    lane REF 1.0 0.4 {left gm right}
    lane GND 1.8 3.0 {left gm right}
    lane VOUT 5.2 3.0 {left gm right riser}
    lane VIN 8.6 2.0 {gm right}
    lane GATE 11.0 1.0 {gm right}

    # Draw the capacitor field, feet on one line: CG and the output capacitor on the ground
    # sheet, then CDEC and CCAS on the VIN sheet, CDEC over the source's channel
    puts "drawing the capacitor field"
    set fy [expr {max($top(left), $top(gm), $top(filter), $top(source)) + 3.0}]
    set field_vin [expr {(1 + [columns $cout_units]) * $pitch}]
    set cg [mim_field cg 0 $fy $cg_units $cg_units]
    set cout [mim_field cout $pitch $fy $cout_units $cap_rows]
    set cdec [mim_field cdec $field_vin $fy $cdec_units $cap_rows]
    set ccas [mim_field ccas [expr {$field_vin + [columns $cdec_units] * $pitch}] $fy $ccas_units $cap_rows]
    rect m3 [lindex $cg 2] [expr {$fy + 0.6}] [lindex $cout 0] [expr {[lindex $cg 3] - 0.6}]
    rect m3 [lindex $cdec 2] [expr {$fy + 0.6}] [lindex $ccas 0] [expr {$fy + [last_rows $cdec_units] * $pitch - 1.8}]

    # Join the plates to the channels. VCAS runs from CCAS's bus under CDEC's to its track.
    bus_to left G $cg $fy
    bus_to riser VOUT $cout $fy
    bus_to right GATE $cdec $fy
    foot_to right VCAS [lindex $ccas 4] $fy [expr {$fy - 2.5}]
    sheet_to left GND $fy
    sheet_to right VIN $fy

    # Draw the tracks and label the ports on stubs of them
    set labels {}
    foreach {chan net} {right VIN right VOUT left VREF left FB left IREF right GATE left G
                        left GCLAMP left SENSE gm SENSEGM left REF right VB left RET left GND} {
        lappend labels $net [port_stub $chan $net]
    }
    tracks
    foreach {net place} $labels {
        pin $net m3 {*}$place
    }

    select top cell
    file mkdir build/layout
    gds write build/layout/alphashunt_core.gds
    puts "wrote build/layout/alphashunt_core.gds"
} message]} {
    puts stderr "alphashunt_core: $message"
    exit 1
}
quit -noprompt
