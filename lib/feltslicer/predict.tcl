# Step 4: delay and energy of a sized block from the step 2 table, corrected
# for the capacitance that a netlist adds

namespace eval ::feltslicer::predict {
    # regeneration of a 1 mV decision, in time constants, from the crossing
    # of X and Y through VDD/2 to the inverter output's crossing
    variable regeneration 2.8

    # output load of the benches, fF
    variable load 5.0

    # The front end costs about 2.8 times the kick's first-order share of
    # t_xy: fitted on the extracted block with 9 um switches (layout of
    # commit 0063548, delay bench of commit ceda1b0) against the core alone,
    # 2.5 to 3.3 over the four corners. The rest is the gate's bounce
    # through the switch and the gate wiring.
    variable kick_factor 2.8

    # device groups by what their terminals connect: kind, gate, drain or
    # source nets (either orientation), and whether the sizes file counts the
    # fingers of the whole group, of one side, or of each of the four
    # precharge devices
    variable groups {
        input     {nfet {inp inn gp gn} {} {} side}
        tail      {nfet {clk} {} {} total}
        latch_n   {nfet {x y} {x y} {} side}
        latch_p   {pfet {x y} {x y} {} side}
        precharge {pfet {clk} {} {} quarter}
        buffer_n  {nfet {x y} {sx sy} {} side}
        buffer_p  {pfet {x y} {sx sy} {} side}
        pull_n    {nfet {sx sy} {out outb} {vss} side}
        follower  {nfet {sx sy} {out outb} {vdd} side}
        keeper_n  {nfet {out outb} {out outb} {} side}
        keeper_p  {pfet {out outb} {out outb} {} side}
    }
}

# Devices of a flat netlist: name, kind, lvt, nets and W, L and m
proc ::feltslicer::predict::devices {text} {
    set devices {}
    set joined [regsub -all {\n\+} $text " "]
    foreach line [split $joined \n] {
        set line [string trim $line]
        if {![string match -nocase x* $line]} {
            continue
        }
        if {[regexp {sky130_fd_pr__(cap_mim_m3_1|res_xhigh_po\S*|nfet_03v3_nvt)\M} $line]} {
            continue
        }
        if {![regexp {sky130_fd_pr__([np]fet)_01v8(_lvt)?\M} $line -> kind lvt]} {
            error "no 1.8 V device in '$line'"
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words name drain gate source bulk
        set parameters [dict create m 1]
        foreach word [lrange $words 6 end] {
            if {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            }
        }
        foreach key {w l m} {
            if {![dict exists $parameters $key]} {
                error "device $name has no $key"
            }
            if {![::feltslicer::runner::number [dict get $parameters $key]]} {
                error "device $name: $key is not a number: '[dict get $parameters $key]'"
            }
        }
        lappend devices [dict create name $name kind $kind lvt [expr {$lvt ne ""}] \
            drain [::feltslicer::estimate::base $drain] gate [::feltslicer::estimate::base $gate] \
            source [::feltslicer::estimate::base $source] \
            w [dict get $parameters w] l [dict get $parameters l] m [dict get $parameters m]]
    }
    if {![llength $devices]} {
        error "the netlist holds no device"
    }
    return $devices
}

# Sizes of the block read back from its devices, as the sizes file gives
# them, so a schematic and its extracted netlist give the same sizes
proc ::feltslicer::predict::sizes {devices} {
    variable groups
    set sizes [dict create]
    dict for {group rule} $groups {
        lassign $rule kind gates drains rails count
        set found {}
        foreach device $devices {
            if {[dict get $device kind] ne $kind || [dict get $device gate] ni $gates} {
                continue
            }
            set ends [list [dict get $device drain] [dict get $device source]]
            if {[llength $drains] && ![llength [lmap net $ends {expr {$net in $drains ? $net : [continue]}}]]} {
                continue
            }
            if {[llength $rails] && ![llength [lmap net $ends {expr {$net in $rails ? $net : [continue]}}]]} {
                continue
            }
            lappend found $device
        }
        if {![llength $found]} {
            error "the netlist has no $group device"
        }
        set widths [lsort -unique -real [lmap device $found {dict get $device w}]]
        set lengths [lsort -unique -real [lmap device $found {dict get $device l}]]
        if {[llength $widths] > 1 || [llength $lengths] > 1} {
            error "the $group devices differ in size: W $widths, L $lengths"
        }
        set fingers 0
        foreach device $found {
            set fingers [expr {$fingers + [dict get $device m]}]
        }
        if {$count eq "side"} {
            set fingers [expr {$fingers / 2.0}]
        } elseif {$count eq "quarter"} {
            set fingers [expr {$fingers / 4.0}]
        }
        dict set sizes ${group}_w [lindex $widths 0]
        dict set sizes ${group}_l [lindex $lengths 0]
        dict set sizes ${group}_nf [expr {$fingers == int($fingers) ? int($fingers) : $fingers}]
        if {[dict get [lindex $found 0] lvt]} {
            dict set sizes ${group}_lvt 1
        }
    }
    return $sizes
}

# Wiring capacitance of each net from the capacitor lines, fF, every
# capacitor with its two nets, and the capacitance between the two nets of
# each pair that part in a decision
proc ::feltslicer::predict::wiring {text} {
    set nets [dict create]
    set pairs [dict create xy 0.0 out 0.0]
    set capacitors [::feltslicer::wiring::capacitors $text]
    foreach capacitor $capacitors {
        lassign $capacitor first second femto
        foreach net [list $first $second] {
            set before [expr {[dict exists $nets $net] ? [dict get $nets $net] : 0.0}]
            dict set nets $net [expr {$before + $femto}]
        }
        if {[list $first $second] eq {x y}} {
            dict set pairs xy [expr {[dict get $pairs xy] + $femto}]
        } elseif {[list $first $second] eq {out outb}} {
            dict set pairs out [expr {[dict get $pairs out] + $femto}]
        }
    }
    return [dict create nets $nets pairs $pairs capacitors $capacitors]
}

proc ::feltslicer::predict::wire {wiring net} {
    set nets [dict get $wiring nets]
    return [expr {[dict exists $nets $net] ? [dict get $nets $net] : 0.0}]
}

# Step 2 figures at the sizes
proc ::feltslicer::predict::table {rows corner sizes} {
    variable ::feltslicer::estimate::currents
    return [::feltslicer::characterise::interpolate $rows $sizes $corner \
        [concat {t_int_ps a_int tau_ps t_xy_ps charge_fc c_p_ff c_q_ff c_x_ff c_y_ff} $currents]]
}

# Delay at 1, 10 and 100 mV at the gates and its stages, ps. The table gives
# the schematic's crossing of X and Y through VDD/2 and tau; wiring on P and
# X slows the common-mode fall in proportion, and wiring on X, with the
# capacitance between X and Y counted twice, slows regeneration. The output
# stage is the hand estimate on the netlist's own capacitance, with the
# output stage's currents from the table. gain is the front end's coupling
# gain, which takes each overdrive at the pins down before the gates.
proc ::feltslicer::predict::delay {figures wiring caps vdd {gain 1.0}} {
    variable regeneration
    variable load
    set c_p [dict get $figures c_p_ff]
    set c_x [dict get $figures c_x_ff]
    set w_p [wire $wiring p]
    set w_x [wire $wiring x]
    set w_xy [dict get $wiring pairs xy]

    set t_xy [expr {[dict get $figures t_xy_ps] * ($c_p + $c_x + $w_p + $w_x) / ($c_p + $c_x)}]
    set tau [expr {[dict get $figures tau_ps] * ($c_x + $w_x + $w_xy) / $c_x}]
    set t_pq [expr {$t_xy * ($c_p + $w_p) / ($c_p + $w_p + $c_x + $w_x)}]
    set stages [::feltslicer::estimate::output $caps $figures $vdd $load]

    set result [dict create t_pq_ps $t_pq t_xy_ps $t_xy tau_ps $tau]
    foreach {name overdrive} {1mv 1.0 10mv 10.0 100mv 100.0} {
        set growth [expr {max(0.0, $regeneration - log($overdrive * $gain))}]
        set buffer [expr {$t_xy + $growth * $tau}]
        if {$name eq "1mv"} {
            dict set result t_buffer_ps $buffer
            dict set result t_first_ps [expr {$buffer + [dict get $stages pulldown_ps]}]
            dict set result t_last_ps [expr {$buffer + [dict get $stages stage_ps]}]
            dict set result tdec_ps [dict get $result t_last_ps]
        } else {
            dict set result tdec_${name}_ps [expr {$buffer + [dict get $stages stage_ps]}]
        }
    }
    return $result
}

# Energy per PRBS7 decision, fJ. The table's supply charge flips the output
# latch on every decision, and PRBS7 flips it on half of them, so half the
# charge of the rising output and its load comes off. Each wiring capacitor
# then adds its share of C*VDD^2: the activity of its net where the other
# end is a rail or the clock, and the difference of the two activities where
# both ends switch, because two nets that fall and rise together draw little
# through the capacitor between them.
proc ::feltslicer::predict::energy {figures wiring caps vdd} {
    variable ::feltslicer::estimate::activity
    variable load
    set out_devices [expr {[::feltslicer::estimate::cap $caps out] - [wire $wiring out]}]
    set charge [expr {[dict get $figures charge_fc] - 0.5 * ($out_devices + $load) * $vdd}]
    set added 0.0
    foreach capacitor [dict get $wiring capacitors] {
        lassign $capacitor first second femto
        set shares [lmap net [list $first $second] {
            expr {[dict exists $activity $net] ? [dict get $activity $net] : 0.0}
        }]
        lassign $shares a b
        set share [expr {$a > 0 && $b > 0 ? abs($a - $b) : $a + $b}]
        set added [expr {$added + $share * $femto}]
    }
    return [expr {$charge * $vdd + $added * $vdd * $vdd}]
}

# Wiring of the extracted block from the fit on the generator's layouts,
# for a schematic: the capacitance between X and Y and between OUT and OUTB
# as it is, and the rest of each net's wiring taken to a rail
proc ::feltslicer::predict::fitted {sizes} {
    set fit [::feltslicer::wiring::predict $sizes]
    set nets [dict create]
    set capacitors {}
    set pairs [dict create xy [dict get $fit x_y] out [dict get $fit out_outb]]
    lappend capacitors [list x y [dict get $fit x_y]] [list out outb [dict get $fit out_outb]]
    foreach net {p q x y sx sy out outb tail} {
        set total [dict get $fit $net]
        dict set nets $net $total
        set pair [expr {$net in {x y} ? [dict get $fit x_y] : ($net in {out outb} ? [dict get $fit out_outb] : 0.0)}]
        lappend capacitors [list $net vss [expr {$total - $pair}]]
    }
    return [dict create nets $nets pairs $pairs capacitors $capacitors]
}

# Every figure of one corner for a block: its netlist text and sizes, the
# table's rows and the corner. With wiring_from set to fit, the text is a
# schematic and the wiring comes from the fit, so the figures are those of
# the block once drawn. noise 0 leaves out noise and offset sigma.
proc ::feltslicer::predict::block {text sizes rows corner {wiring_from netlist} {noise 1} {gain 1.0}} {
    return [at [prepare $text $sizes $wiring_from] $sizes $rows $corner $noise $gain]
}

# The capacitance on each net and the wiring, which every corner shares
proc ::feltslicer::predict::prepare {text sizes wiring_from} {
    set caps [::feltslicer::estimate::caps $text]
    if {$wiring_from eq "fit"} {
        set wiring [fitted $sizes]
        dict for {net femto} [dict get $wiring nets] {
            ::feltslicer::estimate::add caps $net $femto
        }
    } elseif {$wiring_from eq "netlist"} {
        set wiring [wiring $text]
    } else {
        error "wiring comes from the netlist or the fit, not '$wiring_from'"
    }
    return [dict create caps $caps wiring $wiring front_end [::feltslicer::front_end::parts $text]]
}

# Every figure at one corner from what prepare gives
proc ::feltslicer::predict::at {prepared sizes rows corner {noise 1} {gain 1.0}} {
    set caps [dict get $prepared caps]
    set wiring [dict get $prepared wiring]
    set name [dict get $corner name]
    set figures [table $rows $name $sizes]
    set vdd [dict get $corner vdd]

    # a block with its front end sees each pin figure through the coupling
    set parts [dict get $prepared front_end]
    set coupling {}
    if {[::feltslicer::front_end::present $parts]} {
        set coupling [::feltslicer::front_end::coupling $parts $caps $corner [dict get $wiring capacitors]]
        set gain [expr {$gain * [dict get $coupling gain]}]
    }

    set result [delay $figures $wiring $caps $vdd $gain]
    if {[llength $coupling]} {
        set result [kicked $result $sizes $rows $name $coupling $vdd]
        dict set result coupling_gain [dict get $coupling gain]
    }
    dict set result decision_fj [energy $figures $wiring $caps $vdd]
    if {!$noise} {
        return $result
    }
    set inputs [::feltslicer::noise::derive [dict merge [::feltslicer::noise::lookup $rows $sizes $name] \
        [dict create temp [dict get $corner temp] corner $name]]]
    dict set result vn_mv [expr {[dict get [::feltslicer::noise::vn_model $inputs] vn_mv] / $gain}]
    dict set result offset_sigma_mv [expr {[dict get [::feltslicer::noise::offset_model $sizes $inputs \
        [coefficients]] offset_sigma_mv] / $gain}]
    return $result
}

# The front end's common-mode kick lowers the pair's overdrive while it
# integrates, so the integration slows by about the kick over 2*I/gm; the
# crossing of P and Q takes its share of that and every later stage all of it
proc ::feltslicer::predict::kicked {result sizes rows corner coupling vdd} {
    variable kick_factor
    set operating [::feltslicer::characterise::interpolate $rows $sizes $corner {current_ma gm_input_ms}]
    set kick [::feltslicer::front_end::kick $sizes $operating $coupling $vdd]
    set t_xy [dict get $result t_xy_ps]
    set cost [expr {$kick_factor * $t_xy * 1e-3 * [dict get $kick kick_mv] / [dict get $kick overdrive_v]}]
    dict set result t_pq_ps [expr {[dict get $result t_pq_ps] * (1.0 + $cost / $t_xy)}]
    foreach name {t_xy_ps t_buffer_ps t_first_ps t_last_ps tdec_ps tdec_10mv_ps tdec_100mv_ps} {
        dict set result $name [expr {[dict get $result $name] + $cost}]
    }
    dict set result kick_mv [dict get $kick kick_mv]
    dict set result front_end_ps $cost
    return $result
}

# The kit's matching constants, read once a process
proc ::feltslicer::predict::coefficients {} {
    variable coefficients
    if {![info exists coefficients]} {
        set coefficients [::feltslicer::noise::coefficients]
    }
    return $coefficients
}

# Every figure of one corner for a netlist file, as block gives them
proc ::feltslicer::predict::run {netlist corner_name {table ""} {wiring_from netlist} {noise 1}} {
    variable ::feltslicer::root
    if {$table eq ""} {
        set table [file join $root data strongarm_slicer characterise.csv]
    }
    set limits [file join $root signoff strongarm_slicer.limits.toml]
    set corner [::feltslicer::bench::corner [::feltslicer::bench::corners $limits] $corner_name]
    if {![file readable $netlist]} {
        error "cannot read the netlist $netlist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel

    set sizes [sizes [devices $text]]
    set rows [::feltslicer::characterise::index [::feltslicer::characterise::read $table $limits]]
    return [block $text $sizes $rows $corner $wiring_from $noise]
}
