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
} -result {{.subckt strongarm_slicer INP INN CLK OUT OUTB VDD VSS}}

# four fingers of 2 um: drains 2 strips and sources 3, each 0.29 x 2 um,
# shared out over the four instances
test netlist-pair "the input pair is written a finger an instance, with its strips shared out" -body {
    set text [::feltslicer::netlist::strongarm_slicer [dict replace [dict remove $sizes input_lvt] input_w 2 input_l 0.15 input_nf 4]]
    regexp -inline -line {^XMINP .*$} $text
} -result {{XMINP P INP TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 m=4 ad=0.29 as=0.435 pd=2.29 ps=3.435}}

test netlist-lvt "a group with lvt 1 takes the low-threshold device, and only that group" -body {
    set text [::feltslicer::netlist::strongarm_slicer [dict replace [dict remove $sizes input_lvt] latch_n_lvt 1]]
    list [regexp -line {^XMLNX .*nfet_01v8_lvt } $text] [regexp -line {^XMINP .*nfet_01v8_lvt } $text]
} -result {1 0}

test netlist-devices "the block has 23 devices" -body {
    llength [regexp -all -inline -line {^XM\S+} [::feltslicer::netlist::strongarm_slicer $sizes]]
} -result 23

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
