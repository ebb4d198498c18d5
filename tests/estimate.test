# Hand estimates, and the benches held to them on the extracted block

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

set root $::feltslicer::root
set cases [file join $root tests cases estimate]
set scratch [file join $root build tests estimate-[pid]]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc case_caps {name} {
    ::feltslicer::estimate::caps [read_text [file join $::cases $name.spice]]
}

# capacitance sums

test caps-small "wiring, gate and junction capacitance add up by hand" -body {
    set caps [case_caps small]
    # A: 1 + 0.2 fF wiring, gates 8.3*0.15*(1+2) + 2*0.245*(1+2)
    # B: 0.5 + 0.2 fF wiring, drains 0.245*(1+2) + 0.7*(1.35*0.29 + 0.037*2.58 + 0.74*0.58 + 0.05*4.58)
    list [format %.3f [dict get $caps a]] [format %.3f [dict get $caps b]]
} -result {6.405 2.237}

test caps-no-width "a device with no width is rejected" -body {
    case_caps nowidth
} -returnCodes error -result "device X0 has no w"

test caps-garbled "a capacitor with no value is rejected" -body {
    case_caps garbled
} -returnCodes error -result "cannot read the capacitor line 'C0 a 0'"

test caps-other-class "a device that is not a 1.8 V one is rejected" -body {
    case_caps otherclass
} -returnCodes error -match glob -result "no 1.8 V device in *"

test caps-low-threshold "a low-threshold 1.8 V device counts like a standard one" -body {
    # gate 8.3*0.15 + 2*0.245, one net each side
    format %.3f [dict get [case_caps lowthreshold] a]
} -result 1.735

test caps-empty "a netlist with no device is rejected" -body {
    ::feltslicer::estimate::caps "* nothing\nC0 a 0 1f\n"
} -returnCodes error -result "the netlist holds no device"

test energy-missing-net "the energy estimate needs every switched net" -body {
    ::feltslicer::estimate::energy [case_caps small] 1.8 5
} -returnCodes error -result "the netlist has no net p"

# delay and output stages

test delay-bias-missing "the delay estimate needs every bias figure" -body {
    ::feltslicer::estimate::delay {} {current_ma 1 vtn 0.5 vtp 0.5 gm_input_ms 1} 1.8 5 0.1
} -returnCodes error -result "the bias figures have no gm_latch_ms"

set stage_caps {sx 2 outb 3 out 5}
set stage_bias {buffer_p_ma 0.1 pull_n_ma 0.5 keeper_p_ma 0.25 keeper_n_ma 0.15 follower_ma 0.05 follower_early_ma 0.2}

proc stage_times {bias} {
    set stages [::feltslicer::estimate::output $::stage_caps $bias 2.0 2.0]
    lmap name {buffer_ps pulldown_ps rising_ps stage_ps} {format %.3f [dict get $stages $name]}
}

test output-small "output stages add up by hand, the rising edge last" -body {
    # buffer 2 fF * 1 V / 0.1 mA; half the SX ramp 0.825 * 2 fF * 2 V / 0.1 mA
    # = 33; pull-down 5 fF * 1 V / (0.5 - 0.25) mA + 33; the follower lifts
    # OUT by (0.2 - 0.15) mA * 20 ps = 1 fC of 7 fF * 1 V, the rest at
    # (0.25 + 0.05) mA: 53 + 6 / 0.3
    stage_times $stage_bias
} -result {20.000 53.000 73.000 73.000}

test output-pulldown-last "a follower that lifts OUT alone leaves the pull-down last" -body {
    # (0.6 - 0.1) mA * 20 ps = 10 fC passes 7 fC, so rising 33 + 7 / 0.5
    stage_times [dict replace $stage_bias follower_early_ma 0.6 keeper_n_ma 0.1]
} -result {20.000 53.000 47.000 53.000}

test output-bias-missing "the output stages need the follower current" -body {
    ::feltslicer::estimate::output $stage_caps [dict remove $stage_bias follower_ma] 2.0 2.0
} -returnCodes error -result "the bias figures have no follower_ma"

test output-bias-garbled "a bias figure that is not a number is rejected" -body {
    ::feltslicer::estimate::output $stage_caps [dict replace $stage_bias keeper_n_ma failed] 2.0 2.0
} -returnCodes error -result "the bias figure keeper_n_ma must be a positive number, got 'failed'"

test output-keeper-wins "a pull-down no stronger than the keeper is rejected" -body {
    ::feltslicer::estimate::output $stage_caps [dict replace $stage_bias pull_n_ma 0.25] 2.0 2.0
} -returnCodes error -result "pull_n (0.25 mA) cannot overcome the keeper pfet (0.25 mA)"

test output-keeper-n-wins "a follower no stronger than the keeper nfet is rejected" -body {
    ::feltslicer::estimate::output $stage_caps [dict replace $stage_bias follower_early_ma 0.15] 2.0 2.0
} -returnCodes error -result "the follower (0.15 mA) cannot overcome the keeper nfet (0.15 mA) with OUT at VDD/4"

test agrees-inside "a ratio inside the band agrees" -body {
    ::feltslicer::estimate::agrees 100 100 0.7 1.4
} -result 1

test agrees-high "a ratio just past the upper bound does not" -body {
    ::feltslicer::estimate::agrees 140.1 100 0.7 1.4
} -result 0

test agrees-low "a ratio just past the lower bound does not" -body {
    ::feltslicer::estimate::agrees 69.9 100 0.7 1.4
} -result 0

test agrees-garbled "a figure that is not a number is rejected" -body {
    ::feltslicer::estimate::agrees 1.2.3 100 0.7 1.4
} -returnCodes error -result "the measured figure must be a positive number, got '1.2.3'"

test agrees-missing "a missing figure is rejected" -body {
    ::feltslicer::estimate::agrees 100 "" 0.7 1.4
} -returnCodes error -result "the estimate figure must be a positive number, got ''"

# hand checks on the extracted block at tt. The band 0.7 to 1.4 catches a
# factor of 2 either way; a delay timed from the falling clock edge would be
# off by a whole nanosecond.

set extracted [file join $root build extracted strongarm_slicer.spice]
set corners [::feltslicer::bench::corners [file join $root signoff strongarm_slicer.limits.toml]]
set typical [::feltslicer::bench::corner $corners tt]
set sizes [::feltslicer::sizes::read [file join $root design strongarm_slicer sizes.txt]]
set load 5.0

# The figures each bench must print, and one run of both for every hand
# check. A failed run is kept as well, so the cases after it do not run the
# benches again.
set required {energy {decision_fj} delay {tdec_100mv_ps t_buffer_ps t_first_ps t_last_ps}}

proc bench_runs {} {
    if {[catch {exec signoff extract [file join $::root signoff strongarm_slicer.toml] 2>@1} message]} {
        error "signoff extract failed: $message"
    }
    set jobs {}
    foreach name [dict keys $::required] {
        set deck [::feltslicer::bench::deck [file join $::root benches strongarm_slicer $name.sp] $::typical $::extracted]
        lappend jobs [list [file join $::scratch $name-tt] $deck]
    }
    set runs [::feltslicer::runner::sweep $jobs -threads 2 -runs 2 \
        -figures {trip_mv} -per_decision {}]
    foreach result $runs names [dict values $::required] {
        foreach name $names {
            if {![dict exists $result figures $name]} {
                error "bench run [dict get $result folder] printed no $name"
            }
        }
    }
    return $runs
}

proc extracted_runs {} {
    if {![info exists ::bench_outcome]} {
        set code [catch bench_runs result]
        set ::bench_outcome [list $code $result]
    }
    lassign $::bench_outcome code result
    return -code $code $result
}

proc typical_bias {} {
    if {![info exists ::typical_bias]} {
        set ::typical_bias [::feltslicer::estimate::bias $::sizes $::typical [file join $::scratch bias-tt]]
    }
    return $::typical_bias
}

proc figure {index name} {
    set result [lindex [extracted_runs] $index]
    if {[dict get $result status] ne "ok"} {
        error "bench run [dict get $result folder] did not finish: [dict get $result reason]"
    }
    set values [dict get $result figures $name]
    if {![llength $values]} {
        error "bench run [dict get $result folder] printed no $name"
    }
    return [lindex $values end]
}

test hand-energy "energy per decision at tt against C*VDD^2 of the extracted nodes" -body {
    extracted_runs
    set caps [::feltslicer::estimate::caps [read_text $extracted]]
    set estimate [::feltslicer::estimate::energy $caps [dict get $typical vdd] $load]
    set measured [figure 0 decision_fj]
    set ratio [format %.2f [expr {$measured / $estimate}]]
    puts "    energy at tt: $measured fJ simulated, [format %.1f $estimate] fJ by hand, ratio $ratio"
    ::feltslicer::estimate::agrees $measured $estimate 0.7 1.4
} -result 1

test hand-delay "delay at 100 mV at tt against integration time and output stages by hand" -body {
    extracted_runs
    set caps [::feltslicer::estimate::caps [read_text $extracted]]
    set estimate [::feltslicer::estimate::delay $caps [typical_bias] [dict get $typical vdd] $load 0.1]
    set measured [figure 1 tdec_100mv_ps]
    set ratio [format %.2f [expr {$measured / [dict get $estimate total_ps]}]]
    puts "    delay at 100 mV at tt: $measured ps simulated, [format %.1f [dict get $estimate total_ps]] ps by hand, ratio $ratio\
        ([format %.1f [dict get $estimate integration_ps]] ps integration, [format %.1f [dict get $estimate regeneration_ps]] ps\
        regeneration, [format %.1f [dict get $estimate output_ps]] ps output stages)"
    ::feltslicer::estimate::agrees $measured [dict get $estimate total_ps] 0.7 1.4
} -result 1

test hand-output "output stage at tt, buffer output to the later output edge, against pull-down and rising edge by hand" -body {
    extracted_runs
    set caps [::feltslicer::estimate::caps [read_text $extracted]]
    set stages [::feltslicer::estimate::output $caps [typical_bias] [dict get $typical vdd] $load]
    set pulldown [dict get $stages pulldown_ps]
    set rising [dict get $stages rising_ps]
    set estimate [dict get $stages stage_ps]
    set buffer [figure 1 t_buffer_ps]
    set first [expr {[figure 1 t_first_ps] - $buffer}]
    set last [expr {[figure 1 t_last_ps] - $buffer}]
    set ratio [format %.2f [expr {$last / $estimate}]]

    # the bench does not say which edge came first, so the earlier by hand
    # goes against t_first
    if {$pulldown <= $rising} {
        set parts [list pull-down $first $pulldown rising $last $rising]
    } else {
        set parts [list rising $first $rising pull-down $last $pulldown]
    }
    lassign $parts early_name early_measured early_estimate late_name late_measured late_estimate
    puts "    output stage at tt: [format %.1f $last] ps simulated, [format %.1f $estimate] ps by hand, ratio $ratio\
        ($early_name [format %.1f $early_measured] against [format %.1f $early_estimate] ps,\
        $late_name [format %.1f $late_measured] against [format %.1f $late_estimate] ps, from the buffer output)"
    ::feltslicer::estimate::agrees $last $estimate 0.7 1.4
} -result 1

cleanupTests
