# SPICE schematics of the sized blocks

namespace eval ::feltslicer::netlist {
    variable groups {input tail latch_n latch_p precharge buffer_n buffer_p sr_n sr_p}
}

proc ::feltslicer::netlist::device {name drain gate source bulk model sizes group} {
    set width [expr {[dict get $sizes ${group}_w] * [dict get $sizes ${group}_nf]}]
    set length [dict get $sizes ${group}_l]
    set fingers [expr {int([dict get $sizes ${group}_nf])}]
    return [format "%s %s %s %s %s sky130_fd_pr__%s_01v8 W=%.4g L=%.4g nf=%d" \
        $name $drain $gate $source $bulk $model $width $length $fingers]
}

# StrongARM core with an SR latch. X falls when INP is above INN, which sets OUT.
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
        "* buffers, so the SR latch state loads X and Y alike" \
        [device XMBPX SX X VDD VDD pfet $sizes buffer_p] \
        [device XMBNX SX X VSS VSS nfet $sizes buffer_n] \
        [device XMBPY SY Y VDD VDD pfet $sizes buffer_p] \
        [device XMBNY SY Y VSS VSS nfet $sizes buffer_n] \
        "" \
        "* NOR SR latch, set by SX and reset by SY" \
        [device XMSPO NO SY VDD VDD pfet $sizes sr_p] \
        [device XMSPB OUT OUTB NO VDD pfet $sizes sr_p] \
        [device XMSNY OUT SY VSS VSS nfet $sizes sr_n] \
        [device XMSNB OUT OUTB VSS VSS nfet $sizes sr_n] \
        [device XMRPX NB SX VDD VDD pfet $sizes sr_p] \
        [device XMRPO OUTB OUT NB VDD pfet $sizes sr_p] \
        [device XMRNX OUTB SX VSS VSS nfet $sizes sr_n] \
        [device XMRNO OUTB OUT VSS VSS nfet $sizes sr_n] \
        ".ends strongarm_slicer"]
    return "[join $lines \n]\n"
}
