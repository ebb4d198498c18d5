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
# the hand sizes of the first block on the design input's fixed parts
set sizes [dict merge [lindex [::feltslicer::sizes::design [file join $root design strongarm_slicer design.txt]] 0] \
    {input_w 1.6 input_l 0.15 latch_n_w 1.2 latch_p_w 0.72 tail_w 1.6}]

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

test grid-short "a length below the 0.15 um minimum is rejected" -body {
    ::feltslicer::characterise::grid 0.14:0.3:2 --input-l 0.15
} -returnCodes error -result "--input-l '0.14:0.3:2': a length must be a number of at least 0.15 um, got '0.14'"

test grid-garbled "a grid that is not from:to:count is rejected" -body {
    ::feltslicer::characterise::grid 1.2:2.0 --latch-n-w
} -returnCodes error -result "--latch-n-w takes from:to:count, got '1.2:2.0'"

test points-clip "a tail wider than the input is clipped and the repeated point dropped" -body {
    set grids {input_w {1.6} input_l {0.15} latch_n_w {1.2} latch_p_w {0.72} tail_w {1.2 1.6 2.0}}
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

# a waves line: time, X, Y, the rest at 0.5
proc waves_line {time x y {count ""}} {
    if {$count eq ""} {
        set count [llength $::feltslicer::characterise::traces]
    }
    join [concat $time $x $y [lrepeat [expr {$count - 3}] 0.5]]
}

test waves-good "a waves file reads with its times in ps" -body {
    set header [join $::feltslicer::characterise::traces]
    set waves [::feltslicer::characterise::waves [waves_file $header [list \
        [waves_line 0 1.8 1.8] [waves_line 2e-12 1.7 1.8]]]]
    list [dict get $waves time] [dict get $waves x] [dict get $waves unit_y_0.35]
} -result {{0.0 2.0} {1.8 1.7} {0.5 0.5}}

test waves-columns "a waves file without the tail column is rejected" -body {
    set traces [lsearch -all -inline -not -exact $::feltslicer::characterise::traces tail]
    ::feltslicer::characterise::waves [waves_file [join $traces] [list [waves_line 0 1.8 1.8 [llength $traces]]]]
} -returnCodes error -match glob -result "*/waves.txt: expected the columns time x y p q tail supply *, got 'time x y p q supply *'"

test waves-garbled "a value that is not a number is rejected" -body {
    set header [join $::feltslicer::characterise::traces]
    ::feltslicer::characterise::waves [waves_file $header [list [waves_line 0 1.8 1.8] [waves_line 2e-12 1.7 nan]]]
} -returnCodes error -match glob -result "*/waves.txt:3: 'nan' is not a number"

# noise proxy

test noise-by-hand "the noise proxy at 27 C from C on P and A_int" -body {
    # sqrt(4 * 1.380649e-23 * 300.15 / (10 fF * 20)) = 0.2879 mV
    format %.4f [::feltslicer::characterise::noise {c_p_ff 10.0 c_q_ff 9.0 a_int 20.0} 27]
} -result 0.2879

test noise-no-gain "a zero A_int is rejected" -body {
    ::feltslicer::characterise::noise {c_p_ff 10.0 c_q_ff 9.0 a_int 0} 27
} -returnCodes error -result "the noise proxy needs a positive C on P and A_int, got 1e-14 F and 0"

# operating point and trim unit on made-up figures

test noise-factor-hand "gamma from the drain noise density at tt by hand" -body {
    # 1.2093e-11^2 / (8 * 1.380649e-23 * 300.15 K * 2.7563 mS) = 1.6004; the
    # table gives 1.6003 from the density before it was rounded
    format %.4f [::feltslicer::characterise::noise_factor 1.2093e-11 2.7563 27]
} -result 1.6004

test noise-factor-zero "a zero noise density is rejected" -body {
    ::feltslicer::characterise::noise_factor 0 2.7563 27
} -returnCodes error -result "gamma needs a positive density, gm and absolute temperature, got 0, 2.7563 mS, 300.15 K"

# X falls at 1 mV/ps in the bench's core (or Y, with sign -1) and X of the
# core with the finger at twice that, so the finger stands for 2 mV
proc unit_waves {sign} {
    set waves [dict create time {} x {} y {} unit_x_0.25 {} unit_y_0.25 {}]
    for {set time 0} {$time <= 40} {incr time 2} {
        set fall [expr {0.9 - 0.001 * $time}]
        dict lappend waves time $time
        dict lappend waves x [expr {$sign > 0 ? $fall : 0.9}]
        dict lappend waves y [expr {$sign > 0 ? 0.9 : $fall}]
        dict lappend waves unit_x_0.25 [expr {0.9 - 0.002 * $time}]
        dict lappend waves unit_y_0.25 0.9
    }
    return $waves
}

test unit-hand "a core with the finger twice as far apart reads a 2 mV unit, in both signs" -body {
    list [format %.3f [::feltslicer::characterise::unit [unit_waves 1] 0 1 0.25]] \
        [format %.3f [::feltslicer::characterise::unit [unit_waves -1] 0 -1 0.25]]
} -result {2.000 2.000}

test unit-wrong-way "a finger that slows its side reads negative" -body {
    set waves [unit_waves 1]
    dict set waves unit_x_0.25 [lrepeat [llength [dict get $waves time]] 0.9]
    dict set waves unit_y_0.25 [lmap time [dict get $waves time] {expr {0.9 - 0.0005 * $time}}]
    format %.3f [::feltslicer::characterise::unit $waves 0 1 0.25]
} -result -0.500

test unit-never "a core that never reaches the unit level is rejected" -body {
    set waves [unit_waves 1]
    dict set waves x [lrepeat [llength [dict get $waves time]] 0.9]
    ::feltslicer::characterise::unit $waves 0 1 0.25
} -returnCodes error -result "|V(X)-V(Y)| never reaches 10.0 mV, so the trim unit cannot be read"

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

# benches. Two points of the committed table run again, the first at the
# hand sizes at tt; its figures also go against the latch and input pair
# operating points.

set table [file join $root data strongarm_slicer characterise.csv]

proc committed {} {
    set rows [::feltslicer::characterise::read $::table]
    set chosen {}
    foreach row $rows {
        if {[dict get $row status] ne "ok"} {
            continue
        }
        set default 1
        foreach column $::feltslicer::characterise::swept {
            if {[dict get $row $column] != [dict get $::sizes $column]} {
                set default 0
            }
        }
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
            foreach column $::feltslicer::characterise::swept {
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
    set empty [string repeat , [llength $::feltslicer::characterise::figures]]
    list [dict get $row status] [expr {[::feltslicer::characterise::format_row $row] eq "tt,1.6,0.15,1.2,0.72,1.6${empty},infeasible"}]
} -result {infeasible 1}

test unit-cancelled "an input of minus the table's unit at tt cancels the finger within a tenth" -body {
    set row [lindex [rerun] 0]
    set unit [dict get $row unit_mv_0.25]
    set typical [::feltslicer::bench::corner $corners tt]
    set saved $::feltslicer::characterise::unit_input
    set ::feltslicer::characterise::unit_input [expr {-$unit * 1e-3}]
    try {
        set again [lindex [::feltslicer::characterise::sweep [list [list $typical $sizes]] \
            [file join $scratch cancelled] 1] 0]
    } finally {
        set ::feltslicer::characterise::unit_input $saved
    }
    set left [dict get $again unit_mv_0.25]
    puts "    unit 0.25 um at tt: [format %.3f $unit] mV; with [format %.3f $unit] mV against it\
        [format %+.3f $left] mV is left"
    expr {abs($left) < 0.1 * $unit}
} -result 1

test operating-second-run "the table's pair current, gm and output stage currents agree with a separate operating point within 1%" -body {
    set row [lindex [rerun] 0]
    set typical [::feltslicer::bench::corner $corners tt]
    set bias [::feltslicer::estimate::bias $sizes $typical [file join $scratch bias-again]]
    set misses {}
    foreach name {current_ma gm_input_ms buffer_p_ma pull_n_ma keeper_p_ma keeper_n_ma follower_ma follower_early_ma} {
        if {abs([dict get $row $name] / [dict get $bias $name] - 1) > 0.01} {
            lappend misses "$name [dict get $row $name] against [dict get $bias $name]"
        }
    }
    set misses
} -result {}

file delete -force $scratch
cleanupTests
