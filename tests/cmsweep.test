# Common-mode sweep of the delay bench

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tools cmsweep]

test points-default "the default sweep is 0.6 to 1.5 V in ten steps" -body {
    set options [::cmsweep::options {}]
    ::cmsweep::points [dict get $options from] [dict get $options to] [dict get $options step]
} -result {0.6 0.7 0.8 0.9 1 1.1 1.2 1.3 1.4 1.5}

test points-end-kept "the last point is kept although 0.1 is not exact in binary" -body {
    ::cmsweep::points 0.7 1.0 0.1
} -result {0.7 0.8 0.9 1}

test points-single "from equal to to gives one point" -body {
    ::cmsweep::points 0.9 0.9 0.1
} -result 0.9

test points-reversed "a sweep whose end is below its start is rejected" -body {
    ::cmsweep::points 1.5 0.6 0.1
} -returnCodes error -result "--to 0.6 is below --from 1.5"

test points-step "a step of zero is rejected" -body {
    ::cmsweep::points 0.6 1.5 0
} -returnCodes error -result "--step must be above zero, got 0"

test options-garbled "a voltage that is not a plain number is rejected" -body {
    ::cmsweep::options {--from 0.6V}
} -returnCodes error -result "--from needs a plain number in volts, got '0.6V'"

test options-no-value "an option without its value is rejected" -body {
    ::cmsweep::options {--corner tt --netlist}
} -returnCodes error -match glob -result "option --netlist needs a value*"

test options-unknown "an unknown option is rejected" -body {
    ::cmsweep::options {--vcm 0.6}
} -returnCodes error -match glob -result "unknown option '--vcm'*"

test options-threads "a thread count that is not a whole number is rejected" -body {
    ::cmsweep::options {--threads 0}
} -returnCodes error -result "--threads needs a whole number above zero, got '0'"

test worst-decided "the worst of every tdec_ps is taken" -body {
    ::cmsweep::worst {figures {tdec_ps {301.2 355.4 299.0}} failed {} folder f status ok}
} -result 355.4

test worst-undecided "a point that did not decide is reported as failed" -body {
    ::cmsweep::worst {folder f status infeasible reason {run f: measure tdec_ps failed}}
} -result failed

test worst-missing "a decided point without tdec_ps is an error" -body {
    ::cmsweep::worst {figures {trip_mv 0.1} failed {} folder f status ok}
} -returnCodes error -result "run f: no tdec_ps in the result"

test table-failed-kept "a failed point stays in the table with its reason" -body {
    ::cmsweep::table {0.6 0.7} {
        {folder a status infeasible reason {run a: measure tdec_ps failed}}
        {figures {tdec_ps {512.04 511.9}} failed {} folder b status ok}
    }
} -result "vcm_v  tdec_ps   run
0.60   failed    a  (run a: measure tdec_ps failed)
0.70   512.0     b"

cleanupTests
