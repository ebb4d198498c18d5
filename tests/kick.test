# Front end model: MIM constants, coupling gain and the common-mode kick

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

set root $::feltslicer::root
set cases [file join $root tests cases kick]
set limits [file join $root signoff strongarm_slicer.limits.toml]
set corners [::feltslicer::bench::corners $limits]
set sizes [::feltslicer::sizes::read [file join $root design strongarm_slicer sizes.txt]]
set block [::feltslicer::netlist::strongarm_slicer $sizes]
set rows [::feltslicer::characterise::index [::feltslicer::characterise::read \
    [file join $root data strongarm_slicer characterise.csv] $limits]]

proc with_pdk {path body} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $path
    try {
        uplevel 1 $body
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

# the kit's cap_high file: 2e-15 + 2.3e-16 F/m2 and 0.15 + 0.095 um
test kick-mim-high "the MIM density and growth at a high-capacitance corner are the kit's" -body {
    set constants [::feltslicer::front_end::mim_constants [::feltslicer::bench::corner $corners ss_cold]]
    format "%.3f %.3f" [dict get $constants density] [dict get $constants growth]
} -result "2.230 0.245"

test kick-mim-low "and at a low-capacitance corner" -body {
    set constants [::feltslicer::front_end::mim_constants [::feltslicer::bench::corner $corners ff_hot]]
    format "%.3f %.3f" [dict get $constants density] [dict get $constants growth]
} -result "1.780 0.055"

# 22 x 22 um at 2.0 fF/um2 with 0.15 um of growth: 2 * 22.15^2 = 981.2 fF
test kick-plate-hand "one 22 um MIM at tt is 981 fF by hand" -body {
    set constants [::feltslicer::front_end::mim_constants [::feltslicer::bench::corner $corners tt]]
    format %.1f [::feltslicer::front_end::plate {w 22 l 22 m 1} $constants]
} -result 981.2

test kick-mim-garbled "a kit parameter file not in the kit's form fails" -body {
    with_pdk [file join $cases garbled] {
        ::feltslicer::front_end::mim_constants [::feltslicer::bench::corner $corners tt]
    }
} -returnCodes error -match glob -result "*has no sw_cap_mim_ca in the form the kit writes it"

test kick-mim-missing "a kit without the parameter file fails" -body {
    with_pdk [file join $cases nokit] {
        ::feltslicer::front_end::mim_constants [::feltslicer::bench::corner $corners tt]
    }
} -returnCodes error -match glob -result "cannot read *parameters_cap_nom.spice"

test kick-parts-core "the core alone has no front end" -body {
    ::feltslicer::front_end::present [::feltslicer::front_end::parts [::feltslicer::netlist::core $sizes]]
} -result 0

test kick-parts-block "the block has two MIMs, four bias segments and four switches" -body {
    set parts [::feltslicer::front_end::parts $block]
    lmap kind {coupling bias switches} {llength [dict get $parts $kind]}
} -result {2 4 4}

test kick-parts-garbled "a MIM without a width fails" -body {
    ::feltslicer::front_end::parts "XCCP CINP INP sky130_fd_pr__cap_mim_m3_1 L=22\n"
} -returnCodes error -result "front end device XCCP has no number for w"

# gain by hand: 981.2 / (981.2 + Cin) with Cin the estimate's load on CINP and GP
test kick-gain-hand "the coupling gain is Cc over Cc plus the load of both nodes" -body {
    set caps [::feltslicer::estimate::caps $block]
    set coupling [::feltslicer::front_end::coupling [::feltslicer::front_end::parts $block] $caps \
        [::feltslicer::bench::corner $corners tt]]
    set load [expr {[::feltslicer::estimate::cap $caps cinp] + [::feltslicer::estimate::cap $caps gp]}]
    list [expr {abs([dict get $coupling gain] - 981.2 / (981.2 + $load)) < 1e-4}] \
        [expr {$load > 20.0 && $load < 60.0}] [expr {[dict get $coupling gain] > 0.9}]
} -result {1 1 1}

test kick-gain-worse "the gain is the lower side's, in both orders" -body {
    set caps [dict create cinp 30.0 gp 10.0 cinn 50.0 gn 10.0]
    set parts [dict create coupling [list {name a nets {cinp inp} w 22 l 22 m 1} {name b nets {cinn inn} w 22 l 22 m 1}]]
    set corner [::feltslicer::bench::corner $corners tt]
    set first [dict get [::feltslicer::front_end::coupling $parts $caps $corner] gain]
    set caps [dict create cinp 50.0 gp 10.0 cinn 30.0 gn 10.0]
    set second [dict get [::feltslicer::front_end::coupling $parts $caps $corner] gain]
    list [format %.4f $first] [format %.4f $second]
} -result {0.9424 0.9424}

# Magic's metal 4 over metal 3 inside the plate: 40 fF from CINP to INP
test kick-gain-across "a capacitor from the coupled node to its own pin counts in Cc, not in Cin" -body {
    set caps [dict create cinp 70.0 gp 10.0 cinn 30.0 gn 10.0]
    set parts [dict create coupling [list {name a nets {cinp inp} w 22 l 22 m 1} {name b nets {cinn inn} w 22 l 22 m 1}]]
    set corner [::feltslicer::bench::corner $corners tt]
    set coupling [::feltslicer::front_end::coupling $parts $caps $corner {{cinp inp 40.0} {cinp vss 5.0}}]
    list [format %.1f [dict get $coupling cc_p_ff]] [format %.1f [dict get $coupling cin_p_ff]] \
        [format %.1f [dict get $coupling cc_n_ff]] [format %.1f [dict get $coupling cin_n_ff]]
} -result {1021.2 40.0 981.2 40.0}

# The kick against one evaluation of the schematic block from rest, zero
# input: the coupled node's drop at the end of the first evaluation
proc kick_simulated {corner_name folder} {
    global corners root
    set corner [::feltslicer::bench::corner $corners $corner_name]
    set vdd [dict get $corner vdd]
    set deck [join [list "* front end kick, one evaluation from rest" \
        [::feltslicer::bench::header $corner] \
        ".include [file join $root build cells strongarm_slicer.spice]" \
        "VDD vdd 0 $vdd" \
        "VCLK clk 0 PULSE(0 $vdd 0.985n 30p 30p 0.97n 2n)" \
        "VCM cm 0 0.9" \
        "VPOL pol 0 0" \
        "XDUT cm cm cm clk pol out outb vdd 0 strongarm_slicer" \
        "COUT out 0 5f" \
        "COUTB outb 0 5f" \
        ".control" \
        "set num_threads=1" \
        "tran 5p 1.6n" \
        "let before = 0" \
        "let after = 0" \
        "meas tran before find v(xdut.cinp) at=0.95n" \
        "meas tran after find v(xdut.cinp) at=1.5n" \
        "let kick_mv = 1000*(before - after)" \
        {echo "kick_mv = $&kick_mv"} \
        ".endc" ".end"] \n]
    set result [::feltslicer::runner::run $folder $deck -figures {kick_mv}]
    return [lindex [dict get $result figures kick_mv] 0]
}

proc kick_predicted {corner_name} {
    global corners rows block
    set corner [::feltslicer::bench::corner $corners $corner_name]
    set sizes [::feltslicer::predict::sizes [::feltslicer::predict::devices $block]]
    set caps [::feltslicer::estimate::caps $block]
    set coupling [::feltslicer::front_end::coupling [::feltslicer::front_end::parts $block] $caps $corner]
    set operating [::feltslicer::characterise::interpolate $rows $sizes $corner_name {current_ma gm_input_ms}]
    return [dict get [::feltslicer::front_end::kick $sizes $operating $coupling [dict get $corner vdd]] kick_mv]
}

test kick-hand-ss-cold "the kick by charge is within 25% of one simulated evaluation at ss_cold" -body {
    set simulated [kick_simulated ss_cold [file join $root build tests kick ss_cold]]
    set ratio [expr {[kick_predicted ss_cold] / $simulated}]
    list [expr {$simulated > 1.0}] [expr {$ratio > 0.75 && $ratio < 1.25}] [format %.2f $ratio]
} -match glob -result {1 1 *}

test kick-hand-ff-hot "and at ff_hot, where the kick is largest" -body {
    set simulated [kick_simulated ff_hot [file join $root build tests kick ff_hot]]
    set ratio [expr {[kick_predicted ff_hot] / $simulated}]
    list [expr {$simulated > 1.0}] [expr {$ratio > 0.75 && $ratio < 1.25}] [format %.2f $ratio]
} -match glob -result {1 1 *}

cleanupTests
