# ngspice runs in batch, one run folder each

namespace eval ::feltslicer::runner {
    variable runs_limit 256
    variable sweeps
    variable next_sweep 0
}

proc ::feltslicer::runner::fail {kind folder figure message} {
    return -code error -errorcode [list FELTSLICER RUN $kind $folder $figure] \
        "run $folder: $message"
}

proc ::feltslicer::runner::number {value} {
    # string is double takes nan and inf, which ngspice prints for broken measures
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc ::feltslicer::runner::within {what count bound} {
    if {![string is entier -strict $bound] || $bound < 1} {
        error "$what: the limit must be a whole number above zero, got '$bound'"
    }
    if {![string is entier -strict $count] || $count < 1} {
        error "$what: needs a whole number above zero, got '$count'"
    }
    if {$count > $bound} {
        return -code error -errorcode [list FELTSLICER LIMIT $what] \
            "$what: $count is past the limit of $bound"
    }
    return $count
}

proc ::feltslicer::runner::cores {} {
    if {[catch {exec nproc} count] || ![string is entier -strict $count] || $count < 1} {
        error "cannot read the core count from nproc: $count"
    }
    return $count
}

proc ::feltslicer::runner::options {arguments defaults} {
    set options $defaults
    foreach {name value} $arguments {
        set key [string range $name 1 end]
        if {![string match -* $name] || ![dict exists $defaults $key]} {
            error "unknown runner option '$name', expected one of: -[join [dict keys $defaults] {, -}]"
        }
        dict set options $key $value
    }
    if {[llength $arguments] % 2} {
        error "runner option '[lindex $arguments end]' has no value"
    }
    return $options
}

# Log check

proc ::feltslicer::runner::check {folder text code expect} {
    foreach key {figures per_decision may_fail} {
        set $key [expr {[dict exists $expect $key] ? [dict get $expect $key] : {}}]
    }
    set wanted [lsort -unique [concat $figures $per_decision]]
    if {[llength $per_decision]} {
        lappend wanted decisions
    }

    if {$code ne "0"} {
        fail exit $folder {} "ngspice exited with $code, see $folder/run.log"
    }

    set values [dict create]
    set errors {}
    set failed {}
    set garbled {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {Error:\s*measure\s+(\S+)} $line -> name]
                || [regexp {^\s*\.?meas(?:ure)?\s+\S+\s+(\S+)\s.*\mfailed} $line -> name]} {
            if {$name ni $failed} {
                lappend failed $name
            }
        } elseif {[regexp {Error:|^\s*Error on line} $line]} {
            lappend errors "line $number: [string trim $line]"
        } elseif {[regexp {^\s*([^\s=]+)\s*=\s*(\S*)} $line -> name value]} {
            if {[number $value]} {
                dict lappend values $name $value
            } elseif {$value eq "failed"} {
                if {$name ni $failed} {
                    lappend failed $name
                }
            } elseif {$name in $wanted} {
                lappend garbled [list $name $number [string trim $line]]
            }
        }
    }

    if {[llength $errors]} {
        fail error $folder {} "the log holds an error, [lindex $errors 0]"
    }
    foreach name $failed {
        if {$name ni $may_fail} {
            fail failed $folder $name "measure $name failed"
        }
    }
    foreach item $garbled {
        lassign $item name number line
        fail garbled $folder $name "figure $name is not a number on line $number: $line"
    }
    foreach name $wanted {
        if {![dict exists $values $name] && $name ni $failed} {
            fail missing $folder $name "figure $name is missing from the log"
        }
    }

    # decision count
    if {[llength $per_decision]} {
        set decisions [lindex [dict get $values decisions] end]
        if {![string is entier -strict $decisions] || $decisions < 1} {
            fail garbled $folder decisions "decisions = $decisions is not a whole number above zero"
        }
        foreach name $per_decision {
            set count [expr {[dict exists $values $name] ? [llength [dict get $values $name]] : 0}]
            if {$count < $decisions} {
                fail count $folder $name "figure $name is printed $count times, decisions = $decisions"
            }
        }
    }

    return [dict create figures $values failed $failed]
}

# Run folder

proc ::feltslicer::runner::prepare {folder deck seed} {
    if {![string is entier -strict $seed] || $seed < 1} {
        error "run $folder: the seed must be a whole number above zero, got '$seed'"
    }
    set lines [split $deck \n]

    # ngspice always takes the first line as the title, so a deck that starts with
    # an element or a dot card would silently lose it
    if {![string match {\**} [lindex $lines 0]]} {
        error "run $folder: the deck has no title line, its first line must start with *"
    }
    foreach line $lines {
        if {[regexp -nocase {^\s*(\.options?\s.*\mseed\s*=|set\s+rndseed)} $line]} {
            error "run $folder: the deck sets its own seed, the runner sets it: [string trim $line]"
        }
    }

    file mkdir $folder
    set lines [linsert $lines 1 ".option seed=$seed"]
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    file delete [file join $folder run.log]
}

# Parallel runs

proc ::feltslicer::runner::sweep {jobs args} {
    variable runs_limit
    variable sweeps
    variable next_sweep
    set options [options $args [dict create seed 1 figures {} per_decision {} \
        may_fail {} undecided {} threads {} runs $runs_limit]]
    set threads [dict get $options threads]
    if {$threads eq ""} {
        set threads [cores]
    }
    within "runs in one call" [llength $jobs] [dict get $options runs]
    within "runs at a time" $threads [cores]
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH, no run can be made"
    }

    # run folders
    set folders {}
    foreach job $jobs {
        if {[llength $job] < 2 || [llength $job] > 3} {
            error "a job is 'folder deck ?seed?', got [llength $job] fields"
        }
        lassign $job folder deck seed
        if {$seed eq ""} {
            set seed [dict get $options seed]
        }
        set folder [file normalize $folder]
        if {$folder in $folders} {
            error "run $folder: two jobs share this run folder"
        }
        lappend folders $folder
        prepare $folder $deck $seed
    }

    set token [incr next_sweep]
    set sweeps($token,options) $options
    set sweeps($token,folders) $folders
    set sweeps($token,next) 0
    set sweeps($token,running) {}
    set sweeps($token,results) [lrepeat [llength $folders] {}]
    set sweeps($token,error) {}
    set sweeps($token,done) 0
    try {
        while {[llength $sweeps($token,running)] < $threads && [launch $token]} {}
        if {[llength $sweeps($token,running)]} {
            vwait ::feltslicer::runner::sweeps($token,done)
        }
        if {[llength $sweeps($token,error)]} {
            return -code error -errorcode [lindex $sweeps($token,error) 1] \
                [lindex $sweeps($token,error) 0]
        }
        return $sweeps($token,results)
    } finally {
        array unset sweeps $token,*
    }
}

proc ::feltslicer::runner::launch {token} {
    variable sweeps
    set index $sweeps($token,next)
    if {$index >= [llength $sweeps($token,folders)]} {
        return 0
    }
    incr sweeps($token,next)
    set folder [lindex $sweeps($token,folders) $index]

    # ngspice reads .spiceinit from the current folder, so it must start in the run folder
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list ngspice -b deck.sp < /dev/null 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0 -translation auto -encoding iso8859-1
    set log [open [file join $folder run.log] w]
    fconfigure $log -encoding iso8859-1
    set sweeps($token,text,$index) ""
    lappend sweeps($token,running) [list $index $channel $log]
    fileevent $channel readable [list ::feltslicer::runner::collect $token $index $channel $log]
    return 1
}

proc ::feltslicer::runner::collect {token index channel log} {
    variable sweeps
    set chunk [read $channel]
    append sweeps($token,text,$index) $chunk
    puts -nonewline $log $chunk
    if {![eof $channel]} {
        return
    }

    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message details]} {
        set errorcode [dict get $details -errorcode]
        switch -- [lindex $errorcode 0] {
            CHILDSTATUS {set code [lindex $errorcode 2]}
            CHILDKILLED {set code "signal [lindex $errorcode 2]"}
            default {set code "error '$message'"}
        }
    }
    close $log
    set position [lsearch -index 0 $sweeps($token,running) $index]
    set sweeps($token,running) [lreplace $sweeps($token,running) $position $position]

    set text $sweeps($token,text,$index)
    unset sweeps($token,text,$index)
    set options $sweeps($token,options)
    set folder [lindex $sweeps($token,folders) $index]
    try {
        set result [check $folder $text $code $options]
        dict set result folder $folder
        dict set result status ok
    } trap {FELTSLICER RUN} {message details} {
        lassign [dict get $details -errorcode] - - kind - figure
        if {$kind ni [dict get $options undecided] && "$kind:$figure" ni [dict get $options undecided]} {
            abort $token $message [dict get $details -errorcode]
            return
        }
        set result [dict create folder $folder status infeasible reason $message]
    }
    lset sweeps($token,results) $index $result

    if {![launch $token] && ![llength $sweeps($token,running)]} {
        set sweeps($token,done) 1
    }
}

proc ::feltslicer::runner::abort {token message errorcode} {
    variable sweeps
    set sweeps($token,error) [list $message $errorcode]

    # stop the runs still going, they are ours and their results are no longer wanted
    foreach item $sweeps($token,running) {
        lassign $item index channel log
        foreach id [pid $channel] {
            catch {exec kill $id}
        }
        fconfigure $channel -blocking 1
        catch {close $channel}
        close $log
    }
    set sweeps($token,running) {}
    set sweeps($token,done) 1
}

proc ::feltslicer::runner::run {folder deck args} {
    set options [options $args [dict create seed 1 figures {} per_decision {} may_fail {}]]
    set forward {}
    dict for {name value} $options {
        lappend forward -$name $value
    }
    return [lindex [sweep [list [list $folder $deck]] {*}$forward -threads 1 -runs 1] 0]
}
