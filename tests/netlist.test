# Sizes files and the schematic written from them

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

set root $::feltslicer::root
set sizes [::feltslicer::sizes::read [file join $root design strongarm_slicer sizes.txt]]

test sizes-garbled "a line that is not 'name value' is rejected" -body {
    ::feltslicer::sizes::parse "input_w 2.0 um\n" case
} -returnCodes error -result "case:1: expected 'name value', got 'input_w 2.0 um'"

test sizes-number "a size that is not a number is rejected" -body {
    ::feltslicer::sizes::parse "# widths\ninput_w two\n" case
} -returnCodes error -result "case:2: input_w needs a positive number, got 'two'"

test sizes-twice "a size given twice is rejected" -body {
    ::feltslicer::sizes::parse "input_w 2\ninput_w 3\n" case
} -returnCodes error -result "case:2: input_w is given twice"

test sizes-missing "a device group without its finger count is rejected" -body {
    ::feltslicer::netlist::strongarm_slicer [dict remove $sizes tail_nf]
} -returnCodes error -result "sizes: tail_nf is missing"

test sizes-short "a length just under the 0.15 um minimum is rejected" -body {
    ::feltslicer::netlist::strongarm_slicer [dict replace $sizes latch_n_l 0.149]
} -returnCodes error -result "sizes: latch_n_l is below the 0.15 um minimum of the 1.8 V devices"

test sizes-narrow "a width just under the 0.42 um minimum is rejected" -body {
    ::feltslicer::netlist::strongarm_slicer [dict replace $sizes precharge_w 0.419]
} -returnCodes error -result "sizes: precharge_w is below the 0.42 um minimum of the 1.8 V devices"

test sizes-fingers "a finger count that is not whole is rejected" -body {
    ::feltslicer::netlist::strongarm_slicer [dict replace $sizes input_nf 2.5]
} -returnCodes error -result "sizes: input_nf must be a whole number, got 2.5"

test netlist-ports "the subcircuit has the block's ports in order" -body {
    regexp -inline -line {^\.subckt .*$} [::feltslicer::netlist::strongarm_slicer $sizes]
} -result {{.subckt strongarm_slicer INP INN VCM CLK POL OUT OUTB VDD VSS}}

test netlist-core-ports "the core alone keeps the ports the step 2 table characterises" -body {
    regexp -inline -line {^\.subckt .*$} [::feltslicer::netlist::core $sizes]
} -result {{.subckt strongarm_slicer INP INN CLK OUT OUTB VDD VSS}}

# four fingers of 2 um: drains 2 strips and sources 3, each 0.29 x 2 um,
# shared out over the four instances
test netlist-pair "the input pair is written a finger an instance, with its strips shared out" -body {
    set text [::feltslicer::netlist::strongarm_slicer [dict replace [dict remove $sizes input_lvt] input_w 2 input_l 0.15 input_nf 4]]
    regexp -inline -line {^XMINP .*$} $text
} -result {{XMINP P GP TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 m=4 ad=0.29 as=0.435 pd=2.29 ps=3.435}}

test netlist-lvt "a group with lvt 1 takes the low-threshold device, and only that group" -body {
    set text [::feltslicer::netlist::strongarm_slicer [dict replace [dict remove $sizes input_lvt] latch_n_lvt 1]]
    list [regexp -line {^XMLNX .*nfet_01v8_lvt } $text] [regexp -line {^XMINP .*nfet_01v8_lvt } $text]
} -result {1 0}

test netlist-devices "the block has 31 transistors, of which the core alone has 23" -body {
    list [llength [regexp -all -inline -line {^XM\S+} [::feltslicer::netlist::strongarm_slicer $sizes]]] \
        [llength [regexp -all -inline -line {^XM\S+} [::feltslicer::netlist::core $sizes]]]
} -result {31 23}

# POL low: POLB high turns on the straight pair; POL high: POLD high the
# crossed pair. Each pin keeps its own two switches.
test netlist-multiplexer "each gate takes its own pin through POLB and the other pin through POLD" -body {
    set text [::feltslicer::netlist::strongarm_slicer $sizes]
    lmap name {XMSTP XMSTN XMSWP XMSWN} {
        regexp -line -inline "^$name \\S+ \\S+ \\S+ \\S+ \\S+" $text
    }
} -result {{{XMSTP GP POLB CINP VSS sky130_fd_pr__nfet_03v3_nvt}} {{XMSTN GN POLB CINN VSS sky130_fd_pr__nfet_03v3_nvt}} {{XMSWP GP POLD CINN VSS sky130_fd_pr__nfet_03v3_nvt}} {{XMSWN GN POLD CINP VSS sky130_fd_pr__nfet_03v3_nvt}}}

test netlist-coupling "the MIM's top plate is on the coupled node, and two bias segments run from VCM to it" -body {
    set text [::feltslicer::netlist::strongarm_slicer $sizes]
    list [regexp -line -inline {^XCCP .*$} $text] [regexp -all -inline -line {^XRBP\d \S+ \S+} $text]
} -result {{{XCCP CINP INP sky130_fd_pr__cap_mim_m3_1 W=22 L=22}} {{XRBP1 VCM BIASP1} {XRBP2 BIASP1 CINP}}}

test netlist-switch-short "a native switch under its 0.5 um minimum length is rejected" -body {
    ::feltslicer::netlist::strongarm_slicer [dict replace $sizes switch_l 0.49]
} -returnCodes error -result "sizes: switch_l is below the 0.5 um minimum of the native switch"

test netlist-bias-missing "a front end without its bias segment count is rejected" -body {
    ::feltslicer::netlist::strongarm_slicer [dict remove $sizes bias_segments]
} -returnCodes error -result "sizes: bias_segments is missing"

test netlist-followers "each follower lifts the output that its inverter does not pull down" -body {
    set text [::feltslicer::netlist::strongarm_slicer $sizes]
    lmap name {XMFOX XMPNX XMFOY XMPNY} {
        regexp -line -inline "^$name \\S+ \\S+ \\S+" $text
    }
} -result {{{XMFOX VDD SX OUT}} {{XMPNX OUTB SX VSS}} {{XMFOY VDD SY OUTB}} {{XMPNY OUT SY VSS}}}

test netlist-lvt-value "a low-threshold flag other than 1 is rejected" -body {
    ::feltslicer::netlist::strongarm_slicer [dict replace $sizes latch_n_lvt 2]
} -returnCodes error -result "sizes: latch_n_lvt takes 1, got 2"

cleanupTests
