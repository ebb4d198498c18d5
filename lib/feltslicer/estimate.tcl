# Hand estimates from a netlist: node capacitance, energy per decision and
# the delay at large overdrive

namespace eval ::feltslicer::estimate {
    # typical sky130 1.8 V device figures, fF and um
    variable oxide 8.3
    # the native switch's 11.6 nm gate oxide
    variable thick_oxide 2.98
    variable overlap 0.245
    variable junction {nfet 1.35 pfet 0.74}
    variable sidewall {nfet 0.037 pfet 0.05}
    # junction capacitance averaged over a 0 to VDD swing
    variable bias 0.7

    # energy per decision: the share of C*VDD^2 each node draws from the
    # supply. P and Q discharge fully, one of X and Y does and the other dips
    # about half way, the tail recharges to VCM less a threshold, one buffer
    # output rises, and the output latch flips on half the PRBS7 decisions.
    variable activity {
        p 1 q 1 x 0.75 y 0.75 tail 0.25 sx 0.5 sy 0.5 out 0.5 outb 0.5
    }

    # output stage currents that output takes, mA
    variable currents {buffer_p_ma pull_n_ma keeper_p_ma keeper_n_ma follower_ma follower_early_ma}
}

proc ::feltslicer::estimate::base {net} {
    return [string tolower [regsub {__.*$} $net ""]]
}

proc ::feltslicer::estimate::add {name net amount} {
    upvar 1 $name caps
    if {![dict exists $caps $net]} {
        dict set caps $net 0.0
    }
    dict set caps $net [expr {[dict get $caps $net] + $amount}]
}

proc ::feltslicer::estimate::value {word} {
    if {[string is double -strict $word]} {
        return [expr {double($word)}]
    }
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $word -> number unit]
            && [string is double -strict $number]} {
        set factor [expr {$unit eq "" ? 1.0 : [dict get $scale [string tolower $unit]]}]
        return [expr {$number * $factor}]
    }
    error "cannot read the value '$word'"
}

# Capacitance on each net of a flat netlist, in fF: the wiring capacitors on
# the net and its pieces (NET__*), gate area and overlap, and drain and source
# junctions. Loads outside the block are not counted.
proc ::feltslicer::estimate::caps {text} {
    variable oxide
    variable thick_oxide
    variable overlap
    variable junction
    variable sidewall
    variable bias

    set caps [dict create]
    set devices 0
    set joined [regsub -all {\n\+} $text " "]
    foreach line [split $joined \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line] || [string match .* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [string index $line 0]] {
            c {
                if {[llength $words] < 4} {
                    error "cannot read the capacitor line '$line'"
                }
                set farads [value [lindex $words 3]]
                foreach net [lrange $words 1 2] {
                    add caps [base $net] [expr {$farads*1e15}]
                }
            }
            r {
                if {[llength $words] < 4} {
                    error "cannot read the resistor line '$line'"
                }
            }
            x {
                if {[regexp {sky130_fd_pr__(cap_mim_m3_1|res_xhigh_po\S*)\M} $line]} {
                    continue
                }
                set thick [regexp {sky130_fd_pr__nfet_03v3_nvt\M} $line]
                if {$thick} {
                    set kind nfet
                } elseif {![regexp {sky130_fd_pr__([np]fet)_01v8(_lvt)?\M} $line -> kind]} {
                    error "no 1.8 V device in '$line'"
                }
                lassign $words name drain gate source bulk
                set parameters [dict create ad 0 as 0 pd 0 ps 0 nf 1 m 1]
                foreach word [lrange $words 6 end] {
                    if {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key number]} {
                        dict set parameters [string tolower $key] [value $number]
                    }
                }
                foreach key {w l} {
                    if {![dict exists $parameters $key]} {
                        error "device $name has no $key"
                    }
                }
                set width [expr {[dict get $parameters w] * [dict get $parameters m]}]
                set length [dict get $parameters l]
                set gate_cap [expr {($thick ? $thick_oxide : $oxide)*$width*$length + 2*$overlap*$width}]
                set area_cap [dict get $junction $kind]
                set edge_cap [dict get $sidewall $kind]
                set drain_cap [expr {$overlap*$width + $bias*($area_cap*[dict get $parameters ad] + $edge_cap*[dict get $parameters pd])*[dict get $parameters m]}]
                set source_cap [expr {$overlap*$width + $bias*($area_cap*[dict get $parameters as] + $edge_cap*[dict get $parameters ps])*[dict get $parameters m]}]
                foreach {net amount} [list $gate $gate_cap $drain $drain_cap $source $source_cap] {
                    add caps [base $net] $amount
                }
                incr devices
            }
            default {
                error "cannot read the line '$line'"
            }
        }
    }
    if {!$devices} {
        error "the netlist holds no device"
    }
    return $caps
}

proc ::feltslicer::estimate::cap {caps net} {
    if {![dict exists $caps $net]} {
        error "the netlist has no net $net"
    }
    return [dict get $caps $net]
}

# Energy per decision, fJ, with the load on each output added
proc ::feltslicer::estimate::energy {caps vdd load} {
    variable activity
    set total 0.0
    dict for {net share} $activity {
        set node [cap $caps $net]
        if {$net in {out outb}} {
            set node [expr {$node + $load}]
        }
        set total [expr {$total + $share*$node}]
    }
    return [expr {$total * $vdd * $vdd}]
}

proc ::feltslicer::estimate::require {bias names} {
    foreach name $names {
        if {![dict exists $bias $name]} {
            error "the bias figures have no $name"
        }
        set number [dict get $bias $name]
        if {![string is double -strict $number] || $number <= 0} {
            error "the bias figure $name must be a positive number, got '$number'"
        }
    }
}

# Time to move a node by VDD/2 at a constant current, and the node's 10-90%
# ramp. The ramp is taken as 2.2 RC with R = 3/4 VDD over the current, because
# the driver leaves saturation over the last part of the swing.
proc ::feltslicer::estimate::swing {cap vdd current} {
    # fF * V / mA is ps
    return [expr {$cap * $vdd / 2.0 / $current}]
}

proc ::feltslicer::estimate::ramp {cap vdd current} {
    return [expr {2.2 * 0.75 * $cap * $vdd / $current}]
}

# Output stages at the operating-point currents, ps, for X falling (SX rises,
# OUTB falls, OUT rises). Each stage is the swing of its node to VDD/2 plus
# half the ramp of the node that drives it, since the driving gate is only
# fully on once that ramp is over. The pull-down is a ratioed fight: pull_n
# discharges OUTB against the keeper pfet, whose gate stays near ground, so it
# counts at the difference of the two currents.
#
# OUT rises in two parts that start with the pull-down. While OUTB is still
# high the follower lifts OUT against the keeper nfet, both taken at OUT =
# VDD/4. They are not weighed at VDD/2, because the follower alone never gets
# OUT there: at VDD/2 it gives about a fifth of the keeper nfet's current at
# tt. Once OUTB has fallen the keeper pfet joins the follower. Its gate is
# only half way down then, but the follower is still well on and makes up for
# it, so no OUTB ramp is added. The stage ends on the later of the two edges.
proc ::feltslicer::estimate::output {caps bias vdd load} {
    variable currents
    require $bias $currents
    set buffer_current [dict get $bias buffer_p_ma]
    set keeper_p [dict get $bias keeper_p_ma]
    set keeper_n [dict get $bias keeper_n_ma]
    set follower_early [dict get $bias follower_early_ma]
    set fight [expr {[dict get $bias pull_n_ma] - $keeper_p}]
    if {$fight <= 0} {
        error "pull_n ([dict get $bias pull_n_ma] mA) cannot overcome the keeper pfet ($keeper_p mA)"
    }
    set lift [expr {$follower_early - $keeper_n}]
    if {$lift <= 0} {
        error "the follower ($follower_early mA) cannot overcome the keeper nfet ($keeper_n mA) with OUT at VDD/4"
    }
    set sx [cap $caps sx]
    set falling_cap [expr {[cap $caps outb] + $load}]
    set rising_cap [expr {[cap $caps out] + $load}]

    set buffer [swing $sx $vdd $buffer_current]
    set start [expr {[ramp $sx $vdd $buffer_current] / 2.0}]
    set pulldown [expr {[swing $falling_cap $vdd $fight] + $start}]

    # charge onto OUT, fC, from mA * ps
    set charge [expr {$rising_cap * $vdd / 2.0}]
    set early [expr {$lift * ($pulldown - $start)}]

    # follower alone reaches VDD/2 first
    if {$early >= $charge} {
        set rising [expr {$start + $charge / $lift}]
    } else {
        set rising [expr {$pulldown + ($charge - $early) / ($keeper_p + [dict get $bias follower_ma])}]
    }
    return [dict create buffer_ps $buffer pulldown_ps $pulldown rising_ps $rising \
        stage_ps [expr {max($pulldown, $rising)}]]
}

# Decision delay at large overdrive, ps. Integration: P falls by an NMOS
# threshold, then P and X by a PMOS threshold, on half the tail current. The
# input pair's current difference over that time sets the start of
# regeneration, which grows with tau = C(X)/(gm of the latch at its trip
# point) up to VDD/2. Then the buffer and the later of the two output edges.
proc ::feltslicer::estimate::delay {caps bias vdd load overdrive} {
    require $bias {current_ma vtn vtp gm_input_ms gm_latch_ms}
    set half [expr {[dict get $bias current_ma] / 2.0}]
    set p [cap $caps p]
    set x [cap $caps x]
    set integration [expr {($p*[dict get $bias vtn] + ($p + $x)*[dict get $bias vtp]) / $half}]

    # mS * V * ps / fF is V
    set start [expr {[dict get $bias gm_input_ms]*$overdrive*$integration / ($p + $x)}]
    set tau [expr {$x / [dict get $bias gm_latch_ms]}]
    set regeneration [expr {$start < $vdd/2.0 ? $tau*log($vdd/2.0/$start) : 0.0}]

    set stages [output $caps $bias $vdd $load]
    set output [expr {[dict get $stages buffer_ps] + [dict get $stages stage_ps]}]
    return [dict merge $stages [dict create integration_ps $integration regeneration_ps $regeneration \
        output_ps $output total_ps [expr {$integration + $regeneration + $output}]]]
}

# A measured figure against its hand estimate
proc ::feltslicer::estimate::agrees {measured estimate low high} {
    foreach {name number} [list measured $measured estimate $estimate] {
        if {![string is double -strict $number] || $number <= 0} {
            error "the $name figure must be a positive number, got '$number'"
        }
    }
    set ratio [expr {double($measured) / $estimate}]
    return [expr {$ratio >= $low && $ratio <= $high}]
}

# The output stage's devices at the terminal voltages output takes, each
# current through a source named for it (VPULL, VKEEPER, VBUFFER, VFOLLOWER,
# VFOLLOWEREARLY, VKEEPERN), on the given supply; node names take the prefix
proc ::feltslicer::estimate::stage_circuit {sizes supply {prefix ""}} {
    set device ::feltslicer::netlist::device
    foreach node {pull keeper buffer middle quarter follower follower_early keeper_n} {
        set $node $prefix$node
    }
    return [list \
        "VPULL $supply $pull 0" \
        [$device XMPULL $pull $supply 0 0 nfet $sizes pull_n] \
        "VKEEPER $keeper 0 0" \
        [$device XMKEEPER $keeper 0 $supply $supply pfet $sizes keeper_p] \
        "VBUFFER $buffer 0 0" \
        [$device XMBUFFER $buffer 0 $supply $supply pfet $sizes buffer_p] \
        "VMIDDLE $middle 0 {vdd/2}" \
        "VQUARTER $quarter 0 {vdd/4}" \
        "VFOLLOWER $supply $follower 0" \
        [$device XMFOLLOWER $follower $supply $middle 0 nfet $sizes follower] \
        "VFOLLOWEREARLY $supply $follower_early 0" \
        [$device XMFOLLOWEREARLY $follower_early $supply $quarter 0 nfet $sizes follower] \
        "VKEEPERN $quarter $keeper_n 0" \
        [$device XMKEEPERN $keeper_n $supply 0 0 nfet $sizes keeper_n]]
}

# Tail current and input pair gm at the start of evaluation (P and Q at VDD,
# gates at VCM, CLK high), the thresholds of a latch NMOS and PMOS, the gm of
# a latch half at its trip point, the saturation currents of the buffer pfet,
# pull_n and keeper pfet (gate and drain a full VDD from the source), and the
# follower and keeper nfet with OUT held at VDD/2 or VDD/4, from one operating
# point. The follower's body is at ground as in the layout, so its threshold
# rises with OUT.
proc ::feltslicer::estimate::bias {sizes corner folder {vcm 0.9}} {
    set device ::feltslicer::netlist::device
    set nmos [::feltslicer::netlist::model $sizes latch_n nfet]
    set pmos [::feltslicer::netlist::model $sizes latch_p pfet]
    set input [::feltslicer::netlist::model $sizes input nfet]
    set lines [list \
        "* start of evaluation, tail current, thresholds and output stage currents" \
        [::feltslicer::bench::header $corner] \
        ".param vdd=[dict get $corner vdd]" \
        "VDD vdd 0 {vdd}" \
        "VCM cm 0 $vcm" \
        "VSENSE vdd sense 0" \
        [$device XMTAIL tail vdd 0 0 nfet $sizes tail] \
        [$device XMINP sense cm tail 0 nfet $sizes input] \
        [$device XMINN sense cm tail 0 nfet $sizes input] \
        [$device XMLN half vdd 0 0 nfet $sizes latch_n] \
        [$device XMLP half 0 vdd vdd pfet $sizes latch_p] \
        [$device XMTN trip trip 0 0 nfet $sizes latch_n] \
        [$device XMTP trip trip vdd vdd pfet $sizes latch_p] \
        {*}[stage_circuit $sizes vdd] \
        ".control" \
        "op" \
        "let current_ma = 1000*i(vsense)" \
        "let vtn = @m.xmln.m$nmos\[vth\]" \
        "let vtp = abs(@m.xmlp.m$pmos\[vth\])" \
        "let gm_input_ms = 1000*@m.xminp.m$input\[gm\]" \
        "let gm_latch_ms = 1000*(@m.xmtn.m$nmos\[gm\] + @m.xmtp.m$pmos\[gm\])" \
        "let pull_n_ma = 1000*i(vpull)" \
        "let keeper_p_ma = 1000*i(vkeeper)" \
        "let buffer_p_ma = 1000*i(vbuffer)" \
        "let follower_ma = 1000*i(vfollower)" \
        "let follower_early_ma = 1000*i(vfollowerearly)" \
        "let keeper_n_ma = 1000*i(vkeepern)"]
    set names {current_ma vtn vtp gm_input_ms gm_latch_ms pull_n_ma keeper_p_ma buffer_p_ma
        follower_ma follower_early_ma keeper_n_ma}
    foreach name $names {
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines ".endc" ".end"
    set result [::feltslicer::runner::run $folder [join $lines \n] -figures $names]
    set figures [dict get $result figures]
    set bias [dict create]
    foreach name $names {
        dict set bias $name [lindex [dict get $figures $name] 0]
    }
    return $bias
}
