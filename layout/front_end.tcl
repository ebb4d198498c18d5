# Front end of the StrongARM slicer, drawn under the core: polarity switches,
# their gate drivers and the bias resistors on the centre line, a coupling
# capacitor a side

namespace eval ::slicer_layout::front {
    namespace path ::slicer_layout
    variable groups {switch polarity_n polarity_p}
    variable passives {coupling_w coupling_l bias_w bias_l bias_segments}

    # Rule-driven dimensions (um)
    variable centre_gap 0.4
    variable island_gap 0.45
    variable plate_gap 0.3
    variable plate_surround 0.2
    variable head 2.16
    variable head_gap 1.0
    variable row_pitch 1.0

    # Magic extracts an xhigh_po body 0.16 um longer than drawn
    variable body_trim 0.16
}

# Names of the right half
proc ::slicer_layout::front::named {net side} {
    if {$side < 0} {
        return $net
    }
    return [string map {INP INN CINP CINN GP GN BIASP BIASN} $net]
}

proc ::slicer_layout::front::via3 {x y} {
    centred m3 $x $y 0.5 0.5
    centred m4 $x $y 0.5 0.5
    centred via3 $x $y 0.32 0.32
}

# Stack from metal 1 to metal 4
proc ::slicer_layout::front::stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

proc ::slicer_layout::front::sizes_of {sizes} {
    variable groups
    variable passives
    ::feltslicer::sizes::require_front $sizes $groups $passives
    set fingers [dict get $sizes switch_nf]
    if {$fingers != int($fingers) || int($fingers) % 2 != 0 || $fingers < 2} {
        error "the switch island puts the coupled node on both ends, so switch_nf must be even, got $fingers"
    }
    set segments [dict get $sizes bias_segments]
    if {int($segments) % 2 != 0} {
        error "the resistor rows bring VCM and the coupled node to the centre line, so bias_segments must be even, got $segments"
    }
    if {[dict get $sizes switch_w] < 2.5} {
        error "the coupled-node bars cross the switch islands, so switch_w must be at least 2.5 um"
    }
    foreach group {polarity_n polarity_p} {
        if {[dict get $sizes ${group}_nf] != 1} {
            error "the floorplan draws $group as one finger, so ${group}_nf must be 1"
        }
    }
    if {[dict get $sizes polarity_n_l] != [dict get $sizes polarity_p_l]} {
        error "the polarity inverters share their gate lines, so polarity_n_l and polarity_p_l must be equal"
    }
    return $sizes
}

# One switch: the coupled node on the outer strips, the gate node on the
# strips between finger pairs
proc ::slicer_layout::front::switch_items {sizes coupled gate control} {
    set items [list [list strip $coupled]]
    set w [dict get $sizes switch_w]
    set l [dict get $sizes switch_l]
    for {set finger 0} {$finger < int([dict get $sizes switch_nf])} {incr finger} {
        lappend items [list gate $control $w $l nnfet] [list strip [expr {$finger % 2 ? $coupled : $gate}]]
    }
    return $items
}

# Front end under the core. frame gives the core's outer edge and substrate
# rail, its bottom and top, its VDD rail and the left input gate contact.
# Left half from the centre line outwards: the crossed switch (gate node GP,
# coupled node CINN), the straight one (GP, CINP), the capacitor. The
# inverters sit on the centre line under the switches, the resistor rows
# under everything.
proc ::slicer_layout::front::build {sizes frame} {
    variable centre_gap
    variable island_gap
    variable plate_gap
    variable plate_surround
    variable head
    variable head_gap
    variable row_pitch
    variable body_trim
    set sizes [sizes_of $sizes]
    dict with frame {}

    # x of the switch islands
    set crossed [switch_items $sizes CINN GP POLD]
    set straight [switch_items $sizes CINP GP POLB]
    set island_w [island_width $crossed]
    set crossed_left [expr {-$centre_gap - $island_w}]
    set straight_left [expr {$crossed_left - $island_gap - $island_w}]

    # The substrate column beside the islands is the core's edge column, or
    # further out where the islands are wider than the core
    set column [expr {min($edge, $straight_left - 0.35)}]
    set outside [expr {min($left, $column - 0.17)}]

    # y, top to bottom
    set switch_w [dict get $sizes switch_w]
    set y [dict create]
    dict set y gate_bar [expr {$bottom - 0.55}]
    dict set y switch_top [expr {[dict get $y gate_bar] - 0.45}]
    dict set y switch_bottom [expr {[dict get $y switch_top] - $switch_w}]
    dict set y bar_low [expr {[dict get $y switch_top] - 1.0}]
    dict set y bar_high [expr {[dict get $y switch_top] - 2.0}]
    dict set y control [expr {[dict get $y switch_bottom] - 0.375}]
    dict set y polb [expr {[dict get $y control] - 0.6}]
    dict set y tap [expr {[dict get $y polb] - 0.6}]
    dict set y n_top [expr {[dict get $y tap] - 0.6}]
    dict set y n_bottom [expr {[dict get $y n_top] - [dict get $sizes polarity_n_w]}]
    dict set y pol [expr {[dict get $y n_bottom] - 0.35}]
    dict set y feedback [expr {[dict get $y pol] - 0.5}]
    dict set y p_top [expr {[dict get $y feedback] - 0.35}]
    dict set y p_bottom [expr {[dict get $y p_top] - [dict get $sizes polarity_p_w]}]
    dict set y well_tap [expr {[dict get $y p_bottom] - 0.45}]
    dict set y well_bottom [expr {[dict get $y well_tap] - 0.35}]

    # Capacitor plates from the core's top down, beside the centre column
    set plate_w [dict get $sizes coupling_w]
    set plate_l [dict get $sizes coupling_l]

    # The capacitor keeps 1.34 um (capm.11) from the stacks' metal 3 pads
    set plate_right [expr {min($outside - $plate_gap, $straight_left - 1.305)}]
    set plate_left [expr {$plate_right - $plate_w - 2 * $plate_surround}]
    set plate_top $top
    set plate_bottom [expr {$plate_top - $plate_l - 2 * $plate_surround}]

    # Resistor rows, the coupled node's segment on top
    set segments [expr {int([dict get $sizes bias_segments])}]
    set body [expr {[dict get $sizes bias_l] - $body_trim}]
    set bias_w [dict get $sizes bias_w]
    dict set y rows [expr {min($plate_bottom - 0.6, [dict get $y well_tap] - 1.2) - $bias_w / 2.0}]
    set head_inner [expr {-$head_gap / 2.0}]
    set head_outer [expr {$head_inner - 2 * $head - $body}]
    set x_inner [expr {$head_inner - $head / 2.0}]
    set x_outer [expr {$head_outer + $head / 2.0}]

    foreach side {-1 1} {
        set ::slicer_layout::flip [expr {$side < 0 ? 1 : -1}]

        # Switch islands, strips strapped in metal 1
        set islands [list [island $straight_left [dict get $y switch_top] top $straight] \
            [island $crossed_left [dict get $y switch_top] top $crossed]]
        foreach isle $islands {
            foreach strip [dict get $isle strips] {
                if {[dict get $strip net] eq "GP"} {
                    strap $strip "" [dict get $y gate_bar]
                } else {
                    strap $strip
                }
            }
        }

        # GP: a metal 1 bar over the islands, and metal 2 up across the
        # substrate rail to the pair's gate contact
        set gate_strips [concat {*}[lmap isle $islands {strips $isle GP}]]
        set xs [concat $x_input [lmap strip $gate_strips {dict get $strip x}]]
        wire m1 [tcl::mathfunc::min {*}$xs] [dict get $y gate_bar] \
            [tcl::mathfunc::max {*}$xs] [dict get $y gate_bar] 0.23
        via1 $x_input [dict get $y gate_bar] horizontal
        wire m2 $x_input [dict get $y gate_bar] $x_input $y_input 0.26
        via1 $x_input $y_input horizontal

        # Coupled node: this side's plate in metal 4 across the centre line,
        # with a stack on each of its strips, the straight switch's here and
        # the crossed switch's on the far side. The two sides' bars run at
        # different heights.
        set bar [dict get $y [expr {$side < 0 ? "bar_low" : "bar_high"}]]
        set own [concat {*}[lmap strip [strips [lindex $islands 0] CINP] {dict get $strip x}]]
        set far [concat {*}[lmap strip [strips [lindex $islands 1] CINN] {expr {-[dict get $strip x]}}]]
        foreach x [concat $own $far] {
            stack $x $bar
        }
        wire m4 [expr {$plate_right - 0.6}] $bar [expr {[tcl::mathfunc::max {*}$far] + 0.22}] $bar 0.4
        pin [named CINP $side] m4 [expr {$plate_right - 0.1}] [expr {$bar - 0.1}] \
            [expr {$plate_right + 0.1}] [expr {$bar + 0.1}]

        # Switch gates joined under each island, the crossed switches' POLD
        # line straight across, the straight ones' POLB line under it
        set contacts {}
        foreach isle $islands {
            set gates [dict get $isle gates]
            set first [lindex $gates 0]
            set last [lindex $gates end]
            set bar_top [expr {[dict get $y switch_bottom] - 0.2}]
            set bar_bottom [expr {[dict get $y switch_bottom] - 0.55}]
            rect poly [expr {[dict get $first x] - [dict get $first l] / 2.0}] $bar_bottom \
                [expr {[dict get $last x] + [dict get $last l] / 2.0}] $bar_top
            foreach gate $gates {
                rect poly [expr {[dict get $gate x] - [dict get $gate l] / 2.0}] $bar_top \
                    [expr {[dict get $gate x] + [dict get $gate l] / 2.0}] [dict get $gate bottom]
            }
            set x_gate [dict get [lindex [strips $isle GP] 0] x]
            polycon $x_gate [dict get $y control]
            mcon $x_gate [dict get $y control]
            lappend contacts $x_gate
        }
        lassign $contacts x_straight x_crossed
        wire m1 $x_crossed [dict get $y control] [expr {-$x_crossed}] [dict get $y control] 0.23
        wire m1 $x_straight [dict get $y control] $x_straight [dict get $y polb] 0.23
        wire m1 $x_straight [dict get $y polb] [expr {-$x_straight}] [dict get $y polb] 0.23
        if {$side < 0} {
            pin POLD m1 [expr {$x_crossed + 0.3}] [expr {[dict get $y control] - 0.07}] \
                [expr {$x_crossed + 0.4}] [expr {[dict get $y control] + 0.07}]
            pin POLB m1 [expr {$x_straight + 0.3}] [expr {[dict get $y polb] - 0.07}] \
                [expr {$x_straight + 0.4}] [expr {[dict get $y polb] + 0.07}]
        }

        # Substrate tap row, joined to the core's substrate rail
        tap p [expr {$column - 0.17}] [expr {[dict get $y tap] - 0.17}] 0.0 [expr {[dict get $y tap] + 0.17}]
        wire m1 [expr {$column - 0.17}] [dict get $y tap] 0.0 [dict get $y tap] 0.34
        for {set x -0.25} {$x > $column + 0.1} {set x [expr {$x - 0.5}]} {
            centred mcon $x [dict get $y tap] 0.17 0.17
        }
        wire m1 $column $vss $edge $vss 0.34
        wire m1 $column $vss $column [dict get $y tap] 0.34

        # Capacitor: metal 3 bottom plate on the input, the top plate through
        # the capacitor contact to metal 4
        rect m3 $plate_left $plate_bottom $plate_right $plate_top
        set cap_left [expr {$plate_left + $plate_surround}]
        set cap_right [expr {$plate_right - $plate_surround}]
        set cap_bottom [expr {$plate_bottom + $plate_surround}]
        set cap_top [expr {$plate_top - $plate_surround}]
        rect mimcap $cap_left $cap_bottom $cap_right $cap_top
        rect mimcc [expr {$cap_left + 0.2}] [expr {$cap_bottom + 0.2}] \
            [expr {$cap_right - 0.2}] [expr {$cap_top - 0.2}]
        rect m4 [expr {$cap_left + 0.195}] [expr {$cap_bottom + 0.195}] \
            [expr {$cap_right - 0.195}] [expr {$cap_top - 0.195}]
        pin [named INP $side] m3 [expr {$plate_left + 0.1}] [expr {$plate_bottom + 0.1}] \
            [expr {$plate_left + 0.4}] [expr {$plate_bottom + 0.4}]

        # Resistor rows: the segments in series, turning at alternate ends,
        # so that VCM and the coupled node both end on the centre line
        for {set segment $segments} {$segment >= 1} {incr segment -1} {
            set row [expr {[dict get $y rows] - ($segments - $segment) * $row_pitch}]
            set half [expr {$bias_w / 2.0}]
            foreach x [list $head_inner [expr {$head_outer + $head}]] {
                rect xpc [expr {$x - $head}] [expr {$row - $half}] $x [expr {$row + $half}]
                centred mcon [expr {$x - $head / 2.0}] $row [expr {$head - 0.4}] 0.17
                centred m1 [expr {$x - $head / 2.0}] $row [expr {$head - 0.1}] [expr {max(0.25, $bias_w - 0.1)}]
            }
            rect xpres [expr {$head_inner - $head - $body}] [expr {$row - $half}] \
                [expr {$head_inner - $head}] [expr {$row + $half}]
            if {$segment < $segments} {
                set x [expr {$segment % 2 ? $x_outer : $x_inner}]
                wire m1 $x $row $x [expr {$row + $row_pitch}] 0.25
                pin [named BIASP$segment $side] m1 [expr {$x - 0.07}] [expr {$row + 0.3}] \
                    [expr {$x + 0.07}] [expr {$row + 0.4}]
            }
        }
        set row_top [dict get $y rows]
        set row_bottom [expr {$row_top - ($segments - 1) * $row_pitch}]
        wire m1 $x_inner $row_bottom 0.0 $row_bottom 0.25

        # The coupled node's segment to its plate in metal 4
        set drop [expr {$plate_right - 0.6}]
        stack $x_inner $row_top
        wire m4 $drop [expr {$plate_bottom + 0.6}] $drop $row_top 0.6
        wire m4 $drop $row_top $x_inner $row_top 0.44
    }
    set ::slicer_layout::flip 1
    pin VCM m1 -0.1 [expr {$row_bottom - 0.07}] 0.1 [expr {$row_bottom + 0.07}]

    inverters $sizes $y $vdd
}

# POL to POLB to POLD, on the centre line under the switches: the nfets on
# one island and the pfets on one under them, sharing the middle strips for
# VSS and VDD and their gate lines
proc ::slicer_layout::front::inverters {sizes y vdd} {
    set n_w [dict get $sizes polarity_n_w]
    set p_w [dict get $sizes polarity_p_w]
    set l [dict get $sizes polarity_n_l]
    set n_items [list [list strip POLB] [list gate POL $n_w $l nfet] [list strip VSS] \
        [list gate POLB $n_w $l nfet] [list strip POLD]]
    set p_items [list [list strip POLB] [list gate POL $p_w $l pfet] [list strip VDD] \
        [list gate POLB $p_w $l pfet] [list strip POLD]]
    set x0 [expr {-[island_width $n_items] / 2.0}]
    set nfets [island $x0 [dict get $y n_top] top $n_items]
    set pfets [island $x0 [dict get $y p_top] top $p_items]

    # Gate lines from island to island
    foreach gate [dict get $nfets gates] {
        rect poly [expr {[dict get $gate x] - $l / 2.0}] [dict get $y p_top] \
            [expr {[dict get $gate x] + $l / 2.0}] [dict get $gate bottom]
    }
    lassign [lmap gate [dict get $nfets gates] {dict get $gate x}] x_pol x_polb

    # Outputs: metal 1 columns joining the two islands, metal 2 up to the
    # switch gate lines
    set x_b [dict get [lindex [strips $nfets POLB] 0] x]
    set x_d [dict get [lindex [strips $nfets POLD] 0] x]
    foreach net {POLB POLD} {
        set upper [lindex [strips $nfets $net] 0]
        set lower [lindex [strips $pfets $net] 0]
        strap $upper [dict get $lower top]
        strap $lower
    }
    set y_via [expr {[dict get $y n_bottom] + $n_w / 2.0}]
    foreach x [list $x_b $x_d] target [list [dict get $y polb] [dict get $y control]] {
        via1 $x $y_via
        wire m2 $x $y_via $x $target 0.26
        via1 $x $target
    }

    # POL in from the left in local interconnect; POLB fed back to the
    # second gate
    polycon_flat $x_pol [dict get $y pol]
    set x_port [expr {$x0 - 0.5}]
    wire li $x_pol [dict get $y pol] $x_port [dict get $y pol] 0.17
    mcon $x_port [dict get $y pol]
    centred m1 $x_port [dict get $y pol] 0.3 0.4
    pin POL m1 [expr {$x_port - 0.1}] [expr {[dict get $y pol] - 0.1}] \
        [expr {$x_port + 0.1}] [expr {[dict get $y pol] + 0.1}]
    polycon_flat $x_polb [dict get $y feedback]
    wire li $x_polb [dict get $y feedback] $x_b [dict get $y feedback] 0.17
    mcon_flat $x_b [dict get $y feedback]

    # VSS strip up to the tap row, VDD strip down to the well tap, and VDD
    # in metal 2 on the centre line from the core's rail
    set vss [lindex [strips $nfets VSS] 0]
    rect li -0.085 [dict get $vss top] 0.085 [dict get $y tap]
    set vdd_strip [lindex [strips $pfets VDD] 0]
    rect li -0.085 [dict get $y well_tap] 0.085 [dict get $vdd_strip bottom]
    set tap_half [expr {-$x0 + 0.2}]
    tap n [expr {-$tap_half}] [expr {[dict get $y well_tap] - 0.17}] $tap_half [expr {[dict get $y well_tap] + 0.17}]
    wire m1 [expr {-$tap_half}] [dict get $y well_tap] $tap_half [dict get $y well_tap] 0.34
    centred mcon 0.0 [dict get $y well_tap] 0.17 0.17
    via1 0.0 [dict get $y well_tap] horizontal
    via1 0.0 $vdd horizontal
    wire m2 0.0 $vdd 0.0 [dict get $y well_tap] 0.2
    rect nwell [expr {-$tap_half - 0.2}] [dict get $y well_bottom] [expr {$tap_half + 0.2}] \
        [expr {[dict get $y p_top] + 0.2}]
}
