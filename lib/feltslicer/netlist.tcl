# SPICE schematics of the sized blocks

namespace eval ::feltslicer::netlist {
    variable groups {input tail latch_n latch_p precharge buffer_n buffer_p pull_n keeper_n keeper_p follower}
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
proc ::feltslicer::netlist::device {name drain gate source bulk kind sizes group} {
    set finger [dict get $sizes ${group}_w]
    set fingers [expr {int([dict get $sizes ${group}_nf])}]
    set length [dict get $sizes ${group}_l]
    set drains [expr {$fingers / 2 + ($fingers % 2)}]
    set sources [expr {$fingers + 1 - $drains}]
    set strip 0.29
    set area_drain [expr {$drains * $strip * $finger}]
    set area_source [expr {$sources * $strip * $finger}]
    set perimeter_drain [expr {$drains * 2 * ($strip + $finger)}]
    set perimeter_source [expr {$sources * 2 * ($strip + $finger)}]
    return [format "%s %s %s %s %s %s W=%.4g L=%.4g m=%d ad=%.4g as=%.4g pd=%.4g ps=%.4g" \
        $name $drain $gate $source $bulk [model $sizes $group $kind] $finger $length $fingers \
        [expr {$area_drain / $fingers}] [expr {$area_source / $fingers}] \
        [expr {$perimeter_drain / $fingers}] [expr {$perimeter_source / $fingers}]]
}

# StrongARM core, inverters on X and Y, and the output latch. X falls when INP
# is above INN, which sets OUT.
proc ::feltslicer::netlist::strongarm_slicer {sizes} {
    variable groups
    ::feltslicer::sizes::require $sizes $groups
    set lines [list \
        "* strongarm_slicer, written by feltslicer netlist" \
        ".subckt strongarm_slicer INP INN CLK OUT OUTB VDD VSS" \
        "" \
        "* tail and input pair" \
        [device XMTAIL TAIL CLK VSS VSS nfet $sizes tail] \
        [device XMINP P INP TAIL VSS nfet $sizes input] \
        [device XMINN Q INN TAIL VSS nfet $sizes input] \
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
    lappend lines ".ends strongarm_slicer"
    return "[join $lines \n]\n"
}
