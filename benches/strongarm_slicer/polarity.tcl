#!/usr/bin/env tclsh
# Post script of the offset bench: untrimmed offset and polarity difference
# from the two trip points of the run that signoff has just made

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require feltslicer

proc fail {message} {
    puts stderr "polarity: $message"
    exit 1
}

if {[llength $argv]} {
    fail "usage: polarity.tcl, with SIGNOFF_DIR set"
}
if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set folder $::env(SIGNOFF_DIR)
set log [file join $folder run.log]
if {![file readable $log]} {
    fail "cannot read $log"
}
set channel [open $log r]
set text [read $channel]
close $channel

# An error line, a failed or garbled figure, a missing one or fewer
# trials than decisions = N fails the run
set polarities {untrimmed_straight_mv untrimmed_swapped_mv}
set expect [dict create figures [list {*}$polarities search_mv resolution_mv] per_decision trial_mv]
if {[catch {::feltslicer::runner::check $folder $text 0 $expect} result]} {
    fail $result
}
set figures [dict get $result figures]
foreach name [list {*}$polarities search_mv resolution_mv] {
    if {[llength [dict get $figures $name]] != 1} {
        fail "$log has $name [llength [dict get $figures $name]] times, once expected"
    }
    set $name [dict get $figures $name]
}
if {$search_mv <= 0 || $resolution_mv <= 0 || $resolution_mv >= $search_mv} {
    fail "$log has search_mv = $search_mv and resolution_mv = $resolution_mv"
}

# A trip point within one step of an end of the search never flipped there
foreach name $polarities {
    if {abs([set $name]) > $search_mv - $resolution_mv} {
        fail "$name = [set $name] is at the end of the search, +-$search_mv mV"
    }
}

set untrimmed $untrimmed_straight_mv
if {abs($untrimmed_swapped_mv) > abs($untrimmed)} {
    set untrimmed $untrimmed_swapped_mv
}
puts "untrimmed_mv = [format %.4f $untrimmed]"
puts "polarity_delta_mv = [format %.4f [expr {abs($untrimmed_straight_mv - $untrimmed_swapped_mv)}]]"
