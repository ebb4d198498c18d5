# SPICE schematics of the sized blocks

namespace eval ::feltslicer::netlist {
    variable core {input tail latch_n latch_p precharge buffer_n buffer_p}
    variable output_latches {
        keeper {pull_n keeper_n keeper_p}
        nor {sr_n sr_p}
    }
}

# A group with <group>_lvt 1 takes the low-threshold device. Diffusion strips are 0.29 um long (contact plus spacing to the gate). With
# nf fingers there are nf+1 strips; the drain takes the inner ones.
proc ::feltslicer::netlist::device {name drain gate source bulk model sizes group} {
    set finger [dict get $sizes ${group}_w]
    set fingers [expr {int([dict get $sizes ${group}_nf])}]
    set width [expr {$finger * $fingers}]
    set length [dict get $sizes ${group}_l]
    set drains [expr {$fingers / 2 + ($fingers % 2)}]
    set sources [expr {$fingers + 1 - $drains}]
    set strip 0.29
    set area_drain [expr {$drains * $strip * $finger}]
    set area_source [expr {$sources * $strip * $finger}]
    set perimeter_drain [expr {$drains * 2 * ($strip + $finger)}]
    set perimeter_source [expr {$sources * 2 * ($strip + $finger)}]
    if {[dict exists $sizes ${group}_lvt] && [dict get $sizes ${group}_lvt] == 1} {
        append model _01v8_lvt
    } else {
        append model _01v8
    }
    return [format "%s %s %s %s %s sky130_fd_pr__%s W=%.4g L=%.4g nf=%d ad=%.4g as=%.4g pd=%.4g ps=%.4g" \
        $name $drain $gate $source $bulk $model $width $length $fingers \
        $area_drain $area_source $perimeter_drain $perimeter_source]
}

# StrongARM core with an SR latch. X falls when INP is above INN, which sets OUT.
proc ::feltslicer::netlist::output_latch {sizes} {
    variable output_latches
    dict for {name groups} $output_latches {
        if {[dict exists $sizes [lindex $groups 0]_w]} {
            return $name
        }
    }
    error "sizes: no output latch group ([join [lmap {name groups} $output_latches {lindex $groups 0}] {, }])"
}

proc ::feltslicer::netlist::strongarm_slicer {sizes} {
    variable core
    variable output_latches
    set latch [output_latch $sizes]
    ::feltslicer::sizes::require $sizes [concat $core [dict get $output_latches $latch]]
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
    if {$latch eq "keeper"} {
        lappend lines \
            "* output latch: SX pulls OUTB down, SY pulls OUT down, the keeper" \
            "* pair flips the other side and holds both through precharge" \
            [device XMPNX OUTB SX VSS VSS nfet $sizes pull_n] \
            [device XMPNY OUT SY VSS VSS nfet $sizes pull_n] \
            [device XMKPO OUT OUTB VDD VDD pfet $sizes keeper_p] \
            [device XMKNO OUT OUTB VSS VSS nfet $sizes keeper_n] \
            [device XMKPB OUTB OUT VDD VDD pfet $sizes keeper_p] \
            [device XMKNB OUTB OUT VSS VSS nfet $sizes keeper_n]
    } else {
        lappend lines \
            "* NOR SR latch, set by SX and reset by SY" \
            [device XMSPO NO SY VDD VDD pfet $sizes sr_p] \
            [device XMSPB OUT OUTB NO VDD pfet $sizes sr_p] \
            [device XMSNY OUT SY VSS VSS nfet $sizes sr_n] \
            [device XMSNB OUT OUTB VSS VSS nfet $sizes sr_n] \
            [device XMRPX NB SX VDD VDD pfet $sizes sr_p] \
            [device XMRPO OUTB OUT NB VDD pfet $sizes sr_p] \
            [device XMRNX OUTB SX VSS VSS nfet $sizes sr_n] \
            [device XMRNO OUTB OUT VSS VSS nfet $sizes sr_n]
    }
    lappend lines ".ends strongarm_slicer"
    return "[join $lines \n]\n"
}
