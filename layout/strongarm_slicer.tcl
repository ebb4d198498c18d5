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

# One generated cell for each model and size, with its contacts read back.
# Strips are bare local interconnect unless full metal is asked for, because
# full-length metal 1 strips add about 0.18 fF per um between neighbours. A
# single-finger device can drop the gate contact it does not use.
proc ::slicer_layout::generate {model w l nf {metal end} {contacts both} {flavour 01v8}} {
    variable generated
    variable scratch
    set key [list $model $w $l $nf $metal $contacts $flavour]
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    set cell sky130_fd_pr__${model}_$flavour
    set parameters [sky130::${cell}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters guard 0
    if {$metal ne "full"} {
        dict set parameters viasrc 0
        dict set parameters viadrn 0
    }
    if {$nf == 1 && $contacts ne "both"} {
        dict set parameters topc [expr {$contacts eq "top"}]
        dict set parameters botc [expr {$contacts eq "bottom"}]
    }
    box values 0 0 0 0
    magic::gencell sky130::$cell generator_probe {*}$parameters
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

    # A missing bar is put where the gencell would have drawn it, at the same
    # distance from the strips as the bar that is there
    set low [::tcl::mathfunc::min {*}[lmap strip $strips {lindex $strip 1}]]
    set high [::tcl::mathfunc::max {*}[lmap strip $strips {lindex $strip 2}]]
    set bars {}
    if {[llength $top]} {
        set top_y [lindex $top 0 1]
        lappend bars top_bar
    }
    if {[llength $bottom]} {
        set bottom_y [lindex $bottom 0 1]
        lappend bars bottom_bar
    }
    if {![llength $top]} {
        set top_y [expr {$high + ($low - $bottom_y)}]
    }
    if {![llength $bottom]} {
        set bottom_y [expr {$low - ($top_y - $high)}]
    }
    set info [dict create def $def model $model w $w l $l nf $nf strips $strips \
        top [lsort -real -index 0 $top] bottom [lsort -real -index 0 $bottom] \
        top_y $top_y bottom_y $bottom_y bars $bars]
    dict set generated $key $info
    return $info
}

# Place a device with its centre at (x, y). Side -1 is the left half, +1 the
# mirrored right half and 0 the centre line.
proc ::slicer_layout::place {name model w l nf metal contacts flavour side x y} {
    set info [generate $model $w $l $nf $metal $contacts $flavour]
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
proc ::slicer_layout::span {model args} {
    set info [generate $model {*}$args]
    set strips [dict get $info strips]
    return [expr {[lindex $strips end 0] - [lindex $strips 0 0]}]
}

# Offset from the device centre to its bottom gate contact
proc ::slicer_layout::below {model args} {
    return [expr {-[dict get [generate $model {*}$args] bottom_y]}]
}

proc ::slicer_layout::above {model args} {
    return [dict get [generate $model {*}$args] top_y]
}

# Strips of the outer group (0, 2, 4 ... from the outer end) rise in metal 2 to
# the top band and the others fall to the bottom band. A band runs over its gate
# bar unless it is moved off by rise or fall, which the wide devices need
# because a band over the bar couples about 0.13 fF per um to the gate. Each via
# sits at the strip end nearest its band, so the drain and source risers never
# run side by side. With trim, a band spans only its own strips.
proc ::slicer_layout::wire_device {device up {rise 0.0} {fall 0.0} {trim 0}} {
    set top [expr {[dict get $device top_bar] + $rise}]
    set bottom [expr {[dict get $device bottom_bar] - $fall}]
    set index 0
    set reach [dict create $top {} $bottom {}]
    foreach strip [dict get $device strips] {
        lassign $strip sx sy1 sy2
        set y [expr {($sy1 + $sy2) / 2.0}]
        set group [expr {$index % 2 == 0 ? "outer" : "inner"}]
        if {$group eq $up} {
            set yv [expr {max($y, $sy2 - 0.18)}]
            wire m2 $sx $yv $sx $top 0.26
            dict lappend reach $top $sx
        } else {
            set yv [expr {min($y, $sy1 + 0.18)}]
            wire m2 $sx $yv $sx $bottom 0.26
            dict lappend reach $bottom $sx
        }
        via1 $sx $yv vertical
        centred mcon $sx $yv 0.17 0.17
        incr index
    }
    foreach yb [list $top $bottom] {
        set xs [dict get $reach $yb]
        if {!$trim} {
            set xs [list [dict get $device left] [dict get $device right]]
        }
        wire m2 [expr {[::tcl::mathfunc::min {*}$xs] - 0.2}] $yb [expr {[::tcl::mathfunc::max {*}$xs] + 0.2}] $yb 0.3
    }
    foreach bar [dict get $device bars] {
        set yb [dict get $device $bar]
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

# Gate of a device from a metal 1 line at x on its inner side: a link over both
# bars for interleaved contacts, or else one bar stretched out to x
proc ::slicer_layout::gate_from {device bar x} {
    if {[interleaved $device]} {
        gate_link $device inner
    } else {
        reach $device $bar $x
    }
}

# Metal 1 stub from a gate bar to a metal 2 track, with its via
proc ::slicer_layout::stub {x from to} {
    set end [expr {$to > $from ? $to + 0.18 : $to - 0.18}]
    wire m1 $x $from $x $end 0.26
    via1 $x $to
}

proc ::slicer_layout::track {y x1 x2 {width 0.3}} {
    wire m2 [expr {min($x1, $x2) - 0.25}] $y [expr {max($x1, $x2) + 0.25}] $y $width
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

# Device groups. The left half drives X, OUTB and SX: the buffer of X sits
# in the pfet and latch rows, and above the pfet row the keeper inverter
# from OUT to OUTB is placed next to the centre, with the pull-down of OUTB
# gated by SX outside it. The right half is the mirror image.
namespace eval ::slicer_layout {
    variable groups {input tail latch_n latch_p precharge buffer_p buffer_n pull_n keeper_p keeper_n}
}

# Net names of the right half
proc ::slicer_layout::mirror_net {net side} {
    if {$side < 0} {
        return $net
    }
    set map {X Y Y X SX SY SY SX OUT OUTB OUTB OUT P Q Q P}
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
    variable groups
    variable m3
    variable ports
    set m3 {}
    set ports {}

    foreach group $groups {
        foreach part {w l nf} {
            dict set size $group $part [dict get $sizes ${group}_$part]
        }
        dict set size $group nf [expr {int([dict get $size $group nf])}]
        set lvt [expr {[dict exists $sizes ${group}_lvt] && [dict get $sizes ${group}_lvt] == 1}]
        dict set size $group flavour [expr {$lvt ? "01v8_lvt" : "01v8"}]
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

    # The gap between the latch and pfet rows holds the X crossing, the
    # clock track and the Y crossing, about 0.45 um apart
    set pfet_bar [expr {$latch_top + 1.9}]
    set pfet_top $pfet_bar
    foreach group {precharge latch_p buffer_p} {
        set ${group}_y [expr {$pfet_bar + [below pfet {*}[dims $size $group]]}]
        set pfet_top [expr {max($pfet_top, [set ${group}_y] + [above pfet {*}[dims $size $group]])}]
    }
    set buffer_n_y [expr {$latch_top - [above nfet {*}[dims $size buffer_n]]}]

    set out_p_bar [expr {$pfet_top + 1.0}]
    set out_p_top $out_p_bar
    foreach {model group} {pfet keeper_p nfet pull_n} {
        set out_p_top [expr {max($out_p_top, $out_p_bar + [below $model {*}[dims $size $group]] \
            + [above $model {*}[dims $size $group]])}]
    }
    set out_n_bar [expr {$out_p_top + 3 * $track_pitch}]
    set out_n_top $out_n_bar
    foreach group {keeper_n} {
        set out_n_top [expr {max($out_n_top, $out_n_bar + [below nfet {*}[dims $size $group]] \
            + [above nfet {*}[dims $size $group]])}]
    }

    # Pfet row, inner to outer: latch, precharge of X, buffer, precharge of
    # P. The buffer nfet sits under the buffer pfet in the latch row, so X
    # reaches both buffer gates from the end of its band.
    set span_lp [span pfet {*}[dims $size latch_p]]
    set span_pre [span pfet {*}[dims $size precharge]]
    set span_buffer [span pfet {*}[dims $size buffer_p]]
    if {abs($span_buffer - [span nfet {*}[dims $size buffer_n]]) > 1e-6} {
        error "the buffer pfet and nfet need the same finger count and length"
    }
    set lp_x [expr {$inner - $span_lp / 2.0}]
    set prex_x [expr {$inner - $span_lp - 0.29 - $row_gap - $span_pre / 2.0}]
    set buffer_x [expr {$prex_x - $span_pre / 2.0 - 0.29 - $row_gap - $span_buffer / 2.0}]
    set prep_x [expr {$buffer_x - $span_buffer / 2.0 - 0.29 - $row_gap - $span_pre / 2.0}]

    # Output latch: the keeper next to the centre and the pull-down outside
    # it, level with the keeper pfet and out of the n-well, with its gate link
    # under the SX column of the buffer.
    set keeper_inner [expr {$inner - 0.42}]
    set pull_inner [expr {[sx_strip $size $buffer_x] - 0.42}]

    set span_in [span nfet {*}[dims $size input]]
    set span_dummy [span nfet {*}[dims $size dummy]]
    set span_ln [span nfet {*}[dims $size latch_n]]
    set places [list \
        in nfet input [expr {$inner - $span_in / 2.0}] $input_y \
        dummy nfet dummy [expr {$inner - $span_in - 0.29 - $row_gap - $span_dummy / 2.0}] $input_y \
        ln nfet latch_n [expr {$inner - $span_ln / 2.0}] $latch_y \
        lp pfet latch_p $lp_x $latch_p_y \
        prex pfet precharge $prex_x $precharge_y \
        prep pfet precharge $prep_x $precharge_y \
        bp pfet buffer_p $buffer_x $buffer_p_y \
        bn nfet buffer_n $buffer_x $buffer_n_y]
    foreach {key model group start} {
        pn nfet pull_n pull
        kp pfet keeper_p keeper
        kn nfet keeper_n keeper
    } {
        set bar [expr {$model eq "pfet" || $group eq "pull_n" ? $out_p_bar : $out_n_bar}]
        lappend places $key $model $group \
            [expr {[set ${start}_inner] - [span $model {*}[dims $size $group]] / 2.0}] \
            [expr {$bar + [below $model {*}[dims $size $group]]}]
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

    route $devices $tail [dict create inner $inner tail_top $tail_top input_bar $input_bar \
        input_top $input_top latch_bar $latch_bar latch_top $latch_top pfet_bar $pfet_bar \
        pfet_top $pfet_top out_p_bar $out_p_bar out_p_top $out_p_top out_n_bar $out_n_bar \
        out_n_top $out_n_top span_in $span_in span_ln $span_ln]
}

# Gate contacts kept on single-finger devices, by the end their gate is wired from
namespace eval ::slicer_layout {
    variable contact_ends {
        latch_n top latch_p bottom precharge bottom buffer_p bottom buffer_n top pull_n bottom
        keeper_p top keeper_n bottom
    }
}

# The buffer drains (SX) are the group without the inner strip, so that the
# strips that fall to the SX pad stay clear of the X via on the inner side.
# sx_strip gives the x of the outer SX strip of a buffer centred at x.
proc ::slicer_layout::sx_group {nf} {
    return [expr {$nf % 2 ? "outer" : "inner"}]
}

proc ::slicer_layout::sx_strip {size x} {
    set info [generate pfet {*}[dims $size buffer_p]]
    set strips [lsort -real -index 0 [dict get $info strips]]
    set index [expr {[sx_group [dict get $info nf]] eq "outer" ? 0 : 1}]
    return [expr {$x + [lindex $strips $index 0]}]
}

proc ::slicer_layout::dims {size group} {
    variable contact_ends
    set contacts both
    if {[dict exists $contact_ends $group]} {
        set contacts [dict get $contact_ends $group]
    }
    return [list [dict get $size $group w] [dict get $size $group l] [dict get $size $group nf] \
        [expr {$group eq "dummy" ? "full" : "end"}] $contacts [dict get $size $group flavour]]
}

proc ::slicer_layout::interleaved {device} {
    set top [lmap pad [dict get $device top] {lindex $pad 0}]
    set bottom [lmap pad [dict get $device bottom] {lindex $pad 0}]
    return [expr {[llength $top] && [llength $bottom] && $top ne $bottom}]
}

# The X strips of a latch device are the group without the inner strip, so
# that the inner strip (P or VDD) separates them from the gate line
proc ::slicer_layout::x_group {device} {
    return [expr {[dict get $device nf] % 2 ? "outer" : "inner"}]
}

# x of the outermost X strip, where the X column runs
proc ::slicer_layout::x_column {device} {
    set index [expr {[x_group $device] eq "outer" ? 0 : 1}]
    return [lindex [dict get $device strips] $index 0]
}

# Extend a gate bar in metal 1 so that a stub at x lands on it
proc ::slicer_layout::reach {device bar x} {
    set y [dict get $device $bar]
    wire m1 $x $y [expr {([dict get $device gate_left] + [dict get $device gate_right]) / 2.0}] $y 0.23
}

proc ::slicer_layout::route {devices tail at} {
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

    set vdd_tap [expr {($pfet_top + $out_p_bar) / 2.0}]
    rect nwell $well_left [expr {$pfet_bar - 0.2}] $well_right [expr {$vdd_tap + 0.4}]
    rect nwell [expr {[dict get $d kpl left] - 0.45}] $vdd_tap [expr {[dict get $d kpr right] + 0.45}] [expr {$out_p_top + 0.2}]
    foreach x [list $edge_left $edge_right] {
        tap p [expr {$x - 0.17}] [expr {$bottom_tap - 0.17}] [expr {$x + 0.17}] [expr {$top_tap + 0.17}]
        wire m1 $x [expr {$bottom_tap - 0.17}] $x [expr {$top_tap + 0.17}] 0.4
    }
    foreach y [list $bottom_tap $top_tap] {
        tap p $edge_left [expr {$y - 0.17}] $edge_right [expr {$y + 0.17}]
        wire m1 [expr {$edge_left - 0.2}] $y [expr {$edge_right + 0.2}] $y 0.4
    }

    tap n [expr {$well_left + 0.4}] [expr {$vdd_tap - 0.17}] [expr {$well_right - 0.4}] [expr {$vdd_tap + 0.17}]

    # The X bands sit off the gate bars: over the latch nfets at the X
    # crossing track, under the pfet row at the band shared with the
    # precharge and buffer gates. These offsets, the clock track height and
    # the clock column reach balance the trip point, so they are moved
    # together and the trip point is checked at tt and ff_hot afterwards.
    set x_rise 0.55
    set x_fall 0.49
    set clock_reach 1.0

    # Source and drain straps; the buffers and the pull-down are wired with
    # their own routes
    foreach device [dict values $devices] {
        set name [dict get $device name]
        if {[string match dummy* $name]} {
            continue
        }
        if {[string match in? $name]} {
            wire_device $device outer $track_pitch $track_pitch
        } elseif {[string match ln? $name]} {
            wire_device $device [x_group $device] $x_rise 0.0 1
        } elseif {[string match lp? $name]} {
            wire_device $device [expr {[x_group $device] eq "outer" ? "inner" : "outer"}] 0.0 $x_fall 1
        } elseif {[string match prex? $name]} {
            wire_device $device outer 0.0 $x_fall
        } elseif {[string match {[bp]??} $name]} {
            continue
        } else {
            wire_device $device outer
        }
    }

    # Tail, with VSS out to the edge taps and CLK up the centre column. The
    # tail and input TAIL bands meet in one line midway between the rows.
    wire_device $tail outer $track_pitch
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
    # CLK leaves the tail in metal 1 under the TAIL line and climbs at the
    # input gate bars, clear of the tail risers whatever the finger count
    set clock_track [expr {$latch_top + 0.99}]
    stub 0.0 $tail_top $input_bar
    # The clock column runs on past the clock track, so that the X and Y
    # crossings both pass under it. The clock edge couples into X and Y
    # there, and a few aF of imbalance moves the trip point by about 1 mV.
    column CLK 0.0 [list $input_bar $clock_track]
    wire m3 0.0 $clock_track 0.0 [expr {$clock_track + $clock_reach}] 0.38
    pin CLK m3 -0.1 [expr {$input_bar + 0.4}] 0.1 [expr {$input_bar + 0.6}]

    set x_track [expr {$latch_top + $x_rise}]
    set x_band [expr {$pfet_bar - $x_fall}]
    set p_track [expr {$input_top + $track_pitch}]
    set out_lower [expr {$out_p_top + $track_pitch}]
    set out_upper [expr {$out_p_top + 2 * $track_pitch}]
    set points [dict create]

    foreach side {-1 1} {
        set s [expr {$side < 0 ? "l" : "r"}]
        set x_net [mirror_net X $side]
        set p_net [mirror_net P $side]
        set in_port [expr {$side < 0 ? "INP" : "INN"}]
        set xi [expr {-$side * $inner}]

        # Input pair
        set input [dict get $d in$s]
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
        column $p_net $xp [list $p_track $latch_bar]
        set precharge_p [dict get $d prep$s]
        set xq [dict get $precharge_p outer]
        column $p_net $xq [list $pfet_bar $p_track]
        track $p_track $xp $xq

        # Node X and the cross-coupled gates. The gate line of each half
        # runs on the centre side of the latch, and X leaves from the outer
        # strips, so X never runs beside the gate line fed by Y. X crosses
        # to the far gate line on the track over the latch nfets, and Y on
        # its band under the pfet row, with the clock track between them.
        set latch_p [dict get $d lp$s]
        set xo [x_column $latch_n]
        set gate_x [expr {-$side * ($inner + 0.42)}]
        set far_x [expr {-$gate_x}]
        column $x_net $xo [list $x_track $x_band]
        if {$side < 0} {
            wire m2 [expr {$xo - 0.2}] $x_track [expr {$far_x + 0.18}] $x_track 0.14
            via1 $far_x $x_track
        } else {
            wire m2 [expr {$far_x - 0.18}] $x_band [expr {$xo + 0.2}] $x_band 0.14
            via1 $far_x $x_band
        }
        foreach {device bar} [list $latch_n top_bar $latch_p bottom_bar] {
            if {[interleaved $device]} {
                gate_link $device inner
            } else {
                reach $device $bar [expr {$gate_x - $side * 0.07}]
            }
        }
        wire m1 $gate_x [expr {$latch_top - 0.115}] $gate_x [expr {$pfet_bar + 0.115}] 0.14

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

        # Buffer. X runs on from the end of its band to a gate line just
        # inside the buffer, which drops to the nfet in the latch row. The SX
        # strips fall to a pad under the pfet and rise to one over the nfet,
        # both on the SX column up to the pull-down gate link.
        set buffer_p [dict get $d bp$s]
        set buffer_n [dict get $d bn$s]
        set sx_group [sx_group [dict get $buffer_p nf]]
        set vdd_group [expr {$sx_group eq "outer" ? "inner" : "outer"}]
        set sx_fall 0.45
        wire_device $buffer_p $vdd_group 0.0 $sx_fall 1
        wire_device $buffer_n $sx_group 0.0 0.0 1
        set xv [expr {[dict get $buffer_p inner] - $side * ([dict get $buffer_p nf] == 1 ? 0.1 : 0.42)}]
        wire m2 $xo $x_band [expr {$xv + $side * 0.18}] $x_band 0.3
        via1 $xv $x_band
        gate_from $buffer_p bottom_bar $xv
        gate_from $buffer_n top_bar $xv
        wire m1 $xv [expr {[dict get $buffer_n top_bar] - 0.115}] $xv [expr {$pfet_bar + 0.115}] 0.14

        set edge [expr {$side < 0 ? $edge_left : $edge_right}]
        set pull [dict get $d pn$s]
        set sx [expr {[dict get $pull inner] - $side * 0.42}]
        column [mirror_net SX $side] $sx [list [dict get $buffer_n top_bar] \
            [expr {$pfet_bar - $sx_fall}] $out_p_bar]
        via1 $sx $out_p_bar
        gate_from $pull bottom_bar $sx

        # Pull-down, OUTB up to the keeper pfet band from the group that holds
        # the inner strip, and VSS out to the edge
        set odd [expr {[dict get $pull nf] % 2}]
        wire_device $pull [expr {$odd ? "inner" : "outer"}] 0.0 0.0 1
        set y [dict get $pull bottom_bar]
        wire m2 [lindex [dict get $pull strips] [expr {$odd ? 0 : 1}] 0] $y $edge $y 0.3
        via1 $edge $y

        # VSS of the buffer nfet along the latch row to the edge tap
        set y [dict get $buffer_n bottom_bar]
        wire m2 [dict get $buffer_n inner] $y $edge $y 0.3
        via1 $edge $y

        # Keeper, OUTB on the bands facing the channel
        set keeper_p [dict get $d kp$s]
        set keeper_n [dict get $d kn$s]
        set kx [expr {[dict get $keeper_p inner] - $side * 0.42}]
        gate_from $keeper_p top_bar $kx
        gate_from $keeper_n bottom_bar $kx
        wire m1 $kx [dict get $keeper_p top_bar] $kx [dict get $keeper_n bottom_bar] 0.26
        set vx [expr {$side * min($side * [dict get $keeper_p outer], $side * [dict get $keeper_n outer])}]
        wire m2 $vx [dict get $keeper_p top_bar] $vx [dict get $keeper_n bottom_bar] 0.26
        set y [dict get $pull top_bar]
        wire m2 [dict get $pull inner] $y $vx $y 0.3
        wire m2 $vx $y $vx [dict get $keeper_p top_bar] 0.26
        set out_net [mirror_net OUTB $side]
        dict lappend points $out_net $vx
        dict lappend points [mirror_net OUT $side] $kx
        via1 $kx [expr {$side < 0 ? $out_upper : $out_lower}]

        # Supply fillers
        rect m2 [expr {[dict get $keeper_p left] - 0.2}] [expr {$out_p_bar - 0.35}] \
            [expr {[dict get $keeper_p right] + 0.2}] [dict get $keeper_p bottom_bar]
        rect m2 [expr {[dict get $keeper_n left] - 0.2}] [dict get $keeper_n top_bar] \
            [expr {[dict get $keeper_n right] + 0.2}] $top_tap
    }

    # OUTB on the lower track and OUT on the upper, each from its own drains
    # to the keeper gate on the far side, so they need not cross
    set xs [dict get $points OUTB]
    wire m2 [expr {[::tcl::mathfunc::min {*}$xs] - 0.13}] $out_lower [expr {[::tcl::mathfunc::max {*}$xs] + 0.18}] $out_lower 0.14
    set xs [dict get $points OUT]
    wire m2 [expr {[::tcl::mathfunc::min {*}$xs] - 0.18}] $out_upper [expr {[::tcl::mathfunc::max {*}$xs] + 0.13}] $out_upper 0.14

    # VDD line between the two gate lines
    set y [dict get $d lpl top_bar]
    wire m1 0.0 $latch_top 0.0 $y 0.14
    via1 0.0 $y

    # Clock track across the precharge gates
    track $clock_track [dict get $d prepl x] [dict get $d prepr x] 0.14

    # VDD sheet over the n-well tap
    foreach key {prexl prexr prepl prepr bpl bpr} {
        set device [dict get $d $key]
        rect m2 [expr {[dict get $device left] - 0.2}] [dict get $device top_bar] \
            [expr {[dict get $device right] + 0.2}] $pfet_top
    }
    rect m2 [expr {[dict get $d lpl left] - 0.2}] [expr {[dict get $d lpl top_bar] - 0.15}] \
        [expr {[dict get $d lpr right] + 0.2}] $pfet_top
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

    set x [expr {$inner - 0.9}]
    pin VDD m2 [expr {$x - 0.1}] [expr {$vdd_tap - 0.1}] [expr {$x + 0.1}] [expr {$vdd_tap + 0.1}]
    pin VSS m1 [expr {$edge_left - 0.1}] [expr {$bottom_tap + 0.5}] [expr {$edge_left + 0.1}] [expr {$bottom_tap + 0.7}]
    pin OUT m2 0.9 [expr {$out_upper - 0.1}] 1.1 [expr {$out_upper + 0.1}]
    pin OUTB m2 -1.1 [expr {$out_lower - 0.1}] -0.9 [expr {$out_lower + 0.1}]
}
