# Polarity switch on-resistance at VCM, its junctions and its mismatch

namespace eval ::feltslicer::switches {
    variable vcm 0.9
    variable step 0.02
    variable samples 40
    variable bounds {600 1000}

    # Each device: kind, model, finger width and length in um, fingers and the
    # diffusion strip length. The native devices take the block's 0.39 um
    # strip and two-finger devices share their middle strip as the drain, as
    # netlist::front_lines draws them. native_9_single is the 9 um switch in
    # one finger, kept to compare the mismatch the kit gives the two forms.
    variable candidates {
        native_2 {{nfet sky130_fd_pr__nfet_03v3_nvt 2 0.5 1 0.39}}
        native_4 {{nfet sky130_fd_pr__nfet_03v3_nvt 4 0.5 1 0.39}}
        native_9 {{nfet sky130_fd_pr__nfet_03v3_nvt 4.5 0.5 2 0.39}}
        native_9_single {{nfet sky130_fd_pr__nfet_03v3_nvt 9 0.5 1 0.39}}
        native_12 {{nfet sky130_fd_pr__nfet_03v3_nvt 6 0.5 2 0.39}}
        gate_standard {{nfet sky130_fd_pr__nfet_01v8 4 0.15 1 0.29}
            {pfet sky130_fd_pr__pfet_01v8 8 0.15 1 0.29}}
        gate_lvt {{nfet sky130_fd_pr__nfet_01v8_lvt 4 0.15 1 0.29}
            {pfet sky130_fd_pr__pfet_01v8_lvt 8 0.35 1 0.29}}
    }

    variable columns {candidate corner devices bins width_um r_ohm c_drain_ff c_source_ff sigma_pct samples}
    variable numbers {width_um r_ohm c_drain_ff c_source_ff sigma_pct samples}
    variable operating {id vth vgs vds vgsteff gds capbd capbs}
}

proc ::feltslicer::switches::devices {name} {
    variable candidates
    if {![dict exists $candidates $name]} {
        error "no switch candidate '$name'; there are [dict keys $candidates]"
    }
    return [dict get $candidates $name]
}

# Device lines of one candidate between the nodes given, gates fully on:
# an nfet's gate and body at VDD and VSS, a pfet's at VSS and VDD
proc ::feltslicer::switches::instances {name prefix drain source} {
    set lines {}
    foreach device [devices $name] {
        lassign $device kind model width length fingers strip
        set sizes [dict create switch_w $width switch_l $length switch_nf $fingers]
        if {$kind eq "nfet"} {
            set gate vdd
            set body 0
        } else {
            set gate 0
            set body vdd
        }
        lappend lines [::feltslicer::netlist::device $prefix[string index $kind 0] \
            $drain $gate $source $body $kind $sizes switch $model $strip]
    }
    return $lines
}

proc ::feltslicer::switches::description {name} {
    set parts {}
    foreach device [devices $name] {
        lassign $device kind model width length fingers
        set text "[string map {sky130_fd_pr__ {}} $model] $width/$length"
        if {$fingers > 1} {
            append text " m=$fingers"
        }
        lappend parts $text
    }
    return [join $parts " + "]
}

proc ::feltslicer::switches::width {name} {
    set device [lindex [devices $name] 0]
    return [expr {[lindex $device 2] * [lindex $device 4]}]
}

proc ::feltslicer::switches::supplies {corner} {
    variable vcm
    variable step
    return [list \
        "VDD vdd 0 [dict get $corner vdd]" \
        "VHIGH high 0 [expr {$vcm + $step / 2}]" \
        "VLOW low 0 [expr {$vcm - $step / 2}]"]
}

# Decks

# One operating point of every candidate, each between the two nodes through
# its own sense source. Returns the deck and the figures it prints. The
# model bin of each device comes from show, whose value column holds 21
# characters, so instance names are kept short (x1n, x1p) for the bin names
# to fit.
proc ::feltslicer::switches::deck {names corner} {
    variable operating
    set lines [list "* polarity switches at VCM, [dict get $corner name]" \
        [::feltslicer::bench::header $corner] {*}[supplies $corner]]
    set prints {}
    set shows {}
    set figures {}
    set index 0
    foreach name $names {
        incr index
        lappend lines "VS$index high s$index 0" {*}[instances $name x$index s$index low]
        lappend prints "let i_$name = i(VS$index)"
        lappend figures i_$name
        foreach device [devices $name] {
            set kind [lindex $device 0]
            set model [lindex $device 1]
            set path m.x$index[string index $kind 0].m$model
            foreach parameter $operating {
                lappend prints "let ${name}_${kind}_$parameter = @$path\[$parameter\]"
                lappend figures ${name}_${kind}_$parameter
            }
            lappend shows "echo \"bin ${name}_$kind\"" "show $path : vth"
        }
    }
    lappend lines ".control" "op" {*}$prints
    foreach figure $figures {
        lappend lines "echo \"$figure = \$&$figure\""
    }
    lappend lines {*}$shows ".endc" ".end"
    return [list [join $lines \n] $figures]
}

# The same candidates with the kit's mismatch on, each drawn count times
# in one deck. Every subcircuit instance takes its own draw, so the copies
# are the samples.
proc ::feltslicer::switches::mismatch_deck {names corner count} {
    set lines [list "* polarity switch mismatch at VCM, [dict get $corner name]" \
        [::feltslicer::bench::header $corner] \
        ".param MC_MM_SWITCH=1" {*}[supplies $corner]]
    set figures {}
    set index 0
    foreach name $names {
        incr index
        for {set sample 1} {$sample <= $count} {incr sample} {
            set node m${index}_$sample
            lappend lines "VM${index}_$sample high $node 0" \
                {*}[instances $name xm${index}_$sample $node low]
            lappend figures i_${name}_$sample
        }
    }
    lappend lines ".control" "op"
    set index 0
    foreach name $names {
        incr index
        for {set sample 1} {$sample <= $count} {incr sample} {
            lappend lines "let i_${name}_$sample = i(VM${index}_$sample)"
        }
    }
    foreach figure $figures {
        lappend lines "echo \"$figure = \$&$figure\""
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n] $figures]
}

# Results

proc ::feltslicer::switches::figure {result name} {
    set values [dict get $result figures]
    if {![dict exists $values $name]} {
        error "run [dict get $result folder]: figure $name is missing from the log"
    }
    return [lindex [dict get $values $name] end]
}

proc ::feltslicer::switches::resistance {result name current} {
    variable step
    if {$current <= 0} {
        error "run [dict get $result folder]: $name carries [format %.4g $current] A from the high node to the low one"
    }
    return [expr {$step / $current}]
}

# Model bins from the show lines of the log, by device
proc ::feltslicer::switches::bins {folder} {
    set path [file join $folder run.log]
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set bins [dict create]
    set device ""
    foreach line [split $text \n] {
        if {[regexp {^bin (\S+)$} [string trim $line] -> device]} {
            continue
        }
        if {$device ne "" && [regexp {^\s*model\s+(\S+)} $line -> value]} {
            if {![regexp {^[^:]+:([a-z0-9_]+_model\.[0-9]+)$} $value -> bin]} {
                error "run $folder: the model bin of $device cannot be read from '[string trim $line]'"
            }
            dict set bins $device $bin
            set device ""
        }
    }
    return $bins
}

# Figures of one candidate from an operating-point run: resistance, junction
# capacitance on the high (drain) and low (source) side, model bins and
# each device's operating point
proc ::feltslicer::switches::nominal {result name bins} {
    variable operating
    set current [figure $result i_$name]
    set row [dict create candidate $name devices [description $name] width_um [width $name] \
        r_ohm [resistance $result $name $current]]
    set drain 0.0
    set source 0.0
    set names {}
    foreach device [devices $name] {
        set kind [lindex $device 0]
        if {![dict exists $bins ${name}_$kind]} {
            error "run [dict get $result folder]: no model bin for ${name}_$kind in the log"
        }
        lappend names [dict get $bins ${name}_$kind]
        set drain [expr {$drain + [figure $result ${name}_${kind}_capbd]}]
        set source [expr {$source + [figure $result ${name}_${kind}_capbs]}]
        foreach parameter $operating {
            dict set row operating $kind $parameter [figure $result ${name}_${kind}_$parameter]
        }
    }
    dict set row bins [join $names " + "]
    dict set row c_drain_ff [expr {$drain * 1e15}]
    dict set row c_source_ff [expr {$source * 1e15}]
    return $row
}

# Resistance sigma over the samples, percent of their mean
proc ::feltslicer::switches::spread {result name count} {
    set values {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set current [figure $result i_${name}_$sample]
        lappend values [resistance $result ${name}_$sample $current]
    }
    if {$count < 2} {
        error "a resistance sigma needs at least two samples, got $count"
    }
    set mean [expr {[::tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {100.0 * sqrt($sum / ($count - 1)) / $mean}]
}

# Every candidate at every corner: one operating point run and one mismatch
# run a corner. Returns the rows of the table.
proc ::feltslicer::switches::sweep {corners names folder threads count} {
    set jobs {}
    set figures {}
    foreach corner $corners {
        lassign [deck $names $corner] text wanted
        lappend jobs [list [file join $folder [dict get $corner name]] $text]
        set figures [lsort -unique [concat $figures $wanted]]
    }
    set results [::feltslicer::runner::sweep $jobs -threads $threads -figures $figures]

    set jobs {}
    set figures {}
    foreach corner $corners {
        lassign [mismatch_deck $names $corner $count] text wanted
        lappend jobs [list [file join $folder [dict get $corner name]-mismatch] $text]
        set figures [lsort -unique [concat $figures $wanted]]
    }
    set spreads [::feltslicer::runner::sweep $jobs -threads $threads -figures $figures]

    set rows {}
    foreach name $names {
        foreach corner $corners result $results spread $spreads {
            set row [nominal $result $name [bins [dict get $result folder]]]
            dict set row corner [dict get $corner name]
            dict set row sigma_pct [spread $spread $name $count]
            dict set row samples $count
            lappend rows $row
        }
    }
    return $rows
}

# Table

proc ::feltslicer::switches::table {rows command} {
    variable columns
    set formats {width_um %.4g r_ohm %.1f c_drain_ff %.3f c_source_ff %.3f sigma_pct %.3f samples %d}
    set lines [list "# made by $command" [join $columns ,]]
    foreach row $rows {
        set cells {}
        foreach column $columns {
            set value [dict get $row $column]
            if {[dict exists $formats $column]} {
                set value [format [dict get $formats $column] $value]
            }
            lappend cells $value
        }
        lappend lines [join $cells ,]
    }
    return "[join $lines \n]\n"
}

# A table as a list of row dicts. Every column must be there, every figure
# a number, and every candidate must have each corner of the locked limits
# exactly once.
proc ::feltslicer::switches::read {path {limits ""}} {
    variable columns
    variable numbers
    variable ::feltslicer::root
    if {$limits eq ""} {
        set limits [file join $root signoff strongarm_slicer.limits.toml]
    }
    set names [lmap corner [::feltslicer::bench::corners $limits] {dict get $corner name}]
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set rows {}
    set seen [dict create]
    foreach {number row} [::feltslicer::characterise::csv $path $text $columns] {
        foreach column $columns {
            if {[dict get $row $column] eq ""} {
                error "$path:$number: $column is empty"
            }
        }
        foreach column $numbers {
            if {![::feltslicer::runner::number [dict get $row $column]]} {
                error "$path:$number: $column is not a number: '[dict get $row $column]'"
            }
        }
        set candidate [dict get $row candidate]
        set corner [dict get $row corner]
        if {$corner ni $names} {
            error "$path:$number: corner '$corner' is not one of the locked limits ([join $names {, }])"
        }
        if {[dict exists $seen $candidate $corner]} {
            error "$path:$number: $candidate has a second row at $corner"
        }
        dict set seen $candidate $corner $number
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path: the table has no rows"
    }
    dict for {candidate found} $seen {
        foreach corner $names {
            if {![dict exists $found $corner]} {
                error "$path: $candidate has no row at corner $corner"
            }
        }
    }
    return $rows
}

# Choice

proc ::feltslicer::switches::rows_of {rows value {column candidate}} {
    set found {}
    foreach row $rows {
        if {[dict get $row $column] eq $value} {
            lappend found $row
        }
    }
    return $found
}

# The row of highest resistance among one candidate's rows
proc ::feltslicer::switches::worst {rows} {
    if {![llength $rows]} {
        error "no rows to take the worst corner from"
    }
    set worst [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row candidate] ne [dict get $worst candidate]} {
            error "the worst corner is taken over one candidate, got [dict get $worst candidate] and [dict get $row candidate]"
        }
        if {[dict get $row r_ohm] > [dict get $worst r_ohm]} {
            set worst $row
        }
    }
    return $worst
}

# The candidate of least junction capacitance (drain and source sides, at
# its highest corner) among those allowed whose worst resistance is within
# the bound
proc ::feltslicer::switches::choose {rows allowed bound} {
    if {![::feltslicer::runner::number $bound] || $bound <= 0} {
        error "the resistance bound must be a number above zero, got '$bound'"
    }
    if {![llength $allowed]} {
        error "no candidates allowed"
    }
    set chosen {}
    set misses {}
    foreach name $allowed {
        set own [rows_of $rows $name]
        if {![llength $own]} {
            error "the table has no candidate $name"
        }
        set worst [worst $own]
        set junction [::tcl::mathfunc::max {*}[lmap row $own {
            expr {[dict get $row c_drain_ff] + [dict get $row c_source_ff]}
        }]]
        if {[dict get $worst r_ohm] > $bound} {
            lappend misses "$name [dict get $worst r_ohm] Ohm at [dict get $worst corner]"
            continue
        }
        set choice [dict create candidate $name corner [dict get $worst corner] \
            r_ohm [dict get $worst r_ohm] c_junction_ff $junction width_um [dict get $worst width_um]]
        if {![llength $chosen] || $junction < [dict get $chosen c_junction_ff]
                || ($junction == [dict get $chosen c_junction_ff]
                    && [dict get $worst r_ohm] < [dict get $chosen r_ohm])} {
            set chosen $choice
        }
    }
    if {![llength $chosen]} {
        error "no candidate is within $bound Ohm at its worst corner: [join $misses {, }]"
    }
    return $chosen
}

# Command

proc ::feltslicer::switches::run {options} {
    variable candidates
    variable bounds
    variable ::feltslicer::root
    set relative ::feltslicer::characterise::relative
    set limits [file join $root signoff strongarm_slicer.limits.toml]
    set corners [::feltslicer::bench::corners $limits]
    set threads [dict get $options threads]
    set count [dict get $options samples]
    ::feltslicer::runner::within "mismatch samples" $count 1000
    if {$count < 2} {
        error "--samples needs at least 2 for a sigma, got $count"
    }
    set command [list bin/feltslicer switches --samples $count --threads $threads \
        --out [$relative [dict get $options out]] --report [$relative [dict get $options report]]]

    set began [clock milliseconds]
    set names [dict keys $candidates]
    set rows [sweep $corners $names [dict get $options folder] $threads $count]
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]

    ::feltslicer::write_file [dict get $options out] [table $rows [join $command]]
    set table [read [dict get $options out] $limits]
    set choices {}
    foreach bound $bounds {
        if {[catch {choose $table $names $bound} choice]} {
            set choice [dict create bound $bound failure $choice]
        }
        dict set choice bound $bound
        lappend choices $choice
    }
    set summary [dict create command [join $command] runs [expr {2 * [llength $corners]}] \
        corners [lmap corner $corners {dict get $corner name}] candidates [llength $names] \
        samples $count threads $threads cores [::feltslicer::runner::cores] seconds $seconds \
        out [$relative [dict get $options out]] rows $table choices $choices]
    ::feltslicer::write_file [dict get $options report] [report $summary]
    return $summary
}

proc ::feltslicer::switches::report {summary} {
    dict with summary {}
    set title "Polarity switch run"
    set lines [list \
        ".. generated by $command; do not edit" \
        "" \
        $title \
        [string repeat = [string length $title]] \
        "" \
        "Each candidate conducts between two nodes held at 0.89 and 0.91 V with its gate fully on," \
        "so its resistance is 20 mV over the current at VCM = 0.9 V. The junction capacitance on each" \
        "side is the operating point's capbd (drain, on the 0.91 V node) and capbs (source), summed" \
        "over the devices of a gate. A two-finger switch has its shared middle strip as the drain, the" \
        "pair gate side in the block. The sigma is the resistance spread over $samples copies of each" \
        "candidate in one operating point with the kit's mismatch on (MC_MM_SWITCH=1, runner seed 1)." \
        "The kit draws one threshold offset per subcircuit instance from that instance's own W and L," \
        "so a switch drawn as m=2 takes a single draw for both fingers, sized as one finger." \
        "The table \`\`$out\`\` was made by" \
        "" \
        "::" \
        "" \
        "   $command" \
        "" \
        ".. list-table::" \
        "   :header-rows: 0" \
        "" \
        "   * - ngspice runs" \
        "     - $runs (an operating point and a mismatch run at each of [llength $corners] corners)" \
        "   * - runs at a time" \
        "     - $threads, one thread each, on a machine with $cores cores" \
        "   * - wall time" \
        "     - [format %.0f $seconds] s" \
        "" \
        "Resistance" \
        "----------" \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "" \
        "   * - candidate" \
        "     - devices, W/L um" \
        "     - model bins"]
    foreach corner $corners {
        lappend lines "     - $corner, Ohm"
    }
    lappend lines "     - worst"
    set names {}
    foreach row $rows {
        if {[dict get $row candidate] ni $names} {
            lappend names [dict get $row candidate]
        }
    }
    foreach name $names {
        set own [rows_of $rows $name]
        set first [lindex $own 0]
        lappend lines "   * - $name" "     - [dict get $first devices]" "     - [dict get $first bins]"
        foreach corner $corners {
            set row [lindex [rows_of $own $corner corner] 0]
            lappend lines "     - [format %.0f [dict get $row r_ohm]]"
        }
        lappend lines "     - [dict get [worst $own] corner]"
    }
    lappend lines "" \
        "Junction capacitance and mismatch" \
        "---------------------------------" \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "" \
        "   * - candidate" \
        "     - corner" \
        "     - drain side, fF" \
        "     - source side, fF" \
        "     - resistance sigma, %"
    foreach row $rows {
        lappend lines "   * - [dict get $row candidate]" "     - [dict get $row corner]" \
            "     - [format %.2f [dict get $row c_drain_ff]]" \
            "     - [format %.2f [dict get $row c_source_ff]]" \
            "     - [format %.2f [dict get $row sigma_pct]]"
    }
    lappend lines "" \
        "Choice" \
        "------" \
        "" \
        "Among every candidate, the one of least junction capacitance whose resistance at its" \
        "worst corner is within the bound:" \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "" \
        "   * - bound, Ohm" \
        "     - candidate" \
        "     - nfet width, um" \
        "     - worst corner" \
        "     - resistance there, Ohm" \
        "     - junction, fF"
    foreach choice $choices {
        if {[dict exists $choice failure]} {
            lappend lines "   * - [dict get $choice bound]" "     - none: [dict get $choice failure]" \
                "     -" "     -" "     -" "     -"
            continue
        }
        lappend lines "   * - [dict get $choice bound]" "     - [dict get $choice candidate]" \
            "     - [dict get $choice width_um]" "     - [dict get $choice corner]" \
            "     - [format %.0f [dict get $choice r_ohm]]" \
            "     - [format %.2f [dict get $choice c_junction_ff]]"
    }
    return "[join $lines \n]\n"
}
