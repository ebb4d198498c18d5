# CPU time per simulated nanosecond

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

set root $::feltslicer::root
set tool [file join $root tools cpurate]
set schematic [file join $root build cells strongarm_slicer.spice]

proc rate {args} {
    exec [info nameofexecutable] $::tool {*}$args 2>@1
}

test cpurate-short "a short run of the schematic gives a positive rate" -body {
    set output [rate --netlist $schematic --corner tt --ns 2 --folder [file join $root build tests cpurate]]
    regexp {^cpu_s_per_ns = ([0-9.eE+-]+)$} $output -> value
    expr {$value > 0}
} -result 1

test cpurate-no-netlist "a netlist that is not there fails" -body {
    rate --netlist [file join $root build nothing.spice] --corner tt
} -returnCodes error -match glob -result "cpurate: cannot read *nothing.spice\nchild process exited abnormally"

test cpurate-garbled-ns "a length that is not a number fails" -body {
    rate --netlist $schematic --corner tt --ns two
} -returnCodes error -result "cpurate: --ns needs a positive number, got 'two'\nchild process exited abnormally"

test cpurate-corner "a corner the limits do not hold fails" -body {
    rate --netlist $schematic --corner nokit
} -returnCodes error -match glob -result "cpurate: no corner 'nokit'*"

test cpurate-broken "a netlist ngspice cannot read fails" -body {
    set broken [file join $root build tests cpurate-broken.spice]
    file mkdir [file dirname $broken]
    set channel [open $broken w]
    puts $channel ".subckt strongarm_slicer INP INN VCM CLK POL OUT OUTB VDD VSS\nXM1 a b c d nokit_device W=1 L=1\n.ends"
    close $channel
    rate --netlist $broken --corner tt --ns 1 --folder [file join $root build tests cpurate-broken]
} -returnCodes error -match glob -result "cpurate: *"

cleanupTests
