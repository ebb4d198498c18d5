# Sizes files: one "name value" pair a line, # starts a comment

namespace eval ::feltslicer::sizes {}

proc ::feltslicer::sizes::parse {text {source sizes}} {
    set sizes [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "$source:$number: expected 'name value', got '$line'"
        }
        lassign $line name value
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "$source:$number: '$name' is not a size name"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "$source:$number: $name needs a positive number, got '$value'"
        }
        if {[dict exists $sizes $name]} {
            error "$source:$number: $name is given twice"
        }
        dict set sizes $name $value
    }
    return $sizes
}

proc ::feltslicer::sizes::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

# Every device group of the StrongARM slicer needs a width, length and finger count
proc ::feltslicer::sizes::require {sizes groups} {
    foreach group $groups {
        foreach part {w l nf} {
            if {![dict exists $sizes ${group}_$part]} {
                error "sizes: ${group}_$part is missing"
            }
        }
        set fingers [dict get $sizes ${group}_nf]
        if {$fingers != int($fingers)} {
            error "sizes: ${group}_nf must be a whole number, got $fingers"
        }
        if {[dict get $sizes ${group}_l] < 0.15} {
            error "sizes: ${group}_l is below the 0.15 um minimum of the 1.8 V devices"
        }
        if {[dict get $sizes ${group}_w] < 0.42} {
            error "sizes: ${group}_w is below the 0.42 um minimum of the 1.8 V devices"
        }
    }
    return $sizes
}

# The front end: switch and inverter groups as above but for the 3.3 V
# native switch's 0.5 um minimum length, and the plate and body sizes
proc ::feltslicer::sizes::require_front {sizes groups passives} {
    foreach name $passives {
        if {![dict exists $sizes $name]} {
            error "sizes: $name is missing"
        }
    }
    if {[dict get $sizes bias_segments] != int([dict get $sizes bias_segments])} {
        error "sizes: bias_segments must be a whole number, got [dict get $sizes bias_segments]"
    }
    if {[dict get $sizes bias_w] < 0.35} {
        error "sizes: bias_w is below the 0.35 um minimum of the xhigh_po resistor"
    }
    require $sizes [lsearch -all -inline -not -exact $groups switch]
    foreach part {w l nf} {
        if {![dict exists $sizes switch_$part]} {
            error "sizes: switch_$part is missing"
        }
    }
    if {[dict get $sizes switch_l] < 0.5} {
        error "sizes: switch_l is below the 0.5 um minimum of the native switch"
    }
    if {[dict get $sizes switch_w] < 0.42} {
        error "sizes: switch_w is below the 0.42 um minimum of the native switch"
    }
    if {[dict get $sizes switch_nf] != int([dict get $sizes switch_nf])} {
        error "sizes: switch_nf must be a whole number, got [dict get $sizes switch_nf]"
    }
    return $sizes
}

# Design input

namespace eval ::feltslicer::sizes {
    # figures of the design input that are not device sizes
    variable targets {ber eye_mv noise_mv offset_mv vote_margin_mv trim_units coverage_sigma
        coupling_gain delay_ps energy_fj}

    # sizes that feltslicer size chooses
    variable chosen {input_w input_l latch_n_w latch_p_w tail_w unit_l}

    # front end sizes, which the step 2 table of the core does not hold
    variable front_end {coupling_w coupling_l bias_w bias_l bias_segments
        switch_w switch_l switch_nf polarity_n_w polarity_n_l polarity_n_nf
        polarity_p_w polarity_p_l polarity_p_nf}
}

# The design input as {sizes targets}: the fixed sizes, and every target,
# each of which must be given. It is read without the shared reader, which
# serves the built sizes alone.
proc ::feltslicer::sizes::design {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [split_design [parse $text $path] $path]
}

proc ::feltslicer::sizes::split_design {all path} {
    variable targets
    variable chosen
    set fixed [dict create]
    set goals [dict create]
    dict for {name value} $all {
        if {$name in $targets} {
            dict set goals $name $value
        } elseif {$name in $chosen} {
            error "$path: $name is chosen by feltslicer size and cannot be given"
        } else {
            dict set fixed $name $value
        }
    }
    foreach name $targets {
        if {![dict exists $goals $name]} {
            error "$path: the design input has no $name"
        }
    }
    return [list $fixed $goals]
}

