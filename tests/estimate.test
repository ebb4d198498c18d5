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

# agreement bands

test delay-bias-missing "the delay estimate needs every bias figure" -body {
    ::feltslicer::estimate::delay {} {} {current_ma 1 vtn 0.5 vtp 0.5 gm_input_ms 1} 1.8 5 0.1
} -returnCodes error -result "the bias figures have no gm_latch_ms"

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

proc extracted_runs {} {
    if {[info exists ::bench_runs]} {
        return $::bench_runs
    }
    if {[catch {exec signoff extract [file join $::root signoff strongarm_slicer.toml] 2>@1} message]} {
        error "signoff extract failed: $message"
    }
    set jobs {}
    foreach name {energy delay} {
        set deck [::feltslicer::bench::deck [file join $::root benches strongarm_slicer $name.sp] $::typical $::extracted]
        lappend jobs [list [file join $::scratch $name-tt] $deck]
    }
    set ::bench_runs [::feltslicer::runner::sweep $jobs -threads 2 -runs 2 \
        -figures {trip_mv} -per_decision {}]
    return $::bench_runs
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
    set bias [::feltslicer::estimate::bias $sizes $typical [file join $::scratch bias-tt]]
    set estimate [::feltslicer::estimate::delay $caps $sizes $bias [dict get $typical vdd] $load 0.1]
    set measured [figure 1 tdec_100mv_ps]
    puts "    delay at 100 mV at tt: $measured ps simulated, [format %.1f [dict get $estimate total_ps]] ps by hand\
        ([format %.1f [dict get $estimate integration_ps]] ps integration, [format %.1f [dict get $estimate regeneration_ps]] ps\
        regeneration, [format %.1f [dict get $estimate output_ps]] ps output stages)"
    ::feltslicer::estimate::agrees $measured [dict get $estimate total_ps] 0.7 1.4
} -result 1

cleanupTests
