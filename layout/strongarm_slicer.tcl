# Magic layout generator of the StrongARM slicer, painted as shared-diffusion rows

namespace eval ::slicer_layout {
    variable unit 200.0
    variable flip 1
    variable ports {}
    variable port_names {INP INN VCM CLK POL OUT OUTB VDD VSS}
    variable groups {input tail latch_n latch_p precharge buffer_p buffer_n pull_n keeper_p keeper_n follower}

    # Rule-driven dimensions (um)
    variable strip 0.29
    variable flavour_strip 0.6
    variable jog_strip 0.42
    variable jog_reach 0.25
    variable endcap 0.13
    variable diff_gap 0.3
}

# Painting. Every x is multiplied by flip, so the code that draws the left
# half draws the mirrored right half when flip is -1.

proc ::slicer_layout::grid {value} {
    variable unit
    return [expr {int(round($value * $unit))}]
}

proc ::slicer_layout::rect {layer x1 y1 x2 y2} {
    variable flip
    set x1 [expr {$flip * $x1}]
    set x2 [expr {$flip * $x2}]
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc ::slicer_layout::centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc ::slicer_layout::wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    }
}

# Contacts and vias, each with its landing pads

proc ::slicer_layout::mcon {x y} {
    centred mcon $x $y 0.17 0.17
    centred li $x $y 0.17 0.33
    centred m1 $x $y 0.23 0.29
}

proc ::slicer_layout::via1 {x y {direction vertical}} {
    if {$direction eq "vertical"} {
        centred m1 $x $y 0.26 0.36
        centred m2 $x $y 0.26 0.36
    } else {
        centred m1 $x $y 0.36 0.26
        centred m2 $x $y 0.36 0.26
    }
    centred via1 $x $y 0.26 0.26
}

proc ::slicer_layout::via2 {x y} {
    centred m2 $x $y 0.38 0.28
    centred m3 $x $y 0.38 0.33
    centred via2 $x $y 0.28 0.28
}

# Horizontal local interconnect pad on a poly contact, for a crossing that
# leaves it sideways
proc ::slicer_layout::polycon_flat {x y} {
    centred polycont $x $y 0.17 0.17
    centred poly $x $y 0.27 0.33
    centred li $x $y 0.33 0.17
}

# mcon on a metal 1 column, with its local interconnect pad along x
proc ::slicer_layout::mcon_flat {x y} {
    centred mcon $x $y 0.17 0.17
    centred li $x $y 0.33 0.17
    centred m1 $x $y 0.23 0.29
}

# Stack from metal 1 to metal 3
proc ::slicer_layout::via12 {x y} {
    via1 $x $y horizontal
    via2 $x $y
}

# Poly contact with its local interconnect pad; reach moves the pad's far
# end by that much in x, so an mcon can sit clear of a neighbour
proc ::slicer_layout::polycon {x y {reach 0.0}} {
    centred polycont $x $y 0.17 0.17
    centred poly $x $y 0.27 0.33
    centred li $x $y 0.17 0.33
    if {$reach != 0.0} {
        rect li [expr {$x - 0.085 * ($reach > 0 ? 1 : -1)}] [expr {$y - 0.165}] \
            [expr {$x + $reach}] [expr {$y + 0.165}]
    }
}

# mcons along a strip's contact column under a metal 1 stripe, which runs on
# from ylow to yhigh
proc ::slicer_layout::strap {strip {ylow ""} {yhigh ""}} {
    set x [dict get $strip x]
    set bottom [expr {[dict get $strip bottom] + 0.145}]
    set top [expr {[dict get $strip top] - 0.145}]
    set count [expr {max(1, int(floor(($top - $bottom) / 0.36 + 1e-6)) + 1)}]
    set pitch [expr {$count > 1 ? ($top - $bottom) / ($count - 1) : 0.0}]
    if {$count == 1} {
        set bottom [expr {($bottom + $top) / 2.0}]
    }
    for {set index 0} {$index < $count} {incr index} {
        centred mcon $x [expr {$bottom + $index * $pitch}] 0.17 0.17
    }
    set low [expr {$bottom - 0.145}]
    set high [expr {$bottom + ($count - 1) * $pitch + 0.145}]
    if {$ylow ne ""} {
        set low [expr {min($low, $ylow)}]
    }
    if {$yhigh ne ""} {
        set high [expr {max($high, $yhigh)}]
    }
    rect m1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] $high
}

proc ::slicer_layout::tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        rect psd $x1 $y1 $x2 $y2
        set contact psc
    } else {
        rect nsd $x1 $y1 $x2 $y2
        set contact nsc
    }
    rect li $x1 $y1 $x2 $y2
    if {($y2 - $y1) > ($x2 - $x1)} {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
    } else {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    }
}

# Ports are labelled after the cell is flattened
proc ::slicer_layout::pin {name layer x1 y1 x2 y2} {
    variable ports
    variable flip
    lappend ports [list $name $layer [expr {$flip * $x1}] $y1 [expr {$flip * $x2}] $y2]
}

# Inner nets (P, X, SX and their mirrors) get a label only, for the benches
proc ::slicer_layout::label_ports {} {
    variable ports
    variable port_names
    foreach entry $ports {
        lassign $entry name layer x1 y1 x2 y2
        box values [grid [expr {min($x1, $x2)}]] [grid $y1] [grid [expr {max($x1, $x2)}]] [grid $y2]
        label $name c $layer
        if {$name in $port_names} {
            select clear
            select area label
            port make
            select clear
        }
    }
}

# Diffusion islands

# A gate: net, width, length and device layer. Layers differ in threshold
# implant where the name ends in lvt.
proc ::slicer_layout::gate {net size group model} {
    set layer $model
    if {[dict exists $size $group lvt] && [dict get $size $group lvt]} {
        append layer lvt
    }
    return [list gate $net [dict get $size $group w] [dict get $size $group l] $layer]
}

# One island of diffusion: strips and gates in turn from the outer end (x
# most negative) towards the centre, strip first and last. Heights follow
# each gate, so a strip between unequal gates steps jog_reach from the wider
# one. align is bottom or top, at y. Every strip gets a full-height contact
# column and local interconnect over it. A strip {strip NET WIDTH edge} is
# half of a strip shared with the mirrored half: its contact sits on its
# inner edge, the centre line.
proc ::slicer_layout::island {x y align items} {
    variable endcap
    set model [lindex $items 1 4]
    set diffusion [expr {[string match n* $model] ? "ndiff" : "pdiff"}]

    # the native device sits on thick-oxide diffusion
    if {$model eq "nnfet"} {
        set diffusion mvndiff
    }
    set contact ${diffusion}c

    set strips {}
    set gates {}
    set count [llength $items]
    for {set index 0} {$index < $count} {incr index} {
        set item [lindex $items $index]
        if {[lindex $item 0] eq "gate"} {
            lassign $item - net w l layer
            set y1 [expr {$align eq "bottom" ? $y : $y - $w}]
            set y2 [expr {$y1 + $w}]
            rect $layer $x $y1 [expr {$x + $l}] $y2
            rect poly $x [expr {$y1 - $endcap}] [expr {$x + $l}] $y1
            rect poly $x $y2 [expr {$x + $l}] [expr {$y2 + $endcap}]
            lappend gates [dict create net $net x [expr {$x + $l / 2.0}] l $l bottom $y1 top $y2 \
                layer $layer]
            set x [expr {$x + $l}]
            continue
        }

        # strip width: minimum, wider between flavours, or as asked
        set net [lindex $item 1]
        set left [expr {$index > 0 ? [lindex $items [expr {$index - 1}]] : {}}]
        set right [expr {$index < $count - 1 ? [lindex $items [expr {$index + 1}]] : {}}]
        set width [strip_width $left $right $item]

        # A step in height sits jog_reach from the wider gate
        set spans {}
        set middle [expr {$x + $width / 2.0}]
        set step $middle
        if {[lindex $item 3] eq "edge"} {
            set middle [expr {$x + $width}]
        }
        if {[llength $left] && [llength $right] && [lindex $left 2] != [lindex $right 2]} {
            variable jog_reach
            set step [expr {[lindex $left 2] > [lindex $right 2] ? $x + $jog_reach : $x + $width - $jog_reach}]
        }
        foreach neighbour [list $left $right] part [list [list $x $step] [list $step [expr {$x + $width}]]] {
            set other [expr {[llength $neighbour] ? $neighbour : ([llength $left] ? $left : $right)}]
            set w [lindex $other 2]
            set y1 [expr {$align eq "bottom" ? $y : $y - $w}]
            rect $diffusion {*}[lindex $part 0] $y1 [lindex $part 1] [expr {$y1 + $w}]
            lappend spans [list $y1 [expr {$y1 + $w}]]
        }
        set low [expr {max([lindex $spans 0 0], [lindex $spans 1 0])}]
        set high [expr {min([lindex $spans 0 1], [lindex $spans 1 1])}]
        rect $contact [expr {$middle - 0.085}] [expr {$low + 0.06}] [expr {$middle + 0.085}] [expr {$high - 0.06}]
        rect li [expr {$middle - 0.085}] [expr {$low - 0.02}] [expr {$middle + 0.085}] [expr {$high + 0.02}]
        lappend strips [dict create net $net x $middle left $x right [expr {$x + $width}] \
            bottom $low top $high]
        set x [expr {$x + $width}]
    }
    return [dict create strips $strips gates $gates right $x]
}

# Strip width: the contact's minimum, wider between threshold flavours or
# unequal gates, or as the item asks
proc ::slicer_layout::strip_width {left right item} {
    variable strip
    variable flavour_strip
    variable jog_strip
    set width $strip
    if {[llength $left] && [llength $right]} {
        if {[lindex $left 4] ne [lindex $right 4]} {
            set width $flavour_strip
        } elseif {[lindex $left 2] != [lindex $right 2]} {
            set width $jog_strip
        }
    }
    if {[lindex $item 3] eq "edge"} {
        return [lindex $item 2]
    }
    if {[llength $item] > 2} {
        set width [expr {max($width, [lindex $item 2])}]
    }
    return $width
}

# Distance from the outer edge of an island to the start of item index
proc ::slicer_layout::offset {items index} {
    set total 0.0
    set count [llength $items]
    for {set at 0} {$at < $index} {incr at} {
        set item [lindex $items $at]
        if {[lindex $item 0] eq "gate"} {
            set total [expr {$total + [lindex $item 3]}]
        } else {
            set left [expr {$at > 0 ? [lindex $items [expr {$at - 1}]] : {}}]
            set right [expr {$at < $count - 1 ? [lindex $items [expr {$at + 1}]] : {}}]
            set total [expr {$total + [strip_width $left $right $item]}]
        }
    }
    return $total
}

# Width of a whole island
proc ::slicer_layout::island_width {items} {
    return [offset $items [llength $items]]
}

# Strips and gates of an island by net, in order from the outer end
proc ::slicer_layout::strips {island net} {
    return [lmap strip [dict get $island strips] {
        expr {[dict get $strip net] eq $net ? $strip : [continue]}
    }]
}

proc ::slicer_layout::gates {island net} {
    return [lmap gate [dict get $island gates] {
        expr {[dict get $gate net] eq $net ? $gate : [continue]}
    }]
}

proc ::slicer_layout::sizes_of {sizes} {
    variable groups
    set size [dict create]
    foreach group $groups {
        foreach part {w l nf} {
            dict set size $group $part [dict get $sizes ${group}_$part]
        }
        dict set size $group lvt [expr {[dict exists $sizes ${group}_lvt] && [dict get $sizes ${group}_lvt] == 1}]
    }

    # fingers the floorplan draws
    set fingers [dict get $size input nf]
    if {$fingers != int($fingers) || int($fingers) % 2 != 1} {
        error "the stacked floorplan needs an odd input finger count, got $fingers"
    }
    if {[dict get $size tail nf] != 2} {
        error "the stacked floorplan draws one tail finger a side, so tail_nf must be 2"
    }
    foreach group {latch_n latch_p precharge buffer_n buffer_p pull_n keeper_n keeper_p follower} {
        if {[dict get $size $group nf] != 1} {
            error "the floorplan draws $group as one finger, so ${group}_nf must be 1"
        }
    }
    if {[dict get $size tail w] > [dict get $size input w]} {
        error "the tail finger sits in the input row and can be at most input_w wide"
    }
    return $size
}

# Net names of the right half
proc ::slicer_layout::mirror_net {net side} {
    if {$side < 0} {
        return $net
    }
    set map {X Y Y X SX SY SY SX OUT OUTB OUTB OUT P Q Q P INP INN INN INP}
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    return $net
}

# The whole block. The lower tier holds the core: a row of nfets a half and
# the pfet row over it, the halves meeting on the centre line with X and Y
# side by side, so that the cross-coupling is a short crossing between the
# two rows. The upper tier, over the VDD rail that both pfet rows share,
# holds the X and Y inverters on the centre line and the output latch.

proc ::slicer_layout::core {sizes} {
    variable flip
    variable ports
    variable strip
    variable diff_gap
    set ports {}
    set size [sizes_of $sizes]
    foreach {nfet pfet} {latch_n latch_p keeper_n keeper_p buffer_n buffer_p} {
        if {[dict get $size $nfet l] != [dict get $size $pfet l]} {
            error "the $nfet and $pfet devices share a gate line, so ${nfet}_l and ${pfet}_l must be equal"
        }
    }

    # Lower pfet row, left half from the outer end: precharge of P, latch
    # pfet, X, precharge of X, and half of the VDD strip on the centre line
    set pfets [list [list strip P] [gate CLK $size precharge pfet] [list strip VDD] \
        [gate Y $size latch_p pfet] [list strip X] [gate CLK $size precharge pfet] \
        [list strip VDD 0.3 edge]]
    set x_width [strip_width [lindex $pfets 3] [lindex $pfets 5] [lindex $pfets 4]]
    set x_x [expr {-[lindex $pfets end 2] - [dict get $size precharge l] - $x_width / 2.0}]
    set x_latch [expr {$x_x - $x_width / 2.0 - [dict get $size latch_n l] / 2.0}]

    # Core row, left half from the outer end: the tail finger, the input
    # fingers with TAIL and P strips in turn, the latch nfet on the last P
    # strip, so P needs no wire between the pair and the latch, and X under
    # the pfet row's X strip
    set core [list [list strip VSS] [gate CLK $size tail nfet] [list strip TAIL]]
    set fingers [expr {int([dict get $size input nf])}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lappend core [gate INP $size input nfet] [list strip [expr {$finger % 2 ? "TAIL" : "P"}]]
    }
    lappend core [gate Y $size latch_n nfet] [list strip X $x_width]
    set core_right [expr {$x_x + $x_width / 2.0}]
    set core_left [expr {$core_right - [island_width $core]}]

    # The pfet row's P strip sits over a P strip of the core, so P runs
    # straight up in metal 1; the VDD strip beside it takes up the difference
    set natural [expr {-[island_width $pfets] + $strip / 2.0}]
    set x_p_core ""
    foreach index [lsearch -all -exact [lmap item $core {lindex $item 1}] P] {
        set x_strip [expr {$core_left + [offset $core $index] \
            + [strip_width [lindex $core [expr {$index - 1}]] [lindex $core [expr {$index + 1}]] [lindex $core $index]] / 2.0}]
        if {$x_strip <= $natural + 1e-6} {
            set x_p_core $x_strip
        }
    }
    if {$x_p_core eq ""} {
        error "no P strip of the core lies under the pfet row's P strip"
    }
    set vdd_width [expr {[strip_width [lindex $pfets 1] [lindex $pfets 3] [lindex $pfets 2]] + $natural - $x_p_core}]
    lset pfets 2 [list strip VDD $vdd_width]
    set pfet_left [expr {-[island_width $pfets]}]

    # Upper tier, left half. The inverter sits on the centre line with its
    # gate line over the X column and SX on its outer side. Further out the
    # follower, which lifts OUT while SX pulls OUTB down, and the island of
    # the output keeper nfet and the pull-down, with the keeper pfet over it
    # on the same gate line.
    set buffer_l [dict get $size buffer_n l]
    set centre_half [expr {-$x_x - $buffer_l / 2.0}]
    set buffer_n [list [list strip SX] [gate X $size buffer_n nfet] [list strip VSS $centre_half edge]]
    set buffer_p [list [list strip SX] [gate X $size buffer_p pfet] [list strip VDD $centre_half edge]]
    set buffer_left [expr {$x_x - $buffer_l / 2.0 - $strip}]
    set x_sx [expr {$buffer_left + $strip / 2.0}]

    # The follower's VDD strip is wider, so that its metal 2 drop clears the
    # OUT track's vias on the strip beside it
    set follower [list [list strip VDD 0.42] [gate SX $size follower nfet] [list strip OUT]]
    set follower_left [expr {$buffer_left - $diff_gap - [island_width $follower]}]
    set x_follower [expr {$follower_left + [offset $follower 1] + [dict get $size follower l] / 2.0}]

    set pulls [list [list strip VSS] [gate OUT $size keeper_n nfet] [list strip OUTB] \
        [gate SX $size pull_n nfet] [list strip VSS]]
    set pull_left [expr {$follower_left - $diff_gap - [island_width $pulls]}]
    set x_keeper [expr {$pull_left + $strip + [dict get $size keeper_n l] / 2.0}]
    set outb_width [strip_width [lindex $pulls 1] [lindex $pulls 3] [lindex $pulls 2]]
    set x_outb [expr {$pull_left + [offset $pulls 2] + $outb_width / 2.0}]
    set x_pull [expr {$pull_left + [offset $pulls 3] + [dict get $size pull_n l] / 2.0}]
    set keepers [list [list strip VDD] [gate OUT $size keeper_p pfet] [list strip OUTB $outb_width]]

    # y positions, bottom to top
    set input_w [dict get $size input w]
    set core_top [expr {max($input_w, [dict get $size latch_n w])}]
    set y [dict create]
    dict set y vss_low -1.5
    dict set y input_contact -0.9
    dict set y tail_bar -0.35
    dict set y p_bar [expr {$input_w + 0.3}]
    dict set y tail_contact [expr {$input_w + 0.4}]
    dict set y cross_low [expr {$core_top + 0.3}]
    dict set y cross_high [expr {$core_top + 0.64}]
    set pfet_w [expr {max([dict get $size precharge w], [dict get $size latch_p w])}]
    set pfet_top [expr {$core_top + 0.97 + $pfet_w}]
    dict set y pfet_top $pfet_top
    dict set y pfet_bottom [expr {$pfet_top - $pfet_w}]
    dict set y clock [expr {$pfet_top + 0.52}]
    dict set y vdd [expr {$pfet_top + 1.12}]
    dict set y landing [expr {[dict get $y vdd] + 0.56}]
    dict set y upper_p_bottom [expr {[dict get $y landing] + 0.36}]
    set upper_p_w [expr {max([dict get $size buffer_p w], [dict get $size keeper_p w])}]
    dict set y upper_p_top [expr {[dict get $y upper_p_bottom] + $upper_p_w}]
    dict set y sx_line [expr {[dict get $y upper_p_top] + 0.36}]
    dict set y upper_n_bottom [expr {[dict get $y upper_p_top] + 0.72}]
    set upper_n_w 0.0
    foreach group {buffer_n pull_n keeper_n follower} {
        set upper_n_w [expr {max($upper_n_w, [dict get $size $group w])}]
    }
    dict set y upper_n_top [expr {[dict get $y upper_n_bottom] + $upper_n_w}]
    dict set y track_low [expr {[dict get $y upper_n_bottom] + 0.3}]
    dict set y track_high [expr {[dict get $y upper_n_top] + 0.35}]
    dict set y vss_high [expr {[dict get $y track_high] + 0.55}]

    set rows [dict create]
    foreach side {-1 1} {
        set flip [expr {$side < 0 ? 1 : -1}]
        dict set rows $side core [island $core_left 0.0 bottom $core]
        dict set rows $side pfet [island $pfet_left $pfet_top top $pfets]
        dict set rows $side buffer_p [island $buffer_left [dict get $y upper_p_bottom] bottom $buffer_p]
        dict set rows $side keeper [island [expr {$x_keeper - [dict get $size keeper_p l] / 2.0 - $strip}] \
            [dict get $y upper_p_bottom] bottom $keepers]
        dict set rows $side buffer_n [island $buffer_left [dict get $y upper_n_bottom] bottom $buffer_n]
        dict set rows $side follower [island $follower_left [dict get $y upper_n_bottom] bottom $follower]
        dict set rows $side pull [island $pull_left [dict get $y upper_n_bottom] bottom $pulls]
    }

    return [route $size $rows $y [dict create x_x $x_x x_latch $x_latch x_sx $x_sx x_follower $x_follower \
        x_keeper $x_keeper x_outb $x_outb x_pull $x_pull outer_left [expr {min($core_left, $pull_left - 0.5)}] \
        pfet_left $pfet_left]]
}

proc ::slicer_layout::route {size rows y at} {
    variable flip
    dict with at {}
    set input_w [dict get $size input w]
    set core_top [expr {max($input_w, [dict get $size latch_n w])}]
    set edge [expr {$outer_left - 0.6}]

    foreach side {-1 1} {
        set flip [expr {$side < 0 ? 1 : -1}]
        set core [dict get $rows $side core]
        set pfet [dict get $rows $side pfet]
        set buffer_p [dict get $rows $side buffer_p]
        set buffer_n [dict get $rows $side buffer_n]
        set keeper [dict get $rows $side keeper]
        set follower [dict get $rows $side follower]
        set pull [dict get $rows $side pull]
        set name [list apply {{side net} {::slicer_layout::mirror_net $net $side}} $side]

        # Supply strips to the rails in local interconnect: the pfet rows to
        # the VDD rail between them, the upper nfets to the top rail
        foreach strip [strips $pfet VDD] {
            rect li [expr {[dict get $strip x] - 0.085}] [dict get $strip bottom] \
                [expr {[dict get $strip x] + 0.085}] [dict get $y vdd]
        }
        foreach strip [concat [strips $buffer_p VDD] [strips $keeper VDD]] {
            rect li [expr {[dict get $strip x] - 0.085}] [dict get $y vdd] \
                [expr {[dict get $strip x] + 0.085}] [dict get $strip top]
        }
        foreach strip [concat [strips $buffer_n VSS] [strips $pull VSS]] {
            rect li [expr {[dict get $strip x] - 0.085}] [dict get $strip bottom] \
                [expr {[dict get $strip x] + 0.085}] [dict get $y vss_high]
        }

        # TAIL strips strapped in metal 1 down to a bar under the core, which
        # runs on across the centre line to join the two halves
        set tails [strips $core TAIL]
        foreach strip $tails {
            strap $strip [expr {[dict get $y tail_bar] - 0.085}]
        }
        wire m1 [dict get [lindex $tails 0] x] [dict get $y tail_bar] 0.0 [dict get $y tail_bar] 0.17

        # Tail source strapped to the substrate rail
        set vss [lindex [strips $core VSS] 0]
        strap $vss [dict get $y vss_low]

        # Input gates on a poly bar under the core, contact below the TAIL bar
        set inputs [gates $core INP]
        set first [lindex $inputs 0]
        set last [lindex $inputs end]
        rect poly [expr {[dict get $first x] - [dict get $first l] / 2.0}] -0.33 \
            [expr {[dict get $last x] + [dict get $last l] / 2.0}] -0.13
        set middle [lindex $inputs [expr {[llength $inputs] / 2}]]
        set x_input [dict get $middle x]
        rect poly [expr {$x_input - 0.075}] -0.33 [expr {$x_input + 0.075}] [dict get $y input_contact]
        polycon $x_input [dict get $y input_contact]
        mcon $x_input [dict get $y input_contact]
        wire m1 [expr {$x_input - 0.3}] [dict get $y input_contact] [expr {$x_input + 0.3}] [dict get $y input_contact] 0.23
        pin [{*}$name INP] m1 [expr {$x_input - 0.1}] [expr {[dict get $y input_contact] - 0.1}] \
            [expr {$x_input + 0.1}] [expr {[dict get $y input_contact] + 0.1}]

        # P strips strapped up to a metal 1 bar over the core, and on to the
        # precharge
        set ps [strips $core P]
        foreach strip $ps {
            strap $strip "" [dict get $y p_bar]
        }
        set pfet_p [lindex [strips $pfet P] 0]
        set x_p [dict get $pfet_p x]
        strap $pfet_p [dict get $y p_bar]
        wire m1 [expr {min($x_p, [dict get [lindex $ps 0] x])}] [dict get $y p_bar] \
            [expr {max($x_p, [dict get [lindex $ps end] x])}] [dict get $y p_bar] 0.23
        pin [{*}$name P] m1 [expr {$x_p - 0.07}] [expr {$input_w + 0.2}] \
            [expr {$x_p + 0.07}] [expr {$input_w + 0.3}]

        # X: one metal 1 column from the core strip to the pfet strip, then
        # metal 2 over the clock line and the VDD rail to the inverter's gate
        # contact under the upper pfet row
        set core_x [lindex [strips $core X] 0]
        set pfet_x [lindex [strips $pfet X] 0]
        set x_top [expr {[dict get $y pfet_top] + 0.1}]
        set x_low [expr {[dict get $core_x top] - 0.145}]
        set x_high [expr {[dict get $pfet_x bottom] + 0.145}]
        set x_pfet_top [expr {[dict get $pfet_x top] - 0.145}]
        centred mcon $x_x $x_low 0.17 0.17
        centred mcon $x_x $x_high 0.17 0.17
        centred mcon $x_x $x_pfet_top 0.17 0.17
        rect m1 [expr {$x_x - 0.115}] [expr {$x_low - 0.145}] [expr {$x_x + 0.115}] [expr {$x_high + 0.145}]
        rect m1 [expr {$x_x - 0.115}] [expr {$x_pfet_top - 0.145}] [expr {$x_x + 0.115}] [expr {$x_top + 0.18}]
        via1 $x_x $x_top
        wire m2 $x_x $x_top $x_x [dict get $y landing] 0.26
        via1 $x_x [dict get $y landing]
        mcon $x_x [dict get $y landing]
        polycon $x_x [dict get $y landing]
        set buffer_gate [lindex [gates $buffer_p X] 0]
        rect poly [expr {$x_x - [dict get $buffer_gate l] / 2.0}] [dict get $y landing] \
            [expr {$x_x + [dict get $buffer_gate l] / 2.0}] [dict get [lindex [gates $buffer_n X] 0] bottom]
        pin [{*}$name X] li [expr {$x_x - 0.07}] [expr {$core_top / 2.0}] \
            [expr {$x_x + 0.07}] [expr {$core_top / 2.0 + 0.1}]

        # Latch gate line: poly from the latch nfet to the latch pfet, and a
        # crossing in local interconnect between the rows to the far side's
        # X column. The two halves cross at different heights.
        set latch_gate [lindex [gates $core Y] 0]
        set cross [dict get $y [expr {$side < 0 ? "cross_low" : "cross_high"}]]
        rect poly [expr {$x_latch - [dict get $latch_gate l] / 2.0}] [dict get $latch_gate top] \
            [expr {$x_latch + [dict get $latch_gate l] / 2.0}] [dict get [lindex [gates $pfet Y] 0] bottom]
        polycon_flat $x_latch $cross
        wire li $x_latch $cross [expr {-$x_x}] $cross 0.17
        mcon_flat [expr {-$x_x}] $cross

        # Tail gate contact over the core, up to the clock line in metal 2
        set tail_gate [lindex [gates $core CLK] 0]
        set x_tail [dict get $tail_gate x]
        rect poly [expr {$x_tail - [dict get $tail_gate l] / 2.0}] [dict get $tail_gate top] \
            [expr {$x_tail + [dict get $tail_gate l] / 2.0}] [dict get $y tail_contact]
        polycon $x_tail [dict get $y tail_contact]
        mcon $x_tail [dict get $y tail_contact]
        via1 $x_tail [dict get $y tail_contact]
        wire m2 $x_tail [dict get $y tail_contact] $x_tail [dict get $y clock] 0.2
        via1 $x_tail [dict get $y clock]
        pin CLK m2 [expr {$x_tail - 0.1}] [expr {[dict get $y clock] - 0.5}] \
            [expr {$x_tail + 0.1}] [expr {[dict get $y clock] - 0.3}]

        # Precharge gates on a poly bar over the pfet row, contact over the
        # P strip, and the clock line in metal 1 across the block
        set precharges [gates $pfet CLK]
        set bar_low [expr {[dict get $y clock] - 0.1}]
        foreach gate $precharges {
            rect poly [expr {[dict get $gate x] - [dict get $gate l] / 2.0}] [dict get $gate top] \
                [expr {[dict get $gate x] + [dict get $gate l] / 2.0}] $bar_low
        }
        set last [lindex $precharges end]
        rect poly [expr {$x_p - 0.135}] $bar_low \
            [expr {[dict get $last x] + [dict get $last l] / 2.0}] [expr {$bar_low + 0.2}]
        polycon $x_p [expr {$bar_low + 0.165}]
        mcon $x_p [expr {$bar_low + 0.165}]
        wire m1 $x_tail [dict get $y clock] 0.0 [dict get $y clock] 0.17

        # SX: a metal 1 column from the upper pfet strip to the nfet strip,
        # and a line between the rows to the follower and pull-down gates
        set sx_p [lindex [strips $buffer_p SX] 0]
        set sx_n [lindex [strips $buffer_n SX] 0]
        set y_sx [dict get $y sx_line]
        strap $sx_p
        strap $sx_n
        rect m1 [expr {$x_sx - 0.115}] [dict get $sx_p bottom] [expr {$x_sx + 0.115}] [dict get $sx_n top]
        set follower_gate [lindex [gates $follower SX] 0]
        set pull_gate [lindex [gates $pull SX] 0]
        set x_pull_pad [expr {$x_pull + 0.3}]
        wire m1 $x_sx $y_sx $x_pull_pad $y_sx 0.23
        foreach gate [list $follower_gate $pull_gate] {
            rect poly [expr {[dict get $gate x] - [dict get $gate l] / 2.0}] [expr {$y_sx - 0.1}] \
                [expr {[dict get $gate x] + [dict get $gate l] / 2.0}] [dict get $gate bottom]
        }
        polycon $x_follower $y_sx
        mcon $x_follower $y_sx
        polycon $x_pull $y_sx 0.3
        mcon $x_pull_pad $y_sx
        pin [{*}$name SX] m1 [expr {$x_sx - 0.07}] [expr {$y_sx + 0.15}] \
            [expr {$x_sx + 0.07}] [expr {$y_sx + 0.25}]

        # Output latch. OUTB: a metal 1 column from the keeper pfet strip to
        # the nfet strip, long enough for the far side's track to land on it.
        # OUT comes from the far side in metal 3, to the keeper gate line and
        # the follower's OUT strip; the two halves' tracks run at different
        # heights.
        set outb_p [lindex [strips $keeper OUTB] 0]
        set outb_n [lindex [strips $pull OUTB] 0]
        set column_top [expr {[dict get $y track_high] + 0.2}]
        strap $outb_p
        strap $outb_n
        rect m1 [expr {$x_outb - 0.115}] [dict get $outb_p bottom] [expr {$x_outb + 0.115}] $column_top
        pin [{*}$name OUTB] m1 [expr {$x_outb - 0.07}] [expr {$y_sx - 0.05}] \
            [expr {$x_outb + 0.07}] [expr {$y_sx + 0.05}]

        set keeper_gate [lindex [gates $keeper OUT] 0]
        rect poly [expr {$x_keeper - [dict get $keeper_gate l] / 2.0}] [dict get $keeper_gate top] \
            [expr {$x_keeper + [dict get $keeper_gate l] / 2.0}] [dict get [lindex [gates $pull OUT] 0] bottom]
        set x_keeper_pad [expr {$x_keeper - 0.3}]
        set track [dict get $y [expr {$side < 0 ? "track_low" : "track_high"}]]
        polycon $x_keeper $y_sx -0.3
        mcon $x_keeper_pad $y_sx
        via1 $x_keeper_pad $y_sx
        wire m2 $x_keeper_pad $y_sx $x_keeper_pad $track 0.26
        via2 $x_keeper_pad $track
        wire m3 $x_keeper_pad $track [expr {-$x_outb}] $track 0.3
        via12 [expr {-$x_outb}] $track

        set follower_out [lindex [strips $follower OUT] 0]
        strap $follower_out "" $column_top
        via12 [dict get $follower_out x] $track

        # Follower drain down to the VDD rail in metal 2
        set follower_vdd [lindex [strips $follower VDD] 0]
        set x_follower_vdd [dict get $follower_vdd x]
        set y_follower_vdd [expr {[dict get $follower_vdd bottom] + 0.2}]
        strap $follower_vdd
        via1 $x_follower_vdd $y_follower_vdd
        wire m2 $x_follower_vdd $y_follower_vdd $x_follower_vdd [dict get $y vdd] 0.26
        via1 $x_follower_vdd [dict get $y vdd]
    }
    set flip 1

    # Rails: substrate taps under the core and over the upper nfets, the
    # n-well tap between the two pfet rows
    foreach row {vss_low vss_high} {
        set yr [dict get $y $row]
        tap p [expr {$edge - 0.17}] [expr {$yr - 0.17}] [expr {-$edge + 0.17}] [expr {$yr + 0.17}]
        wire m1 [expr {$edge - 0.17}] $yr [expr {-$edge + 0.17}] $yr 0.34
        for {set x [expr {$edge + 0.2}]} {$x < -$edge - 0.1} {set x [expr {$x + 0.5}]} {
            centred mcon $x $yr 0.17 0.17
        }
    }
    foreach x [list $edge [expr {-$edge}]] {
        tap p [expr {$x - 0.17}] [expr {[dict get $y vss_low] + 0.17}] [expr {$x + 0.17}] \
            [expr {[dict get $y vss_high] - 0.17}]
        wire m1 $x [dict get $y vss_low] $x [dict get $y vss_high] 0.34
        for {set yt [expr {[dict get $y vss_low] + 0.4}]} {$yt < [dict get $y vss_high] - 0.3} {set yt [expr {$yt + 0.5}]} {
            centred mcon $x $yt 0.17 0.17
        }
    }
    set yr [dict get $y vdd]
    set well_left [expr {$edge + 0.6}]
    tap n [expr {$well_left + 0.3}] [expr {$yr - 0.17}] [expr {-$well_left - 0.3}] [expr {$yr + 0.17}]
    wire m1 [expr {$well_left + 0.3}] $yr [expr {-$well_left - 0.3}] $yr 0.34
    for {set x [expr {$well_left + 0.5}]} {$x < -$well_left - 0.4} {set x [expr {$x + 0.5}]} {
        centred mcon $x $yr 0.17 0.17
    }
    rect nwell $well_left [expr {[dict get $y pfet_bottom] - 0.2}] [expr {-$well_left}] \
        [expr {[dict get $y upper_p_top] + 0.2}]

    pin VDD m1 -0.1 [expr {$yr - 0.1}] 0.1 [expr {$yr + 0.1}]
    pin VSS m1 -0.1 [expr {[dict get $y vss_low] - 0.1}] 0.1 [expr {[dict get $y vss_low] + 0.1}]

    # where the front end meets the core, left half
    return [dict create edge $edge left [expr {$edge - 0.17}] bottom [expr {[dict get $y vss_low] - 0.17}] \
        top [expr {[dict get $y vss_high] + 0.17}] vss [dict get $y vss_low] vdd $yr \
        x_input $x_input y_input [dict get $y input_contact]]
}

# The whole block: the core as drawn alone, and the front end under it. The
# core's gate pins become GP and GN, which the front end drives.
proc ::slicer_layout::build {sizes {form block}} {
    variable ports
    if {$form ni {block core}} {
        error "the layout draws the form block or core, got '$form'"
    }
    set frame [core $sizes]
    if {$form eq "core"} {
        return
    }
    set ports [lmap entry $ports {
        set gate [dict create INP GP INN GN]
        if {[dict exists $gate [lindex $entry 0]]} {
            lset entry 0 [dict get $gate [lindex $entry 0]]
        }
        set entry
    }]
    front::build $sizes $frame
}
