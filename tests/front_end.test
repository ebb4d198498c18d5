# Coupling network, polarity switches and the benches' warm start

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

set root $::feltslicer::root
set cases [file join $root tests cases front_end]
set scratch [file join $root build tests front_end-[pid]]
set corners [::feltslicer::bench::corners [file join $root signoff strongarm_slicer.limits.toml]]
set typical [::feltslicer::bench::corner $corners tt]
set sizes [::feltslicer::sizes::read [file join $root build sizes strongarm_slicer.txt]]
set schematic [file join $root build cells strongarm_slicer.spice]


# a .param of the kit's nominal parameter files, without its corner terms
proc kit_parameter {file name} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous $file]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line [format {^\.param\s+%s\s*=\s*\{([-+0-9.eE]+)\+} $name] $text -> value]} {
        error "$path has no .param $name"
    }
    return $value
}

# Coupling capacitor from the MIM area constant and edge bias, bias
# resistor from the xhigh_po sheet resistance over the kit's effective
# length and width. The resistor heads (0.2 kOhm) and the 2 K from the
# model's nominal temperature move R by under 1% and are left out.
proc hand_front_end {sizes} {
    set area [kit_parameter parameters_cap_nom.spice sw_cap_mim_ca]
    set edge [expr {1e6*[kit_parameter parameters_cap_nom.spice sw_cap_mim_dw]}]
    set sheet [kit_parameter parameters_res_nom.spice sw_sky130_fd_pr__res_xhigh_po_rs]
    dict with sizes {
        set coupling [expr {$area*($coupling_w + $edge)*($coupling_l + $edge)}]
        set width [expr {$bias_w - 0.056 - 0.0672*max(0.69 - $bias_w, 0)}]
        set resistance [expr {$bias_segments*$sheet*($bias_l - 0.0592)/$width}]
    }
    return [dict create coupling $coupling resistance $resistance]
}

# One run of the coupling case: the capacitances on the gate node at the
# operating point, and the gain and time constant from AC
proc coupling_figures {} {
    if {![info exists ::coupling_figures]} {
        set deck [::feltslicer::bench::deck [file join $::cases coupling.sp] $::typical]
        set names {pair_ff on_switch_ff off_source_ff off_drain_ff gain tau_ns}
        set result [::feltslicer::runner::run [file join $::scratch coupling] $deck -figures $names]
        set ::coupling_figures [dict create]
        foreach name $names {
            dict set ::coupling_figures $name [lindex [dict get $result figures $name] end]
        }
    }
    return $::coupling_figures
}

# Everything on one coupled node with the straight switches on, and the
# gain and time constant it gives
proc hand_coupling {} {
    set hand [hand_front_end $::sizes]
    set figures [coupling_figures]
    set load 0.0
    foreach name {pair_ff on_switch_ff off_source_ff off_drain_ff} {
        set load [expr {$load + 1e-15*[dict get $figures $name]}]
    }
    dict with hand {
        set gain [expr {$coupling/($coupling + $load)}]
        set tau [expr {$resistance*($coupling + $load)}]
    }
    return [dict create load $load gain $gain tau $tau coupling [dict get $hand coupling]]
}

test hand-coupling-cap "the hand coupling capacitor is the kit's MIM of 22 by 22 um" -body {
    format %.1f [expr {1e15*[dict get [hand_front_end $sizes] coupling]}]
} -result 981.2

test hand-bias-resistor "the hand bias resistor is two xhigh_po segments of 23 by 0.35 um" -body {
    format %.0f [expr {1e-3*[dict get [hand_front_end $sizes] resistance]}]
} -result 338

test coupling-load "the gate node load by hand is the one the AC gain implies, within 10%" -body {
    set hand [hand_coupling]
    set gain [dict get [coupling_figures] gain]
    set simulated [expr {[dict get $hand coupling]*(1.0/$gain - 1.0)}]
    set hand_load [dict get $hand load]
    puts "    gate node load: hand [format %.2f [expr {1e15*$hand_load}]] fF,\
        from the AC gain [format %.2f [expr {1e15*$simulated}]] fF"
    expr {abs($hand_load/$simulated - 1.0) < 0.1}
} -result 1

test coupling-gain "the coupling gain Cc/(Cc+Cin) matches the AC gain within 0.5%" -body {
    set hand [dict get [hand_coupling] gain]
    set gain [dict get [coupling_figures] gain]
    puts "    coupling gain: hand [format %.4f $hand], AC [format %.4f $gain]"
    expr {abs($hand/$gain - 1.0) < 0.005}
} -result 1

test coupling-tau "the time constant R*(Cc+Cin) matches the AC corner within 10%" -body {
    set hand [expr {1e9*[dict get [hand_coupling] tau]}]
    set tau [dict get [coupling_figures] tau_ns]
    puts "    coupling time constant: hand [format %.1f $hand] ns, AC [format %.1f $tau] ns"
    expr {abs($hand/$tau - 1.0) < 0.1}
} -result 1

# polarity

test polarity-swap "the same INP-INN gives OUT high with POL low and OUT low with POL high" -body {
    set deck [::feltslicer::bench::deck [file join $cases polarity.sp] $typical]
    set names {straight_out_v straight_outb_v crossed_out_v crossed_outb_v}
    set result [::feltslicer::runner::run [file join $scratch polarity] $deck -figures $names]
    set supply [dict get $typical vdd]
    lmap name $names {
        expr {[lindex [dict get $result figures $name] end] > $supply/2 ? "high" : "low"}
    }
} -result {high low low high}

# Warm start. The bench's own warm-start lines run on the block, then a
# short run gives each coupled node's drift just before the clock edges.
# A node that settles as exp(-t/tau) is tau times its drift rate from
# where it settles. The clocked block settles with the coupled nodes'
# mean a little above VCM (0.6 mV at ss_cold after a run of five time
# constants from rest), which the bench's correction to VCM leaves out, so
# the warm start is held to 2 mV here.

# the delay bench's warm-start lines, as the deck has them
proc warm_lines {deck} {
    if {![regexp {\n  \* warm start\..*?\n(?=  \* trip point)} $deck warm]} {
        error "delay.sp has no warm start ahead of its trip point search"
    }
    return [list \
        ".control" \
        "let warm_stop = 4*period" \
        "let warm_from = warm_stop - period" \
        "let deficit_p = 0" \
        "let deficit_n = 0" \
        "let round = 0" \
        "let level = 0" \
        $warm]
}

# a deck's control block replaced by the lines given; the corner's supply
# and the parameters given stay, after .endc
proc with_control {deck lines} {
    set start [string first "\n.control\n" $deck]
    set end [string first "\n.endc\n" $deck]
    if {$start < 0 || $end < $start} {
        error "the deck has no .control block"
    }
    return "[string range $deck 0 $start][join $lines \n]\n.endc[string range $deck $end+6 end]"
}

proc warm_deck {netlist polarity} {
    set deck [::feltslicer::bench::deck [file join $::root benches strongarm_slicer delay.sp] \
        $::typical $netlist]
    set lines [warm_lines $deck]
    set lines [linsert $lines 1 "alterparam pol = $polarity"]
    lappend lines \
        "let deficit_p_mv = 1000*deficit_p" \
        "let deficit_n_mv = 1000*deficit_n" \
        "echo \"deficit_p_mv = \$&deficit_p_mv\"" \
        "echo \"deficit_n_mv = \$&deficit_n_mv\"" \
        "let first = 1.5*period - 0.1n" \
        "let last = first + 10*period" \
        "let stop = last + 0.1n"
    foreach start {warm cold} {
        if {$start eq "cold"} {
            lappend lines "alterparam warm_p = 0" "alterparam warm_n = 0"
        }
        lappend lines "reset" "tran 10p \$&stop"
        foreach node {p n} {
            lappend lines \
                "let early = 0" \
                "let late = 0" \
                "meas tran early find v(xdut.cin$node) at=\$&first" \
                "meas tran late find v(xdut.cin$node) at=\$&last" \
                "let drift = (late - early)/(last - first)" \
                "echo \"${start}_drift_$node = \$&drift\""
        }
        lappend lines "destroy \$curplot"
    }
    return [with_control $deck $lines]
}

proc warm_figures {name netlist polarity} {
    set names {warm_mv deficit_p_mv deficit_n_mv warm_drift_p warm_drift_n cold_drift_p cold_drift_n}
    set result [::feltslicer::runner::run [file join $::scratch $name] [warm_deck $netlist $polarity] \
        -figures $names]
    set figures [dict create]
    foreach name $names {
        dict set figures $name [lindex [dict get $result figures $name] end]
    }
    set tau [dict get [hand_coupling] tau]
    foreach start {warm cold} {
        foreach node {p n} {
            dict set figures ${start}_$node [expr {1e3*$tau*abs([dict get $figures ${start}_drift_$node])}]
        }
    }
    return $figures
}

test warm-settled "a warm start is within 2 mV of the settled state, a start from rest is not" -body {
    set figures [warm_figures matched $schematic 0]
    puts "    from the settled state at tt: warm [format %.3f [dict get $figures warm_p]],\
        [format %.3f [dict get $figures warm_n]] mV, from rest [format %.3f [dict get $figures cold_p]],\
        [format %.3f [dict get $figures cold_n]] mV"
    list [expr {max([dict get $figures warm_p], [dict get $figures warm_n]) < 2.0}] \
        [expr {min([dict get $figures cold_p], [dict get $figures cold_n]) > 3.0}] \
        [expr {[dict get $figures warm_mv] < 0.5}]
} -result {1 1 1}

# The N coupling capacitor a quarter smaller takes a larger kick, so the
# two nodes need unequal corrections; a warm start that moved both by one
# figure would leave the differential unsettled.
test warm-mismatched "each coupled node is warmed on its own, so a mismatched block settles in POL=1" -body {
    set channel [open $schematic r]
    set text [read $channel]
    close $channel
    if {![regsub -line {^(XCCN CINN INN \S+) W=\S+} $text {\1 W=16.5} text]} {
        error "$schematic has no XCCN line to shrink"
    }
    file mkdir $scratch
    set netlist [file join $scratch mismatched.spice]
    set channel [open $netlist w]
    puts -nonewline $channel $text
    close $channel
    set figures [warm_figures mismatched $netlist 1]
    set spread [expr {abs([dict get $figures deficit_p_mv] - [dict get $figures deficit_n_mv])}]
    puts "    corrections [format %.2f [dict get $figures deficit_p_mv]] and\
        [format %.2f [dict get $figures deficit_n_mv]] mV; from the settled state\
        [format %.3f [dict get $figures warm_p]], [format %.3f [dict get $figures warm_n]] mV"
    list [expr {$spread > 0.5}] [expr {max([dict get $figures warm_p], [dict get $figures warm_n]) < 2.0}]
} -result {1 1}

# gate level of the delay bench

proc delay_figures {} {
    if {![info exists ::delay_figures]} {
        set result [::feltslicer::bench::run delay $::typical [file join $::scratch delay-tt]]
        set ::delay_figures [dict get $result figures]
    }
    return $::delay_figures
}

test gate-level "the delay bench's gate level is the coupling gain times its pin level, within 5%, in each polarity" -body {
    set gain [dict get [hand_coupling] gain]
    set figures [delay_figures]
    set gates [dict get $figures gate_mv]
    set pins [dict get $figures pin_mv]
    if {[llength $gates] != 2 || [llength $pins] != 2} {
        error "expected gate_mv and pin_mv once a polarity, got $gates and $pins"
    }
    lmap gate $gates pin $pins {
        puts "    gate_mv $gate, pin_mv $pin, gain times pin [format %.4f [expr {$gain*$pin}]]"
        expr {abs($pin) >= 0.99 && abs($gate - $gain*$pin) <= 0.05*abs($gain*$pin)}
    }
} -result {1 1}

test delay-polarities "the delay bench reports 16 decisions a sign in each polarity and a trip point in each" -body {
    set figures [delay_figures]
    list [llength [dict get $figures tdec_ps]] [llength [dict get $figures trip_mv]] \
        [llength [dict get $figures warm_mv]]
} -result {64 2 2}

# A behavioural block whose outputs are slower in one polarity, each way
# round: the slowest decision, the stage times and the 10 and 100 mV
# delays must come from the slow polarity whichever it is.
foreach slow {crossed straight} {
    test worst-$slow "the delay bench reports the slower polarity as its worst with the $slow path slower" -body {
        set channel [open [file join $cases slow_crossed.spice] r]
        set text [read $channel]
        close $channel
        if {$slow eq "straight"} {
            set text [string map {straight=10k straight=20k crossed=20k crossed=10k} $text]
        }
        file mkdir $scratch
        set netlist [file join $scratch slow_$slow.spice]
        set channel [open $netlist w]
        puts -nonewline $channel $text
        close $channel
        set result [::feltslicer::bench::run delay $typical [file join $scratch slow-$slow] $netlist]
        set figures [dict get $result figures]
        set delays [dict get $figures tdec_ps]
        set straight [tcl::mathfunc::max {*}[lrange $delays 0 31]]
        set crossed [tcl::mathfunc::max {*}[lrange $delays 32 end]]
        set worst [expr {$slow eq "crossed" ? $crossed : $straight}]
        puts "    slowest straight $straight ps, crossed $crossed ps, t_last_ps [dict get $figures t_last_ps]"
        list [llength $delays] [expr {abs($straight - $crossed) > 20}] \
            [expr {abs([dict get $figures t_last_ps] - $worst) < 0.5}] \
            [expr {[dict get $figures tdec_10mv_ps] > $worst - 5}] \
            [expr {[dict get $figures tdec_100mv_ps] > $worst - 5}]
    } -result {64 1 1 1 1}
}

if {![info exists ::env(FELTSLICER_KEEP)]} {
    file delete -force $scratch
}
cleanupTests
