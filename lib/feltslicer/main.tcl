# Command-line steps

proc ::feltslicer::usage {} {
    return [join {
        "usage: feltslicer budget --ber BER ?--modulation qpsk|16qam|64qam?"
        "                         --eye-mv MV|--peak-snr-db DB ?--noise-mv MV? ?--offset-mv MV?"
        "       feltslicer netlist ?--sizes FILE? ?--out FILE?"
        "       feltslicer bench NAME ?--corner CORNER? ?--netlist FILE? ?--folder DIR?"
        "                        ?--param NAME=VALUE ...?"
        "       feltslicer characterise ?--design FILE? ?--input-w FROM:TO:COUNT? ?--input-l FROM:TO:COUNT?"
        "                        ?--latch-n-w FROM:TO:COUNT? ?--latch-p-w FROM:TO:COUNT? ?--tail-w FROM:TO:COUNT?"
        "                        ?--corner CORNER ...?"
        "                        ?--threads N? ?--folder DIR? ?--out FILE? ?--report FILE?"
        "       feltslicer predict --corner CORNER --sizes FILE|--netlist FILE ?--table FILE? ?--folder DIR?"
        "       feltslicer size ?--design FILE? ?--table FILE? ?--limits FILE? ?--out FILE?"
        "       feltslicer switches ?--samples N? ?--threads N? ?--folder DIR? ?--out FILE? ?--report FILE?"
    } \n]
}

# Options listed in repeated may be given more than once and collect a list
proc ::feltslicer::options {arguments defaults {repeated {}}} {
    set options $defaults
    foreach {name value} $arguments {
        set key [string range $name 2 end]
        if {![string match --* $name] || ![dict exists $defaults $key]} {
            error "unknown option '$name'\n[usage]"
        }
        if {$value eq ""} {
            error "option $name needs a value"
        }
        if {$key in $repeated} {
            dict lappend options $key $value
        } else {
            dict set options $key $value
        }
    }
    return $options
}

proc ::feltslicer::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::feltslicer::main {arguments} {
    variable root
    set step [lindex $arguments 0]
    try {
        switch -- $step {
            budget {
                set options [options [lrange $arguments 1 end] [dict create \
                    ber "" modulation qpsk eye-mv "" peak-snr-db "" \
                    noise-mv 1.0 offset-mv 2.0]]
                lassign [budget::run $options] figures failure
                dict for {figure value} $figures {
                    puts "$figure = $value"
                }
                if {$failure ne ""} {
                    error $failure
                }
            }
            netlist {
                set options [options [lrange $arguments 1 end] [dict create \
                    sizes [file join $root design strongarm_slicer sizes.txt] \
                    out [file join $root build cells strongarm_slicer.spice]]]
                set sizes [sizes::read [dict get $options sizes]]
                write_file [dict get $options out] [netlist::strongarm_slicer $sizes]
                puts "wrote [dict get $options out]"
            }
            bench {
                set name [lindex $arguments 1]
                set options [options [lrange $arguments 2 end] [dict create \
                    corner tt netlist "" folder "" param {}] param]
                set parameters [dict create]
                foreach text [dict get $options param] {
                    dict set parameters {*}[bench::parameter $text]
                }
                set corners [bench::corners [file join $root signoff strongarm_slicer.limits.toml]]
                set corner [bench::corner $corners [dict get $options corner]]
                set folder [dict get $options folder]
                if {$folder eq ""} {
                    set folder [file join $root build runs $name-[dict get $corner name]]
                }
                set result [bench::run $name $corner $folder [dict get $options netlist] $parameters]
                dict for {figure values} [dict get $result figures] {
                    foreach value $values {
                        puts "$figure = $value"
                    }
                }
                puts "run folder $folder"
            }
            characterise {
                set defaults [dict create \
                    design [file join $root design strongarm_slicer design.txt] \
                    corner {} threads "" \
                    folder [file join $root build runs characterise] \
                    out [file join $root data strongarm_slicer characterise.csv] \
                    report [file join $root runs characterise.rst]]
                dict for {parameter grid} $characterise::grids {
                    dict set defaults [string map {_ -} $parameter] $grid
                }
                set options [options [lrange $arguments 1 end] $defaults corner]
                set summary [characterise::run $options]
                dict with summary {
                    puts "$runs runs ($sizes sizes at $corners corners), $threads at a time, [format %.0f $seconds] s"
                    if {$clipped} {
                        puts "clipped the tail width to the input width at $clipped grid points"
                    }
                    if {$infeasible} {
                        puts "$infeasible points never decided and are marked infeasible"
                    }
                    puts "wrote $out and [characterise::relative [dict get $options report]]"
                }
            }
            predict {
                set options [options [lrange $arguments 1 end] [dict create \
                    corner "" sizes "" netlist "" table "" folder ""]]
                set corner [dict get $options corner]
                if {$corner eq ""} {
                    error "predict needs --corner"
                }
                set netlist [dict get $options netlist]
                set sizes_path [dict get $options sizes]
                if {($netlist eq "") == ($sizes_path eq "")} {
                    error "predict takes exactly one of --sizes and --netlist"
                }
                set folder [dict get $options folder]
                if {$folder eq ""} {
                    set folder [file join $root build runs predict-$corner]
                }
                set wiring_from netlist
                if {$sizes_path ne ""} {
                    set netlist [file join $folder strongarm_slicer.spice]
                    write_file $netlist [netlist::strongarm_slicer [sizes::read $sizes_path]]
                    set wiring_from fit
                }
                set result [predict::run $netlist $corner [dict get $options table] $wiring_from]
                dict for {name value} $result {
                    puts "$name = [format %.4g $value]"
                }
            }
            size {
                set options [options [lrange $arguments 1 end] [dict create \
                    design [file join $root design strongarm_slicer design.txt] \
                    table [file join $root data strongarm_slicer characterise.csv] \
                    limits [file join $root signoff strongarm_slicer.limits.toml] \
                    out [file join $root build sizes strongarm_slicer.txt]]]
                set result [size::run $options]
                puts [size::report $result]
                if {[dict get $result failure] ne ""} {
                    error "[dict get $result failure]; no sizes written"
                }
                set command [list bin/feltslicer size]
                foreach name {design table} {
                    lappend command --$name [characterise::relative [dict get $options $name]]
                }
                write_file [dict get $options out] [size::text [dict get $result sizes] [join $command]]
                puts "wrote [characterise::relative [dict get $options out]]"
            }
            switches {
                set options [options [lrange $arguments 1 end] [dict create \
                    samples $switches::samples threads 2 \
                    folder [file join $root build runs switches] \
                    out [file join $root data strongarm_slicer switches.csv] \
                    report [file join $root runs switches.rst]]]
                foreach name {samples threads} {
                    if {![string is entier -strict [dict get $options $name]]} {
                        error "--$name needs a whole number, got '[dict get $options $name]'"
                    }
                }
                set summary [switches::run $options]
                dict with summary {
                    puts "$runs runs ($candidates candidates at [llength $corners] corners, $samples mismatch samples each),\
                        $threads at a time, [format %.0f $seconds] s"
                    foreach choice $choices {
                        if {[dict exists $choice failure]} {
                            puts "bound [dict get $choice bound] Ohm: [dict get $choice failure]"
                        } else {
                            puts "bound [dict get $choice bound] Ohm: [dict get $choice candidate],\
                                [format %.0f [dict get $choice r_ohm]] Ohm at [dict get $choice corner]"
                        }
                    }
                    puts "wrote $out and [characterise::relative [dict get $options report]]"
                }
            }
            default {
                error [usage]
            }
        }
    } on error message {
        puts stderr "feltslicer: $message"
        return 1
    }
    return 0
}
