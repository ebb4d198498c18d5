# Stage crossings printed by the delay bench

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

set root $::feltslicer::root
set cases [file join $root tests cases stages]
set scratch [file join $root build tests stages-[pid]]
set corners [::feltslicer::bench::corners [file join $root signoff strongarm_slicer.limits.toml]]
set typical [::feltslicer::bench::corner $corners tt]
set stages {t_pq_ps t_xy_ps t_buffer_ps t_first_ps t_last_ps}

# one delay run on the schematic at tt, shared by the tests below
proc schematic_figures {} {
    if {![info exists ::schematic_figures]} {
        set result [::feltslicer::bench::run delay $::typical [file join $::scratch schematic-tt]]
        set ::schematic_figures [dict get $result figures]
    }
    return $::schematic_figures
}

test stages-once "every stage figure is printed once a run, as a number" -body {
    set figures [schematic_figures]
    lmap name $stages {
        list $name [llength [dict get $figures $name]] [::feltslicer::runner::number [dict get $figures $name]]
    }
} -result {{t_pq_ps 1 1} {t_xy_ps 1 1} {t_buffer_ps 1 1} {t_first_ps 1 1} {t_last_ps 1 1}}

test stages-last "t_last_ps is the largest tdec_ps of the run" -body {
    set figures [schematic_figures]
    set slowest [tcl::mathfunc::max {*}[dict get $figures tdec_ps]]
    set last [dict get $figures t_last_ps]
    puts "    slowest tdec_ps $slowest, t_last_ps $last"
    expr {abs($last - $slowest) <= 0.5}
} -result 1

test stages-order "the stages cross in order, the falling output no later than the rising one" -body {
    set figures [schematic_figures]
    lassign [lmap name $stages {dict get $figures $name}] pq xy buffer first last
    puts "    stages at tt: $pq, $xy, $buffer, $first, $last ps"
    expr {$pq > 0 && $pq < $xy && $xy < $buffer && $buffer < $first && $first <= $last}
} -result 1

# The stub decides cleanly but holds P and Q at VDD, so only the P/Q measure
# finds no crossing. Its old value must not be printed in its place.
test stages-failed "a stage that never crosses prints failed and fails the run" -body {
    set folder [file join $scratch stuck]
    set code [catch {::feltslicer::bench::run delay $typical $folder [file join $cases stuck.spice]} message]
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    list $code $message [regexp -all -line {^t_pq_ps = failed$} $log] \
        [regexp -all -line {^t_pq_ps = [-+0-9.]} $log] [regexp -all -line {^t_xy_ps = [0-9.]+$} $log]
} -match glob -result {1 {run */stuck: measure pq_fall failed} 1 0 1}

# Outputs that never cross VDD/2 once were an ngspice error (a removed vector
# read after its measure failed), which stopped a common-mode sweep instead of
# marking the point as undecided.
test stages-undecided "a block that never decides gives failed decisions, not an error" -body {
    set deck [::feltslicer::bench::deck [file join $root benches strongarm_slicer delay.sp] $typical \
        [file join $cases silent.spice]]
    set bench [dict get $::feltslicer::bench::benches delay]
    set result [lindex [::feltslicer::runner::sweep [list [list [file join $scratch silent] $deck]] \
        -threads 1 -figures [dict get $bench figures] -per_decision [dict get $bench per_decision] \
        -undecided {failed missing count}] 0]
    set channel [open [file join $scratch silent run.log] r]
    set log [read $channel]
    close $channel
    list [dict get $result status] [regexp -line {^Error: RHS} $log] [regexp -line {^tdec_ps = failed$} $log] \
        [regexp -line {^tdec_10mv_ps = failed$} $log] [regexp -line {^trip_mv = failed$} $log]
} -result {infeasible 0 1 1 1}

test energy-undecided "the energy bench on a block that never decides fails on its trip point" -body {
    set folder [file join $scratch silent-energy]
    set code [catch {::feltslicer::bench::run energy $typical $folder [file join $cases silent.spice]} message]
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    list $code [regexp -line {^trip_mv = failed$} $log]
} -result {1 1}

file delete -force $scratch
cleanupTests
