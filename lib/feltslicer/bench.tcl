# Corners of the locked limits, model headers and bench decks

namespace eval ::feltslicer::bench {
    variable library sky130A/libs.tech/combined/sky130.lib.spice
    variable processes {tt ss ff sf fs}
    variable passives {typ low high}

    # figures each bench must print, and those printed once a decision
    variable benches {
        delay {figures {trip_mv tdec_ps tdec_10mv_ps tdec_100mv_ps t_pq_ps t_xy_ps t_buffer_ps t_first_ps t_last_ps
            warm_mv gate_mv pin_mv} per_decision {tdec_ps}}
        energy {figures {trip_mv decision_fj warm_mv gate_mv pin_mv} per_decision {}}
        offset {figures {untrimmed_straight_mv untrimmed_swapped_mv search_mv resolution_mv}
            per_decision {trial_mv}}
        kickback {figures {peak_mv} per_decision {peak_mv}}
    }
}

# [[kind]] tables of a limits file, as a list of dicts. A value is a number
# or a quoted string; in tables other than corners a list or a flag is kept
# as written.
proc ::feltslicer::bench::tables {path kind} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set tables {}
    set current {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {\s#.*$|^#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[?([a-z_]+)\]\]?$} $line -> table]} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$table eq $kind}]
            set current [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: cannot read '$line'"
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {![string is double -strict $value]
                && ($kind eq "corner" || ![regexp {^(\[.*\]|true|false)$} $value])} {
            error "$path:$number: $key takes a number or a quoted string, got '$value'"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

# [[corner]] tables of a limits file, as a list of dicts
proc ::feltslicer::bench::corners {path} {
    set corners [lmap corner [tables $path corner] {corner_checked $corner $path}]
    if {![llength $corners]} {
        error "$path: no \[\[corner\]\] table"
    }
    return $corners
}

proc ::feltslicer::bench::corner_checked {corner path} {
    variable processes
    variable passives
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$path: a corner has no $key"
        }
    }
    set name [dict get $corner name]
    if {[dict get $corner process] ni $processes} {
        error "$path: corner $name has process '[dict get $corner process]', not one of $processes"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "$path: corner $name needs a number for $key"
        }
    }
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key typ
        }
        if {[dict get $corner $key] ni $passives} {
            error "$path: corner $name has $key '[dict get $corner $key]', not one of $passives"
        }
    }
    return $corner
}

proc ::feltslicer::bench::corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner '$name'; there are [lmap corner $corners {dict get $corner name}]"
}

# Model lines for a corner. The kit's sections pair each transistor corner with
# typical resistors and capacitors, so for a high or low passive corner the
# section is written out and its passive files swapped.
proc ::feltslicer::bench::header {corner} {
    variable library
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $library]
    if {![file readable $path]} {
        error "cannot read the model library $path"
    }
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]

    if {$res eq "typ" && $cap eq "typ"} {
        set lines [list ".lib $path $process"]
    } else {
        set lines [section $path $process]
        set names [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap]
        set lines [lmap line $lines {string map $names $line}]
    }
    lappend lines ".temp [dict get $corner temp]"
    return [join $lines \n]
}

proc ::feltslicer::bench::section {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line -- "^\\.lib $name\\s*\$" $text]} {
        error "$path has no section $name"
    }
    set folder [file dirname $path]
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^\\.lib $name\\s*\$" $line]} {
            set inside 1
        } elseif {$inside && [string match .endl* $line]} {
            break
        } elseif {$inside && [regexp {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
            lappend lines ".include [file join $folder $file]"
        } elseif {$inside && [regexp {^\.lib\s+"?([^"\s]+)"?\s+(\S+)} $line -> file part]} {
            lappend lines {*}[section [file join $folder $file] $part]
        } elseif {$inside && [string match .* $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# A bench parameter from the command line, name=value with a plain number
proc ::feltslicer::bench::parameter {text} {
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $text -> name value]} {
        error "--param takes name=value, got '$text'"
    }
    if {![::feltslicer::runner::number $value]} {
        error "--param $name needs a plain number, got '$value'"
    }
    return [list $name $value]
}

# A bench deck ready for the runner: its title, the corner's models, the deck
# with $ROOT filled in, the block's netlist swapped for the one given and the
# parameters given set
proc ::feltslicer::bench::deck {path corner {netlist ""} {parameters {}}} {
    variable ::feltslicer::root
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    set title [lindex $lines 0]
    if {![string match {\**} $title]} {
        error "$path has no title line"
    }
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    if {$netlist ne ""} {
        set pattern {(?m)^\.include\s+\S*/build/cells/strongarm_slicer\.spice\s*$}
        if {![regexp $pattern $body]} {
            error "$path does not include the schematic build/cells/strongarm_slicer.spice"
        }
        regsub $pattern $body ".include [file normalize $netlist]" body
    }

    # the deck's own .param lines are defaults for running it by hand, and the
    # last definition wins, so the corner's supply and the parameters given go
    # after them
    set lines [list ".param vdd=[dict get $corner vdd]"]
    dict for {name value} $parameters {
        if {$name eq "vdd"} {
            error "vdd is set by the corner, not by --param"
        }
        if {![regexp -line -- "^\\.param\\s+$name\\s*=" $body]} {
            error "$path has no .param $name to set"
        }
        lappend lines ".param $name=$value"
    }
    if {![regsub {(?n)^\.end\s*$} $body "[join $lines \n]\n.end" body]} {
        error "$path has no .end line"
    }
    return "$title\n[header $corner]\n$body"
}

# One bench at one corner through the runner; returns the runner's result
proc ::feltslicer::bench::run {name corner folder {netlist ""} {parameters {}}} {
    variable benches
    variable ::feltslicer::root
    if {![dict exists $benches $name]} {
        error "no bench '$name'; there are [dict keys $benches]"
    }
    set path [file join $root benches strongarm_slicer $name.sp]
    set text [deck $path $corner $netlist $parameters]
    return [::feltslicer::runner::run $folder $text \
        -figures [dict get $benches $name figures] \
        -per_decision [dict get $benches $name per_decision]]
}
