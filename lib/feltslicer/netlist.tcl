# SPICE schematics of the sized blocks

namespace eval ::feltslicer::netlist {
    variable groups {input tail latch_n latch_p precharge buffer_n buffer_p pull_n keeper_n keeper_p follower}

    # front end: polarity switches and their gate inverters
    variable front_groups {switch polarity_n polarity_p}

    # front end: coupling capacitors and bias resistors, plate or body sizes
    variable passives {coupling_w coupling_l bias_w bias_l bias_segments}

    # block ports, in the order of the schematic and the layout
    variable ports {INP INN VCM CLK POL OUT OUTB VDD VSS}
}

# Device model of a group: <group>_lvt 1 takes the low-threshold device
proc ::feltslicer::netlist::model {sizes group kind} {
    set name sky130_fd_pr__${kind}_01v8
    if {[dict exists $sizes ${group}_lvt]} {
        if {[dict get $sizes ${group}_lvt] != 1} {
            error "sizes: ${group}_lvt takes 1, got [dict get $sizes ${group}_lvt]"
        }
        append name _lvt
    }
    return $name
}

# Diffusion strips are 0.29 um long (contact plus spacing to the gate). With
# nf fingers there are nf+1 strips, and the drain takes the inner ones. Each
# finger is one instance (W a finger, m the count), as the layout extracts,
# because the models pick their size bin from W; the strip areas are shared
# out evenly between the fingers.
proc ::feltslicer::netlist::device {name drain gate source bulk kind sizes group {model ""} {strip 0.29}} {
    set finger [dict get $sizes ${group}_w]
    set fingers [expr {int([dict get $sizes ${group}_nf])}]
    set length [dict get $sizes ${group}_l]
    set drains [expr {$fingers / 2 + ($fingers % 2)}]
    set sources [expr {$fingers + 1 - $drains}]
    if {$model eq ""} {
        set model [model $sizes $group $kind]
    }
    set area_drain [expr {$drains * $strip * $finger}]
    set area_source [expr {$sources * $strip * $finger}]
    set perimeter_drain [expr {$drains * 2 * ($strip + $finger)}]
    set perimeter_source [expr {$sources * 2 * ($strip + $finger)}]
    return [format "%s %s %s %s %s %s W=%.4g L=%.4g m=%d ad=%.4g as=%.4g pd=%.4g ps=%.4g" \
        $name $drain $gate $source $bulk $model $finger $length $fingers \
        [expr {$area_drain / $fingers}] [expr {$area_source / $fingers}] \
        [expr {$perimeter_drain / $fingers}] [expr {$perimeter_source / $fingers}]]
}

# StrongARM core, inverters on X and Y, and the output latch, as device
# lines with the pair's gates on the nets given. X falls when the positive
# gate is above the negative one, which sets OUT.
proc ::feltslicer::netlist::core_lines {sizes positive negative} {
    variable groups
    ::feltslicer::sizes::require $sizes $groups
    set lines [list \
        "* tail and input pair" \
        [device XMTAIL TAIL CLK VSS VSS nfet $sizes tail] \
        [device XMINP P $positive TAIL VSS nfet $sizes input] \
        [device XMINN Q $negative TAIL VSS nfet $sizes input] \
        "" \
        "* cross-coupled latch" \
        [device XMLNX X Y P VSS nfet $sizes latch_n] \
        [device XMLNY Y X Q VSS nfet $sizes latch_n] \
        [device XMLPX X Y VDD VDD pfet $sizes latch_p] \
        [device XMLPY Y X VDD VDD pfet $sizes latch_p] \
        "" \
        "* precharge" \
        [device XMPREP P CLK VDD VDD pfet $sizes precharge] \
        [device XMPREQ Q CLK VDD VDD pfet $sizes precharge] \
        [device XMPREX X CLK VDD VDD pfet $sizes precharge] \
        [device XMPREY Y CLK VDD VDD pfet $sizes precharge] \
        "" \
        "* buffers, so the output latch state loads X and Y alike" \
        [device XMBPX SX X VDD VDD pfet $sizes buffer_p] \
        [device XMBNX SX X VSS VSS nfet $sizes buffer_n] \
        [device XMBPY SY Y VDD VDD pfet $sizes buffer_p] \
        [device XMBNY SY Y VSS VSS nfet $sizes buffer_n] \
        ""]
    lappend lines \
        "* output latch: SX pulls OUTB down while its follower lifts OUT, SY" \
        "* the other way; the keeper pair finishes the swing and holds both" \
        "* through precharge" \
        [device XMPNX OUTB SX VSS VSS nfet $sizes pull_n] \
        [device XMPNY OUT SY VSS VSS nfet $sizes pull_n] \
        [device XMFOX VDD SX OUT VSS nfet $sizes follower] \
        [device XMFOY VDD SY OUTB VSS nfet $sizes follower] \
        [device XMKPO OUT OUTB VDD VDD pfet $sizes keeper_p] \
        [device XMKNO OUT OUTB VSS VSS nfet $sizes keeper_n] \
        [device XMKPB OUTB OUT VDD VDD pfet $sizes keeper_p] \
        [device XMKNB OUTB OUT VSS VSS nfet $sizes keeper_n]
    return $lines
}

# The core alone, gates on the ports, as the step 2 table characterises it
proc ::feltslicer::netlist::core {sizes {name strongarm_slicer}} {
    set lines [list "* $name core, written by feltslicer netlist" \
        ".subckt $name INP INN CLK OUT OUTB VDD VSS" ""]
    lappend lines {*}[core_lines $sizes INP INN] ".ends $name"
    return "[join $lines \n]\n"
}

# Front end: the coupling capacitors (top plate on the coupled node), the
# bias resistors to VCM in series segments, and the polarity multiplexer of
# native switches ahead of the pair's gates. POL low turns on the straight
# switches through one inverter, POL high the crossed ones through two, so
# both gate lines are driven alike.
proc ::feltslicer::netlist::front_lines {sizes} {
    variable front_groups
    variable passives
    ::feltslicer::sizes::require_front $sizes $front_groups $passives
    set mim sky130_fd_pr__cap_mim_m3_1
    set poly sky130_fd_pr__res_xhigh_po
    set native sky130_fd_pr__nfet_03v3_nvt
    set plate [format "W=%.4g L=%.4g" [dict get $sizes coupling_w] [dict get $sizes coupling_l]]
    set body [format "W=%.4g L=%.4g" [dict get $sizes bias_w] [dict get $sizes bias_l]]
    set lines [list \
        "* coupling capacitors" \
        "XCCP CINP INP $mim $plate" \
        "XCCN CINN INN $mim $plate"]
    lappend lines "" "* bias resistors, VCM to each coupled node"
    set segments [expr {int([dict get $sizes bias_segments])}]
    foreach side {P N} {
        for {set segment 1} {$segment <= $segments} {incr segment} {
            set from [expr {$segment == 1 ? "VCM" : "BIAS${side}[expr {$segment - 1}]"}]
            set to [expr {$segment == $segments ? "CIN$side" : "BIAS${side}$segment"}]
            lappend lines "XRB${side}$segment $from $to VSS $poly $body"
        }
    }
    lappend lines "" \
        "* polarity multiplexer: straight on POLB, crossed on POLD" \
        [device XMSTP GP POLB CINP VSS nfet $sizes switch $native 0.39] \
        [device XMSTN GN POLB CINN VSS nfet $sizes switch $native 0.39] \
        [device XMSWP GP POLD CINN VSS nfet $sizes switch $native 0.39] \
        [device XMSWN GN POLD CINP VSS nfet $sizes switch $native 0.39] \
        "" \
        "* switch gate drivers" \
        [device XMPOLBN POLB POL VSS VSS nfet $sizes polarity_n] \
        [device XMPOLBP POLB POL VDD VDD pfet $sizes polarity_p] \
        [device XMPOLDN POLD POLB VSS VSS nfet $sizes polarity_n] \
        [device XMPOLDP POLD POLB VDD VDD pfet $sizes polarity_p]
    return $lines
}

# The whole block: front end, core and output stage
proc ::feltslicer::netlist::strongarm_slicer {sizes} {
    variable ports
    set lines [list "* strongarm_slicer, written by feltslicer netlist" \
        ".subckt strongarm_slicer $ports" ""]
    lappend lines {*}[front_lines $sizes] "" {*}[core_lines $sizes GP GN] ".ends strongarm_slicer"
    return "[join $lines \n]\n"
}
