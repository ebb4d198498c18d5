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

# Design input

namespace eval ::feltslicer::sizes {
    # figures of the design input that are not device sizes
    variable targets {ber eye_mv noise_mv offset_mv vote_margin_mv trim_units coverage_sigma
        coupling_gain delay_ps energy_fj}

    # sizes that feltslicer size chooses
    variable chosen {input_w input_l latch_n_w latch_p_w tail_w unit_l}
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

