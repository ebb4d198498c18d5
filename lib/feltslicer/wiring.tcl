# Wiring capacitance of the drawn slicer, fitted against the sizes

namespace eval ::feltslicer::wiring {
    variable nets {p q x y sx sy out outb tail}
    variable couplings {x_y {x y} out_outb {out outb}}

    # Row heights of the floorplan, each the widest of its groups, named as
    # in layout/strongarm_slicer.tcl
    variable rows {
        core_top {input_w latch_n_w}
        pfet_w {latch_p_w precharge_w}
        upper_p_w {buffer_p_w keeper_p_w}
        upper_n_w {buffer_n_w pull_n_w keeper_n_w follower_w}
    }

    # Terms a net's fit may take, from the strips and wires that reach it.
    # The OUT and OUTB tracks run one upper nfet row apart, hence 1/upper_n_w.
    # The input gate length sets the pitch of the core row's P and TAIL
    # strips, so it moves their coupling and the bars that join them, but it
    # leaves every row height alone.
    variable core {input_w*input_nf input_nf input_w tail_w latch_n_w core_top precharge_w pfet_w
        input_nf*input_l input_w*input_nf*input_l input_l}
    variable latch {latch_n_w core_top latch_p_w precharge_w pfet_w buffer_n_w buffer_p_w upper_p_w}
    variable upper {buffer_n_w buffer_p_w upper_p_w upper_n_w 1/upper_n_w keeper_n_w keeper_p_w
        pull_n_w follower_w}
    variable candidates [dict create p $core q $core tail $core x $latch y $latch x_y $latch \
        sx $upper sy $upper out $upper outb $upper out_outb $upper]

    # A fit takes the fewest terms that bring every generated size within
    # tolerance, never more than most besides the constant.
    variable tolerance 0.02
    variable most 5

    # Generated sizes, each the fixed sizes of the design input with the
    # chosen sizes given and some widths and the input fingers changed. Every
    # other length, the threshold flavours and the other finger counts stay
    # as in the design input, so the fit holds for those values only.
    variable generated {
        committed {input_w 1.6 input_l 0.15 latch_n_w 1.2 latch_p_w 0.72 tail_w 1.6}
        small {input_w 1.2 input_l 0.15 input_nf 5 tail_w 1.0 latch_n_w 0.84 latch_p_w 0.42 precharge_w 0.42
            buffer_n_w 0.42 buffer_p_w 0.72 pull_n_w 0.84 keeper_n_w 0.42 keeper_p_w 0.72 follower_w 0.6}
        large {input_w 2.4 input_l 0.35 input_nf 9 tail_w 2.0 latch_n_w 1.8 latch_p_w 1.08 precharge_w 1.08
            buffer_n_w 0.84 buffer_p_w 1.5 pull_n_w 1.8 keeper_n_w 0.84 keeper_p_w 1.5 follower_w 1.2}
        wide_latch {input_w 2.0 input_l 0.25 input_nf 5 tail_w 1.2 latch_n_w 1.8 latch_p_w 0.72 precharge_w 1.08
            buffer_n_w 0.6 buffer_p_w 1.5 pull_n_w 0.84 keeper_n_w 0.42 keeper_p_w 0.72 follower_w 1.2}
        narrow_input {input_w 1.2 input_l 0.35 input_nf 7 tail_w 1.2 latch_n_w 1.5 latch_p_w 1.08 precharge_w 0.42
            buffer_n_w 0.84 buffer_p_w 0.72 pull_n_w 1.5 keeper_n_w 0.6 keeper_p_w 1.5 follower_w 0.6}
        wide_input {input_w 2.4 input_l 0.15 input_nf 9 tail_w 1.0 latch_n_w 0.84 latch_p_w 0.42 precharge_w 0.9
            buffer_n_w 0.42 buffer_p_w 1.2 pull_n_w 1.8 keeper_n_w 0.84 keeper_p_w 1.0 follower_w 0.84}
        wide_keeper {input_w 1.8 input_l 0.35 input_nf 5 tail_w 1.8 latch_n_w 1.2 latch_p_w 0.9 precharge_w 0.6
            buffer_n_w 0.72 buffer_p_w 1.0 pull_n_w 1.2 keeper_n_w 0.84 keeper_p_w 1.2 follower_w 1.0}
        wide_buffer {input_w 1.4 input_l 0.25 input_nf 7 tail_w 1.4 latch_n_w 1.8 latch_p_w 0.6 precharge_w 1.08
            buffer_n_w 0.6 buffer_p_w 1.5 pull_n_w 0.84 keeper_n_w 0.6 keeper_p_w 0.72 follower_w 0.72}
        many_fingers {input_w 2.2 input_l 0.25 input_nf 9 tail_w 1.6 latch_n_w 1.0 latch_p_w 0.84 precharge_w 0.5
            buffer_n_w 0.5 buffer_p_w 0.84 pull_n_w 1.6 keeper_n_w 0.5 keeper_p_w 1.4 follower_w 1.1}
        middle {input_w 1.6 input_l 0.15 input_nf 7 tail_w 1.4 latch_n_w 1.4 latch_p_w 1.0 precharge_w 0.8
            buffer_n_w 0.8 buffer_p_w 1.3 pull_n_w 1.0 keeper_n_w 0.7 keeper_p_w 0.9 follower_w 0.9}
        long_input {input_w 2.4 input_l 0.35 input_nf 5 tail_w 2.0 latch_n_w 1.0 latch_p_w 0.6 precharge_w 0.9
            buffer_n_w 0.5 buffer_p_w 0.84 pull_n_w 1.0 keeper_n_w 0.72 keeper_p_w 0.84 follower_w 0.72}
        short_wide {input_w 2.4 input_l 0.15 input_nf 5 tail_w 1.2 latch_n_w 1.8 latch_p_w 0.42 precharge_w 0.42
            buffer_n_w 0.84 buffer_p_w 0.72 pull_n_w 1.2 keeper_n_w 0.42 keeper_p_w 1.5 follower_w 0.6}
        long_narrow {input_w 1.2 input_l 0.35 input_nf 5 tail_w 1.0 latch_n_w 0.84 latch_p_w 1.08 precharge_w 1.08
            buffer_n_w 0.42 buffer_p_w 1.5 pull_n_w 0.84 keeper_n_w 0.84 keeper_p_w 0.72 follower_w 1.2}
        mid_length {input_w 2.0 input_l 0.25 input_nf 9 tail_w 1.8 latch_n_w 1.2 latch_p_w 0.42 precharge_w 0.6
            buffer_n_w 0.72 buffer_p_w 1.0 pull_n_w 1.5 keeper_n_w 0.6 keeper_p_w 1.0 follower_w 0.84}
    }

    # held back from the fit and used to check it
    variable held {input_w 1.9 input_l 0.3 input_nf 5 tail_w 1.5 latch_n_w 1.3 latch_p_w 0.8 precharge_w 0.8
        buffer_n_w 0.55 buffer_p_w 1.1 pull_n_w 1.4 keeper_n_w 0.55 keeper_p_w 1.1 follower_w 0.95}
}

# Extracted netlist to wiring capacitance

# Capacitor lines of a netlist as {net net fF}, the two nets in order with
# their pieces (NET__*) merged. One between two pieces of the same net is no
# load on it and is left out.
proc ::feltslicer::wiring::capacitors {text} {
    set capacitors {}
    set joined [regsub -all {\n\+} $text " "]
    foreach line [split $joined \n] {
        set line [string trim $line]
        if {![string match -nocase c* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4} {
            error "cannot read the capacitor line '$line'"
        }
        set femto [expr {[::feltslicer::estimate::value [lindex $words 3]] * 1e15}]
        set ends [lsort [lmap net [lrange $words 1 2] {::feltslicer::estimate::base $net}]]
        if {[lindex $ends 0] ne [lindex $ends 1]} {
            lappend capacitors [list {*}$ends $femto]
        }
    }
    return $capacitors
}

# Wiring capacitance on each net of an extracted netlist, fF, with its pieces
# (NET__*) merged, and the capacitance between X and Y and between OUT and
# OUTB. A capacitor between two nets counts on both. One between two pieces
# of the same net is no load on it and is left out.
proc ::feltslicer::wiring::caps {text} {
    variable nets
    variable couplings
    set sums [dict create]
    foreach name [concat $nets [dict keys $couplings]] {
        dict set sums $name 0.0
    }
    set found {}
    foreach capacitor [capacitors $text] {
        lassign $capacitor first second femto
        set ends [list $first $second]
        foreach net $ends {
            if {$net in $nets} {
                dict set sums $net [expr {[dict get $sums $net] + $femto}]
                lappend found $net
            }
        }
        dict for {name pair} $couplings {
            if {[lsort $ends] eq [lsort $pair]} {
                dict set sums $name [expr {[dict get $sums $name] + $femto}]
            }
        }
    }
    foreach net $nets {
        if {$net ni $found} {
            error "the extracted netlist has no wiring on net $net"
        }
    }
    return $sums
}

# Drawing and extraction

proc ::feltslicer::wiring::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::feltslicer::wiring::read_text {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# The fixed sizes of the design input with the changes given, which must
# hold every chosen size. The trim unit finger is dropped because the layout
# does not draw it, and the table would otherwise ask predict for its sizes.
proc ::feltslicer::wiring::sizes_with {changes} {
    lassign [::feltslicer::sizes::design \
        [file join $::feltslicer::root design strongarm_slicer design.txt]] fixed
    set chosen [dict create]
    foreach name $::feltslicer::characterise::swept {
        if {![dict exists $changes $name]} {
            error "generated sizes: $name is chosen by feltslicer size and must be given"
        }
        dict set chosen $name [dict get $changes $name]
    }
    set fixed [dict filter $fixed script {name value} {expr {![string match unit_* $name]}}]
    return [dict merge $chosen $fixed $changes]
}

# Draws the core and output stage of the sizes alone in folder, as the
# table characterises them, and extracts them there. Signoff takes its paths
# from the folder that holds the configuration, so the folder gets its own
# signoff/ with the limits and one cell entry, and the project's build/ is
# left alone.
proc ::feltslicer::wiring::extract {sizes folder} {
    set root $::feltslicer::root
    file delete -force $folder
    write_text [file join $folder sizes.txt] \
        [join [lmap {name value} $sizes {format "%-16s %s" $name $value}] \n]\n
    write_text [file join $folder signoff strongarm_slicer.limits.toml] \
        [read_text [file join $root signoff strongarm_slicer.limits.toml]]
    write_text [file join $folder signoff pending] ""
    write_text [file join $folder signoff strongarm_slicer.toml] [join {
        {include = "signoff/strongarm_slicer.limits.toml"}
        {}
        {[[cell]]}
        {name = "strongarm_slicer"}
        {layout = "build/mag/strongarm_slicer.mag"}
        {schematic = "build/cells/strongarm_slicer.spice"}
        {ports = "INP INN CLK OUT OUTB VDD VSS"}
        {parasitics = "rc"}
    } \n]\n

    if {[catch {exec make -C $root -f layout/layout.mk layout LAYOUT_FORM=core \
            SIZES=[file join $folder sizes.txt] LAYOUT_DIR=[file join $folder build] 2>@1} message]} {
        error "drawing $folder failed: $message"
    }
    if {[catch {exec sh -c {cd "$1" && signoff extract signoff/strongarm_slicer.toml strongarm_slicer 2>&1} \
            sh $folder} message]} {
        error "extracting $folder failed: $message"
    }
    return [caps [read_text [file join $folder build extracted strongarm_slicer.spice]]]
}

# Terms: constant, a size or row height, a product of two or three, or 1/ one

proc ::feltslicer::wiring::factors {term} {
    variable parsed
    if {[info exists parsed] && [dict exists $parsed $term]} {
        return [dict get $parsed $term]
    }
    set word {[a-z][a-z0-9_]*}
    if {![regexp "^(1/)?(${word}(\\*${word}){0,2})\$" $term -> inverse body]
            || ($inverse ne "" && [string first * $body] >= 0)} {
        error "cannot read the term '$term'"
    }
    dict set parsed $term [list [expr {$inverse ne ""}] [split $body *]]
    return [dict get $parsed $term]
}

proc ::feltslicer::wiring::names {term} {
    variable rows
    if {$term eq "constant"} {
        return {}
    }
    set result {}
    foreach name [lindex [factors $term] 1] {
        if {[dict exists $rows $name]} {
            lappend result {*}[dict get $rows $name]
        } else {
            lappend result $name
        }
    }
    return $result
}

proc ::feltslicer::wiring::value {term sizes} {
    variable rows
    foreach name [names $term] {
        if {![dict exists $sizes $name]} {
            error "sizes: $name is missing, and the wiring fit needs it"
        }
        if {![string is double -strict [dict get $sizes $name]]} {
            error "sizes: $name must be a number, got '[dict get $sizes $name]'"
        }
    }
    if {$term eq "constant"} {
        return 1.0
    }
    lassign [factors $term] inverse names
    set result 1.0
    foreach name $names {
        if {[dict exists $rows $name]} {
            set widest 0.0
            foreach group [dict get $rows $name] {
                set widest [expr {max($widest, [dict get $sizes $group])}]
            }
            set result [expr {$result * $widest}]
        } else {
            set result [expr {$result * [dict get $sizes $name]}]
        }
    }
    if {$inverse} {
        set result [expr {1.0 / $result}]
    }
    return $result
}

# Least squares

# Coefficients that fit values to the rows of matrix, through the normal
# equations. A singular system is an error, so a caller can pass over a
# set of terms that do not tell apart.
proc ::feltslicer::wiring::solve {matrix values} {
    set count [llength [lindex $matrix 0]]
    set system {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach row $matrix {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $matrix value $values {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend line $sum
        lappend system $line
    }
    set scale 0.0
    for {set i 0} {$i < $count} {incr i} {
        set scale [expr {max($scale, abs([lindex $system $i $i]))}]
    }

    # elimination with partial pivoting
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set i $column} {$i < $count} {incr i} {
            if {abs([lindex $system $i $column]) > abs([lindex $system $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $system $pivot $column]) <= 1e-10 * $scale} {
            error "the terms do not tell the sizes apart"
        }
        set swap [lindex $system $pivot]
        lset system $pivot [lindex $system $column]
        lset system $column $swap
        for {set i 0} {$i < $count} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $system $i $column] / [lindex $system $column $column]}]
            for {set j $column} {$j <= $count} {incr j} {
                lset system $i $j [expr {[lindex $system $i $j] - $factor * [lindex $system $column $j]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {[lindex $system $i $count] / [lindex $system $i $i]}]
    }
    return $result
}

proc ::feltslicer::wiring::subsets {items size} {
    if {$size == 0} {
        return [list {}]
    }
    set result {}
    for {set index 0} {$index <= [llength $items] - $size} {incr index} {
        foreach rest [subsets [lrange $items [expr {$index + 1}] end] [expr {$size - 1}]] {
            lappend result [concat [list [lindex $items $index]] $rest]
        }
    }
    return $result
}

# Fit of one net over samples, each a dict of sizes and the extracted figure.
# Sets of terms are tried by size, and the first size whose best set brings
# every sample within tolerance wins. Returns the terms with their
# coefficients, constant first, and the worst relative error.
proc ::feltslicer::wiring::select {samples candidates} {
    variable tolerance
    variable most
    set values [lmap sample $samples {dict get $sample figure}]
    foreach value $values {
        if {$value <= 0} {
            error "a generated size has no wiring on the net"
        }
    }
    set best {}
    for {set size 0} {$size <= min($most, [llength $candidates])} {incr size} {
        set best {}
        foreach terms [subsets $candidates $size] {
            set terms [linsert $terms 0 constant]
            set matrix [lmap sample $samples {
                set sizes [dict get $sample sizes]
                lmap term $terms {value $term $sizes}
            }]
            if {[catch {solve $matrix $values} coefficients]} {
                continue
            }
            set worst 0.0
            foreach row $matrix value $values {
                set fitted 0.0
                foreach number $row coefficient $coefficients {
                    set fitted [expr {$fitted + $number * $coefficient}]
                }
                set worst [expr {max($worst, abs($fitted - $value) / $value)}]
            }
            if {![llength $best] || $worst < [dict get $best worst]} {
                set best [dict create terms $terms coefficients $coefficients worst $worst]
            }
        }
        if {[llength $best] && [dict get $best worst] <= $tolerance} {
            break
        }
    }
    return $best
}

# Table

proc ::feltslicer::wiring::columns {} {
    variable nets
    variable couplings
    return [concat term low high $nets [dict keys $couplings]]
}

# One row a term: its range over the generated sizes and its coefficient on
# every net, fF. Every size of the generated sizes has a row, used or not,
# so that predict can hold a size to the range it was fitted over.
proc ::feltslicer::wiring::table {fits sizes_list command} {
    set figures [lrange [columns] 3 end]
    set terms [list constant]
    foreach name [dict keys [lindex $sizes_list 0]] {
        lappend terms $name
    }
    dict for {net fit} $fits {
        foreach term [dict get $fit terms] {
            if {$term ni $terms} {
                lappend terms $term
            }
        }
    }
    set lines [list "# made by $command" [join [columns] ,]]
    foreach term $terms {
        set numbers [lmap sizes $sizes_list {value $term $sizes}]
        set cells [list $term [format %.10g [tcl::mathfunc::min {*}$numbers]] \
            [format %.10g [tcl::mathfunc::max {*}$numbers]]]
        foreach net $figures {
            set coefficient 0
            set index [lsearch -exact [dict get $fits $net terms] $term]
            if {$index >= 0} {
                set coefficient [format %.6g [lindex [dict get $fits $net coefficients] $index]]
            }
            lappend cells $coefficient
        }
        lappend lines [join $cells ,]
    }
    return "[join $lines \n]\n"
}

# The table as a list of term dicts (term, low, high and a coefficients dict)
proc ::feltslicer::wiring::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set rows {}
    foreach {number row} [::feltslicer::characterise::csv $path $text [columns]] {
        set term [dict get $row term]
        if {[catch {names $term} message]} {
            error "$path:$number: $message"
        }
        set coefficients [dict create]
        foreach column [lrange [columns] 1 end] {
            set cell [dict get $row $column]
            if {![::feltslicer::runner::number $cell]} {
                error "$path:$number: $column of $term is not a number: '$cell'"
            }
            if {$column ni {low high}} {
                dict set coefficients $column $cell
            }
        }
        if {[dict get $row low] > [dict get $row high]} {
            error "$path:$number: the range of $term runs backwards, [dict get $row low] to [dict get $row high]"
        }
        if {$term in [lmap entry $rows {dict get $entry term}]} {
            error "$path:$number: $term is given twice"
        }
        lappend rows [dict create term $term low [dict get $row low] high [dict get $row high] \
            coefficients $coefficients]
    }
    if {"constant" ni [lmap entry $rows {dict get $entry term}]} {
        error "$path: the table has no constant row"
    }
    return $rows
}

# The table of a path, read again only when the file has changed, because a
# search predicts hundreds of sizes from one table
proc ::feltslicer::wiring::cached {path} {
    variable tables
    set stamp [list [file mtime $path] [file size $path]]
    if {![info exists tables] || ![dict exists $tables $path]
            || [dict get $tables $path stamp] ne $stamp} {
        dict set tables $path [dict create stamp $stamp table [read $path]]
    }
    return [dict get $tables $path table]
}

# Wiring capacitance of each net at sizes, fF, with the X-Y and OUT-OUTB
# coupling. Every term must lie within the range of the generated sizes,
# because the fit is not trusted outside it.
proc ::feltslicer::wiring::predict {sizes {path ""}} {
    if {$path eq ""} {
        set path [file join $::feltslicer::root data strongarm_slicer wiring.csv]
    }
    set table [cached $path]
    set result [dict create]
    foreach net [lrange [columns] 3 end] {
        dict set result $net 0.0
    }
    foreach row $table {
        set term [dict get $row term]
        set number [value $term $sizes]
        set low [dict get $row low]
        set high [dict get $row high]
        set slack [expr {1e-9 * max(abs($low), abs($high))}]
        if {$number < $low - $slack || $number > $high + $slack} {
            error "$term [format %.6g $number] lies outside the generated sizes, $low to $high,\
                and the wiring fit does not extrapolate"
        }
        dict for {net coefficient} [dict get $row coefficients] {
            dict set result $net [expr {[dict get $result $net] + $coefficient * $number}]
        }
    }
    return $result
}

# Generation

# Draws and extracts every generated size and the held-back one, fits every
# net, writes the table and checks it against both. Returns the extracted
# and fitted figures of each.
proc ::feltslicer::wiring::generate {options} {
    variable generated
    variable held
    variable candidates
    set folder [dict get $options folder]
    set out [dict get $options out]

    set samples {}
    foreach {name changes} [concat $generated [list held $held]] {
        set sizes [sizes_with $changes]
        puts "drawing and extracting $name"
        lappend samples $name [dict create sizes $sizes extracted [extract $sizes [file join $folder $name]]]
    }
    set fitted [dict remove $samples held]

    set fits [dict create]
    foreach net [lrange [columns] 3 end] {
        set points [lmap {name sample} $fitted {
            dict create sizes [dict get $sample sizes] figure [dict get $sample extracted $net]
        }]
        dict set fits $net [select $points [dict get $candidates $net]]
    }
    set sizes_list [lmap {name sample} $fitted {dict get $sample sizes}]
    ::feltslicer::write_file $out [table $fits $sizes_list [dict get $options command]]

    dict for {name sample} $samples {
        dict set samples $name predicted [predict [dict get $sample sizes] $out]
    }
    return [dict create fits $fits samples $samples]
}

proc ::feltslicer::wiring::report {result} {
    set samples [dict get $result samples]
    set lines {}
    dict for {net fit} [dict get $result fits] {
        set terms {}
        foreach term [dict get $fit terms] coefficient [dict get $fit coefficients] {
            lappend terms [format "%.4g %s" $coefficient $term]
        }
        set worst 0.0
        set where ""
        dict for {name sample} $samples {
            set extracted [dict get $sample extracted $net]
            set error [expr {([dict get $sample predicted $net] - $extracted) / $extracted}]
            if {$name ne "held" && abs($error) >= abs($worst)} {
                set worst $error
                set where $name
            }
            if {$name eq "held"} {
                set held_error $error
            }
        }
        lappend lines [format "%-9s worst %+5.1f%% (%s), held back %+5.1f%%: %s" $net \
            [expr {100 * $worst}] $where [expr {100 * $held_error}] \
            [string map {" constant" ""} [join $terms " + "]]]
    }
    lappend lines "" [format "%-9s %10s %10s %8s" net extracted fitted error]
    set held [dict get $samples held]
    foreach net [lrange [columns] 3 end] {
        set extracted [dict get $held extracted $net]
        set predicted [dict get $held predicted $net]
        lappend lines [format "%-9s %10.3f %10.3f %+7.1f%%" $net $extracted $predicted \
            [expr {100 * ($predicted - $extracted) / $extracted}]]
    }
    return [join $lines \n]
}

proc ::feltslicer::wiring::main {arguments} {
    set root $::feltslicer::root
    try {
        set options [dict create out [file join $root data strongarm_slicer wiring.csv] \
            folder [file join $root build wiring]]
        foreach {name value} $arguments {
            set key [string range $name 2 end]
            if {![string match --* $name] || $key ni {out folder}} {
                error "unknown option '$name'\nusage: tclsh lib/feltslicer/wiring.tcl ?--out FILE? ?--folder DIR?"
            }
            if {$value eq ""} {
                error "option $name needs a value"
            }
            dict set options $key $value
        }
        dict set options command [join [concat tclsh lib/feltslicer/wiring.tcl $arguments]]
        puts [report [generate $options]]
        puts "wrote [::feltslicer::characterise::relative [dict get $options out]]"
    } on error message {
        puts stderr "wiring: $message"
        return 1
    }
    return 0
}

# Run as a script, the file loads the package and regenerates the table.
# The package sources this file again, so the flag keeps that pass from
# running it twice.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]
        && ![info exists ::feltslicer::wiring::script]} {
    set ::feltslicer::wiring::script 1
    lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
    package require feltslicer
    exit [::feltslicer::wiring::main $::argv]
}
