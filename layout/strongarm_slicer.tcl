# Magic layout generator of the StrongARM slicer, painted as shared-diffusion rows

namespace eval ::slicer_layout {
    variable unit 200.0
    variable flip 1
    variable ports {}
    variable groups {input tail latch_n latch_p precharge buffer_p buffer_n pull_n keeper_p keeper_n}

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
    foreach entry $ports {
        lassign $entry name layer x1 y1 x2 y2
        box values [grid [expr {min($x1, $x2)}]] [grid $y1] [grid [expr {max($x1, $x2)}]] [grid $y2]
        label $name c $layer
        if {$name in {INP INN CLK OUT OUTB VDD VSS}} {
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
# column and local interconnect over it.
proc ::slicer_layout::island {x y align items} {
    variable endcap
    set diffusion [expr {[string match n* [lindex $items 1 4]] ? "ndiff" : "pdiff"}]
    set contact [expr {$diffusion eq "ndiff" ? "ndiffc" : "pdiffc"}]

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
    foreach group {latch_n latch_p precharge buffer_n buffer_p pull_n keeper_n keeper_p} {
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

# The whole block

proc ::slicer_layout::build {sizes} {
    variable flip
    variable ports
    variable diff_gap
    variable strip
    set ports {}
    set size [sizes_of $sizes]

    # Core row, left half from the outer end: the tail finger, the input
    # fingers with TAIL and P strips in turn, and the latch nfet on the last
    # P strip, so P needs no wire between the pair and the latch.
    set core [list [list strip VSS] [gate CLK $size tail nfet] [list strip TAIL]]
    set fingers [expr {int([dict get $size input nf])}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lappend core [gate INP $size input nfet] [list strip [expr {$finger % 2 ? "TAIL" : "P"}]]
    }
    lappend core [gate Y $size latch_n nfet] [list strip X]

    # Buffer nfet between the core and the output latch, SX on the centre side
    set buffer_n [list [list strip VSS] [gate X $size buffer_n nfet] [list strip SX]]

    # Pfet row: precharge of P, latch pfet on the latch nfet's gate line,
    # precharge of X, and the buffer pfet on the buffer nfet's gate line
    set pfets [list [list strip P] [gate CLK $size precharge pfet] [list strip VDD] \
        [gate Y $size latch_p pfet] [list strip X] [gate CLK $size precharge pfet]]
    set buffer_p [list [gate X $size buffer_p pfet] [list strip SX]]

    # Output latch on the centre line: keeper and pull-down nfets in the core
    # row, the pull-downs sharing the ground strip on the centre line, and the
    # keeper pfets over the keeper nfets in the pfet row
    set keepers [list [list strip VDD] [gate OUT $size keeper_p pfet] [list strip OUTB]]
    set pulls [list [list strip VSS] [gate OUT $size keeper_n nfet] [list strip OUTB] \
        [gate SX $size pull_n nfet] [list strip VSS]]

    # x positions, left half, from the centre line outwards
    if {[dict get $size keeper_n l] != [dict get $size keeper_p l]} {
        error "the keeper nfet and pfet share a gate line, so keeper_n_l and keeper_p_l must be equal"
    }
    set centre_strip [expr {$strip + 0.06}]
    lset pulls end [list strip VSS $centre_strip]
    set pull_left [expr {-$centre_strip / 2.0 - [offset $pulls 4]}]
    set keeper_left $pull_left
    set x_keeper [expr {$pull_left + $strip + [dict get $size keeper_n l] / 2.0}]

    set buffer_n_width [island_width $buffer_n]
    set buffer_left [expr {$pull_left - 2 * $diff_gap - $buffer_n_width}]
    set x_buffer [expr {$buffer_left + $strip + [dict get $size buffer_n l] / 2.0}]
    # The latch gate line sits as close to the buffer as both rows allow.
    # The pfet row's VDD strip before the buffer takes up the difference.
    lappend pfets [list strip VDD] {*}$buffer_p
    set latch_p_at [offset $pfets 3]
    set vdd_at [offset $pfets 6]
    set vdd_min [expr {[offset $pfets 7] - $vdd_at}]
    set x_latch [expr {min($buffer_left - $diff_gap - $strip - [dict get $size latch_n l] / 2.0, \
        $x_buffer - [dict get $size buffer_p l] / 2.0 - $vdd_min - ($vdd_at - $latch_p_at) \
        + [dict get $size latch_p l] / 2.0)}]
    set core_right [expr {$x_latch + [dict get $size latch_n l] / 2.0 + $strip}]
    set core_left [expr {$core_right - [island_width $core]}]
    set x_x [expr {$core_right - $strip / 2.0}]

    # The pfet row's P strip sits over a P strip of the core, so P runs
    # straight up in metal 1
    set natural [expr {$x_latch - [dict get $size latch_p l] / 2.0 - $latch_p_at + $strip / 2.0}]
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
    set vdd_inner [expr {[offset $pfets 3] - [offset $pfets 2] + $natural - $x_p_core}]
    lset pfets 2 [list strip VDD $vdd_inner]
    set latch_p_at [offset $pfets 3]
    set vdd_at [offset $pfets 6]

    set pfet_left [expr {$x_latch - $latch_p_at - [dict get $size latch_p l] / 2.0}]
    set vdd_width [expr {$x_buffer - [dict get $size buffer_p l] / 2.0 - $pfet_left - $vdd_at}]
    lset pfets 6 [list strip VDD $vdd_width]


    # y positions, bottom to top
    set input_w [dict get $size input w]
    set core_top [expr {max($input_w, [dict get $size latch_n w])}]
    set y [dict create]
    dict set y vss_low -1.8
    dict set y input_contact -0.9
    dict set y tail_bar -0.35
    dict set y p_bar [expr {$input_w + 0.3}]
    dict set y feed [expr {$core_top + 0.36}]
    dict set y tail_contact [expr {$input_w + 0.4}]
    dict set y cross_left -0.4
    dict set y cross_low -0.85
    dict set y tail_link -1.3
    set pfet_w [expr {max([dict get $size precharge w], [dict get $size latch_p w], [dict get $size buffer_p w])}]
    set pfet_top [expr {$core_top + 0.75 + $pfet_w}]
    dict set y pfet_top $pfet_top
    dict set y pfet_w $pfet_w
    dict set y clock [expr {$pfet_top + 0.52}]
    dict set y vdd [expr {$pfet_top + 1.12}]
    dict set y vss_high [expr {[dict get $y vdd] + 0.9}]
    dict set y keeper_left $keeper_left

    # Output latch crossings and pull-down gate contact, beside the core
    set keeper_n_top [dict get $size keeper_n w]
    dict set y out_left [expr {$keeper_n_top + 0.36}]
    dict set y out_right [expr {$keeper_n_top + 0.81}]
    dict set y pull_contact [expr {max([dict get $size pull_n w] + 0.36, [dict get $y out_right] + 0.5)}]
    if {[dict get $y pull_contact] + 0.32 > $pfet_top - [dict get $size keeper_p w]} {
        error "the output latch crossings do not fit under the keeper pfets"
    }

    set rows [dict create]
    foreach side {-1 1} {
        set flip [expr {$side < 0 ? 1 : -1}]
        dict set rows $side core [island $core_left 0.0 bottom $core]
        dict set rows $side buffer [island $buffer_left $core_top top $buffer_n]
        dict set rows $side pfet [island $pfet_left $pfet_top top $pfets]
        dict set rows $side keeper [island $keeper_left $pfet_top top $keepers]
        dict set rows $side pull [island $pull_left 0.0 bottom $pulls]
    }

    route $size $rows $y [dict create x_buffer $x_buffer x_x $x_x x_latch $x_latch \
        x_keeper $x_keeper core_left $core_left]
}

proc ::slicer_layout::route {size rows y at} {
    variable flip
    dict with at {}
    set input_w [dict get $size input w]
    set core_top [expr {max($input_w, [dict get $size latch_n w])}]
    set edge [expr {$core_left - 0.6}]

    foreach side {-1 1} {
        set flip [expr {$side < 0 ? 1 : -1}]
        set core [dict get $rows $side core]
        set buffer [dict get $rows $side buffer]
        set pfet [dict get $rows $side pfet]
        set keeper [dict get $rows $side keeper]
        set pull [dict get $rows $side pull]
        set name [list apply {{side net} {::slicer_layout::mirror_net $net $side}} $side]

        # Supply strips to the rails in local interconnect
        foreach strip [strips $buffer VSS] {
            rect li [expr {[dict get $strip x] - 0.085}] [dict get $y vss_low] \
                [expr {[dict get $strip x] + 0.085}] [dict get $strip top]
        }
        foreach strip [strips $pfet VDD] {
            rect li [expr {[dict get $strip x] - 0.085}] [dict get $strip bottom] \
                [expr {[dict get $strip x] + 0.085}] [dict get $y vdd]
        }
        foreach strip [strips $keeper VDD] {
            rect li [expr {[dict get $strip x] - 0.085}] [dict get $strip bottom] \
                [expr {[dict get $strip x] + 0.085}] [dict get $y vdd]
        }
        foreach strip [strips $pull VSS] {
            strap $strip [dict get $y vss_low]
        }

        # TAIL strips strapped in metal 1 down to a bar under the core, which
        # joins the two halves
        set tails [strips $core TAIL]
        foreach strip $tails {
            strap $strip [expr {[dict get $y tail_bar] - 0.085}]
        }
        set x_tail_end [dict get [lindex $tails end] x]
        wire m1 [dict get [lindex $tails 0] x] [dict get $y tail_bar] $x_tail_end [dict get $y tail_bar] 0.17
        wire m1 $x_tail_end [dict get $y tail_bar] $x_tail_end [dict get $y tail_link] 0.17
        via1 $x_tail_end [dict get $y tail_link] horizontal
        via2 $x_tail_end [dict get $y tail_link]
        wire m3 $x_tail_end [dict get $y tail_link] 0.0 [dict get $y tail_link] 0.3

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
        set x_p [dict get [lindex [strips $pfet P] 0] x]
        set pfet_p [lindex [strips $pfet P] 0]
        strap $pfet_p [dict get $y p_bar]
        wire m1 [expr {min($x_p, [dict get [lindex $ps 0] x])}] [dict get $y p_bar] \
            [expr {max($x_p, [dict get [lindex $ps end] x])}] [dict get $y p_bar] 0.23
        pin [{*}$name P] m1 [expr {$x_p - 0.07}] [expr {$input_w + 0.2}] \
            [expr {$x_p + 0.07}] [expr {$input_w + 0.3}]

        # X from the core strip up to the pfet strip in metal 1
        set core_x [lindex [strips $core X] 0]
        set pfet_x [lindex [strips $pfet X] 0]
        set x_low [expr {[dict get $core_x top] - 0.1}]
        set x_high [expr {[dict get $pfet_x bottom] + 0.1}]
        set x_pfet [dict get $pfet_x x]
        set x_jog [expr {$core_top + 0.3}]
        strap $core_x

        # Under the core, X leaves its strip towards the centre before it
        # drops to the crossings, away from the gate line beside it
        set x_drop [expr {$x_x + 0.4}]
        wire m1 $x_x [dict get $core_x bottom] $x_x -0.25 0.17
        wire m1 $x_x -0.25 $x_drop -0.25 0.17
        wire m1 $x_drop -0.25 $x_drop [expr {[dict get $y cross_low] - 0.1}] 0.17
        strap $pfet_x
        wire m1 $x_x $x_low $x_x $x_jog 0.17
        wire m1 $x_x $x_jog $x_pfet $x_jog 0.17
        wire m1 $x_pfet $x_jog $x_pfet $x_high 0.17
        pin [{*}$name X] m1 [expr {$x_x - 0.07}] [expr {$core_top + 0.1}] [expr {$x_x + 0.07}] [expr {$core_top + 0.2}]

        # Latch gate line: poly from the latch nfet to the latch pfet, and its
        # contact to the far side's X strip by a metal 2 crossing under the
        # core. The two halves cross at different heights, and both X straps
        # reach down alike.
        set latch_gate [lindex [gates $core Y] 0]
        set cross [dict get $y [expr {$side < 0 ? "cross_left" : "cross_low"}]]
        rect poly [expr {$x_latch - [dict get $latch_gate l] / 2.0}] $cross \
            [expr {$x_latch + [dict get $latch_gate l] / 2.0}] [dict get [lindex [gates $pfet Y] 0] bottom]
        polycon $x_latch $cross -0.3
        set x_pad [expr {$x_latch - 0.25}]
        mcon $x_pad $cross
        via1 $x_pad $cross
        wire m2 $x_pad $cross [expr {-$x_drop}] $cross 0.14
        via1 [expr {-$x_drop}] $cross

        # Buffer gate line, fed from X in metal 1
        set buffer_gate [lindex [gates $buffer X] 0]
        rect poly [expr {$x_buffer - [dict get $buffer_gate l] / 2.0}] [dict get $buffer_gate top] \
            [expr {$x_buffer + [dict get $buffer_gate l] / 2.0}] [dict get [lindex [gates $pfet X] 0] bottom]
        set x_feed [expr {$x_buffer - 0.25}]
        polycon $x_buffer [dict get $y feed] -0.3
        mcon $x_feed [dict get $y feed]
        wire m1 $x_x [dict get $y feed] $x_feed [dict get $y feed] 0.17

        # SX from the buffer nfet up to the buffer pfet in metal 1
        set core_sx [lindex [strips $buffer SX] 0]
        set pfet_sx [lindex [strips $pfet SX] 0]
        set x_sx [dict get $core_sx x]
        set sx_low [expr {[dict get $core_sx top] - 0.1}]
        set sx_high [expr {[dict get $pfet_sx bottom] + 0.1}]
        strap $core_sx
        strap $pfet_sx
        wire m1 $x_sx $sx_low $x_sx $sx_high 0.17
        pin [{*}$name SX] m1 [expr {$x_sx - 0.07}] [expr {$sx_high - 0.3}] [expr {$x_sx + 0.07}] [expr {$sx_high - 0.2}]

        # Pull-down gate from the SX column in metal 2, beside the core
        set pull_gate [lindex [gates $pull SX] 0]
        set x_pull [dict get $pull_gate x]
        set y_pull [dict get $y pull_contact]
        rect poly [expr {$x_pull - [dict get $pull_gate l] / 2.0}] [dict get $pull_gate top] \
            [expr {$x_pull + [dict get $pull_gate l] / 2.0}] $y_pull
        set x_pull_pad [expr {$x_pull + 0.05}]
        polycon $x_pull $y_pull 0.05
        mcon $x_pull_pad $y_pull
        via1 $x_pull_pad $y_pull
        rect m1 [expr {$x_sx - 0.13}] [dict get $core_sx bottom] [expr {$x_sx + 0.13}] [expr {$y_pull + 0.18}]
        via1 $x_sx $y_pull
        wire m2 $x_sx $y_pull $x_pull_pad $y_pull 0.14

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

        # Precharge gates on a poly bar over the pfet row, contact over X
        set precharges [gates $pfet CLK]
        set bar_low [expr {[dict get $y clock] - 0.1}]
        foreach gate $precharges {
            rect poly [expr {[dict get $gate x] - [dict get $gate l] / 2.0}] [dict get $gate top] \
                [expr {[dict get $gate x] + [dict get $gate l] / 2.0}] $bar_low
        }
        rect poly [expr {[dict get [lindex $precharges 0] x] - [dict get [lindex $precharges 0] l] / 2.0}] $bar_low \
            [expr {[dict get [lindex $precharges end] x] + [dict get [lindex $precharges end] l] / 2.0}] \
            [expr {$bar_low + 0.2}]
        polycon $x_pfet [expr {$bar_low + 0.165}]
        mcon $x_pfet [expr {$bar_low + 0.165}]
        wire m1 $x_tail [dict get $y clock] 0.0 [dict get $y clock] 0.17

        # Output latch. OUTB from the nfet strip up to the keeper pfet strip in
        # metal 1; each keeper gate line crosses to the far side's strip in
        # metal 2 beside the core, the two halves at different heights.
        set keeper_outb [lindex [strips $keeper OUTB] 0]
        set pull_outb [lindex [strips $pull OUTB] 0]
        set x_outb [dict get $keeper_outb x]
        set outb_low [expr {[dict get $pull_outb bottom] + 0.145}]
        set outb_high [expr {[dict get $keeper_outb bottom] + 0.145}]
        mcon [dict get $pull_outb x] $outb_low
        mcon [dict get $keeper_outb x] $outb_high
        set x_low_strip [dict get $pull_outb x]
        rect m1 [expr {min($x_low_strip - 0.115, $x_outb - 0.085)}] [expr {$outb_low - 0.145}] \
            [expr {max($x_low_strip + 0.115, $x_outb + 0.085)}] [expr {max($outb_low + 0.35, [dict get $y out_left])}]
        wire m1 $x_outb [expr {$outb_low + 0.25}] $x_outb $outb_high 0.17
        pin [{*}$name OUTB] m1 [expr {$x_outb - 0.07}] [expr {$core_top + 0.1}] \
            [expr {$x_outb + 0.07}] [expr {$core_top + 0.2}]

        set keeper_gate [lindex [gates $keeper OUT] 0]
        set out_cross [dict get $y [expr {$side < 0 ? "out_left" : "out_right"}]]
        rect poly [expr {$x_keeper - [dict get $keeper_gate l] / 2.0}] [dict get [lindex [gates $pull OUT] 0] top] \
            [expr {$x_keeper + [dict get $keeper_gate l] / 2.0}] [dict get $keeper_gate bottom]
        polycon [expr {$x_keeper - 0.05}] $out_cross -0.3
        set x_out_pad [expr {$x_keeper - 0.3}]
        mcon $x_out_pad $out_cross
        via1 $x_out_pad $out_cross
        wire m2 $x_out_pad $out_cross [expr {-$x_outb}] $out_cross 0.14
        via1 [expr {-$x_outb}] $out_cross
    }
    set flip 1

    # Rails: substrate taps under the core and over the n-well, the n-well
    # tap over the pfet row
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
    }
    set yr [dict get $y vdd]
    set well_left [expr {$edge + 0.6}]
    tap n [expr {$well_left + 0.3}] [expr {$yr - 0.17}] [expr {-$well_left - 0.3}] [expr {$yr + 0.17}]
    wire m1 [expr {$well_left + 0.3}] $yr [expr {-$well_left - 0.3}] $yr 0.34
    for {set x [expr {$well_left + 0.5}]} {$x < -$well_left - 0.4} {set x [expr {$x + 0.5}]} {
        centred mcon $x $yr 0.17 0.17
    }
    set well_top [expr {$yr + 0.45}]
    rect nwell $well_left [expr {[dict get $y pfet_top] - [dict get $y pfet_w] - 0.2}] [expr {-$well_left}] $well_top
    set keeper_edge [expr {[dict get $y keeper_left] - 0.2}]
    rect nwell $keeper_edge [expr {[dict get $y pfet_top] - [dict get $size keeper_p w] - 0.2}] [expr {-$keeper_edge}] $well_top

    pin VDD m1 -0.1 [expr {$yr - 0.1}] 0.1 [expr {$yr + 0.1}]
    pin VSS m1 -0.1 [expr {[dict get $y vss_low] - 0.1}] 0.1 [expr {[dict get $y vss_low] + 0.1}]
}
