# Kickback bench: its figures in stored logs and its measure on stub blocks

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

set root $::feltslicer::root
set cases [file join $root tests cases kickback]
set scratch [file join $root build tests kickback-[pid]]
set corners [::feltslicer::bench::corners [file join $root signoff strongarm_slicer.limits.toml]]
set typical [::feltslicer::bench::corner $corners tt]
set expect [dict get $::feltslicer::bench::benches kickback]

proc case_log {name} {
    set channel [open [file join $::cases $name.log] r]
    set text [read $channel]
    close $channel
    return $text
}

proc check_case {name {text ""}} {
    if {$text eq ""} {
        set text [case_log $name]
    }
    ::feltslicer::runner::check [file join $::cases $name] $text 0 $::expect
}

# stored logs

test log-peaks "a whole log gives one peak a decision" -body {
    set peaks [dict get [dict get [check_case tt] figures] peak_mv]
    list [llength $peaks] [tcl::mathfunc::max {*}$peaks] [tcl::mathfunc::min {*}$peaks]
} -result {8 2.56677 2.40545}

test log-fewer "fewer peaks than decisions fails" -body {
    check_case fewer
} -returnCodes error -match glob -result "run */cases/kickback/fewer: figure peak_mv is printed 7 times, decisions = 8"

test log-failed "a decision that never parted its outputs fails" -body {
    check_case failed
} -returnCodes error -match glob -result "run */cases/kickback/failed: measure peak_mv failed"

test log-garbled "a garbled peak fails" -body {
    check_case tt [string map {"peak_mv = 2.40553" "peak_mv = 2.40.553"} [case_log tt]]
} -returnCodes error -match glob -result "run */cases/kickback/tt: figure peak_mv is not a number on line *: peak_mv = 2.40.553"

test log-missing "a log without decisions = N fails" -body {
    check_case tt [regsub -line {^decisions = 8$} [case_log tt] ""]
} -returnCodes error -match glob -result "run */cases/kickback/tt: figure decisions is missing from the log"

# measure on stub blocks

proc stub_peaks {name} {
    set result [::feltslicer::bench::run kickback $::typical [file join $::scratch $name] \
        [file join $::cases $name.spice]]
    return [dict get $result figures peak_mv]
}

# 1 kOhm * 0.05 fF * 1.8 V / 30 ps
test stub-kick "a known kick through the clock reads 3.0 mV at every decision" -body {
    set peaks [stub_peaks kick]
    puts "    peaks $peaks mV"
    list [llength $peaks] [tcl::mathfunc::min {*}[lmap peak $peaks {expr {abs($peak / 3.0 - 1.0) < 0.02}}]]
} -result {8 1}

test stub-load "the data steps into a loaded pin stay outside the windows" -body {
    set peaks [stub_peaks load]
    puts "    peaks $peaks mV"
    list [llength $peaks] [expr {[tcl::mathfunc::max {*}$peaks] < 0.01}]
} -result {8 1}

test stub-coupled "a coupled block 2.5 mV low decides with +-5 mV data at every decision" -body {
    set peaks [stub_peaks coupled]
    list [llength $peaks] [expr {[tcl::mathfunc::max {*}$peaks] < 0.01}]
} -result {8 1}

test stub-stuck "a block that never decides fails the run" -body {
    stub_peaks stuck
} -returnCodes error -match glob -result "run */stuck: measure peak_mv failed"

file delete -force $scratch
cleanupTests
