# Layout generator of the StrongARM slicer, run inside Magic with the sky130A tech
#
# The block is built in rows from the bottom: tail, input pair, latch nfets,
# precharge and latch pfets, NAND pfets, NAND nfets. The right half of every row is
# the mirror image of the left half. Each device comes from Magic's own sky130
# generator. Its source and drain strips rise in metal 2 to a band above or below
# the device, its gate contacts are joined by metal 1 bars, and the rows are wired
# by metal 2 tracks between them and metal 3 columns across them.

namespace eval ::slicer_layout {
    variable unit 200.0
    variable devices [dict create]
    variable scratch ""
    variable m3 {}
    variable ports {}

    # Rule-driven dimensions (um)
    variable row_gap 0.6
    variable centre_gap 1.4
    variable track_pitch 0.5
    variable band_half 0.15
    variable min_finger_width_nf 0.42
}

# Basic painting

proc ::slicer_layout::units {value} {
    variable unit
    return [expr {int(round($value * $unit))}]
}

proc ::slicer_layout::rect {layer x1 y1 x2 y2} {
    box values [units [expr {min($x1, $x2)}]] [units [expr {min($y1, $y2)}]] \
        [units [expr {max($x1, $x2)}]] [units [expr {max($y1, $y2)}]]
    paint $layer
}

proc ::slicer_layout::centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Both metals are stretched along the strip or stub (vertical), or along the
# band or track (horizontal), which gives the 0.085 um end enclosure of via1.
proc ::slicer_layout::via1 {x y {direction horizontal}} {
    if {$direction eq "vertical"} {
        centred m1 $x $y 0.26 0.36
        centred m2 $x $y 0.26 0.36
    } else {
        centred m1 $x $y 0.26 0.36
        centred m2 $x $y 0.36 0.26
    }
    centred via1 $x $y 0.26 0.26
}

proc ::slicer_layout::via2 {x y} {
    centred m2 $x $y 0.38 0.28
    centred m3 $x $y 0.38 0.33
    centred via2 $x $y 0.28 0.28
}

proc ::slicer_layout::wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# Metal 3 columns are recorded so that two nets never come closer than the
# 0.3 um spacing rule; a clash stops the build instead of leaving a DRC error.
proc ::slicer_layout::column {net x ys} {
    variable m3
    set bottom [expr {[::tcl::mathfunc::min {*}$ys] - 0.165}]
    set top [expr {[::tcl::mathfunc::max {*}$ys] + 0.165}]
    foreach other $m3 {
        lassign $other other_net ox ob ot
        if {$other_net eq $net} {
            continue
        }
        if {abs($ox - $x) < 0.38 + 0.3 - 1e-6 && $bottom < $ot + 0.3 && $ob < $top + 0.3} {
            error "metal 3 column of $net at x=$x clashes with $other_net at x=$ox"
        }
    }
    lappend m3 [list $net $x $bottom $top]
    rect m3 [expr {$x - 0.19}] $bottom [expr {$x + 0.19}] $top
    foreach y $ys {
        via2 $x $y
    }
}

proc ::slicer_layout::tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diff psd
        set contact psc
    } else {
        set diff nsd
        set contact nsc
    }
    set vertical [expr {($y2 - $y1) > ($x2 - $x1)}]
    rect $diff $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    if {$vertical} {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$xc - 0.085}] [expr {$y1 + 0.3}] [expr {$xc + 0.085}] [expr {$y2 - 0.3}]
        box values [units [expr {$xc - 0.085}]] [units [expr {$y1 + 0.3}]] \
            [units [expr {$xc + 0.085}]] [units [expr {$y2 - 0.3}]]
    } else {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.3}] [expr {$yc - 0.085}] [expr {$x2 - 0.3}] [expr {$yc + 0.085}]
        box values [units [expr {$x1 + 0.3}]] [units [expr {$yc - 0.085}]] \
            [units [expr {$x2 - 0.3}]] [units [expr {$yc + 0.085}]]
    }
    sky130::mcon_draw
}

# Device generation and geometry

proc ::slicer_layout::read_mag {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set layers [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list \
                [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    return $layers
}

# One generated cell for each model and size, with its contacts read back
proc ::slicer_layout::generate {model w l nf} {
    variable devices
    variable scratch
    set key [list $model $w $l $nf]
    if {[dict exists $devices $key]} {
        return [dict get $devices $key]
    }
    set parameters [sky130::sky130_fd_pr__${model}_01v8_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters guard 0
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${model}_01v8 generator_probe {*}$parameters
    set def [instance list celldef generator_probe]
    select cell generator_probe
    delete
    cellname filepath $def $scratch
    writeall force $def
    set layers [read_mag [file join $scratch $def.mag]]

    set diffc [expr {$model eq "nfet" ? "ndiffc" : "pdiffc"}]
    set strips {}
    foreach r [dict get $layers $diffc] {
        lassign $r x1 y1 x2 y2
        lappend strips [list [expr {($x1 + $x2) / 2.0}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
    }
    set strips [lsort -real -index 0 $strips]
    set top {}
    set bottom {}
    foreach r [dict get $layers polycont] {
        lassign $r x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        if {$y > 0} {
            lappend top [list $x $y]
        } else {
            lappend bottom [list $x $y]
        }
    }
    set info [dict create def $def model $model w $w l $l nf $nf strips $strips \
        top [lsort -real -index 0 $top] bottom [lsort -real -index 0 $bottom] \
        top_y [lindex $top 0 1] bottom_y [lindex $bottom 0 1]]
    dict set devices $key $info
    return $info
}

# Place a device with its centre at (x, y); side -1 is the left half, +1 the
# mirrored right half and 0 a device on the centre line.
proc ::slicer_layout::place {name model w l nf side x y} {
    set info [generate $model $w $l $nf]
    set orientation [expr {$side > 0 ? "h" : "0"}]
    if {$orientation eq "0"} {
        getcell [dict get $info def] child 0 0 parent [units $x] [units $y]
    } else {
        getcell [dict get $info def] h child 0 0 parent [units $x] [units $y]
    }
    set mirror [expr {$side > 0 ? -1 : 1}]

    set strips {}
    foreach strip [dict get $info strips] {
        lassign $strip sx sy1 sy2
        lappend strips [list [expr {$x + $mirror * $sx}] [expr {$y + $sy1}] [expr {$y + $sy2}]]
    }
    # Strips are listed from the outer end to the inner end
    set strips [lsort -real -index 0 $strips]
    if {$side > 0} {
        set strips [lreverse $strips]
    }
    set gates {}
    foreach pad [concat [dict get $info top] [dict get $info bottom]] {
        lappend gates [expr {$x + $mirror * [lindex $pad 0]}]
    }
    set xs [lmap strip $strips {lindex $strip 0}]
    dict set info name $name
    dict set info side $side
    dict set info x $x
    dict set info y $y
    dict set info strips $strips
    dict set info left [::tcl::mathfunc::min {*}$xs]
    dict set info right [::tcl::mathfunc::max {*}$xs]
    dict set info gate_left [::tcl::mathfunc::min {*}$gates]
    dict set info gate_right [::tcl::mathfunc::max {*}$gates]
    dict set info top_bar [expr {$y + [dict get $info top_y]}]
    dict set info bottom_bar [expr {$y + [dict get $info bottom_y]}]
    dict set info inner [lindex $xs end]
    dict set info outer [lindex $xs 0]
    return $info
}

# Width of a device from its outer strip to its inner strip
proc ::slicer_layout::span {model w l nf} {
    set info [generate $model $w $l $nf]
    set strips [dict get $info strips]
    return [expr {[lindex $strips end 0] - [lindex $strips 0 0]}]
}

# Offset from the device centre to its bottom gate contact
proc ::slicer_layout::below {model w l nf} {
    return [expr {-[dict get [generate $model $w $l $nf] bottom_y]}]
}

proc ::slicer_layout::above {model w l nf} {
    return [dict get [generate $model $w $l $nf] top_y]
}

# Strips of group "outer" (0, 2, 4 ... counted from the outer end) or "inner"
# rise to the top band or fall to the bottom band; the bands are metal 2 lines
# over the gate bars across the whole device.
proc ::slicer_layout::wire_device {device up} {
    set y [dict get $device y]
    set index 0
    foreach strip [dict get $device strips] {
        lassign $strip sx
        set group [expr {$index % 2 == 0 ? "outer" : "inner"}]
        via1 $sx $y vertical
        if {$group eq $up} {
            wire m2 $sx $y $sx [dict get $device top_bar] 0.26
        } else {
            wire m2 $sx $y $sx [dict get $device bottom_bar] 0.26
        }
        incr index
    }
    foreach bar {top_bar bottom_bar} {
        set yb [dict get $device $bar]
        wire m2 [expr {[dict get $device left] - 0.2}] $yb [expr {[dict get $device right] + 0.2}] $yb 0.3
        set half [expr {max(0.145, 0.2 - ([dict get $device gate_right] - [dict get $device gate_left]) / 2.0)}]
        wire m1 [expr {[dict get $device gate_left] - $half}] $yb \
            [expr {[dict get $device gate_right] + $half}] $yb 0.23
    }
}

# Metal 1 link between the top and bottom gate bars, 0.42 um beyond the end strip
proc ::slicer_layout::gate_link {device end} {
    set side [dict get $device side]
    if {$end eq "inner"} {
        set direction [expr {$side < 0 ? 1 : -1}]
        set x [expr {[dict get $device inner] + $direction * 0.42}]
    } else {
        set direction [expr {$side > 0 ? 1 : -1}]
        set x [expr {[dict get $device outer] + $direction * 0.42}]
    }
    set top [dict get $device top_bar]
    set bottom [dict get $device bottom_bar]
    wire m1 $x [expr {$bottom - 0.115}] $x [expr {$top + 0.115}] 0.26
    foreach yb [list $top $bottom] {
        wire m1 $x $yb [expr {[dict get $device gate_left] - 0.145}] $yb 0.23
        wire m1 $x $yb [expr {[dict get $device gate_right] + 0.145}] $yb 0.23
    }
    return $x
}

# Metal 1 stub from a gate bar to a metal 2 track, with its via
proc ::slicer_layout::stub {x from to} {
    set end [expr {$to > $from ? $to + 0.18 : $to - 0.18}]
    wire m1 $x $from $x $end 0.26
    via1 $x $to
}

proc ::slicer_layout::track {y x1 x2} {
    wire m2 [expr {min($x1, $x2) - 0.25}] $y [expr {max($x1, $x2) + 0.25}] $y 0.3
}

# Ports are labelled after the cell is flattened
proc ::slicer_layout::pin {name layer x1 y1 x2 y2} {
    variable ports
    lappend ports [list $name $layer $x1 $y1 $x2 $y2]
}

proc ::slicer_layout::label_ports {} {
    variable ports
    foreach entry $ports {
        lassign $entry name layer x1 y1 x2 y2
        box values [units $x1] [units $y1] [units $x2] [units $y2]
        label $name c $layer
        select clear
        select area label
        port make
        select clear
    }
}

# The whole block

proc ::slicer_layout::build {sizes} {
    variable row_gap
    variable centre_gap
    variable track_pitch
    variable m3
    variable ports
    set m3 {}
    set ports {}

    foreach group {input tail latch_n latch_p precharge nand_n nand_p} {
        foreach part {w l nf} {
            set $group.$part [dict get $sizes ${group}_$part]
        }
        set $group.nf [expr {int([set $group.nf])}]
    }
    set dummies 1
    if {[dict exists $sizes input_dummies]} {
        set dummies [expr {int([dict get $sizes input_dummies])}]
    }
    foreach group {input tail latch_n} {
        if {[set $group.nf] > 1 && [set $group.w] < 0.42} {
            error "$group: finger width below 0.42 um"
        }
    }

    # Inner strips of the input, latch and pfet rows share one x, so the
    # metal 3 columns of TAIL, P and X run straight.
    set inner [expr {-($centre_gap / 2.0 + 0.145)}]

    # Row heights, each row aligned on its bottom gate bar
    set rows {}
    set y_tail_bar 0.0
    set tail_y [expr {$y_tail_bar + [below nfet ${tail.w} ${tail.l} ${tail.nf}]}]
    set tail_top [expr {$tail_y + [above nfet ${tail.w} ${tail.l} ${tail.nf}]}]

    set input_bar [expr {$tail_top + 2 * $track_pitch}]
    set input_y [expr {$input_bar + [below nfet ${input.w} ${input.l} ${input.nf}]}]
    set input_top [expr {$input_y + [above nfet ${input.w} ${input.l} ${input.nf}]}]

    set latch_bar [expr {$input_top + 2 * $track_pitch}]
    set latch_y [expr {$latch_bar + [below nfet ${latch_n.w} ${latch_n.l} ${latch_n.nf}]}]
    set latch_top [expr {$latch_y + [above nfet ${latch_n.w} ${latch_n.l} ${latch_n.nf}]}]

    set pfet_bar [expr {$latch_top + 4 * $track_pitch}]
    set precharge_y [expr {$pfet_bar + [below pfet ${precharge.w} ${precharge.l} ${precharge.nf}]}]
    set latch_p_y [expr {$pfet_bar + [below pfet ${latch_p.w} ${latch_p.l} ${latch_p.nf}]}]
    set pfet_top [expr {max($precharge_y + [above pfet ${precharge.w} ${precharge.l} ${precharge.nf}], \
        $latch_p_y + [above pfet ${latch_p.w} ${latch_p.l} ${latch_p.nf}])}]

    set nand_p_bar [expr {$pfet_top + 1.8}]
    set nand_p_y [expr {$nand_p_bar + [below pfet ${nand_p.w} ${nand_p.l} ${nand_p.nf}]}]
    set nand_p_top [expr {$nand_p_y + [above pfet ${nand_p.w} ${nand_p.l} ${nand_p.nf}]}]

    set nand_n_bar [expr {$nand_p_top + 5 * $track_pitch}]
    set nand_n_y [expr {$nand_n_bar + [below nfet ${nand_n.w} ${nand_n.l} ${nand_n.nf}]}]
    set nand_n_top [expr {$nand_n_y + [above nfet ${nand_n.w} ${nand_n.l} ${nand_n.nf}]}]

    # Pfet row, inner to outer: latch, precharge of X, precharge of P
    set span_lp [span pfet ${latch_p.w} ${latch_p.l} ${latch_p.nf}]
    set span_pre [span pfet ${precharge.w} ${precharge.l} ${precharge.nf}]
    set lp_x [expr {$inner - $span_lp / 2.0}]
    set prex_x [expr {$inner - $span_lp - 0.29 - $row_gap - $span_pre / 2.0}]
    set prep_x [expr {$prex_x - $span_pre - 0.29 - $row_gap}]

    # NAND rows: the inner pair is kept 0.7 um clear of the X column so that the
    # OUT column beside it keeps the metal 3 spacing.
    set span_np [span pfet ${nand_p.w} ${nand_p.l} ${nand_p.nf}]
    set span_nn [span nfet ${nand_n.w} ${nand_n.l} ${nand_n.nf}]
    set nand_span [expr {max($span_np, $span_nn)}]
    set narrow [expr {min($span_np, $span_nn)}]
    set out_x [expr {min($inner - 0.7, -($centre_gap / 2.0 + 0.145))}]
    set pair_x [expr {$out_x - $narrow / 2.0}]
    set pair_b_x [expr {$pair_x - $nand_span - 0.29 - $row_gap}]

    set devices [dict create]
    set span_in [span nfet ${input.w} ${input.l} ${input.nf}]
    set span_dummy [span nfet ${input.w} ${input.l} $dummies]
    set span_ln [span nfet ${latch_n.w} ${latch_n.l} ${latch_n.nf}]
    set in_left [expr {$inner - $span_in / 2.0}]
    set dummy_left [expr {$inner - $span_in - 0.29 - $row_gap - $span_dummy / 2.0}]
    set ln_left [expr {$inner - $span_ln / 2.0}]
    foreach side {-1 1} {
        set s [expr {$side < 0 ? "l" : "r"}]
        set places [list \
            in nfet input ${input.nf} $in_left $input_y \
            dummy nfet input $dummies $dummy_left $input_y \
            ln nfet latch_n ${latch_n.nf} $ln_left $latch_y \
            lp pfet latch_p ${latch_p.nf} $lp_x $latch_p_y \
            prex pfet precharge ${precharge.nf} $prex_x $precharge_y \
            prep pfet precharge ${precharge.nf} $prep_x $precharge_y \
            spx pfet nand_p ${nand_p.nf} $pair_x $nand_p_y \
            spb pfet nand_p ${nand_p.nf} $pair_b_x $nand_p_y \
            snx nfet nand_n ${nand_n.nf} $pair_x $nand_n_y \
            snb nfet nand_n ${nand_n.nf} $pair_b_x $nand_n_y]
        foreach {key model group fingers left y} $places {
            dict set devices $key$s [place $key$s $model [set $group.w] [set $group.l] $fingers \
                $side [expr {-$side * $left}] $y]
        }
    }
    set tail [place tail nfet ${tail.w} ${tail.l} ${tail.nf} 0 0.0 $tail_y]

    route $devices $tail [dict create inner $inner tail_top $tail_top input_bar $input_bar \
        input_top $input_top latch_bar $latch_bar latch_top $latch_top pfet_bar $pfet_bar \
        pfet_top $pfet_top nand_p_bar $nand_p_bar nand_p_top $nand_p_top nand_n_bar $nand_n_bar \
        nand_n_top $nand_n_top out_x $out_x pair_x $pair_x pair_b_x $pair_b_x \
        span_in $span_in span_ln $span_ln]
}

proc ::slicer_layout::interleaved {device} {
    set top [lmap pad [dict get $device top] {lindex $pad 0}]
    set bottom [lmap pad [dict get $device bottom] {lindex $pad 0}]
    return [expr {$top ne $bottom}]
}

# Metal 2 between the same band of two neighbours in a row
proc ::slicer_layout::bridge {first second bar} {
    set y [dict get $first $bar]
    if {abs($y - [dict get $second $bar]) > 1e-6} {
        error "[dict get $first name] and [dict get $second name] have their $bar at different heights"
    }
    set x1 [expr {min([dict get $first right], [dict get $second right])}]
    set x2 [expr {max([dict get $first left], [dict get $second left])}]
    wire m2 $x1 $y $x2 $y 0.3
}

# Extend a gate bar in metal 1 so that a stub at x lands on it
proc ::slicer_layout::reach {device bar x} {
    set y [dict get $device $bar]
    wire m1 $x $y [expr {([dict get $device gate_left] + [dict get $device gate_right]) / 2.0}] $y 0.23
}

proc ::slicer_layout::route {devices tail at} {
    variable track_pitch
    dict with at {}
    set d [dict create]
    dict for {key device} $devices {
        dict set d $key $device
    }

    # Outline, wells and taps
    set device_left 0.0
    set device_right 0.0
    foreach device [concat [dict values $devices] [list $tail]] {
        set device_left [expr {min($device_left, [dict get $device left] - 0.6)}]
        set device_right [expr {max($device_right, [dict get $device right] + 0.6)}]
    }
    set well_left [expr {$device_left - 0.2}]
    set well_right [expr {$device_right + 0.2}]
    set edge_left [expr {$well_left - 0.75}]
    set edge_right [expr {$well_right + 0.75}]
    set bottom_tap [expr {[dict get $tail bottom_bar] - 0.9}]
    set top_tap [expr {$nand_n_top + 0.9}]

    rect nwell $well_left [expr {$pfet_bar - 0.2}] $well_right [expr {$nand_p_top + 0.2}]
    foreach x [list $edge_left $edge_right] {
        tap p [expr {$x - 0.17}] [expr {$bottom_tap - 0.17}] [expr {$x + 0.17}] [expr {$top_tap + 0.17}]
        wire m1 $x [expr {$bottom_tap - 0.17}] $x [expr {$top_tap + 0.17}] 0.4
    }
    foreach y [list $bottom_tap $top_tap] {
        tap p $edge_left [expr {$y - 0.17}] $edge_right [expr {$y + 0.17}]
        wire m1 [expr {$edge_left - 0.2}] $y [expr {$edge_right + 0.2}] $y 0.4
    }
    set vdd_tap [expr {($pfet_top + $nand_p_bar) / 2.0}]
    tap n [expr {$well_left + 0.4}] [expr {$vdd_tap - 0.17}] [expr {$well_right - 0.4}] [expr {$vdd_tap + 0.17}]

    # Source and drain straps; the outer group rises everywhere
    foreach device [concat [dict values $devices] [list $tail]] {
        if {[string match dummy* [dict get $device name]]} {
            continue
        }
        wire_device $device outer
    }

    # Tail: TAIL rises, VSS falls to the taps at both edges, CLK goes to the centre column
    set y [dict get $tail top_bar]
    wire m2 [expr {$inner - 0.25}] $y [expr {-$inner + 0.25}] $y 0.3
    set y [dict get $tail bottom_bar]
    wire m2 $edge_left $y $edge_right $y 0.3
    via1 $edge_left $y
    via1 $edge_right $y
    if {[interleaved $tail]} {
        foreach x [list [expr {[dict get $tail left] - 0.42}] [expr {[dict get $tail right] + 0.42}]] {
            wire m1 $x [expr {[dict get $tail bottom_bar] - 0.115}] $x [expr {[dict get $tail top_bar] + 0.115}] 0.26
            foreach bar {top_bar bottom_bar} {
                wire m1 $x [dict get $tail $bar] 0 [dict get $tail $bar] 0.23
            }
        }
    }
    set clock_pad [expr {$tail_top + $track_pitch}]
    stub 0.0 $tail_top $clock_pad
    set clock_track [expr {$latch_top + 3 * $track_pitch}]
    column CLK 0.0 [list $clock_pad $clock_track]
    pin CLK m3 -0.1 [expr {$clock_pad + 0.4}] 0.1 [expr {$clock_pad + 0.6}]

    set x_track [expr {$latch_top + $track_pitch}]
    set y_track [expr {$latch_top + 2 * $track_pitch}]
    set p_track [expr {$input_top + $track_pitch}]
    set x5_track [expr {$nand_p_top + $track_pitch}]
    set y5_track [expr {$nand_p_top + 2 * $track_pitch}]
    set out_track [expr {$nand_p_top + 3 * $track_pitch}]
    set outb_track [expr {$nand_p_top + 4 * $track_pitch}]

    foreach side {-1 1} {
        set s [expr {$side < 0 ? "l" : "r"}]
        set o [expr {$side < 0 ? "r" : "l"}]
        set x_net [expr {$side < 0 ? "X" : "Y"}]
        set y_net [expr {$side < 0 ? "Y" : "X"}]
        set p_net [expr {$side < 0 ? "P" : "Q"}]
        set in_port [expr {$side < 0 ? "INP" : "INN"}]
        set out_net [expr {$side < 0 ? "OUT" : "OUTB"}]
        set own_x_track [expr {$side < 0 ? $x_track : $y_track}]
        set other_x_track [expr {$side < 0 ? $y_track : $x_track}]
        set own_out_track [expr {$side < 0 ? $out_track : $outb_track}]
        set other_out_track [expr {$side < 0 ? $outb_track : $out_track}]
        set own_x5_track [expr {$side < 0 ? $x5_track : $y5_track}]
        set xi [expr {-$side * $inner}]

        # Input pair: P rises, TAIL falls to the tail's top band
        set input [dict get $d in$s]
        column TAIL $xi [list [dict get $tail top_bar] [dict get $input bottom_bar]]
        set link [gate_link $input inner]
        pin $in_port m1 [expr {$link - 0.1}] [expr {[dict get $input y] - 0.1}] \
            [expr {$link + 0.1}] [expr {[dict get $input y] + 0.1}]

        # Dummies: every terminal in metal 1 out to the substrate tap
        set dummy [dict get $d dummy$s]
        set edge [expr {$side < 0 ? $edge_left : $edge_right}]
        set inner_end [expr {[dict get $dummy inner] - $side * 0.115}]
        rect m1 $edge [expr {[dict get $dummy bottom_bar] - 0.115}] $inner_end [expr {[dict get $dummy top_bar] + 0.115}]

        # P: input drain, latch nfet source and P precharge
        set latch_n [dict get $d ln$s]
        set xp [expr {-$side * ($inner - min($span_in, $span_ln) / 2.0)}]
        column $p_net $xp [list $input_top $p_track $latch_bar]
        set precharge_p [dict get $d prep$s]
        set xq [dict get $precharge_p inner]
        column $p_net $xq [list $pfet_bar $p_track]
        track $p_track $xp $xq

        # X: latch nfet drain, latch pfet drain, X precharge, gates across the centre
        set latch_p [dict get $d lp$s]
        set precharge_x [dict get $d prex$s]
        bridge $precharge_x $latch_p bottom_bar
        column $x_net $xi [list $latch_top $own_x_track $pfet_bar $own_x5_track]
        set gate_x [expr {$side < 0 ? [dict get $latch_p gate_right] : [dict get $latch_p gate_left]}]
        reach $latch_n top_bar $gate_x
        gate_link $latch_n inner
        wire m1 $gate_x $latch_top $gate_x $pfet_bar 0.26
        via1 $gate_x $other_x_track
        track $own_x_track $xi [expr {-$gate_x}]

        # Precharge gates to the clock track
        foreach key {prep prex lp} {
            set device [dict get $d $key$s]
            if {[interleaved $device]} {
                gate_link $device inner
            }
        }
        foreach key {prep prex} {
            set device [dict get $d $key$s]
            stub [dict get $device x] $pfet_bar $clock_track
        }

        # NAND pfets: OUT on top, VDD below into the supply sheet
        set nand_px [dict get $d spx$s]
        set nand_pb [dict get $d spb$s]
        set nand_nx [dict get $d snx$s]
        set nand_nb [dict get $d snb$s]
        bridge $nand_pb $nand_px top_bar
        bridge $nand_nb $nand_nx bottom_bar
        foreach key {spx spb snx snb} {
            set device [dict get $d $key$s]
            if {[interleaved $device]} {
                gate_link $device inner
            }
        }
        set xo [expr {-$side * $out_x}]
        column $out_net $xo [list $nand_p_top $own_out_track $nand_n_top]
        track $own_out_track $xo [expr {$side * $pair_b_x}]
        set pair [expr {-$side * $pair_x}]
        wire m1 $pair $nand_p_top $pair $nand_n_bar 0.26
        via1 $pair $own_x5_track
        track $own_x5_track $xi $pair
        set pair_b [expr {-$side * $pair_b_x}]
        wire m1 $pair_b $nand_p_top $pair_b $nand_n_bar 0.26
        via1 $pair_b $other_out_track

        # VSS of the NAND nfets up to the top rail
        set y [dict get $nand_nb top_bar]
        rect m2 [expr {[dict get $nand_nb left] - 0.2}] $y [expr {[dict get $nand_nb right] + 0.2}] $top_tap
    }

    # Clock track across the precharge gates
    track $clock_track [dict get $d prepl x] [dict get $d prepr x]

    # VDD: every pfet's top band joins one metal 2 sheet over the n-well tap
    foreach key {lpl lpr prexl prexr prepl prepr} {
        set device [dict get $d $key]
        rect m2 [expr {[dict get $device left] - 0.2}] [dict get $device top_bar] \
            [expr {[dict get $device right] + 0.2}] $pfet_top
    }
    rect m2 $well_left [expr {$pfet_top - 0.15}] $well_right [expr {$nand_p_bar + 0.15}]
    for {set x [expr {$well_left + 0.8}]} {$x < $well_right - 0.7} {set x [expr {$x + 1.0}]} {
        via1 $x $vdd_tap
    }

    # VSS rail over the top tap row
    wire m2 $edge_left $top_tap $edge_right $top_tap 0.3
    for {set x $edge_left} {$x < $edge_right - 0.8} {set x [expr {$x + 1.0}]} {
        via1 $x $top_tap
    }
    via1 $edge_right $top_tap

    pin VDD m2 -0.1 [expr {$vdd_tap - 0.1}] 0.1 [expr {$vdd_tap + 0.1}]
    pin VSS m1 [expr {$edge_left - 0.1}] [expr {$bottom_tap + 0.5}] [expr {$edge_left + 0.1}] [expr {$bottom_tap + 0.7}]
    pin OUT m2 -0.1 [expr {$out_track - 0.1}] 0.1 [expr {$out_track + 0.1}]
    pin OUTB m2 -0.1 [expr {$outb_track - 0.1}] 0.1 [expr {$outb_track + 0.1}]
    return [list $edge_left $bottom_tap $edge_right $top_tap]
}
