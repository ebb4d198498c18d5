# Step 3: the input pair, latch and tail from the step 2 table, the design
# input and the locked rows, with no simulation

namespace eval ::feltslicer::size {
    # each interval of the table's grid is split into this many steps
    variable divisions 2

    # chosen sizes are rounded to this grid, um
    variable snap 0.01

    # locked rows the acceptance predicts, and the figure of each
    variable rows {delay tdec_ps energy decision_fj noise vn_mv offset_residual coverage}
}

# Inputs

# Design input, table and limits, checked against each other: the table was
# made with the design input's fixed sizes, holds every locked corner at every
# one of its points, and the design input's budget holds
proc ::feltslicer::size::inputs {design table limits} {
    foreach path [list $design $table $limits] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    lassign [::feltslicer::sizes::design $design] fixed targets

    set made [::feltslicer::characterise::fixed $table]
    dict for {name value} $fixed {
        if {$name in $::feltslicer::sizes::front_end} {
            continue
        }
        if {[string match unit_* $name] && ![dict exists $made $name]} {
            error "$table was made without the trim unit finger; characterise again"
        }
        if {![dict exists $made $name]} {
            error "$table was made without $name, which the design input gives as $value; characterise again"
        }
        if {[dict get $made $name] != $value} {
            error "$table was made with $name [dict get $made $name], the design input gives $value; characterise again"
        }
    }
    dict for {name value} $made {
        if {![dict exists $fixed $name]} {
            error "$table was made with $name $value, which the design input does not give; characterise again"
        }
    }

    set corners [::feltslicer::bench::corners $limits]
    set table_rows [::feltslicer::characterise::read $table $limits]
    complete $table_rows $corners $table

    return [dict create fixed $fixed targets $targets corners $corners table $table_rows \
        index [::feltslicer::characterise::index $table_rows] \
        budgets [budgets $targets] limits [limits $limits]]
}

# Every point of the table at every corner, so corners are compared size for
# size and a size is never predicted at a corner the table lacks
proc ::feltslicer::size::complete {rows corners path} {
    variable ::feltslicer::characterise::swept
    set points [dict create]
    foreach row $rows {
        dict set points [lmap parameter $swept {dict get $row $parameter}] [dict get $row corner] 1
    }
    dict for {point present} $points {
        foreach corner $corners {
            set name [dict get $corner name]
            if {![dict exists $present $name]} {
                set label [join [lmap parameter $swept value $point {format "%s %s" $parameter $value}] ", "]
                error "$path has no row at corner $name for $label"
            }
        }
    }
}

# Step 1 budgets at the pins from the design input's BER and eye, and the
# largest trim unit the residual budget allows
proc ::feltslicer::size::budgets {targets} {
    set options [dict create ber [dict get $targets ber] modulation qpsk \
        eye-mv [dict get $targets eye_mv] peak-snr-db "" \
        noise-mv [dict get $targets noise_mv] offset-mv [dict get $targets offset_mv]]
    lassign [::feltslicer::budget::run $options] figures failure
    if {$failure ne ""} {
        error "the design input's budget does not hold: $failure"
    }
    set unit [expr {2.0 * ([dict get $targets offset_mv] - [dict get $targets vote_margin_mv])}]
    if {$unit <= 0} {
        error "the offset budget [dict get $targets offset_mv] mV leaves no trim unit past the vote margin\
            [dict get $targets vote_margin_mv] mV"
    }
    return [dict create noise_mv [dict get $targets noise_mv] offset_mv [dict get $targets offset_mv] \
        unit_mv $unit q [dict get $figures q]]
}

# Locked limits of the rows the acceptance predicts, each a max
proc ::feltslicer::size::limits {path} {
    variable rows
    set found [dict create]
    foreach table [::feltslicer::bench::tables $path spec] {
        if {![dict exists $table name]} {
            error "$path: a spec row has no name"
        }
        set name [dict get $table name]
        if {[dict exists $rows $name]} {
            if {![dict exists $table max]} {
                error "$path: the $name row has no max"
            }
            dict set found $name [dict get $table max]
        }
    }
    foreach name [dict keys $rows] {
        if {![dict exists $found $name]} {
            error "$path has no $name row"
        }
    }
    return $found
}

# Candidates

# The table's grid values of each swept size, split into steps, with the
# tail no wider than the input as the table holds it
proc ::feltslicer::size::lattice {rows} {
    variable ::feltslicer::characterise::swept
    variable divisions
    variable snap
    set axes [dict create]
    foreach parameter $swept {
        set grid [lsort -real -unique [lmap row $rows {dict get $row $parameter}]]
        set values [list [lindex $grid 0]]
        foreach low [lrange $grid 0 end-1] high [lrange $grid 1 end] {
            for {set step 1} {$step <= $divisions} {incr step} {
                set value [expr {$low + ($high - $low) * $step / double($divisions)}]
                lappend values [format %.4g [expr {round($value / $snap) * $snap}]]
            }
        }
        dict set axes $parameter [lsort -real -unique $values]
    }

    set candidates [::feltslicer::characterise::combinations $axes $swept]
    return [lmap candidate $candidates {
        expr {[dict get $candidate tail_w] > [dict get $candidate input_w] ? [continue] : $candidate}
    }]
}

# Prediction

# Every figure of the block at the sizes and each corner, at the pins: the
# predicted delay, energy, noise and offset sigma, and the trim unit at each
# finger length of the table. A size the table or the wiring fit cannot
# serve comes back as an error.
proc ::feltslicer::size::predict {sizes inputs} {
    variable ::feltslicer::characterise::units
    set gain [dict get $inputs targets coupling_gain]
    set prepared [::feltslicer::predict::prepare [::feltslicer::netlist::core $sizes] $sizes fit]
    set figures [dict create]
    foreach corner [dict get $inputs corners] {
        set name [dict get $corner name]
        set result [::feltslicer::predict::at $prepared $sizes [dict get $inputs index] $corner 1 $gain]
        dict for {column value} [::feltslicer::characterise::interpolate [dict get $inputs index] $sizes $name $units] {
            dict set result $column [expr {$value / $gain}]
        }
        dict set figures $name $result
    }
    return [coverage $figures $inputs]
}

# The trim unit length whose 15 units cover 3.5 sigma at every corner best.
# The largest unit over the corners is taken at the limit the residual
# budget allows, and the others in the table's ratio to it, because the
# trim sets the finger's width for that limit and a finger's current and
# channel charge both scale with its width. A length whose unit moves the
# wrong way at a corner is not used. coverage is 3.5 sigma over what 15
# units reach, so 1 is the limit; with no usable length it is infinite.
proc ::feltslicer::size::coverage {figures inputs} {
    variable ::feltslicer::characterise::lengths
    set targets [dict get $inputs targets]
    set limit [dict get $inputs budgets unit_mv]
    set best ""
    foreach length $lengths {
        set values [lmap result [dict values $figures] {dict get $result unit_mv_$length}]
        if {[tcl::mathfunc::min {*}$values] <= 0} {
            continue
        }
        set largest [tcl::mathfunc::max {*}$values]
        set worst 0.0
        dict for {name result} $figures {
            set unit [expr {$limit * [dict get $result unit_mv_$length] / $largest}]
            set reach [expr {[dict get $targets trim_units] * $unit}]
            set worst [expr {max($worst, [dict get $targets coverage_sigma] * [dict get $result offset_sigma_mv] / $reach)}]
        }
        if {$best eq "" || $worst < $least} {
            set best $length
            set least $worst
            set top $largest
        }
    }
    dict for {name result} $figures {
        if {$best eq ""} {
            dict set figures $name unit_l ""
            dict set figures $name unit_mv 0.0
            dict set figures $name sigma_bound_mv 0.0
            dict set figures $name coverage Inf
            continue
        }
        set unit [expr {$limit * [dict get $result unit_mv_$best] / $top}]
        set reach [expr {[dict get $targets trim_units] * $unit / [dict get $targets coverage_sigma]}]
        dict set figures $name unit_l $best
        dict set figures $name unit_mv $unit
        dict set figures $name sigma_bound_mv $reach
        dict set figures $name coverage [expr {[dict get $result offset_sigma_mv] / $reach}]
    }
    return $figures
}

# Corners

# Corner with the largest figure, from a dict of corner to figures. least 1
# takes the smallest.
proc ::feltslicer::size::pick {figures figure {least 0}} {
    set chosen ""
    dict for {name result} $figures {
        if {![dict exists $result $figure]} {
            error "no $figure at corner $name"
        }
        set value [dict get $result $figure]
        if {![::feltslicer::runner::number $value]} {
            error "the $figure at $name is not a number: '$value'"
        }
        if {$chosen eq "" || ($least ? $value < $best : $value > $best)} {
            set chosen $name
            set best $value
        }
    }
    if {$chosen eq ""} {
        error "no corner to compare"
    }
    return $chosen
}

# The slowest, noisiest and hungriest corner of one candidate, from its
# predicted figures
proc ::feltslicer::size::corners {figures} {
    return [dict create \
        slowest [pick $figures tdec_ps] \
        noisiest [pick $figures vn_mv] \
        hungriest [pick $figures decision_fj]]
}

# Search

# Constraints of one candidate at its slowest, noisiest and hungriest
# corners, as name to {value limit corner}; coverage is checked at every
# corner
proc ::feltslicer::size::constraints {figures inputs} {
    set chosen [corners $figures]
    set targets [dict get $inputs targets]
    set slowest [dict get $chosen slowest]
    set noisiest [dict get $chosen noisiest]
    set hungriest [dict get $chosen hungriest]
    set worst ""
    dict for {name result} $figures {
        if {$worst eq "" || [dict get $result coverage] > [dict get $figures $worst coverage]} {
            set worst $name
        }
    }
    return [dict create \
        delay [list [dict get $figures $slowest tdec_ps] [dict get $targets delay_ps] $slowest] \
        energy [list [dict get $figures $hungriest decision_fj] [dict get $targets energy_fj] $hungriest] \
        noise [list [dict get $figures $noisiest vn_mv] [dict get $inputs budgets noise_mv] $noisiest] \
        coverage [list [dict get $figures $worst coverage] 1.0 $worst]]
}

proc ::feltslicer::size::failing {constraints} {
    set names {}
    dict for {name constraint} $constraints {
        lassign $constraint value limit
        if {$value > $limit} {
            lappend names $name
        }
    }
    return $names
}

# Least energy at the hungriest corner among the candidates that meet every
# constraint; ties go to the first in lattice order. With none, the error
# names the constraint that stands alone in the way, with the best figure
# the candidates meeting the others reach.
proc ::feltslicer::size::search {inputs} {
    set fixed [dict get $inputs fixed]
    set candidates [lattice [dict get $inputs table]]
    set weighed 0
    set best ""
    set alone [dict create]
    set evaluated {}
    foreach candidate $candidates {
        set sizes [dict merge $fixed $candidate]
        # the table holds no 2.0 um tail beside 1.6 um input fingers, so the
        # cells that need one cannot be interpolated; any other error stops
        if {[catch {predict $sizes $inputs} figures]} {
            if {[string match "the table has no point at *" $figures]} {
                continue
            }
            error "candidate [join $candidate { }]: $figures"
        }
        incr weighed
        set constraints [constraints $figures $inputs]
        set failed [failing $constraints]
        lappend evaluated [list $candidate $constraints $failed]
        if {[llength $failed] == 1} {
            set name [lindex $failed 0]
            set value [lindex [dict get $constraints $name] 0]
            if {![dict exists $alone $name] || $value < [lindex [dict get $alone $name] 0]} {
                dict set alone $name [list $value {*}[lrange [dict get $constraints $name] 1 2]]
            }
        }
        if {[llength $failed]} {
            continue
        }
        set energy [lindex [dict get $constraints energy] 0]
        if {$best eq "" || $energy < [dict get $best energy]} {
            set best [dict create sizes $candidate figures $figures constraints $constraints energy $energy]
        }
    }
    if {!$weighed} {
        error "no candidate size can be predicted from the table and the wiring fit"
    }
    if {$best eq ""} {
        set reasons {}
        dict for {name found} $alone {
            lassign $found value limit corner
            lappend reasons "$name: the candidates that meet every other constraint reach\
                [describe $name $value] at best at $corner, against [describe $name $limit]"
        }
        if {![llength $reasons]} {
            set reasons [list "no single constraint stands alone in the way; every candidate fails two or more"]
        }
        error "no candidate of $weighed meets every constraint; binding [join $reasons {; }]"
    }

    # binding: the constraint most often failed alone by a cheaper candidate
    set counts [dict create]
    foreach item $evaluated {
        lassign $item candidate constraints failed
        if {[llength $failed] == 1 && [lindex [dict get $constraints energy] 0] < [dict get $best energy]} {
            dict incr counts [lindex $failed 0]
        }
    }
    set binding ""
    dict for {name count} $counts {
        if {$binding eq "" || $count > [dict get $counts $binding]} {
            set binding $name
        }
    }
    dict set best binding $binding
    dict set best cheaper [expr {$binding eq "" ? 0 : [dict get $counts $binding]}]
    dict set best weighed $weighed
    dict set best candidates [llength $candidates]
    dict set best points [llength [dict get $inputs table]]
    return $best
}

proc ::feltslicer::size::describe {name value} {
    switch -- $name {
        delay {return [format "%.0f ps" $value]}
        energy {return [format "%.0f fJ" $value]}
        noise {return [format "%.3f mV" $value]}
        coverage {return [format "%.3f of the trim range" $value]}
    }
    return $value
}

# Acceptance

# Every locked row at every corner; the first that fails comes back as its
# message, empty when all hold
proc ::feltslicer::size::accept {figures inputs} {
    variable rows
    set limits [dict get $inputs limits]
    set unit_row [expr {2.0 * ([dict get $limits offset_residual] - [dict get $inputs targets vote_margin_mv])}]
    foreach corner [dict get $inputs corners] {
        set name [dict get $corner name]
        set result [dict get $figures $name]
        dict for {row figure} $rows {
            if {$row eq "offset_residual"} {
                set message [residual $result $unit_row $inputs]
                if {$message ne ""} {
                    return "the offset_residual row fails at $name: $message"
                }
                continue
            }
            set value [dict get $result $figure]
            set limit [dict get $limits $row]
            if {$value > $limit} {
                return [format "the %s row fails at %s: %s predicted against %s" $row $name \
                    [describe $row $value] [describe $row $limit]]
            }
        }
    }
    return ""
}

# The residual row holds if half a unit plus the vote margin stays within it
# and the trim range covers the offset sigma
proc ::feltslicer::size::residual {result unit_row inputs} {
    set targets [dict get $inputs targets]
    if {[dict get $result unit_l] eq ""} {
        return [format "no trim unit length of the table moves the decision the right way within\
            %.2f mV at every corner" $unit_row]
    }
    set unit [dict get $result unit_mv]
    if {$unit > $unit_row} {
        return [format "the trim unit is %.2f mV at the pins, more than the %.2f mV that half a unit\
            plus the vote margin allow" $unit $unit_row]
    }
    if {[dict get $result coverage] > 1.0} {
        return [format "%s units of %.2f mV cover %.2f mV of sigma at %s sigma, less than the\
            predicted %.2f mV" [dict get $targets trim_units] $unit [dict get $result sigma_bound_mv] \
            [dict get $targets coverage_sigma] [dict get $result offset_sigma_mv]]
    }
    return ""
}

# Command

proc ::feltslicer::size::run {options} {
    variable ::feltslicer::root
    variable ::feltslicer::characterise::swept
    set inputs [inputs [dict get $options design] [dict get $options table] [dict get $options limits]]
    set best [search $inputs]

    set figures [dict get $best figures]
    dict set best sizes unit_l [dict get [lindex [dict values $figures] 0] unit_l]
    set sizes [dict merge [dict get $inputs fixed] [dict get $best sizes]]
    set failure [accept $figures $inputs]
    return [dict create inputs $inputs chosen [corners $figures] best $best sizes $sizes figures $figures \
        failure $failure]
}

# The sizes file: the fixed and the chosen sizes, in the order of the
# hand-written file, the trim unit finger last
proc ::feltslicer::size::text {sizes command} {
    set order {input tail latch_n latch_p precharge buffer_n buffer_p pull_n keeper_n keeper_p follower unit
        coupling bias switch polarity_n polarity_p}
    set lines [list "# generated by $command; do not edit" \
        "# StrongARM slicer sizes, um; width is a finger's, nf the finger count," \
        "# <group>_lvt 1 draws the group's devices low-threshold; the trim unit" \
        "# finger (unit) is not drawn yet; coupling and bias give the MIM plate" \
        "# and one resistor segment"]
    foreach group $order {
        foreach part {w l nf lvt segments} {
            set name ${group}_$part
            if {[dict exists $sizes $name]} {
                lappend lines [format "%-17s %s" $name [dict get $sizes $name]]
            }
        }
    }
    return "[join $lines \n]\n"
}

proc ::feltslicer::size::report {result} {
    dict with result {}
    set lines {}
    lappend lines "corners of the chosen sizes: slowest [dict get $chosen slowest], noisiest\
        [dict get $chosen noisiest], highest energy [dict get $chosen hungriest]"
    lappend lines "weighed [dict get $best weighed] candidate sizes of [dict get $best candidates]\
        on the [dict get $best points] table points"
    lappend lines "chosen: [join [lmap {name value} [dict get $best sizes] {format "%s %s" $name $value}] {, }]"
    set binding [dict get $best binding]
    if {$binding eq ""} {
        lappend lines "binding: none; no cheaper candidate fails one constraint alone"
    } else {
        lassign [dict get $best constraints $binding] value limit corner
        lappend lines "binding: $binding at $corner, [describe $binding $value] against\
            [describe $binding $limit] ([dict get $best cheaper] cheaper candidates fail it alone)"
    }
    lappend lines [format "%-9s %9s %9s %9s %9s %9s %9s" corner tdec_ps energy_fj vn_mv sigma_mv bound_mv unit_mv]
    foreach corner [dict get $inputs corners] {
        set name [dict get $corner name]
        set figures [dict get $result figures $name]
        lappend lines [format "%-9s %9.1f %9.1f %9.3f %9.2f %9.2f %9.3f" $name \
            [dict get $figures tdec_ps] [dict get $figures decision_fj] [dict get $figures vn_mv] \
            [dict get $figures offset_sigma_mv] [dict get $figures sigma_bound_mv] [dict get $figures unit_mv]]
    }
    return [join $lines \n]
}
