# Transient characterisation of the StrongARM core over device size and corner

namespace eval ::feltslicer::characterise {
    # input difference, common mode, clock period and edge of the bench
    variable overdrive 1e-3
    variable vcm 0.9
    variable period 2e-9
    variable edge 30e-12
    variable start 0.2e-9
    variable step 2e-12

    # regeneration window, fractions of VDD, and the fewest points it may hold
    variable window {0.02 0.2}
    variable points 10

    # excess noise factor of the input pair in the noise proxy
    variable gamma 1.0
    variable boltzmann 1.380649e-23

    # swept sizes and their default grids, from:to:count
    variable swept {input_w input_l latch_n_w latch_p_w tail_w}
    variable grids {input_w 1.6:2.4:3 input_l 0.15:0.25:3 latch_n_w 1.2:1.8:2 latch_p_w 0.72:1.08:2
        tail_w 1.2:2.0:3}

    # lengths of the trim unit finger, each read in its own copy of the core
    variable lengths {0.15 0.2 0.25 0.3 0.35}

    # figures of the transient, and of the operating point before it: the
    # input pair at the start of evaluation, the latch nfet as it turns on,
    # the output stage's currents, and the trim unit at each length
    variable transient {vtp_v t_int_ps a_int tau_ps t_xy_ps charge_fc c_p_ff c_q_ff c_x_ff c_y_ff vn_mv}
    variable operating {current_ma gm_input_ms vtn_on density buffer_p_ma pull_n_ma keeper_p_ma
        keeper_n_ma follower_ma follower_early_ma}
    variable units [lmap length $lengths {string cat unit_mv_ $length}]
    variable figures [concat $transient gamma $operating $units]
    variable columns [concat corner $swept $figures status]

    # most runs of one characterisation
    variable runs_limit 1024

    # |V(X)-V(Y)| at which the trim unit's share is read, V, and the input
    # the cores with a unit finger see (zero but in the unit's own check)
    variable unit_level 0.01
    variable unit_input 0.0

    # current at which the latch nfet is taken to conduct, and the frequency
    # of the pair's white noise, well above its flicker corner
    variable conduction 1e-6
    variable frequency 1e9

    # waveform columns the bench writes
    variable traces [concat {time x y p q tail supply into_x into_y into_p into_q} \
        [concat {*}[lmap length $lengths {list unit_x_$length unit_y_$length}]]]
}

# Grids

proc ::feltslicer::characterise::grid {text {name width} {minimum 0.42}} {
    set kind [expr {$minimum == 0.15 ? "length" : "width"}]
    set parts [split $text :]
    if {[llength $parts] != 3} {
        error "$name takes from:to:count, got '$text'"
    }
    lassign $parts from to count
    foreach value [list $from $to] {
        if {![::feltslicer::runner::number $value] || $value < $minimum} {
            error "$name '$text': a $kind must be a number of at least $minimum um, got '$value'"
        }
    }
    if {![string is entier -strict $count] || $count < 1} {
        error "$name '$text': the count must be a whole number above zero, got '$count'"
    }
    if {$to < $from} {
        error "$name '$text': $to is below $from"
    }
    if {$count == 1} {
        if {$to != $from} {
            error "$name '$text': one point needs from and to equal"
        }
        return [list [format %.4g $from]]
    }
    set widths {}
    for {set index 0} {$index < $count} {incr index} {
        lappend widths [format %.4g [expr {$from + ($to - $from) * $index / ($count - 1.0)}]]
    }
    return $widths
}

# Every combination of the values of the named grids, as dicts in the order
# of the names, the last name varying fastest
proc ::feltslicer::characterise::combinations {grids names} {
    set combinations [list {}]
    foreach name $names {
        set next {}
        foreach combination $combinations {
            foreach value [dict get $grids $name] {
                lappend next [concat $combination [list $name $value]]
            }
        }
        set combinations $next
    }
    return $combinations
}

# Every combination of the grids as sizes dicts. A tail wider than the input
# is clipped to the input width, and a point that then repeats another is
# dropped; the clipped count comes back as well.
proc ::feltslicer::characterise::points {sizes grids} {
    variable swept
    set combinations [combinations $grids $swept]

    set points {}
    set seen {}
    set clipped 0
    foreach combination $combinations {
        if {[dict get $combination tail_w] > [dict get $combination input_w]} {
            dict set combination tail_w [dict get $combination input_w]
            incr clipped
        }
        set key [dict values $combination]
        if {$key in $seen} {
            continue
        }
        lappend seen $key
        lappend points [dict merge $sizes $combination]
    }
    return [list $points $clipped]
}

# Bench deck

# The core and its buffers with one trim unit finger of the given length
# beside each input device, the one under P on (gate on the TRIM port) and
# the one under Q off (gate on VSS), so both sides carry the same drain
# junction and only the current and the channel of the on finger differ, as
# between two codes of the trim. The output latch is left out: the unit is
# read before it moves.
proc ::feltslicer::characterise::unit_block {sizes length name} {
    foreach part {w nf} {
        if {![dict exists $sizes unit_$part]} {
            error "sizes: unit_$part of the trim unit finger is missing"
        }
    }
    set finger [dict replace $sizes unit_l $length]
    set lines [list "* core with a trim unit finger $length um long, written by feltslicer characterise" \
        ".subckt $name INP INN CLK VDD VSS TRIM"]
    set kept 0
    foreach line [split [::feltslicer::netlist::core $sizes] \n] {
        if {[regexp {^XM(TAIL|INP|INN|LN|LP|PRE|BP|BN)} $line]} {
            lappend lines $line
            incr kept
        }
    }
    if {$kept != 15} {
        error "the block netlist has changed its form: $kept core and buffer devices where 15 were expected"
    }
    lappend lines \
        [::feltslicer::netlist::device XMUNITP P TRIM TAIL VSS nfet $finger unit] \
        [::feltslicer::netlist::device XMUNITQ Q VSS TAIL VSS nfet $finger unit] \
        ".ends $name"
    return "[join $lines \n]\n"
}

# Devices of the operating point, on their own supply so the transient's
# supply charge holds the block alone: the pair at the start of evaluation
# (drains at VDD, gates at VCM), its drain current difference through
# current-controlled sources so the tail's own noise drops out, a latch nfet
# with its gate and drain at VDD and 1 uA out of its source, and the output
# stage's devices at the terminal voltages of estimate::bias
proc ::feltslicer::characterise::operating_circuit {sizes} {
    variable vcm
    variable conduction
    set device ::feltslicer::netlist::device
    return [list \
        "* operating point: input pair, latch nfet turn-on and output stage" \
        "VOPCM opcm 0 $vcm AC 1" \
        "VSENSEP aux op_p 0" \
        "VSENSEQ aux op_q 0" \
        [$device XOPTAIL op_tail aux 0 0 nfet $sizes tail] \
        [$device XOPINP op_p opcm op_tail 0 nfet $sizes input] \
        [$device XOPINN op_q opcm op_tail 0 nfet $sizes input] \
        "HOPP op_sensep 0 VSENSEP 1" \
        "HOPQ op_senseq 0 VSENSEQ 1" \
        "EOPDIFFERENCE op_difference 0 op_sensep op_senseq 1" \
        [$device XOPTURN aux aux op_turn 0 nfet $sizes latch_n] \
        "IOPTURN op_turn 0 $conduction" \
        {*}[::feltslicer::estimate::stage_circuit $sizes aux op_]]
}

# Control lines that print the operating figures after op, and the pair's
# drain noise density from one noise point
proc ::feltslicer::characterise::operating_measures {sizes} {
    variable frequency
    set input [::feltslicer::netlist::model $sizes input nfet]
    set nmos [::feltslicer::netlist::model $sizes latch_n nfet]
    set lines [list \
        "let current_ma = 1000*(i(vsensep) + i(vsenseq))" \
        "let gm_input_ms = 1000*@m.xopinp.m$input\[gm\]" \
        "let vtn_on = @m.xopturn.m$nmos\[vth\]" \
        "let pull_n_ma = 1000*i(vpull)" \
        "let keeper_p_ma = 1000*i(vkeeper)" \
        "let buffer_p_ma = 1000*i(vbuffer)" \
        "let follower_ma = 1000*i(vfollower)" \
        "let follower_early_ma = 1000*i(vfollowerearly)" \
        "let keeper_n_ma = 1000*i(vkeepern)"]
    foreach name {current_ma gm_input_ms vtn_on pull_n_ma keeper_p_ma buffer_p_ma follower_ma
            follower_early_ma keeper_n_ma} {
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines \
        "noise v(op_difference) vopcm lin 1 $frequency $frequency" \
        "setplot noise1" \
        "let density = onoise_spectrum" \
        "echo \"density = \$&density\""
    return $lines
}

# Three decisions, one clock period each: a first one that brings the tail
# node and the output latch to their repeated state, then X falling and Y
# falling. The output latch flips on every decision. The deck checks that
# each reported decision reaches 0.8 VDD between X and Y before CLK falls.
proc ::feltslicer::characterise::deck {sizes corner} {
    variable overdrive
    variable vcm
    variable period
    variable edge
    variable start
    variable step
    variable traces
    variable lengths
    variable unit_input
    set nfet [::feltslicer::netlist::model $sizes latch_n nfet]
    set pfet [::feltslicer::netlist::model $sizes latch_p pfet]
    set input [::feltslicer::netlist::model $sizes input nfet]
    set precharge [::feltslicer::netlist::model $sizes precharge pfet]
    set vdd [dict get $corner vdd]
    if {$overdrive <= 0} {
        error "the input difference must be above zero, got $overdrive V"
    }

    # the sign changes in the middle of each precharge
    set levels {}
    set level -1
    for {set cycle 0} {$cycle < 2} {incr cycle} {
        set time [expr {$start + $cycle * $period + 0.75 * $period}]
        lappend levels [format %.4g $time] $level [format %.4g [expr {$time + 50e-12}]] [expr {-$level}]
        set level [expr {-$level}]
    }

    # ngspice 45 can end a run on a whole number of maximum steps with a last
    # step of a few ulps, which fails as "timestep too small"; a stop half a
    # step off that grid avoids it
    set stop [format %.5g [expr {$start + 3 * $period - $edge + $step / 2}]]

    # device currents, taken positive into the node: an nfet's id flows into
    # its drain, a pfet's out of it
    set device {@m.xdut.%s.m%s[id]}
    foreach {name model} [list xmprex $precharge xmprey $precharge xmprep $precharge xmpreq $precharge \
            xmlpx $pfet xmlpy $pfet xmlnx $nfet xmlny $nfet xminp $input xminn $input] {
        set current($name) [format $device $name $model]
    }
    set into_x "$current(xmprex) + $current(xmlpx) - $current(xmlnx)"
    set into_y "$current(xmprey) + $current(xmlpy) - $current(xmlny)"
    set into_p "$current(xmprep) + $current(xmlnx) - $current(xminp)"
    set into_q "$current(xmpreq) + $current(xmlny) - $current(xminn)"

    set lines [list \
        "* strongarm_slicer core characterisation, one decision a sign at [expr {$overdrive * 1e3}] mV" \
        [::feltslicer::bench::header $corner] \
        [string trimright [::feltslicer::netlist::core $sizes] \n] \
        "" \
        {*}[lmap length $lengths index [lsearch -all $lengths *] {
            string trimright [unit_block $sizes $length unit$index] \n
        }] \
        "" \
        {*}[operating_circuit $sizes] \
        "" \
        ".param vdd=$vdd" \
        "VDD vdd 0 {vdd}" \
        "VAUX aux 0 {vdd}" \
        "VCLK clk 0 PULSE(0 {vdd} [format %.4g [expr {$start - $edge / 2}]] $edge $edge [format %.4g [expr {$period / 2 - $edge}]] $period)" \
        "VSIGN sign 0 PWL(0 -1 $levels)" \
        "VCM cm 0 $vcm" \
        "EINP inp cm sign 0 [expr {$overdrive / 2}]" \
        "EINN inn cm sign 0 [expr {-$overdrive / 2}]" \
        "XDUT inp inn clk out outb vdd 0 strongarm_slicer" \
        "COUT out 0 5f" \
        "COUTB outb 0 5f" \
        ".ic v(out)={vdd} v(outb)=0" \
        "VUNITP unit_inp cm [expr {$unit_input / 2}]" \
        "VUNITN unit_inn cm [expr {-$unit_input / 2}]" \
        {*}[lmap index [lsearch -all $lengths *] {string cat "XUNIT$index unit_inp unit_inn clk aux 0 cm unit$index"}] \
        "" \
        ".control" \
        "op" \
        "let vtp = abs(@m.xdut.xmlpx.m$pfet\[vth\])" \
        "echo \"vtp = \$&vtp\"" \
        {*}[operating_measures $sizes] \
        "destroy all" \
        "save v(xdut.x) v(xdut.y) v(xdut.p) v(xdut.q) v(xdut.tail) i(vdd) [join [lmap index [lsearch -all $lengths *] {string cat "v(xunit$index.x) v(xunit$index.y)"}]] [join [lmap name [lsort [array names current]] {set current($name)}]]" \
        "tran $step $stop" \
        "let half = $vdd/2" \
        "let decisions = 2" \
        "echo \"decisions = \$&decisions\"" \
        "let xy_low = (v(xdut.x) + v(xdut.y) - abs(v(xdut.x) - v(xdut.y)))/2" \
        "let spread = abs(v(xdut.x) - v(xdut.y))"]

    # decision checks; a failed measure keeps its old value, so each is cleared first
    foreach cycle {1 2} {
        set edge_time [format %.4g [expr {$start + $cycle * $period}]]
        set check_time [format %.4g [expr {$start + $cycle * $period + $period / 2 - $edge}]]
        lappend lines \
            "let fall_time = 0" \
            "let spread_end = 0" \
            "meas tran fall_time when xy_low=\$&half fall=1 td=$edge_time" \
            "meas tran spread_end find spread at=$check_time" \
            "if fall_time > $edge_time and spread_end > [expr {0.8 * $vdd}]" \
            "  let t_xy_ps = 1e12*(fall_time - $edge_time)" \
            "  echo \"t_xy_ps = \$&t_xy_ps\"" \
            "else" \
            "  echo \"t_xy_ps = failed\"" \
            "end"
    }

    lappend lines \
        "let x = v(xdut.x)" \
        "let y = v(xdut.y)" \
        "let p = v(xdut.p)" \
        "let q = v(xdut.q)" \
        "let tail = v(xdut.tail)" \
        "let supply = -i(vdd)" \
        "let into_x = $into_x" \
        "let into_y = $into_y" \
        "let into_p = $into_p" \
        "let into_q = $into_q" \
        {*}[concat {*}[lmap length $lengths index [lsearch -all $lengths *] {
            list "let unit_x_$length = v(xunit$index.x)" "let unit_y_$length = v(xunit$index.y)"
        }]] \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata waves.txt [lrange $traces 1 end]" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# Waveforms

# The waves file of a run as a dict of lists, times in ps
proc ::feltslicer::characterise::waves {path} {
    variable traces
    if {![file readable $path]} {
        error "cannot read the waveforms $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {$names ne $traces} {
        close $channel
        error "$path: expected the columns $traces, got '$header'"
    }
    set waves [dict create]
    foreach name $traces {
        dict set waves $name {}
    }
    set number 1
    while {[gets $channel line] >= 0} {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {![llength $values]} {
            continue
        }
        if {[llength $values] != [llength $traces]} {
            close $channel
            error "$path:$number: expected [llength $traces] values, got [llength $values]"
        }
        foreach name $traces value $values {
            if {![::feltslicer::runner::number $value]} {
                close $channel
                error "$path:$number: '$value' is not a number"
            }
            if {$name eq "time"} {
                set value [expr {$value * 1e12}]
            }
            dict lappend waves $name $value
        }
    }
    close $channel
    if {[llength [dict get $waves time]] < 2} {
        error "$path holds no waveform"
    }
    return $waves
}

# First time after from at which values cross level in the given direction
# (fall or rise), linearly interpolated
proc ::feltslicer::characterise::crossing {times values level direction from} {
    set previous_time ""
    foreach time $times value $values {
        if {$time >= $from && $previous_time ne ""} {
            if {($direction eq "fall" && $previous > $level && $value <= $level)
                    || ($direction eq "rise" && $previous < $level && $value >= $level)} {
                return [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / double($value - $previous)}]
            }
        }
        set previous_time $time
        set previous $value
    }
    return ""
}

proc ::feltslicer::characterise::at {times values when} {
    set previous_time ""
    foreach time $times value $values {
        if {$time >= $when} {
            if {$previous_time eq "" || $time == $previous_time} {
                return $value
            }
            return [expr {$previous + ($value - $previous) * ($when - $previous_time) / double($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    error "no sample at or after [format %.1f $when] ps"
}

# Trapezoidal integral from one time to another, in the units of the values
# times ps
proc ::feltslicer::characterise::integral {times values from to} {
    set sum 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set low [expr {max($previous_time, $from)}]
            set high [expr {min($time, $to)}]
            set slope [expr {($value - $previous) / double($time - $previous_time)}]
            set at_low [expr {$previous + $slope * ($low - $previous_time)}]
            set at_high [expr {$previous + $slope * ($high - $previous_time)}]
            set sum [expr {$sum + 0.5 * ($at_low + $at_high) * ($high - $low)}]
        }
        set previous_time $time
        set previous $value
    }
    return $sum
}

# Least-squares slope of values over times
proc ::feltslicer::characterise::slope {times values} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "a slope needs two or more times and as many values, got $count and [llength $values]"
    }
    set mean_time [expr {[tcl::mathop::+ {*}$times] / double($count)}]
    set mean_value [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set covariance 0.0
    set spread 0.0
    foreach time $times value $values {
        set covariance [expr {$covariance + ($time - $mean_time) * ($value - $mean_value)}]
        set spread [expr {$spread + ($time - $mean_time) ** 2}]
    }
    if {$spread == 0} {
        error "a slope needs at least two different times"
    }
    return [expr {$covariance / $spread}]
}

# Regeneration window and time constant. The window runs from the first
# sample after from at which |V(X)-V(Y)| reaches the lower fraction of VDD to
# the last one before it passes the upper; it must hold the set count of
# points, and the difference must grow at every one of them. tau is the
# inverse slope of ln|V(X)-V(Y)| over the window, in the units of times.
proc ::feltslicer::characterise::regeneration {times differences vdd from} {
    variable window
    variable points
    lassign $window low_fraction high_fraction
    set low [expr {$low_fraction * $vdd}]
    set high [expr {$high_fraction * $vdd}]
    set range "from [expr {round($low_fraction * 100)}]% to [expr {round($high_fraction * 100)}]% of VDD"
    if {[llength $times] != [llength $differences]} {
        error "[llength $times] times against [llength $differences] differences"
    }

    set inside {}
    set logs {}
    set previous ""
    set reached 0
    foreach time $times difference $differences {
        if {$time < $from} {
            continue
        }
        set size [expr {abs($difference)}]
        if {![llength $inside] && $size < $low} {
            continue
        }
        if {$size > $high} {
            set reached 1
            break
        }
        if {[llength $inside] && $size <= $previous} {
            error "|V(X)-V(Y)| stops growing at [format %.1f $time] ps in the regeneration window $range,\
                so the latch is metastable or the trace is noisy"
        }
        lappend inside $time
        lappend logs [expr {log($size)}]
        set previous $size
    }
    if {!$reached && ![llength $inside]} {
        error "|V(X)-V(Y)| never reaches [expr {round($low_fraction * 100)}]% of VDD, so there is no regeneration window"
    }
    if {!$reached} {
        error "|V(X)-V(Y)| never leaves the regeneration window $range"
    }
    if {[llength $inside] < $points} {
        error "the regeneration window $range holds [llength $inside] points, at least $points are needed"
    }
    set rate [slope $inside $logs]
    return [dict create tau [expr {1.0 / $rate}] from [lindex $inside 0] to [lindex $inside end] \
        points [llength $inside]]
}

# Figures of one decision, CLK rising through VDD/2 at edge_time. nodes
# names the falling side, p and x or q and y.
proc ::feltslicer::characterise::decision {waves vdd vtp edge_time nodes} {
    variable overdrive
    variable period
    variable edge
    set times [dict get $waves time]
    set edge_ps [expr {$edge * 1e12}]
    set period_ps [expr {$period * 1e12}]
    set common [lmap x [dict get $waves x] y [dict get $waves y] {expr {($x + $y) / 2.0}}]
    set differences [lmap x [dict get $waves x] y [dict get $waves y] {expr {$x - $y}}]

    # integration ends when the common mode of X and Y is a PMOS threshold down
    set end [crossing $times $common [expr {$vdd - $vtp}] fall $edge_time]
    if {$end eq ""} {
        error "the common mode of X and Y never falls by the PMOS threshold [format %.3f $vtp] V"
    }
    set gain [expr {abs([at $times $differences $end]) / $overdrive}]
    set window [regeneration $times $differences $vdd $edge_time]
    set middle [expr {([dict get $window from] + [dict get $window to]) / 2.0}]

    # supply charge over one period, from a quarter period before the edge
    set charge [expr {1e3 * [integral $times [dict get $waves supply] \
        [expr {$edge_time - $period_ps / 4}] [expr {$edge_time + 3 * $period_ps / 4}]]}]

    # charge returned to each falling node over the precharge, from CLK
    # starting to fall to the start of the next rising edge
    set from [expr {$edge_time + $period_ps / 2 - $edge_ps}]
    set to [expr {$edge_time + $period_ps - $edge_ps}]
    set caps {}
    foreach node $nodes {
        set values [dict get $waves $node]
        set swing [expr {[at $times $values $to] - [at $times $values $from]}]
        if {$swing < $vdd / 2} {
            error "$node rises by only [format %.3f $swing] V over the precharge, too little to weigh its capacitance"
        }
        set returned [expr {1e3 * [integral $times [dict get $waves into_$node] $from $to]}]
        lappend caps [expr {$returned / $swing}]
    }
    return [dict create t_int_ps [expr {$end - $edge_time}] a_int $gain tau_ps [dict get $window tau] \
        charge_fc $charge caps $caps \
        bias [dict create xy_v [at $times $common $middle] \
            pq_v [at $times [dict get $waves [lindex $nodes 0]] $middle] \
            tail_v [at $times [dict get $waves tail] $middle]]]
}

# Figures of a run: the later of the two decisions for the times, the
# smaller gain, the mean charge, and each node's capacitance from the
# decision in which it falls. The bias of X, Y and the falling P or Q in the
# middle of the first regeneration window is kept for the latch check.
proc ::feltslicer::characterise::figures {folder corner result} {
    variable period
    variable start
    set vdd [dict get $corner vdd]
    set vtp [lindex [dict get $result figures vtp] end]
    set waves [waves [file join $folder waves.txt]]
    set decisions {}
    foreach cycle {1 2} nodes {{p x} {q y}} {
        set edge_time [expr {($start + $cycle * $period) * 1e12}]
        try {
            lappend decisions [decision $waves $vdd $vtp $edge_time $nodes]
        } on error message {
            error "run $folder: decision $cycle: $message"
        }
    }
    lassign $decisions first second
    lassign [dict get $first caps] c_p c_x
    lassign [dict get $second caps] c_q c_y
    set figures [dict create \
        t_int_ps [expr {max([dict get $first t_int_ps], [dict get $second t_int_ps])}] \
        a_int [expr {min([dict get $first a_int], [dict get $second a_int])}] \
        tau_ps [expr {max([dict get $first tau_ps], [dict get $second tau_ps])}] \
        t_xy_ps [tcl::mathfunc::max {*}[dict get $result figures t_xy_ps]] \
        charge_fc [expr {([dict get $first charge_fc] + [dict get $second charge_fc]) / 2.0}] \
        c_p_ff $c_p c_q_ff $c_q c_x_ff $c_x c_y_ff $c_y vtp_v $vtp]
    dict set figures vn_mv [noise $figures [dict get $corner temp]]
    dict set figures bias [dict get $first bias]

    # operating point
    variable operating
    foreach name $operating {
        set value [lindex [dict get $result figures $name] end]
        if {$value <= 0} {
            error "run $folder: $name must be above zero, got $value"
        }
        dict set figures $name $value
    }
    dict set figures gamma [noise_factor [dict get $figures density] [dict get $figures gm_input_ms] \
        [dict get $corner temp]]

    variable lengths
    foreach length $lengths {
        set shares {}
        foreach cycle {1 2} sign {1 -1} {
            set edge_time [expr {($start + $cycle * $period) * 1e12}]
            try {
                lappend shares [unit $waves $edge_time $sign $length]
            } on error message {
                error "run $folder: decision $cycle: $message"
            }
        }
        dict set figures unit_mv_$length [expr {([lindex $shares 0] + [lindex $shares 1]) / 2.0}]
    }
    return $figures
}

# Excess noise factor of one input device from the density of the two
# drains' current difference, 4kT*gamma*gm each, V/sqrt(Hz) through 1 Ohm
proc ::feltslicer::characterise::noise_factor {density gm_ms temp} {
    variable boltzmann
    set kelvin [expr {$temp + 273.15}]
    if {$density <= 0 || $gm_ms <= 0 || $kelvin <= 0} {
        error "gamma needs a positive density, gm and absolute temperature, got $density, $gm_ms mS, $kelvin K"
    }
    return [expr {$density ** 2 / (8 * $boltzmann * $kelvin * $gm_ms * 1e-3)}]
}

# Input the trim unit finger stands for, mV at the gate: the block with the
# finger and no input against the block at the bench's input, at the moment
# the latter's |V(X)-V(Y)| reaches the unit level, both still growing
# linearly. sign is that of the bench's input in the decision. A finger
# that speeds P reads positive; a long one whose channel slows P more than
# its current speeds it reads negative.
proc ::feltslicer::characterise::unit {waves edge_time sign length} {
    variable overdrive
    variable unit_level
    variable period
    set times [dict get $waves time]
    set plain [lmap x [dict get $waves x] y [dict get $waves y] {expr {abs($x - $y)}}]
    set when [crossing $times $plain $unit_level rise $edge_time]
    if {$when eq "" || $when > $edge_time + $period * 0.5e12} {
        error "|V(X)-V(Y)| never reaches [expr {$unit_level * 1e3}] mV, so the trim unit cannot be read"
    }
    set with_unit [at $times [lmap x [dict get $waves unit_x_$length] y [dict get $waves unit_y_$length] {
        expr {$y - $x}
    }] $when]
    set bench [at $times [lmap x [dict get $waves x] y [dict get $waves y] {expr {$y - $x}}] $when]
    return [expr {$with_unit / ($sign * $bench) * $overdrive * 1e3}]
}

# Input-referred noise proxy, mV. The pair integrates 4kT*gamma/(gm*t_int)
# of input variance, and with A_int = gm*t_int/C(P) the product gm*t_int is
# A_int times C on P, the larger of P and Q.
proc ::feltslicer::characterise::noise {figures temp} {
    variable gamma
    variable boltzmann
    set cap [expr {max([dict get $figures c_p_ff], [dict get $figures c_q_ff]) * 1e-15}]
    set gain [dict get $figures a_int]
    if {$cap <= 0 || $gain <= 0} {
        error "the noise proxy needs a positive C on P and A_int, got [format %.4g $cap] F and $gain"
    }
    set kelvin [expr {$temp + 273.15}]
    return [expr {1e3 * sqrt(4 * $boltzmann * $kelvin * $gamma / ($cap * $gain))}]
}

# Latch at one bias, from an operating point: X and Y at xy_v, P and Q at
# pq_v, the tail node at tail_v, CLK high and the buffer outputs low.
# gm_ms is the loop gain of one side: the latch nfet, degenerated by the
# input device under P, and the latch pfet, each less its output
# conductance. c_x_ff is every device capacitance on X to ground, with the
# capacitance between X and Y counted once more because X and Y move in
# opposite directions.
proc ::feltslicer::characterise::latch {sizes corner folder bias} {
    variable vcm
    set device ::feltslicer::netlist::device
    foreach key {xy_v pq_v tail_v} {
        if {![dict exists $bias $key] || ![string is double -strict [dict get $bias $key]]} {
            error "the latch bias needs a number for $key"
        }
    }
    set lines [list \
        "* latch gm and capacitance on X at one bias" \
        [::feltslicer::bench::header $corner] \
        ".param vdd=[dict get $corner vdd]" \
        "VDD vdd 0 {vdd}" \
        "VCM cm 0 $vcm" \
        "VX x 0 [dict get $bias xy_v]" \
        "VY y 0 [dict get $bias xy_v]" \
        "VP p 0 [dict get $bias pq_v]" \
        "VTAIL tail 0 [dict get $bias tail_v]" \
        "VS sx 0 0" \
        [$device XMINP p cm tail 0 nfet $sizes input] \
        [$device XMLNX x y p 0 nfet $sizes latch_n] \
        [$device XMLPX x y vdd vdd pfet $sizes latch_p] \
        [$device XMPREX x vdd vdd vdd pfet $sizes precharge] \
        [$device XMLNY y x p 0 nfet $sizes latch_n] \
        [$device XMLPY y x vdd vdd pfet $sizes latch_p] \
        [$device XMBPX sx x vdd vdd pfet $sizes buffer_p] \
        [$device XMBNX sx x 0 0 nfet $sizes buffer_n] \
        ".control" \
        "op"]

    # roles on X: gate, drain, and coupled to Y through the gate and drain
    set parts {
        xminp input nfet {}
        xmlnx latch_n nfet {drain coupled} xmlpx latch_p pfet {drain coupled}
        xmprex precharge pfet drain xmlny latch_n nfet {gate coupled}
        xmlpy latch_p pfet {gate coupled} xmbpx buffer_p pfet gate xmbnx buffer_n nfet gate
    }
    set names {}
    foreach {name group kind roles} $parts {
        set model [::feltslicer::netlist::model $sizes $group $kind]
        foreach parameter {gm gmbs gds cgg cgd cdd capbd cgso cgdo cgbo} {
            lappend lines "let ${name}_$parameter = @m.$name.m$model\[$parameter\]"
            lappend names ${name}_$parameter
        }
    }
    foreach name $names {
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines ".endc" ".end"
    set result [::feltslicer::runner::run $folder [join $lines \n] -figures $names]
    set value [dict create]
    foreach name $names {
        dict set value $name [lindex [dict get $result figures $name] end]
    }

    set cap 0.0
    foreach {name group kind roles} $parts {
        foreach parameter {cgg cgd cdd capbd cgso cgdo cgbo} {
            set $parameter [dict get $value ${name}_$parameter]
        }
        if {"gate" in $roles} {
            set cap [expr {$cap + $cgg + $cgso + $cgdo + $cgbo}]
        } elseif {"drain" in $roles} {
            set cap [expr {$cap + $cdd + $cgdo + $capbd}]
        }
        if {"coupled" in $roles} {
            set cap [expr {$cap + abs($cgd) + $cgdo}]
        }
    }
    dict with value {
        set source [expr {$xmlnx_gm + $xmlnx_gmbs + $xmlnx_gds}]
        set nfet [expr {$xmlnx_gm / (1.0 + $source / $xminp_gds)}]
        set gm [expr {$nfet + $xmlpx_gm - $xmlnx_gds - $xmlpx_gds}]
    }
    if {$gm <= 0} {
        error "run $folder: the latch has no gain at X = Y = [dict get $bias xy_v] V, P = [dict get $bias pq_v] V"
    }
    return [dict create gm_ms [expr {$gm * 1e3}] c_x_ff [expr {$cap * 1e15}] \
        tau_ps [expr {$cap / $gm * 1e12}]]
}

# Sweep

# Runs each point, a pair of corner and sizes, one ngspice run each, and
# returns the rows of the table. A point that never decides comes back
# infeasible; the bias of its regeneration window stays in an ok row.
proc ::feltslicer::characterise::sweep {pairs folder threads} {
    set jobs {}
    set index 0
    foreach pair $pairs {
        lassign $pair corner sizes
        incr index
        lappend jobs [list [file join $folder [dict get $corner name]-$index] [deck $sizes $corner]]
    }
    # the deck clears and checks its own crossing measures and prints
    # t_xy_ps = failed for a decision that was not reached
    variable operating
    variable swept
    variable runs_limit
    set results [::feltslicer::runner::sweep $jobs -threads $threads -figures [concat vtp $operating] \
        -runs $runs_limit \
        -per_decision t_xy_ps -may_fail {fall_time spread_end} \
        -undecided {failed:t_xy_ps missing:t_xy_ps count:t_xy_ps}]

    set rows {}
    foreach pair $pairs job $jobs result $results {
        lassign $pair corner sizes
        set row [dict create corner [dict get $corner name]]
        foreach name $swept {
            dict set row $name [dict get $sizes $name]
        }
        if {[dict get $result status] eq "ok"} {
            set row [dict merge $row [figures [dict get $result folder] $corner $result]]
            dict set row status ok
        } else {
            dict set row status infeasible
            dict set row reason [dict get $result reason]
        }
        lappend rows $row
    }
    return $rows
}

# Table

proc ::feltslicer::characterise::format_row {row} {
    variable columns
    set formats {t_int_ps %.2f a_int %.4g tau_ps %.2f t_xy_ps %.2f charge_fc %.2f
        c_p_ff %.3f c_q_ff %.3f c_x_ff %.3f c_y_ff %.3f vn_mv %.4f vtp_v %.4f gamma %.4f
        current_ma %.5g gm_input_ms %.5g vtn_on %.5g density %.5g buffer_p_ma %.5g pull_n_ma %.5g
        keeper_p_ma %.5g keeper_n_ma %.5g follower_ma %.5g follower_early_ma %.5g}
    set cells {}
    foreach column $columns {
        if {![dict exists $row $column]} {
            lappend cells ""
        } elseif {[dict exists $formats $column]} {
            lappend cells [format [dict get $formats $column] [dict get $row $column]]
        } elseif {[string match unit_mv_* $column]} {
            lappend cells [format %.4f [dict get $row $column]]
        } else {
            lappend cells [dict get $row $column]
        }
    }
    return [join $cells ,]
}

# The second line holds the sizes the table did not sweep, so a table made
# with other fixed parts is found out
proc ::feltslicer::characterise::table {rows command fixed} {
    variable columns
    set lines [list "# made by $command" "# fixed sizes: $fixed" [join $columns ,]]
    foreach row $rows {
        lappend lines [format_row $row]
    }
    return "[join $lines \n]\n"
}

# A table as a list of row dicts. Every column must be there, a figure of an
# ok row and every width must be a number, an infeasible row leaves its
# figures empty, and every corner must be one of the locked limits.
proc ::feltslicer::characterise::read {path {limits ""}} {
    variable columns
    variable figures
    variable swept
    variable ::feltslicer::root
    if {$limits eq ""} {
        set limits [file join $root signoff strongarm_slicer.limits.toml]
    }
    set names [lmap corner [::feltslicer::bench::corners $limits] {dict get $corner name}]
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set rows {}
    foreach {number row} [csv $path $text $columns] {
        set corner [dict get $row corner]
        if {$corner ni $names} {
            error "$path:$number: corner '$corner' is not one of the locked limits ([join $names {, }])"
        }
        set status [dict get $row status]
        if {$status ni {ok infeasible}} {
            error "$path:$number: status must be ok or infeasible, got '$status'"
        }
        foreach column $swept {
            if {![::feltslicer::runner::number [dict get $row $column]]} {
                error "$path:$number: $column is not a number: '[dict get $row $column]'"
            }
        }
        foreach column $figures {
            set cell [dict get $row $column]
            if {$status eq "infeasible" && $cell eq ""} {
                continue
            }
            if {![::feltslicer::runner::number $cell]} {
                error "$path:$number: $column is not a number: '$cell'"
            }
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path: the table has no rows"
    }
    return $rows
}

# Lines of a CSV table as pairs of line number and row dict, blank lines
# and # comments skipped. Every column named must be in the header, and
# every row must have as many cells as the header.
proc ::feltslicer::characterise::csv {path text columns} {
    set header {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        set cells [lmap cell [split $line ,] {string trim $cell}]
        if {![llength $header]} {
            set header $cells
            foreach column $columns {
                if {$column ni $header} {
                    error "$path:$number: the table has no column $column"
                }
            }
            continue
        }
        if {[llength $cells] != [llength $header]} {
            error "$path:$number: [llength $cells] cells against [llength $header] columns"
        }
        set row [dict create]
        foreach column $header cell $cells {
            dict set row $column $cell
        }
        lappend rows $number $row
    }
    if {![llength $header]} {
        error "$path: the table has no header line"
    }
    return $rows
}

# The fixed sizes a table was made with, from its second line
proc ::feltslicer::characterise::fixed {path} {
    set channel [open $path r]
    gets $channel
    set line [gets $channel]
    close $channel
    if {![regexp {^# fixed sizes: (.*)$} $line -> fixed]} {
        error "$path: the second line does not give the fixed sizes the table was made with"
    }
    if {[catch {dict size $fixed}] || ![dict size $fixed]} {
        error "$path: the fixed sizes line cannot be read: '$fixed'"
    }
    dict for {name value} $fixed {
        if {![::feltslicer::runner::number $value]} {
            error "$path: the fixed size $name is not a number: '$value'"
        }
    }
    return $fixed
}

# Figures of the step 2 table at the sizes, interpolated linearly in each
# width between the grid points around it. A width on a grid point takes
# that point alone, so a tail clipped to the input width needs no
# neighbour. A width outside the grid is refused rather than extrapolated.
proc ::feltslicer::characterise::interpolate {table sizes name names} {
    variable swept
    if {[lindex $table 0] ne "index"} {
        set table [index $table]
    }
    set corners [lindex $table 1]
    if {![dict exists $corners $name]} {
        error "the table has no row at corner $name"
    }
    set grids [dict get $corners $name grids]
    set points [dict get $corners $name points]

    # grid points around each size
    set brackets {}
    foreach parameter $swept grid $grids {
        if {![dict exists $sizes $parameter]} {
            error "sizes: $parameter is missing"
        }
        set width [dict get $sizes $parameter]
        set low [lindex $grid 0]
        set high [lindex $grid end]
        if {$width < $low || $width > $high} {
            error "sizes: $parameter $width um is outside the table's range at $name, $low to $high um"
        }
        set exact [lsearch -inline -exact -real $grid $width]
        if {$exact ne ""} {
            lappend brackets [list [list $exact 1.0]]
            continue
        }
        foreach value $grid {
            if {$value < $width} {
                set below $value
            } elseif {$value > $width} {
                set above $value
                break
            }
        }
        set share [expr {($width - $below) / double($above - $below)}]
        lappend brackets [list [list $below [expr {1.0 - $share}]] [list $above $share]]
    }

    # weighted sum over the cell
    set cell {{{} 1.0}}
    foreach bracket $brackets {
        set next {}
        foreach item $cell {
            lassign $item point weight
            foreach pair $bracket {
                lassign $pair value share
                lappend next [list [concat $point $value] [expr {$weight * $share}]]
            }
        }
        set cell $next
    }
    set figures [dict create]
    foreach figure $names {
        dict set figures $figure 0.0
    }
    foreach item $cell {
        lassign $item point weight
        set key [key $point]
        set label [join [lmap parameter $swept value $point {format "%s %s" $parameter $value}] ", "]
        if {![dict exists $points $key]} {
            error "the table has no point at $name with $label um, so the sizes cannot be interpolated"
        }
        set found [dict get $points $key]
        if {[dict get $found status] ne "ok"} {
            error "the table's point at $name with $label um is [dict get $found status], so the sizes cannot be interpolated"
        }
        foreach figure $names {
            dict set figures $figure [expr {[dict get $figures $figure] + $weight * [dict get $found $figure]}]
        }
    }
    return $figures
}

proc ::feltslicer::characterise::key {values} {
    return [lmap value $values {format %.6g $value}]
}

# The rows by corner, each corner with the grid of every swept size and its
# rows by point, so a search interpolates without scanning the table
proc ::feltslicer::characterise::index {rows} {
    variable swept
    set corners [dict create]
    foreach row $rows {
        set name [dict get $row corner]
        set point [lmap parameter $swept {dict get $row $parameter}]
        dict set corners $name points [key $point] $row
    }
    dict for {name corner} $corners {
        set grids {}
        foreach parameter $swept position [lsearch -all $swept *] {
            lappend grids [lsort -real -unique [lmap key [dict keys [dict get $corner points]] {
                lindex $key $position
            }]]
        }
        dict set corners $name grids $grids
    }
    return [list index $corners]
}

# Command

proc ::feltslicer::characterise::relative {path} {
    variable ::feltslicer::root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# The whole step: grids from the options, every corner of the locked limits
# unless corners are named, the table and the run report written. Returns a
# dict of what it did.
proc ::feltslicer::characterise::run {options} {
    variable swept
    variable ::feltslicer::root
    lassign [::feltslicer::sizes::design [dict get $options design]] fixed
    set grids [dict create]
    foreach parameter $swept {
        set option [string map {_ -} $parameter]
        set minimum [expr {[string match *_l $parameter] ? 0.15 : 0.42}]
        dict set grids $parameter [grid [dict get $options $option] --$option $minimum]
    }
    set sizes $fixed
    foreach parameter $swept {
        dict set sizes $parameter [lindex [dict get $grids $parameter] 0]
    }
    ::feltslicer::sizes::require $sizes $::feltslicer::netlist::groups
    lassign [points $sizes $grids] points clipped

    set limits [file join $root signoff strongarm_slicer.limits.toml]
    set all [::feltslicer::bench::corners $limits]
    set corners $all
    if {[llength [dict get $options corner]]} {
        set corners [lmap name [dict get $options corner] {::feltslicer::bench::corner $all $name}]
    }
    set threads [dict get $options threads]
    if {$threads eq ""} {
        set threads [::feltslicer::runner::cores]
    }

    # the command as run, every grid spelled out
    set command [list bin/feltslicer characterise --design [relative [dict get $options design]]]
    foreach parameter $swept {
        set option [string map {_ -} $parameter]
        lappend command --$option [dict get $options $option]
    }
    foreach corner [dict get $options corner] {
        lappend command --corner $corner
    }
    lappend command --threads $threads --out [relative [dict get $options out]] \
        --report [relative [dict get $options report]]

    set began [clock milliseconds]
    set pairs {}
    foreach corner $corners {
        foreach point $points {
            lappend pairs [list $corner $point]
        }
    }
    set rows [sweep $pairs [dict get $options folder] $threads]
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]

    ::feltslicer::write_file [dict get $options out] [table $rows [join $command] $fixed]
    set infeasible [lsearch -all -inline -exact [lmap row $rows {dict get $row status}] infeasible]
    set summary [dict create command [join $command] runs [llength $rows] sizes [llength $points] \
        corners [llength $corners] clipped $clipped infeasible [llength $infeasible] \
        threads $threads cores [::feltslicer::runner::cores] seconds $seconds \
        out [relative [dict get $options out]] rows $rows]
    ::feltslicer::write_file [dict get $options report] [report $summary]
    return $summary
}

proc ::feltslicer::characterise::report {summary} {
    dict with summary {}
    set title "Characterisation run"
    set lines [list \
        ".. generated by $command; do not edit" \
        "" \
        $title \
        [string repeat = [string length $title]] \
        "" \
        "The table \`\`$out\`\` was made by" \
        "" \
        "::" \
        "" \
        "   $command" \
        "" \
        ".. list-table::" \
        "   :header-rows: 0" \
        "" \
        "   * - ngspice runs" \
        "     - $runs ($sizes sizes at $corners corners)" \
        "   * - runs at a time" \
        "     - $threads, one thread each, on a machine with $cores cores" \
        "   * - wall time" \
        "     - [format %.0f $seconds] s" \
        "   * - infeasible points" \
        "     - $infeasible" \
        "   * - tail widths clipped to the input width" \
        "     - $clipped" \
        ""]
    if {$infeasible} {
        lappend lines "Points that never decided:" ""
        foreach row $rows {
            if {[dict get $row status] eq "infeasible"} {
                lappend lines "* [dict get $row corner], input [dict get $row input_w] x [dict get $row input_l],\
                    latch nfet [dict get $row latch_n_w], latch pfet [dict get $row latch_p_w], tail [dict get $row tail_w] um" ""
            }
        }
    }
    return "[join $lines \n]\n"
}
