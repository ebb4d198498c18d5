# Batch driver: magic -dnull -noconsole -rcfile .../sky130A.magicrc layout/build_strongarm_slicer.tcl
# SLICER_SIZES names the sizes file and SLICER_LAYOUT_DIR the output folder;
# SLICER_FORM=core draws the core and output stage alone, as the wiring fit
# extracts them.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib feltslicer sizes.tcl]
source [file join $here strongarm_slicer.tcl]
source [file join $here front_end.tcl]

set sizes_path [file join $root design strongarm_slicer sizes.txt]
if {[info exists ::env(SLICER_SIZES)] && $::env(SLICER_SIZES) ne ""} {
    set sizes_path [file normalize $::env(SLICER_SIZES)]
}
set form block
if {[info exists ::env(SLICER_FORM)] && $::env(SLICER_FORM) ne ""} {
    set form $::env(SLICER_FORM)
}
set out [file join $root build]
if {[info exists ::env(SLICER_LAYOUT_DIR)] && $::env(SLICER_LAYOUT_DIR) ne ""} {
    set out [file normalize $::env(SLICER_LAYOUT_DIR)]
}

set status [catch {
    set sizes [::feltslicer::sizes::read $sizes_path]
    ::feltslicer::sizes::require $sizes $::slicer_layout::groups
    file mkdir [file join $out mag] [file join $out gds]

    drc off
    units internal
    snap internal
    load strongarm_slicer_cells -silent
    ::slicer_layout::build $sizes $form

    # One flat cell, so the .mag stands alone for signoff
    select top cell
    flatten strongarm_slicer
    load strongarm_slicer
    ::slicer_layout::label_ports
    cellname filepath strongarm_slicer [file join $out mag]
    writeall force strongarm_slicer
    gds write [file join $out gds strongarm_slicer.gds]
    select top cell
    set bbox [box values]
    puts [format "strongarm_slicer: %.3f x %.3f um" \
        [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
        [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
} message]
if {$status} {
    puts stderr "build_strongarm_slicer: $message"
    exit 1
}
exit 0
