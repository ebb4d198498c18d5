#!/usr/bin/env tclsh
# Runs every tests/*.test in its own tclsh and totals the results

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# arguments
set file_pattern *.test
set forward {}
foreach {name value} $argv {
    if {$value eq ""} {
        puts stderr "all.tcl: option $name needs a value"
        exit 2
    }
    if {$name eq "-file"} {
        set file_pattern $value
    } else {
        lappend forward $name $value
    }
}

# listed misses
set misses [dict create]
set channel [open [file join $root signoff pending] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^misses:([^:\s]+):(\S+)\s*(.*)$} $line -> area name reason]
            && ![string match {*[*?[]*} $area$name]} {
        dict set misses $area:$name $reason
    }
}
close $channel

set passed 0
set failed 0
set listed 0
set problems {}
set files [lsort [glob -nocomplain -directory $here -tails $file_pattern]]
set files [lsearch -all -inline -glob $files *.test]
if {![llength $files]} {
    lappend problems "no test file matches '$file_pattern'"
    incr failed
}

# Test files run side by side, at most one a core, each in its own tclsh;
# their outputs are printed whole and in file order.
proc start {file} {
    global here forward running
    set command [list [info nameofexecutable] [file join $here $file] \
        -verbose {body pass skip error} {*}$forward 2>@1]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    dict set running $channel [dict create file $file text ""]
    fileevent $channel readable [list collect $channel]
}

proc collect {channel} {
    global running outputs statuses
    dict with running $channel {
        append text [read $channel]
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set file [dict get $running $channel file]
    dict set outputs $file [string trimright [dict get $running $channel text] \n]
    dict set statuses $file $status
    dict unset running $channel
}

if {[catch {exec nproc} jobs] || ![string is entier -strict $jobs] || $jobs < 1} {
    puts stderr "all.tcl: cannot read the core count from nproc"
    exit 2
}
set running [dict create]
set outputs [dict create]
set statuses [dict create]
set waiting $files
while {[llength $waiting] || [dict size $running]} {
    while {[llength $waiting] && [dict size $running] < $jobs} {
        start [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
    }
    vwait running
}

foreach file $files {
    set area [file rootname $file]
    set output [dict get $outputs $file]
    set status [dict get $statuses $file]
    puts $output

    set names_passed {}
    set names_failed {}
    set totals {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend names_passed $name
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend names_failed $name
        } elseif {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total count_passed count_skipped count_failed]} {
            set totals [list $count_passed $count_failed]
        }
    }

    # A file that cannot be sourced, or whose totals do not add up, is a failure
    # even when some of its tests passed before it stopped.
    if {$status || ![llength $totals]} {
        lappend problems "$file did not run to its end"
        incr failed
    } elseif {$totals ne [list [llength $names_passed] [llength $names_failed]]} {
        lappend problems "$file reports $totals passed and failed but lists [llength $names_passed] and [llength $names_failed]"
        incr failed
    }

    foreach name $names_passed {
        if {[dict exists $misses $area:$name]} {
            lappend problems "$area:$name passes but is listed as a miss, drop its row from signoff/pending"
            incr failed
        } else {
            incr passed
        }
    }
    foreach name $names_failed {
        if {[dict exists $misses $area:$name]} {
            puts "listed miss $area:$name  [dict get $misses $area:$name]"
            incr listed
        } else {
            incr failed
        }
    }
}

foreach problem $problems {
    puts "FAILED: $problem"
}
if {$listed} {
    puts "listed misses: $listed"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
