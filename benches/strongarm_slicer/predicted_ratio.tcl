#!/usr/bin/env tclsh
# Post script of the delay and energy benches: simulated over predicted for
# the netlist and corner of the run that signoff has just made

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require feltslicer

proc fail {message} {
    puts stderr "predicted_ratio: $message"
    exit 1
}

set figures {delay tdec_ps energy decision_fj}
set bench [lindex $argv 0]
if {[llength $argv] != 1 || ![dict exists $figures $bench]} {
    fail "usage: predicted_ratio.tcl delay|energy"
}
set figure [dict get $figures $bench]
foreach name {SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}

# The worst decision of the run: the largest delay, or the one energy figure
set log [file join $::env(SIGNOFF_DIR) run.log]
if {![file readable $log]} {
    fail "cannot read $log"
}
set channel [open $log r]
set text [read $channel]
close $channel
set values {}
foreach line [split $text \n] {
    if {[regexp "^${figure} = (\\S+)\\s*$" $line -> value]} {
        if {![::feltslicer::runner::number $value] || $value <= 0} {
            fail "$log has $figure = $value"
        }
        lappend values $value
    }
}
if {![llength $values]} {
    fail "$log has no $figure"
}
set simulated [tcl::mathfunc::max {*}$values]

if {[catch {
    ::feltslicer::predict::run $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_CORNER) "" netlist 0
} result]} {
    fail $result
}
set predicted [dict get $result $figure]
puts "predicted_${figure} = [format %.4g $predicted]"
puts "predicted_ratio = [format %.4g [expr {$simulated / $predicted}]]"
