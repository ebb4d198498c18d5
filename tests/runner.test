# Tests of the ngspice runner

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

set cases [file join [file dirname [file normalize [info script]]] cases runner]
set scratch [file join $::feltslicer::root build tests runner-[pid]]

proc case_log {name} {
    set channel [open [file join $::cases $name.log] r]
    set text [read $channel]
    close $channel
    return $text
}

proc case_deck {name} {
    set channel [open [file join $::cases $name.sp] r]
    set text [read $channel]
    close $channel
    return $text
}

proc check_case {name code expect} {
    ::feltslicer::runner::check [file join $::cases $name] [case_log $name] $code $expect
}

# stored logs

test check-exit "a run that exits non-zero fails" -body {
    check_case good 1 {figures vmax}
} -returnCodes error -match glob -result "run */cases/runner/good: ngspice exited with 1*"

test check-stderr-error "an Error: printed on standard error fails an exit-0 run" -body {
    check_case stderr 0 {figures tdec}
} -returnCodes error -match glob -result {run */cases/runner/stderr: the log holds an error, line *: Error: RHS "maximum(v(gone))" invalid}

test check-failed-stale "a failed measure fails even with the old value printed after it" -body {
    check_case stale 0 {per_decision tdec}
} -returnCodes error -match glob -result "run */cases/runner/stale: measure tdec failed"

test check-stale-count "the stale log holds as many tdec values as decisions" -body {
    dict get [check_case stale 0 {per_decision tdec may_fail tdec}] figures tdec
} -result {1.397425e-09 1.139742e-08 1.139742e-08}

test check-missing "a figure the caller asked for is missing" -body {
    check_case good 0 {figures {vmax energy} per_decision tdec}
} -returnCodes error -match glob -result "run */cases/runner/good: figure energy is missing from the log"

test check-delay-stage-missing "a delay log without one stage figure fails the delay bench" -body {
    check_case stages 0 [dict get $::feltslicer::bench::benches delay]
} -returnCodes error -match glob -result "run */cases/runner/stages: figure t_buffer_ps is missing from the log"

test check-delay-stage-others "the same log holds every other figure of the delay bench" -body {
    set expect [dict get $::feltslicer::bench::benches delay]
    dict set expect figures [lsearch -all -inline -not -exact [dict get $expect figures] t_buffer_ps]
    dict get [check_case stages 0 $expect] failed
} -result {}

test check-fewer "fewer values than decisions = N" -body {
    check_case fewer 0 {per_decision tdec}
} -returnCodes error -match glob -result "run */cases/runner/fewer: figure tdec is printed 2 times, decisions = 3"

test check-garbled "a wanted figure whose value is not a number" -body {
    check_case garbled 0 {figures {tdec vlog}}
} -returnCodes error -match glob -result "run */cases/runner/garbled: figure vlog is not a number on line *: vlog = -inf"

test check-garbled-unwanted "a garbled line of a figure nobody asked for is left out" -body {
    dict get [check_case garbled 0 {figures tdec}] figures
} -result {decisions 1 tdec 1.397425e-09}

test check-decisions-missing "per-decision figures without a decisions line" -body {
    ::feltslicer::runner::check build/x "tdec = 1e-9\n" 0 {per_decision tdec}
} -returnCodes error -result "run build/x: figure decisions is missing from the log"

test check-decisions-garbled "a decisions line that is not a whole number" -body {
    ::feltslicer::runner::check build/x "decisions = 2.5\ntdec = 1e-9\ntdec = 2e-9\n" 0 {per_decision tdec}
} -returnCodes error -result "run build/x: decisions = 2.5 is not a whole number above zero"

test check-may-fail "a measure listed as may_fail does not fail the run" -body {
    check_case bisect 0 {figures tdec may_fail tcross}
} -result {figures {decisions 1 tdec 1.397425e-09} failed tcross}

test check-may-fail-unlisted "the same measure fails the run when not listed" -body {
    check_case bisect 0 {figures tdec}
} -returnCodes error -match glob -result "run */cases/runner/bisect: measure tcross failed"

test check-good "a good log returns every value in order" -body {
    check_case good 0 {figures vmax per_decision tdec}
} -result {figures {decisions 3 tdec {1.397425e-09 1.139742e-08 2.139742e-08} vmax 8.997264e-01} failed {}}

test check-error-code "the error code names the kind, the folder and the figure" -body {
    catch {check_case fewer 0 {per_decision tdec}} message details
    lrange [dict get $details -errorcode] 0 2
} -result {FELTSLICER RUN count}

test check-measure-error-form "the Error: measure form alone marks a failure" -body {
    ::feltslicer::runner::check build/x "Error: measure  tdec  :  failed\ntdec = 1e-9\n" 0 {figures tdec}
} -returnCodes error -result "run build/x: measure tdec failed"

# limits

test limit-at-bound "a count at its bound passes" -body {
    ::feltslicer::runner::within "runs in one call" 4 4
} -result 4

test limit-past-bound "a count just past its bound fails" -body {
    ::feltslicer::runner::within "runs in one call" 5 4
} -returnCodes error -result "runs in one call: 5 is past the limit of 4"

test sweep-past-runs "a sweep with one run too many fails before any run" -body {
    set jobs {}
    foreach name {a b c} {
        lappend jobs [list [file join $scratch limit $name] [case_deck good]]
    }
    list [catch {::feltslicer::runner::sweep $jobs -runs 2} message] $message \
        [file exists [file join $scratch limit]]
} -result {1 {runs in one call: 3 is past the limit of 2} 0}

test sweep-past-threads "more runs at a time than cores fails" -body {
    set cores [::feltslicer::runner::cores]
    ::feltslicer::runner::sweep [list [list [file join $scratch threads] [case_deck good]]] \
        -threads [expr {$cores + 1}]
} -returnCodes error -match glob -result "runs at a time: * is past the limit of *"

# decks

test deck-no-title "a deck whose first line is a card fails" -body {
    ::feltslicer::runner::run [file join $scratch notitle] "V1 in 0 1\n.end\n"
} -returnCodes error -match glob -result "run */notitle: the deck has no title line*"

test deck-own-seed "a deck that sets its own seed fails" -body {
    ::feltslicer::runner::run [file join $scratch seed] "* seeded\n.option seed=7\n.end\n"
} -returnCodes error -match glob -result "run */seed: the deck sets its own seed*"

# real ngspice runs

test run-good "a tiny deck runs end to end and matches its stored log" -body {
    set folder [file join $scratch good]
    set result [::feltslicer::runner::run $folder [case_deck good] -figures vmax -per_decision tdec]
    set channel [open [file join $folder deck.sp] r]
    set deck [split [read $channel] \n]
    close $channel
    set channel [open [file join $folder .spiceinit] r]
    set init [string trim [read $channel]]
    close $channel
    list [expr {[dict get $result figures] eq [dict get [check_case good 0 {}] figures]}] \
        [lindex $deck 1] $init [dict get $result status]
} -result {1 {.option seed=1} {set num_threads=1} ok}

test run-exit "a deck that makes ngspice exit non-zero fails with its folder named" -body {
    ::feltslicer::runner::run [file join $scratch model] [case_deck model] -figures tdec
} -returnCodes error -match glob -result "run */runner-*/model: ngspice exited with 1, see */model/run.log"

test sweep-infeasible "two decks in parallel, the one that never decides is infeasible" -body {
    set jobs [list [list [file join $scratch sweep good] [case_deck good]] \
        [list [file join $scratch sweep stale] [case_deck stale]]]
    set results [::feltslicer::runner::sweep $jobs -threads 2 -runs 2 \
        -per_decision tdec -undecided {failed:tdec count:tdec missing:tdec}]
    lmap result $results {
        list [file tail [dict get $result folder]] [dict get $result status] \
            [expr {[dict exists $result reason] ? [dict get $result reason] : [dict get $result figures tdec]}]
    }
} -match glob -result {{good ok {1.397425e-09 1.139742e-08 2.139742e-08}} {stale infeasible {run */stale: measure tdec failed}}}

test sweep-abort "any other failure aborts the sweep with the folder named" -body {
    set jobs [list [list [file join $scratch abort good] [case_deck good]] \
        [list [file join $scratch abort stderr] [case_deck stderr]]]
    ::feltslicer::runner::sweep $jobs -threads 2 -per_decision tdec -undecided {failed count missing}
} -returnCodes error -match glob -result "run */abort/stderr: the log holds an error, *"

file delete -force $scratch
cleanupTests
