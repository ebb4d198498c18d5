# Step 4: delay and energy prediction

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

set root $::feltslicer::root
set scratch [file join $root build tests predict-[pid]]
set table [file join $root data strongarm_slicer characterise.csv]
set limits [file join $root signoff strongarm_slicer.limits.toml]
set schematic [file join $root build cells strongarm_slicer.spice]
set extracted [file join $root build extracted strongarm_slicer.spice]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc rounded {result names} {
    lmap name $names {format %.2f [dict get $result $name]}
}

# hand cases

set figures {t_xy_ps 100 tau_ps 20 c_p_ff 6 c_x_ff 4 charge_fc 50
    buffer_p_ma 0.1 pull_n_ma 0.5 keeper_p_ma 0.25 keeper_n_ma 0.15 follower_ma 0.05 follower_early_ma 0.2}
set wiring {nets {p 2 x 1 out 1} pairs {xy 0.5 out 0} capacitors {{p vss 1.0} {p tail 1.0} {x y 0.5}}}
set caps {sx 2 outb 3 out 5}

test delay-hand "delay stages at 1, 10 and 100 mV by hand" -body {
    # t_xy 100 * (6 + 4 + 2 + 1) / (6 + 4) = 130; tau 20 * (4 + 1 + 0.5) / 4 =
    # 27.5 with X to Y counted once more; buffer 130 + 2.8 * 27.5 = 207. With a
    # 5 fF load and VDD 2 V the pull-down takes 8 fF * 1 V / 0.25 mA plus half
    # the SX ramp (33 ps), 65 ps, and OUT rises by 93 ps (1.6 fC on the
    # follower, then 8.4 fC at 0.3 mA). t_pq 130 * 8 / 13 = 80. At 10 mV the
    # regeneration is (2.8 - ln 10) * 27.5 = 13.68 ps, at 100 mV none.
    set result [::feltslicer::predict::delay $figures $wiring $caps 2.0]
    rounded $result {t_pq_ps t_xy_ps t_buffer_ps t_first_ps t_last_ps tdec_ps tdec_10mv_ps tdec_100mv_ps}
} -result {80.00 130.00 207.00 272.00 300.00 300.00 236.68 223.00}

test delay-later-edge "the decision ends on the later output edge" -body {
    # a follower of 2 mA lifts OUT in 10 fC / 1.85 mA after half the SX ramp,
    # 38 ps, before OUTB has fallen at 65 ps
    set result [::feltslicer::predict::delay [dict replace $figures follower_early_ma 2.0] $wiring $caps 2.0]
    expr {[dict get $result tdec_ps] == [dict get $result t_first_ps]
        && [dict get $result t_first_ps] > [dict get $result t_buffer_ps]}
} -result 1

test delay-coupling "a coupling gain of 0.9 adds tau times ln(1/0.9) to the 1 mV decision" -body {
    set plain [::feltslicer::predict::delay $figures $wiring $caps 2.0]
    set coupled [::feltslicer::predict::delay $figures $wiring $caps 2.0 0.9]
    # 27.5 ps * ln(1/0.9) = 2.897 ps
    format %.3f [expr {[dict get $coupled tdec_ps] - [dict get $plain tdec_ps]}]
} -result 2.897

test energy-hand "energy counts each wiring capacitor once" -body {
    # 50 fC less half of (5 fF device + 5 fF load) * 2 V = 40 fC, 80 fJ at 2 V.
    # Wiring: P to VSS at P's activity 1, P to TAIL at 1 - 0.25, X to Y at
    # 0.75 - 0.75 = 0, so 1.75 fF * 4 V^2 = 7 fJ.
    format %.3f [::feltslicer::predict::energy $figures $wiring {out 6} 2.0]
} -result 87.000

# reading the netlist and the table

test sizes-schematic "the sizes come back from the schematic's devices" -body {
    set sizes [::feltslicer::predict::sizes [::feltslicer::predict::devices [read_text $schematic]]]
    set file [::feltslicer::sizes::read [file join $root design strongarm_slicer sizes.txt]]
    foreach name [dict keys $file unit_*] {
        dict unset file $name
    }
    set differ {}
    dict for {name value} $sizes {
        if {![dict exists $file $name] || abs([dict get $file $name] - $value) > 1e-9} {
            lappend differ $name
        }
    }
    list [dict size $sizes] $differ
} -result {39 {}}

test sizes-missing "a netlist without a follower is rejected" -body {
    set text [regsub -all -line {^XMFO.*$} [read_text $schematic] ""]
    ::feltslicer::predict::sizes [::feltslicer::predict::devices $text]
} -returnCodes error -result "the netlist has no follower device"

test sizes-garbled "a garbled width is rejected" -body {
    set text [regsub -line {^(XMTAIL .*) W=\S+} [read_text $schematic] {\1 W=1.6.0}]
    ::feltslicer::predict::devices $text
} -returnCodes error -result "device XMTAIL: w is not a number: '1.6.0'"

test corner-unknown "a corner that is not in the locked limits is rejected" -body {
    ::feltslicer::predict::run $schematic hot_and_wet
} -returnCodes error -match glob -result "no corner 'hot_and_wet'; there are *"

set rows [::feltslicer::characterise::read $table $limits]
set design [dict merge [lindex [::feltslicer::sizes::design [file join $root design strongarm_slicer design.txt]] 0] \
    {input_w 1.6 input_l 0.15 latch_n_w 1.2 latch_p_w 0.72 tail_w 1.6}]

test range-inside "widths on the table's edges are accepted" -body {
    set low [::feltslicer::predict::table $rows tt [dict replace $design input_w 1.6]]
    set high [::feltslicer::predict::table $rows tt [dict replace $design input_w 2.4]]
    expr {[dict get $low t_xy_ps] > 0 && [dict get $high t_xy_ps] > 0}
} -result 1

test range-below "a width just under the table's range is refused" -body {
    ::feltslicer::predict::table $rows tt [dict replace $design input_w 1.59]
} -returnCodes error -result "sizes: input_w 1.59 um is outside the table's range at tt, 1.6 to 2.4 um"

test range-above "a width just over the table's range is refused" -body {
    ::feltslicer::predict::table $rows tt [dict replace $design input_w 2.41]
} -returnCodes error -result "sizes: input_w 2.41 um is outside the table's range at tt, 1.6 to 2.4 um"

test table-midpoint "half way between two grid points gives the mean of their figures" -body {
    set middle [::feltslicer::predict::table $rows tt [dict replace $design input_w 1.8]]
    set low [::feltslicer::predict::table $rows tt [dict replace $design input_w 1.6]]
    set high [::feltslicer::predict::table $rows tt [dict replace $design input_w 2.0]]
    format %.6f [expr {[dict get $middle tau_ps] - ([dict get $low tau_ps] + [dict get $high tau_ps]) / 2.0}]
} -result 0.000000

# The block behind its front end against the core alone at the same sizes:
# the kick's cost on every stage from X and Y on, and the regeneration of an
# overdrive taken down by the coupling gain
test front-end-cost "the front end adds its kick cost and tau*ln(1/gain) at ss_cold" -body {
    set sizes [::feltslicer::sizes::read [file join $root design strongarm_slicer sizes.txt]]
    set core_path [file join $scratch core.spice]
    write_text $core_path [::feltslicer::netlist::core $sizes]
    set core [::feltslicer::predict::run $core_path ss_cold "" netlist 0]
    set block [::feltslicer::predict::run $schematic ss_cold "" netlist 0]
    set gain [dict get $block coupling_gain]
    set expected [expr {[dict get $block front_end_ps] + [dict get $block tau_ps] * log(1.0 / $gain)}]
    list [expr {$gain > 0.9 && $gain < 1.0}] [expr {[dict get $block front_end_ps] > 0}] \
        [format %.3f [expr {abs([dict get $block tdec_ps] - [dict get $core tdec_ps] - $expected)}]] \
        [dict exists $core coupling_gain]
} -result {1 1 0.000 0}

# schematic against its extracted netlist, extracted again when the layout
# is newer

proc stale_extraction {} {
    set layout [file join $::root build mag strongarm_slicer.mag]
    if {![file exists $::extracted] || [file mtime $::extracted] < [file mtime $layout]} {
        exec signoff extract [file join $::root signoff strongarm_slicer.toml] strongarm_slicer 2>@1
    }
}

proc wiring_of {path} {
    set nets [dict create]
    foreach line [split [read_text $path] \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
            continue
        }
        foreach net [list $first $second] {
            set net [string tolower [regsub {__.*$} $net ""]]
            dict set nets $net [expr {([dict exists $nets $net] ? [dict get $nets $net] : 0.0) + $value * 1e15}]
        }
    }
    return $nets
}

test extracted-slower "the extracted block is predicted slower and dearer by its wiring" -setup {
    stale_extraction
} -body {
    set before [::feltslicer::predict::run $schematic tt "" netlist 0]
    set after [::feltslicer::predict::run $extracted tt "" netlist 0]
    set built [::feltslicer::predict::sizes [::feltslicer::predict::devices [read_text $schematic]]]
    set figures [::feltslicer::predict::table $rows tt $built]
    set nets [wiring_of $extracted]
    set c_p [dict get $figures c_p_ff]
    set c_x [dict get $figures c_x_ff]
    set expected [expr {($c_p + $c_x + [dict get $nets p] + [dict get $nets x]) / ($c_p + $c_x)}]
    set ratio [expr {([dict get $after t_xy_ps] - [dict get $after front_end_ps]) \
        / ([dict get $before t_xy_ps] - [dict get $before front_end_ps])}]
    list [expr {abs($ratio / $expected - 1.0) < 1e-6}] \
        [expr {[dict get $after tdec_ps] > [dict get $before tdec_ps]}] \
        [expr {[dict get $after decision_fj] > [dict get $before decision_fj]}]
} -result {1 1 1}

test sizes-fitted "from sizes alone the fitted wiring predicts the drawn block" -setup {
    stale_extraction
} -body {
    set drawn [::feltslicer::predict::run $extracted tt "" netlist 0]
    set fitted [::feltslicer::predict::run $schematic tt "" fit 0]
    list [expr {abs([dict get $fitted tdec_ps] / [dict get $drawn tdec_ps] - 1.0) < 0.02}] \
        [expr {abs([dict get $fitted decision_fj] / [dict get $drawn decision_fj] - 1.0) < 0.1}]
} -result {1 1}

# post script

proc post {bench log} {
    set folder [file join $::scratch post-$bench]
    write_text [file join $folder run.log] $log
    set script [file join $::root benches strongarm_slicer predicted_ratio.tcl]
    set status [catch {
        exec env SIGNOFF_DIR=$folder SIGNOFF_NETLIST=$::schematic SIGNOFF_CORNER=tt \
            tclsh $script $bench 2>@1
    } output]
    list $status [lindex [split $output \n] 0]
}

test post-no-delay "the post script fails on a log with no tdec_ps" -body {
    post delay "decisions = 32\ntrip_mv = 0.1\n"
} -match glob -result {1 {predicted_ratio: * has no tdec_ps}}

test post-failed-delay "the post script fails on a decision that failed" -body {
    post delay "tdec_ps = 300\ntdec_ps = failed\n"
} -match glob -result {1 {predicted_ratio: * has tdec_ps = failed}}

test post-no-energy "the post script fails on a log with no decision_fj" -body {
    post energy "charge = 1e-13\n"
} -match glob -result {1 {predicted_ratio: * has no decision_fj}}

test post-ratio "the post script divides the largest delay by the prediction" -body {
    lassign [post delay "tdec_ps = 150\ntdec_ps = 250\n"] status line
    set predicted [dict get [::feltslicer::predict::run $schematic tt "" netlist 0] tdec_ps]
    list $status [expr {abs([lindex [split $line " "] 2] - $predicted) / $predicted < 1e-3}]
} -result {0 1}

file delete -force $scratch
cleanupTests
