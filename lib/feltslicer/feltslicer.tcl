# feltslicer: comparator sizing for the sky130 data slicer

namespace eval ::feltslicer {
    variable library [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $library]]
}

foreach part {sizes netlist bench runner estimate front_end budget characterise wiring noise predict size switches main} {
    source [file join $::feltslicer::library $part.tcl]
}

package provide feltslicer 0.1
