# Magic layout generator of the StrongARM slicer, drawn in mirrored rows from sky130 gencells

namespace eval ::slicer_layout {
    variable unit 200.0
    variable generated [dict create]
    variable scratch ""
    variable m3 {}
    variable ports {}

    # Rule-driven dimensions (um)
    variable row_gap 0.6
    variable centre_gap 1.4
    variable track_pitch 0.5
}

# Basic painting

proc ::slicer_layout::grid {value} {
    variable unit
    return [expr {int(round($value * $unit))}]
}

proc ::slicer_layout::rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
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

# Metal 3 columns are recorded, and a column closer than 0.3 um to one of
# another net stops the build rather than leaving a DRC error behind.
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
        box values [grid [expr {$xc - 0.085}]] [grid [expr {$y1 + 0.3}]] \
            [grid [expr {$xc + 0.085}]] [grid [expr {$y2 - 0.3}]]
    } else {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.3}] [expr {$yc - 0.085}] [expr {$x2 - 0.3}] [expr {$yc + 0.085}]
        box values [grid [expr {$x1 + 0.3}]] [grid [expr {$yc - 0.085}]] \
            [grid [expr {$x2 - 0.3}]] [grid [expr {$yc + 0.085}]]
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
    variable generated
    variable scratch
    set key [list $model $w $l $nf]
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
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
    dict set generated $key $info
    return $info
}

# Place a device with its centre at (x, y). Side -1 is the left half, +1 the
# mirrored right half and 0 the centre line.
proc ::slicer_layout::place {name model w l nf side x y} {
    set info [generate $model $w $l $nf]
    set orientation [expr {$side > 0 ? "h" : "0"}]
    if {$orientation eq "0"} {
        getcell [dict get $info def] child 0 0 parent [grid $x] [grid $y]
    } else {
        getcell [dict get $info def] h child 0 0 parent [grid $x] [grid $y]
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

# Strips of the outer group (0, 2, 4 ... from the outer end) rise in metal 2 to
# the top band and the others fall to the bottom band. Both bands run over the
# gate bars across the whole device. Each via sits at the strip end nearest its
# band, so the drain and source risers never run side by side.
proc ::slicer_layout::wire_device {device up} {
    set y [dict get $device y]
    set index 0
    foreach strip [dict get $device strips] {
        lassign $strip sx sy1 sy2
        set group [expr {$index % 2 == 0 ? "outer" : "inner"}]
        if {$group eq $up} {
            set yv [expr {max($y, $sy2 - 0.18)}]
            wire m2 $sx $yv $sx [dict get $device top_bar] 0.26
        } else {
            set yv [expr {min($y, $sy1 + 0.18)}]
            wire m2 $sx $yv $sx [dict get $device bottom_bar] 0.26
        }
        via1 $sx $yv vertical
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
        box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
        label $name c $layer
        select clear
        select area label
        port make
        select clear
    }
}

# Output latch pairs, each a pfet over an nfet with one gate, listed from the
# centre outwards for the left half. A band entry names the net on that metal 2
# band. A column joins bands in metal 3, either on the inner strip of the first
# pair ("inner") or on the pair's centre.
proc ::slicer_layout::latch_style {sizes} {
    if {[dict exists $sizes nand_p_w]} {
        return {
            groups {nand_p nand_n}
            pairs {
                {key x p nand_p n nand_n gate X p_top OUT p_bottom VDD n_top OUT n_bottom SX}
                {key b p nand_p n nand_n gate OUTB p_top OUT p_bottom VDD n_top VSS n_bottom SX}
            }
            columns {
                {net OUT pair x at inner bands {p_top n_top}}
            }
            tracks {XY OUT OUTB}
        }
    }
    if {[dict exists $sizes buffer_p_w] && [dict exists $sizes sr_p_w]} {
        return {
            groups {buffer_p buffer_n sr_p sr_n}
            pairs {
                {key buf p buffer_p n buffer_n gate X p_top SX p_bottom VDD n_top VSS n_bottom SX}
                {key s p sr_p n sr_n gate SY p_top NO p_bottom VDD n_top VSS n_bottom OUT}
                {key b p sr_p n sr_n gate OUTB p_top NO p_bottom OUT n_top VSS n_bottom OUT}
            }
            columns {
                {net SX pair buf at inner bands {p_top n_bottom}}
                {net OUT pair b at centre bands {p_bottom n_bottom}}
            }
            tracks {XY OUT OUTB SX SY}
            crossed {SX SY}
        }
    }
    error "sizes: no output latch groups (nand_p/nand_n or buffer_p/buffer_n/sr_p/sr_n)"
}

# Net names of the right half
proc ::slicer_layout::mirror_net {net side} {
    if {$side < 0} {
        return $net
    }
    set map {X Y Y X SX SY SY SX OUT OUTB OUTB OUT NO NB NB NO P Q Q P XY XY}
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    return $net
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

    set style [latch_style $sizes]
    set groups [concat {input tail latch_n latch_p precharge} [dict get $style groups]]
    foreach group $groups {
        foreach part {w l nf} {
            dict set size $group $part [dict get $sizes ${group}_$part]
        }
        dict set size $group nf [expr {int([dict get $size $group nf])}]
    }
    set dummies 1
    if {[dict exists $sizes input_dummies]} {
        set dummies [expr {int([dict get $sizes input_dummies])}]
    }
    dict set size dummy [dict get $size input]
    dict set size dummy nf $dummies

    # Inner strips of the input, latch and pfet rows share one x, so the
    # metal 3 columns of TAIL, P and X run straight.
    set inner [expr {-($centre_gap / 2.0 + 0.145)}]

    # Rows, each aligned on its bottom gate bar
    set tail_y [expr {[below nfet {*}[dims $size tail]]}]
    set tail_top [expr {$tail_y + [above nfet {*}[dims $size tail]]}]

    set input_bar [expr {$tail_top + 2 * $track_pitch}]
    set input_y [expr {$input_bar + [below nfet {*}[dims $size input]]}]
    set input_top [expr {$input_y + [above nfet {*}[dims $size input]]}]

    set latch_bar [expr {$input_top + 2 * $track_pitch}]
    set latch_y [expr {$latch_bar + [below nfet {*}[dims $size latch_n]]}]
    set latch_top [expr {$latch_y + [above nfet {*}[dims $size latch_n]]}]

    set pfet_bar [expr {$latch_top + 4 * $track_pitch}]
    set precharge_y [expr {$pfet_bar + [below pfet {*}[dims $size precharge]]}]
    set latch_p_y [expr {$pfet_bar + [below pfet {*}[dims $size latch_p]]}]
    set pfet_top [expr {max($precharge_y + [above pfet {*}[dims $size precharge]], \
        $latch_p_y + [above pfet {*}[dims $size latch_p]])}]

    set pairs [dict get $style pairs]
    set out_p_bar [expr {$pfet_top + 1.4}]
    set out_p_top $out_p_bar
    foreach pair $pairs {
        set group [dict get $pair p]
        set out_p_top [expr {max($out_p_top, $out_p_bar + [below pfet {*}[dims $size $group]] \
            + [above pfet {*}[dims $size $group]])}]
    }
    set out_n_bar [expr {$out_p_top + ([llength [dict get $style tracks]] + 1) * $track_pitch}]
    set out_n_top $out_n_bar
    foreach pair $pairs {
        set group [dict get $pair n]
        set out_n_top [expr {max($out_n_top, $out_n_bar + [below nfet {*}[dims $size $group]] \
            + [above nfet {*}[dims $size $group]])}]
    }

    # Pfet row, inner to outer: latch, precharge of X, precharge of P
    set span_lp [span pfet {*}[dims $size latch_p]]
    set span_pre [span pfet {*}[dims $size precharge]]
    set lp_x [expr {$inner - $span_lp / 2.0}]
    set prex_x [expr {$inner - $span_lp - 0.29 - $row_gap - $span_pre / 2.0}]
    set prep_x [expr {$prex_x - $span_pre - 0.29 - $row_gap}]

    # Output latch pairs. The first column is kept 0.7 um clear of the X column,
    # which rises beside it in metal 3.
    set pin_x [expr {$inner - 0.7}]
    set centres {}
    set previous ""
    foreach pair $pairs {
        set span_p [span pfet {*}[dims $size [dict get $pair p]]]
        set span_n [span nfet {*}[dims $size [dict get $pair n]]]
        set wide [expr {max($span_p, $span_n)}]
        if {$previous eq ""} {
            set centre [expr {$pin_x - min($span_p, $span_n) / 2.0}]
        } else {
            lassign $previous last_centre last_wide
            set centre [expr {$last_centre - $last_wide / 2.0 - 0.29 - $row_gap - $wide / 2.0}]
        }
        lappend centres [dict get $pair key] $centre
        set previous [list $centre $wide]
    }

    set span_in [span nfet {*}[dims $size input]]
    set span_dummy [span nfet {*}[dims $size dummy]]
    set span_ln [span nfet {*}[dims $size latch_n]]
    set places [list \
        in nfet input [expr {$inner - $span_in / 2.0}] $input_y \
        dummy nfet dummy [expr {$inner - $span_in - 0.29 - $row_gap - $span_dummy / 2.0}] $input_y \
        ln nfet latch_n [expr {$inner - $span_ln / 2.0}] $latch_y \
        lp pfet latch_p $lp_x $latch_p_y \
        prex pfet precharge $prex_x $precharge_y \
        prep pfet precharge $prep_x $precharge_y]
    foreach pair $pairs {
        set key [dict get $pair key]
        set group [dict get $pair p]
        lappend places p$key pfet $group [dict get $centres $key] \
            [expr {$out_p_bar + [below pfet {*}[dims $size $group]]}]
        set group [dict get $pair n]
        lappend places n$key nfet $group [dict get $centres $key] \
            [expr {$out_n_bar + [below nfet {*}[dims $size $group]]}]
    }

    set devices [dict create]
    foreach side {-1 1} {
        set s [expr {$side < 0 ? "l" : "r"}]
        foreach {key model group left y} $places {
            dict set devices $key$s [place $key$s $model {*}[dims $size $group] $side \
                [expr {-$side * $left}] $y]
        }
    }
    set tail [place tail nfet {*}[dims $size tail] 0 0.0 $tail_y]

    route $devices $tail $style [dict create inner $inner tail_top $tail_top input_bar $input_bar \
        input_top $input_top latch_bar $latch_bar latch_top $latch_top pfet_bar $pfet_bar \
        pfet_top $pfet_top out_p_bar $out_p_bar out_p_top $out_p_top out_n_bar $out_n_bar \
        out_n_top $out_n_top pin_x $pin_x span_in $span_in span_ln $span_ln]
}

proc ::slicer_layout::dims {size group} {
    return [list [dict get $size $group w] [dict get $size $group l] [dict get $size $group nf]]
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

# X and Y swap halves between the lower and the upper track at the centre.
# The two footprints are mirror images, but a crossing cannot be mirrored
# exactly, so X makes its swap in metal 1 under Y, which stays in metal 2, and
# runs on in metal 1 to the gate line.
proc ::slicer_layout::cross_over {side xi gate_x lower upper} {
    set step 0.23
    set near [expr {$side * $step}]
    wire m2 $xi $lower $near $lower 0.3
    if {$side < 0} {
        via1 $near $lower
        wire m1 $near [expr {$lower - 0.18}] $near $upper 0.26
        wire m1 [expr {$near - 0.13}] $upper [expr {-$gate_x}] $upper 0.23
    } else {
        wire m2 $near $lower $near $upper 0.26
        wire m2 [expr {$near + 0.13}] $upper [expr {-$gate_x}] $upper 0.3
        via1 [expr {-$gate_x}] $upper
    }
}

# Output track pair in the same way: the net with its column on the left runs
# on the lower track as far as the centre and on the upper track beyond it.
# Its swap goes down to metal 1 under the other net for about 1 um.
proc ::slicer_layout::cross_tracks {left_net right_net points lower upper} {
    set step 0.23
    set far [expr {$step + 0.45}]
    set column [::tcl::mathfunc::min {*}[dict get $points $left_net]]
    set gate [::tcl::mathfunc::max {*}[dict get $points $left_net]]
    wire m2 [expr {$column - 0.19}] $lower [expr {-$step}] $lower 0.3
    via1 [expr {-$step}] $lower
    wire m1 [expr {-$step}] [expr {$lower - 0.18}] [expr {-$step}] $upper 0.26
    wire m1 [expr {-$step - 0.13}] $upper [expr {$far + 0.13}] $upper 0.26
    via1 $far $upper
    wire m2 $far $upper [expr {$gate + 0.18}] $upper 0.3

    set column [::tcl::mathfunc::max {*}[dict get $points $right_net]]
    set gate [::tcl::mathfunc::min {*}[dict get $points $right_net]]
    wire m2 $step $lower [expr {$column + 0.19}] $lower 0.3
    wire m2 $step $lower $step $upper 0.26
    wire m2 [expr {$gate - 0.18}] $upper [expr {$step + 0.13}] $upper 0.3
}

proc ::slicer_layout::route {devices tail style at} {
    variable track_pitch
    dict with at {}
    set d $devices

    # Outline, wells and taps
    set device_left 0.0
    set device_right 0.0
    foreach device [concat [dict values $devices] [list $tail]] {
        set device_left [expr {min($device_left, [dict get $device left] - 0.35)}]
        set device_right [expr {max($device_right, [dict get $device right] + 0.35)}]
    }
    set well_left [expr {$device_left - 0.1}]
    set well_right [expr {$device_right + 0.1}]
    set edge_left [expr {$well_left - 0.5}]
    set edge_right [expr {$well_right + 0.5}]
    set bottom_tap [expr {[dict get $tail bottom_bar] - 0.7}]
    set top_tap [expr {$out_n_top + 0.7}]

    rect nwell $well_left [expr {$pfet_bar - 0.2}] $well_right [expr {$out_p_top + 0.2}]
    foreach x [list $edge_left $edge_right] {
        tap p [expr {$x - 0.17}] [expr {$bottom_tap - 0.17}] [expr {$x + 0.17}] [expr {$top_tap + 0.17}]
        wire m1 $x [expr {$bottom_tap - 0.17}] $x [expr {$top_tap + 0.17}] 0.4
    }
    foreach y [list $bottom_tap $top_tap] {
        tap p $edge_left [expr {$y - 0.17}] $edge_right [expr {$y + 0.17}]
        wire m1 [expr {$edge_left - 0.2}] $y [expr {$edge_right + 0.2}] $y 0.4
    }
    set vdd_tap [expr {($pfet_top + $out_p_bar) / 2.0}]
    tap n [expr {$well_left + 0.4}] [expr {$vdd_tap - 0.17}] [expr {$well_right - 0.4}] [expr {$vdd_tap + 0.17}]

    # Source and drain straps
    foreach device [concat [dict values $devices] [list $tail]] {
        if {[string match dummy* [dict get $device name]]} {
            continue
        }
        wire_device $device outer
    }

    # Tail, with VSS out to the edge taps and CLK up the centre column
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
    set clock_track [expr {$latch_top + $track_pitch}]
    column CLK 0.0 [list $clock_pad $clock_track]
    pin CLK m3 -0.1 [expr {$clock_pad + 0.4}] 0.1 [expr {$clock_pad + 0.6}]

    set lower_track [expr {$latch_top + 2 * $track_pitch}]
    set upper_track [expr {$latch_top + 3 * $track_pitch}]
    set p_track [expr {$input_top + $track_pitch}]
    set level 1
    foreach name [dict get $style tracks] {
        dict set track_y $name [expr {$out_p_top + $level * $track_pitch}]
        incr level
    }
    set points [dict create]
    set crossed {}
    if {[dict exists $style crossed]} {
        set crossed [dict get $style crossed]
    }

    foreach side {-1 1} {
        set s [expr {$side < 0 ? "l" : "r"}]
        set x_net [mirror_net X $side]
        set p_net [mirror_net P $side]
        set in_port [expr {$side < 0 ? "INP" : "INN"}]
        set xi [expr {-$side * $inner}]

        # Input pair
        set input [dict get $d in$s]
        column TAIL $xi [list [dict get $tail top_bar] [dict get $input bottom_bar]]
        set link [gate_link $input inner]
        pin $in_port m1 [expr {$link - 0.1}] [expr {[dict get $input y] - 0.1}] \
            [expr {$link + 0.1}] [expr {[dict get $input y] + 0.1}]

        # Dummies tied to the substrate tap in metal 1
        set dummy [dict get $d dummy$s]
        set edge [expr {$side < 0 ? $edge_left : $edge_right}]
        set inner_end [expr {[dict get $dummy inner] - $side * 0.115}]
        rect m1 $edge [expr {[dict get $dummy bottom_bar] - 0.115}] $inner_end [expr {[dict get $dummy top_bar] + 0.115}]

        # Node P
        set latch_n [dict get $d ln$s]
        set xp [expr {-$side * ($inner - min($span_in, $span_ln) / 2.0)}]
        column $p_net $xp [list $input_top $p_track $latch_bar]
        set precharge_p [dict get $d prep$s]
        set xq [dict get $precharge_p inner]
        column $p_net $xq [list $pfet_bar $p_track]
        track $p_track $xp $xq

        # Node X and the cross-coupled gates
        set latch_p [dict get $d lp$s]
        set precharge_x [dict get $d prex$s]
        bridge $precharge_x $latch_p bottom_bar
        column $x_net $xi [list $latch_top $lower_track $pfet_bar [dict get $track_y XY]]
        dict lappend points $x_net $xi
        set gate_x [expr {$side < 0 ? [dict get $latch_p gate_right] : [dict get $latch_p gate_left]}]
        reach $latch_n top_bar $gate_x
        gate_link $latch_n inner
        wire m1 $gate_x $latch_top $gate_x $pfet_bar 0.26
        cross_over $side $xi $gate_x $lower_track $upper_track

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

        # Output latch
        set previous ""
        foreach pair [dict get $style pairs] {
            set key [dict get $pair key]
            set pfet [dict get $d p$key$s]
            set nfet [dict get $d n$key$s]
            foreach device [list $pfet $nfet] {
                if {[interleaved $device]} {
                    gate_link $device inner
                }
            }
            if {$previous ne ""} {
                foreach {band model bar} {p_top p top_bar p_bottom p bottom_bar n_top n top_bar n_bottom n bottom_bar} {
                    set net [dict get $pair $band]
                    if {$net ne "VDD" && $net ne "VSS" && $net eq [dict get $previous $band]} {
                        bridge [dict get $d $model[dict get $previous key]$s] [dict get $d $model$key$s] $bar
                    }
                }
            }
            set previous $pair

            # Shared gate in metal 1
            set x [dict get $pfet x]
            wire m1 $x [dict get $pfet top_bar] $x [dict get $nfet bottom_bar] 0.26
            set gate [mirror_net [dict get $pair gate] $side]
            set name [expr {$gate in {X Y} ? "XY" : $gate}]
            if {$gate in $crossed} {
                via1 $x [dict get $track_y [lindex $crossed 1]]
            } else {
                via1 $x [dict get $track_y $name]
            }
            dict lappend points $gate $x

            # Supply fillers
            if {[dict get $pair p_bottom] eq "VDD"} {
                rect m2 [expr {[dict get $pfet left] - 0.2}] [expr {$out_p_bar - 0.35}] \
                    [expr {[dict get $pfet right] + 0.2}] [dict get $pfet bottom_bar]
            }
            if {[dict get $pair n_top] eq "VSS"} {
                rect m2 [expr {[dict get $nfet left] - 0.2}] [dict get $nfet top_bar] \
                    [expr {[dict get $nfet right] + 0.2}] $top_tap
            }
        }
        foreach spec [dict get $style columns] {
            set key [dict get $spec pair]
            set net [mirror_net [dict get $spec net] $side]
            if {[dict get $spec at] eq "inner"} {
                set x [expr {-$side * $pin_x}]
            } else {
                set x [dict get $d p$key$s x]
            }
            if {$net in $crossed} {
                set ys [list [dict get $track_y [lindex $crossed 0]]]
            } else {
                set ys [list [dict get $track_y $net]]
            }
            foreach band [dict get $spec bands] {
                set model [string index $band 0]
                set bar [expr {[string match *top $band] ? "top_bar" : "bottom_bar"}]
                lappend ys [dict get $d $model$key$s $bar]
            }
            column $net $x $ys
            dict lappend points $net $x
        }
    }

    # Output latch tracks, each from its first to its last landing
    if {[llength $crossed]} {
        lassign $crossed left_net right_net
        cross_tracks $left_net $right_net $points [dict get $track_y $left_net] [dict get $track_y $right_net]
    }
    dict for {net xs} $points {
        if {$net in $crossed} {
            continue
        }
        set name [expr {$net in {X Y} ? "XY" : $net}]
        track [dict get $track_y $name] [::tcl::mathfunc::min {*}$xs] [::tcl::mathfunc::max {*}$xs]
    }

    # Clock track across the precharge gates
    track $clock_track [dict get $d prepl x] [dict get $d prepr x]

    # VDD sheet over the n-well tap
    foreach key {lpl lpr prexl prexr prepl prepr} {
        set device [dict get $d $key]
        rect m2 [expr {[dict get $device left] - 0.2}] [dict get $device top_bar] \
            [expr {[dict get $device right] + 0.2}] $pfet_top
    }
    rect m2 $well_left [expr {$pfet_top - 0.15}] $well_right [expr {$out_p_bar - 0.35}]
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
    pin OUT m2 -0.1 [expr {[dict get $track_y OUT] - 0.1}] 0.1 [expr {[dict get $track_y OUT] + 0.1}]
    pin OUTB m2 -0.1 [expr {[dict get $track_y OUTB] - 0.1}] 0.1 [expr {[dict get $track_y OUTB] + 0.1}]
}
