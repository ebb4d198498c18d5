# Offset bench and its polarity post script

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

set root $::feltslicer::root
set cases [file join $root tests cases offset]
set scratch [file join $root build tests offset-[pid]]
set corners [::feltslicer::bench::corners [file join $root signoff strongarm_slicer.limits.toml]]
set typical [::feltslicer::bench::corner $corners tt]
set runs 0

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A log as the bench prints it: twelve trials a polarity, then its trip
# point
proc bench_log {straight swapped} {
    set lines {"decisions = 24" "search_mv = 50" "resolution_mv = 0.0244141"}
    foreach name {untrimmed_straight_mv untrimmed_swapped_mv} trip [list $straight $swapped] {
        lappend lines "coupling_gain = 0.95"
        for {set trial 0} {$trial < 12} {incr trial} {
            lappend lines "trial_mv = [expr {$trial * 1.5}]"
        }
        lappend lines "$name = $trip"
    }
    return "[join $lines \n]\n"
}

# The post script on a log in a run folder of its own; its status and output
proc post {log} {
    set folder [file join $::scratch post-[incr ::runs]]
    if {$log ne ""} {
        write_text [file join $folder run.log] $log
    } else {
        file mkdir $folder
    }
    set script [file join $::root benches strongarm_slicer polarity.tcl]
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh $script 2>@1} output]
    list $status [string trimright [string map {"child process exited abnormally" ""} $output]]
}

proc without {text pattern} {
    regsub -line -- "^$pattern\n" $text "" text
    return $text
}

# post script

test post-straight-larger "untrimmed_mv takes the straight trip point when it is the larger" -body {
    post [bench_log -3.0 2.5]
} -result {0 {untrimmed_mv = -3.0000
polarity_delta_mv = 5.5000}}

test post-swapped-larger "untrimmed_mv takes the swapped trip point when it is the larger" -body {
    post [bench_log 1.0 -1.25]
} -result {0 {untrimmed_mv = -1.2500
polarity_delta_mv = 2.2500}}

test post-equal "equal trip points give no polarity difference" -body {
    post [bench_log 2.0 2.0]
} -result {0 {untrimmed_mv = 2.0000
polarity_delta_mv = 0.0000}}

test post-missing "a missing trip point fails" -body {
    post [without [bench_log 1.0 1.1] {untrimmed_swapped_mv = 1.1}]
} -match glob -result {1 {polarity: run *: figure untrimmed_swapped_mv is missing from the log}}

test post-garbled "a garbled trip point fails" -body {
    post [string map {"untrimmed_straight_mv = 1.0" "untrimmed_straight_mv = 1.0.2"} [bench_log 1.0 1.1]]
} -match glob -result {1 {polarity: run *: figure untrimmed_straight_mv is not a number on line *}}

test post-nan "a trip point of nan fails" -body {
    post [string map {"untrimmed_swapped_mv = 1.1" "untrimmed_swapped_mv = nan"} [bench_log 1.0 1.1]]
} -match glob -result {1 {polarity: run *: figure untrimmed_swapped_mv is not a number on line *}}

test post-twice "a trip point printed twice fails" -body {
    post "[bench_log 1.0 1.1]untrimmed_straight_mv = 0.5\n"
} -match glob -result {1 {polarity: * has untrimmed_straight_mv 2 times, once expected}}

test post-failed-trial "a trial that failed fails" -body {
    post [string map {"trial_mv = 4.5\n" "trial_mv = failed\n"} [bench_log 1.0 1.1]]
} -match glob -result {1 {polarity: run *: measure trial_mv failed}}

test post-fewer-trials "fewer trials than decisions = N fails" -body {
    post [without [bench_log 1.0 1.1] {trial_mv = 0\.0}]
} -match glob -result {1 {polarity: run *: figure trial_mv is printed 23 times, decisions = 24}}

test post-error "an ngspice error in the log fails" -body {
    post "Error: no such vector v(xdut.gp)\n[bench_log 1.0 1.1]"
} -match glob -result {1 {polarity: run *: the log holds an error, line 1: Error: no such vector v(xdut.gp)}}

test post-no-log "a run folder without run.log fails" -body {
    post ""
} -match glob -result {1 {polarity: cannot read */run.log}}

# The last trial's midpoint is 49.9878 mV when every trial went one way; a
# trip point more than one step (0.0244 mV) inside the end passes.
test post-bound-high "a trip point at the upper end of the search fails" -body {
    post [bench_log 1.0 49.9878]
} -match glob -result {1 {polarity: untrimmed_swapped_mv = 49.9878 is at the end of the search, +-50 mV}}

test post-bound-low "a trip point at the lower end of the search fails" -body {
    post [bench_log -49.9878 1.0]
} -match glob -result {1 {polarity: untrimmed_straight_mv = -49.9878 is at the end of the search, +-50 mV}}

test post-bound-inside "a trip point just inside the end of the search passes" -body {
    post [bench_log -49.97 -49.95]
} -result {0 {untrimmed_mv = -49.9700
polarity_delta_mv = 0.0200}}

test post-no-resolution "a log without the search step fails" -body {
    post [without [bench_log 1.0 1.1] {resolution_mv = 0.0244141}]
} -match glob -result {1 {polarity: run *: figure resolution_mv is missing from the log}}

# bench on stub blocks

proc stub_run {name} {
    set folder [file join $::scratch stub-$name]
    set result [::feltslicer::bench::run offset $::typical $folder [file join $::cases $name.spice]]
    list [dict get $result figures] [post [read_text [file join $folder run.log]]]
}

test stub-pin "an offset on one pin flips against the selected signal" -body {
    lassign [stub_run pin] figures posted
    set straight [dict get $figures untrimmed_straight_mv]
    set swapped [dict get $figures untrimmed_swapped_mv]
    list [expr {abs($straight - 3.0) <= 0.0123}] [expr {abs($swapped + 3.0) <= 0.0123}] \
        [lindex $posted 0] [regexp {polarity_delta_mv = 5\.98[0-9]*} [lindex $posted 1]]
} -result {1 1 0 1}

test stub-pair "an offset behind the multiplexer is the same in both polarities" -body {
    lassign [stub_run pair] figures posted
    set straight [dict get $figures untrimmed_straight_mv]
    set swapped [dict get $figures untrimmed_swapped_mv]
    list [expr {abs($straight - 2.0) <= 0.0123}] [expr {$swapped == $straight}] $posted
} -match glob -result {1 1 {0 {untrimmed_mv = 1.98*
polarity_delta_mv = 0.0000}}}

test stub-dead "a block that never decides fails at the end of the search" -body {
    stub_run dead
} -match glob -result {* {1 {polarity: untrimmed_straight_mv = 49.9878 is at the end of the search, +-50 mV}}}

# bench on the schematic without mismatch

test schematic-nominal "the schematic without mismatch trips within 0.1 mV of zero in both polarities" -body {
    set result [::feltslicer::bench::run offset $typical [file join $scratch schematic-tt]]
    set figures [dict get $result figures]
    set deficits {}
    dict for {name values} $figures {
        if {[string match deficit_* $name]} {
            lappend deficits {*}$values
        }
    }
    set gains [dict get $figures coupling_gain]
    puts "    trip points [dict get $figures untrimmed_straight_mv] and [dict get $figures untrimmed_swapped_mv] mV,\
        deficits $deficits mV, coupling gain $gains"
    list [expr {abs([dict get $figures untrimmed_straight_mv]) < 0.1}] \
        [expr {abs([dict get $figures untrimmed_swapped_mv]) < 0.1}] \
        [llength $deficits] [tcl::mathfunc::min {*}[lmap value $deficits {expr {abs($value) < 0.2}}]] \
        [llength $gains] [tcl::mathfunc::min {*}[lmap gain $gains {expr {$gain > 0.9 && $gain < 1.0}}]]
} -result {1 1 8 1 2 1}

file delete -force $scratch
cleanupTests
