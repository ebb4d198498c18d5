# SPICE schematics of the sized blocks

namespace eval ::feltslicer::netlist {
    variable groups {input tail latch_n latch_p precharge nand_n nand_p}
}

proc ::feltslicer::netlist::device {name drain gate source bulk model sizes group} {
    set width [expr {[dict get $sizes ${group}_w] * [dict get $sizes ${group}_nf]}]
    set length [dict get $sizes ${group}_l]
    set fingers [expr {int([dict get $sizes ${group}_nf])}]
    return [format "%s %s %s %s %s sky130_fd_pr__%s_01v8 W=%.4g L=%.4g nf=%d" \
        $name $drain $gate $source $bulk $model $width $length $fingers]
}

# StrongARM core with a NAND SR latch. X falls when INP is above INN, which sets OUT.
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
        "* NAND SR latch" \
        [device XMSPX OUT X VDD VDD pfet $sizes nand_p] \
        [device XMSPB OUT OUTB VDD VDD pfet $sizes nand_p] \
        [device XMSNX OUT X SX VSS nfet $sizes nand_n] \
        [device XMSNB SX OUTB VSS VSS nfet $sizes nand_n] \
        [device XMRPY OUTB Y VDD VDD pfet $sizes nand_p] \
        [device XMRPO OUTB OUT VDD VDD pfet $sizes nand_p] \
        [device XMRNY OUTB Y SY VSS nfet $sizes nand_n] \
        [device XMRNO SY OUT VSS VSS nfet $sizes nand_n] \
        ".ends strongarm_slicer"]
    return "[join $lines \n]\n"
}
