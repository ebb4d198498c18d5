# Corners of the limits file and bench decks

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

set root $::feltslicer::root
set cases [file join $root tests cases bench]
set limits [file join $root signoff strongarm_slicer.limits.toml]

test corners-locked "the locked limits give four corners in order" -body {
    lmap corner [::feltslicer::bench::corners $limits] {
        list [dict get $corner name] [dict get $corner vdd] [dict get $corner res]
    }
} -result {{tt 1.8 typ} {ss_cold 1.62 high} {ss_hot 1.62 high} {ff_hot 1.98 low}}

test corners-garbled "a line with no value is rejected" -body {
    ::feltslicer::bench::corners [file join $cases garbled.toml]
} -returnCodes error -match glob -result "*garbled.toml:6: cannot read 'temp ='"

test corners-no-vdd "a corner without vdd is rejected" -body {
    ::feltslicer::bench::corners [file join $cases novdd.toml]
} -returnCodes error -match glob -result "*novdd.toml: a corner has no vdd"

test corners-process "an unknown process is rejected" -body {
    ::feltslicer::bench::corners [file join $cases process.toml]
} -returnCodes error -match glob -result "*corner odd has process 'nokit', not one of tt ss ff sf fs"

test corners-none "limits with no corner are rejected" -body {
    ::feltslicer::bench::corners [file join $cases nocorner.toml]
} -returnCodes error -match glob -result "*nocorner.toml: no \\\[\\\[corner\\\]\\\] table"

test corners-missing-file "a missing limits file is rejected" -body {
    ::feltslicer::bench::corners [file join $cases absent.toml]
} -returnCodes error -match glob -result "couldn't open *absent.toml*"

test corner-unknown "a corner name that is not in the limits is rejected" -body {
    ::feltslicer::bench::corner [::feltslicer::bench::corners $limits] ss_warm
} -returnCodes error -result "no corner 'ss_warm'; there are tt ss_cold ss_hot ff_hot"

test header-passives "a high RC corner swaps the passive files of its section" -body {
    set header [::feltslicer::bench::header [::feltslicer::bench::corner [::feltslicer::bench::corners $limits] ss_cold]]
    list [regexp {parameters_res_high} $header] [regexp {res_nom|cap_nom} $header] [regexp {parameters_fet_ss} $header]
} -result {1 0 1}

test header-no-pdk "a header without PDK_ROOT is an error" -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    ::feltslicer::bench::header [lindex [::feltslicer::bench::corners $limits] 0]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result "PDK_ROOT is not set"

# The deck's own .param vdd is a default for running it by hand. Once our
# runner put the corner's before it, so every corner ran at 1.8 V.
test deck-supply-last "the corner's supply is the last .param vdd of the deck" -body {
    set corner [::feltslicer::bench::corner [::feltslicer::bench::corners $limits] ff_hot]
    set deck [::feltslicer::bench::deck [file join $root benches strongarm_slicer energy.sp] $corner]
    lindex [regexp -all -inline -line {^\.param vdd=\S+} $deck] end
} -result {.param vdd=1.98}

test deck-netlist "the block's schematic is swapped for the netlist given, and ROOT filled in" -body {
    set corner [lindex [::feltslicer::bench::corners $limits] 0]
    set deck [::feltslicer::bench::deck [file join $root benches strongarm_slicer delay.sp] $corner /tmp/other.spice]
    list [regexp -line {^\.include /tmp/other\.spice$} $deck] [regexp {\$ROOT|build/cells} $deck]
} -result {1 0}

test deck-no-block "a bench that does not include the block cannot take another netlist" -body {
    ::feltslicer::bench::deck [file join $cases noblock.sp] [lindex [::feltslicer::bench::corners $limits] 0] /tmp/other.spice
} -returnCodes error -match glob -result "*noblock.sp does not include the schematic build/cells/strongarm_slicer.spice"

test deck-no-end "a bench without .end is rejected" -body {
    ::feltslicer::bench::deck [file join $cases noend.sp] [lindex [::feltslicer::bench::corners $limits] 0]
} -returnCodes error -match glob -result "*noend.sp has no .end line"

# parameters from the command line

test param-good "a name=value pair with a plain number is taken" -body {
    ::feltslicer::bench::parameter vcm=0.6
} -result {vcm 0.6}

test param-no-value "a parameter without =value is rejected" -body {
    ::feltslicer::bench::parameter vcm
} -returnCodes error -result "--param takes name=value, got 'vcm'"

test param-garbled "a parameter whose value is not a number is rejected" -body {
    ::feltslicer::bench::parameter vcm=abc
} -returnCodes error -result "--param vcm needs a plain number, got 'abc'"

test param-empty "a parameter with an empty value is rejected" -body {
    ::feltslicer::bench::parameter vcm=
} -returnCodes error -result "--param vcm needs a plain number, got ''"

test deck-param-last "a parameter given goes after the deck's own default" -body {
    set corner [::feltslicer::bench::corner [::feltslicer::bench::corners $limits] tt]
    set deck [::feltslicer::bench::deck [file join $root benches strongarm_slicer delay.sp] $corner "" {vcm 0.6}]
    list [lindex [regexp -all -inline -line {^\.param vcm=\S+} $deck] end] \
        [expr {[string first ".param vcm=0.6" $deck] > [string first ".param vcm=0.9" $deck]}]
} -result {{.param vcm=0.6} 1}

test deck-param-unknown "a parameter the deck does not define is rejected" -body {
    set corner [::feltslicer::bench::corner [::feltslicer::bench::corners $limits] tt]
    ::feltslicer::bench::deck [file join $root benches strongarm_slicer delay.sp] $corner "" {vmc 0.6}
} -returnCodes error -match glob -result "*delay.sp has no .param vmc to set"

test deck-param-vdd "the supply is left to the corner" -body {
    set corner [::feltslicer::bench::corner [::feltslicer::bench::corners $limits] tt]
    ::feltslicer::bench::deck [file join $root benches strongarm_slicer delay.sp] $corner "" {vdd 1.5}
} -returnCodes error -result "vdd is set by the corner, not by --param"

test command-param-garbled "the command fails on a garbled --param before any run" -body {
    ::feltslicer::main {bench delay --corner tt --param vcm=abc}
} -result 1 -errorOutput "feltslicer: --param vcm needs a plain number, got 'abc'\n"

test command-param-no-value "the command fails on --param without =value" -body {
    ::feltslicer::main {bench delay --param vcm}
} -result 1 -errorOutput "feltslicer: --param takes name=value, got 'vcm'\n"

test command-param-repeated "--param may be given more than once and keeps its order" -body {
    ::feltslicer::options {--param vcm=0.6 --corner ss_cold --param vcm=0.7} \
        {corner tt param {}} param
} -result {corner ss_cold param {vcm=0.6 vcm=0.7}}

test run-param "ngspice takes the parameter given over the deck's default" -body {
    set corner [::feltslicer::bench::corner [::feltslicer::bench::corners $limits] tt]
    set deck [::feltslicer::bench::deck [file join $cases param.sp] $corner "" {level 0.6}]
    set folder [file join $root build tests bench-[pid] param]
    set result [::feltslicer::runner::run $folder $deck -figures level_v]
    file delete -force [file dirname $folder]
    format %.3f [dict get $result figures level_v]
} -result 0.600

# figures of a bench's log, each once and tdec_ps as often as decisions
proc bench_log {name {skip {}} {garble {}}} {
    set bench [dict get $::feltslicer::bench::benches $name]
    set lines {}
    if {[llength [dict get $bench per_decision]]} {
        lappend lines "decisions = 2"
    }
    foreach figure [dict get $bench figures] {
        if {$figure eq $skip} {
            continue
        }
        set value [expr {$figure eq $garble ? "0.9mV" : "1.25"}]
        set count [expr {$figure in [dict get $bench per_decision] ? 2 : 1}]
        for {set index 0} {$index < $count} {incr index} {
            lappend lines "$figure = $value"
        }
    }
    return "[join $lines \n]\n"
}

foreach name {delay energy} {
    test log-$name-whole "a $name log with every figure passes the runner" -body {
        set bench [dict get $::feltslicer::bench::benches $name]
        dict get [::feltslicer::runner::check build/x [bench_log $name] 0 $bench] failed
    } -result {}

    foreach figure {warm_mv gate_mv pin_mv} {
        test log-$name-$figure-missing "a $name log without $figure fails the runner" -body {
            ::feltslicer::runner::check build/x [bench_log $name $figure] 0 \
                [dict get $::feltslicer::bench::benches $name]
        } -returnCodes error -result "run build/x: figure $figure is missing from the log"

        test log-$name-$figure-garbled "a $name log with $figure garbled fails the runner" -body {
            ::feltslicer::runner::check build/x [bench_log $name {} $figure] 0 \
                [dict get $::feltslicer::bench::benches $name]
        } -returnCodes error -match glob -result "run build/x: figure $figure is not a number on line *"
    }
}

cleanupTests
