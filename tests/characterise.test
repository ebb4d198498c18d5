# Characterisation benches, the regeneration fit and the table readers

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

set root $::feltslicer::root
set cases [file join $root tests cases characterise]
set scratch [file join $root build tests characterise-[pid]]
set limits [file join $root signoff strongarm_slicer.limits.toml]
set corners [::feltslicer::bench::corners $limits]
set sizes [::feltslicer::sizes::read [file join $root design strongarm_slicer sizes.txt]]

proc case {name} {
    ::feltslicer::characterise::read [file join $::cases $name.csv]
}

# grids

test grid-count "a grid of three runs from one end to the other" -body {
    ::feltslicer::characterise::grid 1.2:2.0:3
} -result {1.2 1.6 2}

test grid-one "a grid of one point needs equal ends" -body {
    ::feltslicer::characterise::grid 1.2:2.0:1 --input-w
} -returnCodes error -result "--input-w '1.2:2.0:1': one point needs from and to equal"

test grid-narrow "a width below the 0.42 um minimum is rejected" -body {
    ::feltslicer::characterise::grid 0.41:1.0:2 --tail-w
} -returnCodes error -result "--tail-w '0.41:1.0:2': a width must be a number of at least 0.42 um, got '0.41'"

test grid-garbled "a grid that is not from:to:count is rejected" -body {
    ::feltslicer::characterise::grid 1.2:2.0 --latch-n-w
} -returnCodes error -result "--latch-n-w takes from:to:count, got '1.2:2.0'"

test points-clip "a tail wider than the input is clipped and the repeated point dropped" -body {
    set grids {input {1.6} latch_n {1.2} latch_p {0.72} tail {1.2 1.6 2.0}}
    lassign [::feltslicer::characterise::points $sizes $grids] points clipped
    list $clipped [lmap point $points {dict get $point tail_w}] [dict get [lindex $points 0] input_nf]
} -result {1 {1.2 1.6} 5}

test command-grid-garbled "the command fails on a garbled grid before any run" -body {
    ::feltslicer::main {characterise --input-w 1.6:2.4}
} -result 1 -errorOutput "feltslicer: --input-w takes from:to:count, got '1.6:2.4'\n"

test command-corner-unknown "the command fails on a corner not in the locked limits before any run" -body {
    ::feltslicer::main {characterise --corner ss_warm}
} -result 1 -errorOutput "feltslicer: no corner 'ss_warm'; there are tt ss_cold ss_hot ff_hot\n"

# regeneration fit on made-up traces, times in ps

proc trace {tau from to step {start 0.01}} {
    set times {}
    set differences {}
    for {set time $from} {$time <= $to} {set time [expr {$time + $step}]} {
        lappend times $time
        lappend differences [expr {-$start * exp(($time - $from) / double($tau))}]
    }
    return [list $times $differences]
}

test fit-exponential "an exponential trace gives its own time constant" -body {
    lassign [trace 20.0 0 200 2] times differences
    set window [::feltslicer::characterise::regeneration $times $differences 1.8 0]
    list [format %.3f [dict get $window tau]] [dict get $window points]
} -result {20.000 23}

test fit-few-points "a window with one point fewer than the set count is rejected" -body {
    # 2% to 20% of 1.8 V is ln 10 = 2.3 time constants, 9 points at 5.2 ps
    lassign [trace 20.0 0 300 5.2] times differences
    ::feltslicer::characterise::regeneration $times $differences 1.8 0
} -returnCodes error -result "the regeneration window from 2% to 20% of VDD holds 9 points, at least 10 are needed"

test fit-enough-points "a window with exactly the set count is taken" -body {
    lassign [trace 20.0 0 300 4.6] times differences
    dict get [::feltslicer::characterise::regeneration $times $differences 1.8 0] points
} -result 10

test fit-metastable "a trace that stalls inside the window is rejected" -body {
    lassign [trace 20.0 0 200 2] times differences
    # hold the difference for one sample at about 0.1 V
    set index [lsearch -bisect -real [lmap value $differences {expr {-$value}}] 0.1]
    lset differences [expr {$index + 1}] [lindex $differences $index]
    ::feltslicer::characterise::regeneration $times $differences 1.8 0
} -returnCodes error -match glob -result "|V(X)-V(Y)| stops growing at * in the regeneration window from 2% to 20% of VDD, so the latch is metastable or the trace is noisy"

test fit-noisy "a trace that dips back inside the window is rejected" -body {
    lassign [trace 20.0 0 200 2] times differences
    set index [lsearch -bisect -real [lmap value $differences {expr {-$value}}] 0.1]
    lset differences [expr {$index + 1}] [expr {0.9 * [lindex $differences $index]}]
    ::feltslicer::characterise::regeneration $times $differences 1.8 0
} -returnCodes error -match glob -result "|V(X)-V(Y)| stops growing at *"

test fit-never-leaves "a trace that stops inside the window is rejected" -body {
    lassign [trace 20.0 0 50 2] times differences
    ::feltslicer::characterise::regeneration $times $differences 1.8 0
} -returnCodes error -result "|V(X)-V(Y)| never leaves the regeneration window from 2% to 20% of VDD"

test fit-never-reaches "a trace that stays below the window is rejected" -body {
    ::feltslicer::characterise::regeneration {0 1 2 3} {0.001 0.002 0.003 0.004} 1.8 0
} -returnCodes error -result "|V(X)-V(Y)| never reaches 2% of VDD, so there is no regeneration window"

# waveform files

proc waves_file {header lines} {
    file mkdir $::scratch
    set path [file join $::scratch waves.txt]
    ::feltslicer::write_file $path "[join [concat [list $header] $lines] \n]\n"
    return $path
}

test waves-good "a waves file reads with its times in ps" -body {
    set header [join $::feltslicer::characterise::traces]
    set waves [::feltslicer::characterise::waves [waves_file $header {
        "0 1.8 1.8 1.8 1.8 0.4 0 0 0 0 0" "2e-12 1.7 1.8 1.8 1.8 0.4 0 0 0 0 0"}]]
    list [dict get $waves time] [dict get $waves x]
} -result {{0.0 2.0} {1.8 1.7}}

test waves-columns "a waves file without the tail column is rejected" -body {
    set header [join [lsearch -all -inline -not -exact $::feltslicer::characterise::traces tail]]
    ::feltslicer::characterise::waves [waves_file $header {"0 1.8 1.8 1.8 1.8 0 0 0 0 0"}]
} -returnCodes error -match glob -result "*/waves.txt: expected the columns time x y p q tail supply into_x into_y into_p into_q, got 'time x y *'"

test waves-garbled "a value that is not a number is rejected" -body {
    set header [join $::feltslicer::characterise::traces]
    ::feltslicer::characterise::waves [waves_file $header {"0 1.8 1.8 1.8 1.8 0.4 0 0 0 0 0" "2e-12 1.7 nan 1.8 1.8 0.4 0 0 0 0 0"}]
} -returnCodes error -match glob -result "*/waves.txt:3: 'nan' is not a number"

# noise proxy

test noise-by-hand "the noise proxy at 27 C from C on P and A_int" -body {
    # sqrt(4 * 1.380649e-23 * 300.15 / (10 fF * 20)) = 0.2879 mV
    format %.4f [::feltslicer::characterise::noise {c_p_ff 10.0 c_q_ff 9.0 a_int 20.0} 27]
} -result 0.2879

test noise-no-gain "a zero A_int is rejected" -body {
    ::feltslicer::characterise::noise {c_p_ff 10.0 c_q_ff 9.0 a_int 0} 27
} -returnCodes error -result "the noise proxy needs a positive C on P and A_int, got 1e-14 F and 0"

# table readers

test read-good "a table with an infeasible row reads" -body {
    lmap row [case good] {list [dict get $row corner] [dict get $row status] [dict get $row tau_ps]}
} -result {{tt ok 19.87} {ss_cold infeasible {}}}

test read-missing-column "a table without c_x_ff is rejected" -body {
    case nocolumn
} -returnCodes error -match glob -result "*/nocolumn.csv:2: the table has no column c_x_ff"

test read-garbled "a cell that is not a number is rejected" -body {
    case garbled
} -returnCodes error -match glob -result "*/garbled.csv:3: tau_ps is not a number: '19..87'"

test read-other-corner "a corner that is not in the locked limits is rejected" -body {
    case othercorner
} -returnCodes error -match glob -result "*/othercorner.csv:3: corner 'ss_warm' is not one of the locked limits (tt, ss_cold, ss_hot, ff_hot)"

test read-empty "a table with no rows is rejected" -body {
    file mkdir $scratch
    set path [file join $scratch empty.csv]
    ::feltslicer::write_file $path "[join $::feltslicer::characterise::columns ,]\n"
    ::feltslicer::characterise::read $path
} -returnCodes error -match glob -result "*/empty.csv: the table has no rows"

# slowest and noisiest corners. In slow.csv ss_cold has the larger tau and
# ss_hot the later t_xy; the size that is infeasible at ss_hot would pull
# ss_cold's mean tau below ss_hot's if it were counted.

test slowest-tau "the corner of larger tau is the slowest, in both orders" -body {
    set rows [case slow]
    list [::feltslicer::characterise::slowest $rows tau_ps] \
        [::feltslicer::characterise::slowest [lreverse $rows] tau_ps]
} -result {ss_cold ss_cold}

test slowest-delay "the corner of later t_xy is the slowest by default, in both orders" -body {
    set rows [case slow]
    list [::feltslicer::characterise::slowest $rows] [::feltslicer::characterise::slowest [lreverse $rows]]
} -result {ss_hot ss_hot}

test noisiest-hot "of two 125 C corners the noisier is chosen, in both orders" -body {
    set rows [case hot]
    list [::feltslicer::characterise::noisiest $rows] [::feltslicer::characterise::noisiest [lreverse $rows]]
} -result {ff_hot ff_hot}

test noisiest-swapped "the choice follows the figure, not the corner name" -body {
    set rows [lmap row [case hot] {
        dict set row corner [expr {[dict get $row corner] eq "ff_hot" ? "ss_hot" : "ff_hot"}]
    }]
    list [::feltslicer::characterise::noisiest $rows] [::feltslicer::characterise::noisiest [lreverse $rows]]
} -result {ss_hot ss_hot}

test worst-unknown "a figure the table does not have is rejected" -body {
    ::feltslicer::characterise::worst [case hot] delay_ps
} -returnCodes error -match glob -result "no figure 'delay_ps'; there are *"

test worst-no-common "corners with no size ok at both cannot be compared" -body {
    set rows [lrange [case slow] 2 5]
    ::feltslicer::characterise::slowest [lmap row $rows {
        if {[dict get $row input_w] == 1.6} {dict set row status infeasible}
        set row
    }]
} -returnCodes error -result "no size is ok at every corner of the table, so the corners cannot be compared"

# benches. Two points of the committed table run again, the first at the
# sizes of design/strongarm_slicer/sizes.txt at tt; its figures also go
# against the latch and input pair operating points.

set table [file join $root data strongarm_slicer characterise.csv]

proc committed {} {
    set rows [::feltslicer::characterise::read $::table]
    set chosen {}
    foreach row $rows {
        if {[dict get $row status] ne "ok"} {
            continue
        }
        set default [expr {[dict get $row input_w] == [dict get $::sizes input_w]
            && [dict get $row latch_n_w] == [dict get $::sizes latch_n_w]
            && [dict get $row latch_p_w] == [dict get $::sizes latch_p_w]
            && [dict get $row tail_w] == [dict get $::sizes tail_w]}]
        if {$default && [dict get $row corner] eq "tt"} {
            set chosen [linsert $chosen 0 $row]
        } elseif {!$default && [dict get $row corner] eq "ff_hot" && [llength $chosen] < 2} {
            lappend chosen $row
        }
    }
    if {[llength $chosen] != 2 || [dict get [lindex $chosen 0] corner] ne "tt"} {
        error "$::table has no ok row at the default sizes at tt and another at ff_hot"
    }
    return $chosen
}

proc rerun {} {
    if {![info exists ::rerun]} {
        set pairs {}
        foreach row [committed] {
            set point $::sizes
            foreach column {input_w latch_n_w latch_p_w tail_w} {
                dict set point $column [dict get $row $column]
            }
            lappend pairs [list [::feltslicer::bench::corner $::corners [dict get $row corner]] $point]
        }
        set ::rerun [::feltslicer::characterise::sweep $pairs [file join $::scratch rerun] 2]
    }
    return $::rerun
}

test rerun-table "two grid points run again agree with the committed table within 1%" -body {
    set misses {}
    foreach old [committed] new [rerun] {
        foreach figure $::feltslicer::characterise::figures {
            set was [dict get $old $figure]
            set now [dict get $new $figure]
            if {abs($now - $was) > 0.01 * abs($was)} {
                lappend misses "[dict get $old corner] $figure $was now [format %.4g $now]"
            }
        }
    }
    set misses
} -result {}

test bench-tau "tau at tt agrees with C on X over the latch gm from an operating point within 25%" -body {
    set row [lindex [rerun] 0]
    set typical [::feltslicer::bench::corner $corners tt]
    set latch [::feltslicer::characterise::latch $sizes $typical [file join $scratch latch-tt] [dict get $row bias]]
    set measured [dict get $row tau_ps]
    set estimate [dict get $latch tau_ps]
    puts "    tau at tt: [format %.2f $measured] ps from the bench, [format %.2f $estimate] ps from\
        [format %.2f [dict get $latch c_x_ff]] fF over [format %.3f [dict get $latch gm_ms]] mS,\
        ratio [format %.3f [expr {$measured / $estimate}]]"
    ::feltslicer::estimate::agrees $measured $estimate 0.75 1.25
} -result 1

test bench-gain "A_int at tt agrees with gm of an input device times t_int over C on P within 25%" -body {
    set row [lindex [rerun] 0]
    set typical [::feltslicer::bench::corner $corners tt]
    set bias [::feltslicer::estimate::bias $sizes $typical [file join $scratch bias-tt]]
    set gm [dict get $bias gm_input_ms]
    # mS * ps / fF
    set estimate [expr {$gm * [dict get $row t_int_ps] / [dict get $row c_p_ff]}]
    set measured [dict get $row a_int]
    puts "    A_int at tt: [format %.2f $measured] from the bench, [format %.2f $estimate] from\
        [format %.3f $gm] mS * [format %.1f [dict get $row t_int_ps]] ps / [format %.3f [dict get $row c_p_ff]] fF,\
        ratio [format %.3f [expr {$measured / $estimate}]]"
    ::feltslicer::estimate::agrees $measured $estimate 0.75 1.25
} -result 1

test bench-undecided "a point whose input pair never turns on is marked infeasible" -body {
    set typical [::feltslicer::bench::corner $corners tt]
    set saved $::feltslicer::characterise::vcm
    set ::feltslicer::characterise::vcm 0
    try {
        set row [lindex [::feltslicer::characterise::sweep [list [list $typical $sizes]] \
            [file join $scratch undecided] 1] 0]
    } finally {
        set ::feltslicer::characterise::vcm $saved
    }
    list [dict get $row status] [::feltslicer::characterise::format_row $row]
} -result {infeasible tt,1.6,1.2,0.72,1.6,,,,,,,,,,,,infeasible}

file delete -force $scratch
cleanupTests
