# Tests of the slicer layout generator

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

set root $::feltslicer::root
set scratch [file join $root build tests layout-[pid]]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Every width 1.5 times, rounded to the 5 nm grid, and two more input fingers
# so that the count stays odd; the floorplan draws every other group as one
# finger a side.
proc wider_sizes {sizes} {
    set result {}
    dict for {name value} $sizes {
        if {[string match *_w $name]} {
            set value [format %.3f [expr {round($value * 1.5 * 200) / 200.0}]]
        } elseif {$name eq "input_nf"} {
            set value [expr {int($value) + 2}]
        }
        append result "$name $value\n"
    }
    return $result
}

# Signoff takes its paths from the root that holds the configuration, so the
# scratch folder gets its own signoff/ with the limits and a cell entry only.
proc scratch_config {folder} {
    set limits [read_text [file join $::root signoff strongarm_slicer.limits.toml]]
    write_text [file join $folder signoff strongarm_slicer.limits.toml] $limits
    write_text [file join $folder signoff pending] ""
    write_text [file join $folder signoff strongarm_slicer.toml] [join {
        {include = "signoff/strongarm_slicer.limits.toml"}
        {}
        {[[cell]]}
        {name = "strongarm_slicer"}
        {layout = "build/mag/strongarm_slicer.mag"}
        {schematic = "build/cells/strongarm_slicer.spice"}
        {ports = "INP INN CLK OUT OUTB VDD VSS"}
        {parasitics = "rc"}
    } \n]\n
}

test wider-drc-lvs "wider devices and more fingers still pass drc and lvs" -setup {
    file delete -force $scratch
    set sizes [::feltslicer::sizes::read [file join $root design strongarm_slicer sizes.txt]]
    write_text [file join $scratch sizes.txt] [wider_sizes $sizes]
    scratch_config $scratch
} -body {
    exec make -C $root -f layout/layout.mk layout \
        SIZES=[file join $scratch sizes.txt] LAYOUT_DIR=[file join $scratch build] 2>@1
    set status [catch {
        exec sh -c {cd "$1" && signoff run signoff/strongarm_slicer.toml --only drc,lvs 2>&1} sh $scratch
    } output]
    set lines [split $output \n]
    if {$status} {
        puts $output
    }
    list $status \
        [llength [lsearch -all -regexp $lines {^PASS\s+drc\s}]] \
        [llength [lsearch -all -regexp $lines {^PASS\s+lvs\s}]] \
        [llength [lsearch -all -regexp $lines {^(FAIL|ERROR)|^\s+fail\s}]] \
        [llength [lsearch -all -regexp $lines {^SIGNOFF PARTIAL strongarm_slicer}]]
} -cleanup {
    file delete -force $scratch
} -result {0 1 1 0 1}

test input-fingers-three "three input fingers, with the upper tier wider than the core, pass drc and lvs" -setup {
    file delete -force $scratch
    set sizes [::feltslicer::sizes::read [file join $root design strongarm_slicer sizes.txt]]
    dict set sizes input_nf 3
    write_text [file join $scratch sizes.txt] [join [lmap {name value} $sizes {list $name $value}] \n]\n
    scratch_config $scratch
} -body {
    exec make -C $root -f layout/layout.mk layout \
        SIZES=[file join $scratch sizes.txt] LAYOUT_DIR=[file join $scratch build] 2>@1
    set status [catch {
        exec sh -c {cd "$1" && signoff run signoff/strongarm_slicer.toml --only drc,lvs 2>&1} sh $scratch
    } output]
    set lines [split $output \n]
    list $status \
        [llength [lsearch -all -regexp $lines {^PASS\s+drc\s}]] \
        [llength [lsearch -all -regexp $lines {^PASS\s+lvs\s}]]
} -cleanup {
    file delete -force $scratch
} -result {0 1 1}

test input-fingers-even "an even input finger count is rejected by the floorplan" -setup {
    file delete -force $scratch
    set sizes [::feltslicer::sizes::read [file join $root design strongarm_slicer sizes.txt]]
    dict set sizes input_nf 4
    write_text [file join $scratch sizes.txt] [join [lmap {name value} $sizes {list $name $value}] \n]\n
} -body {
    catch {exec make -C $root -f layout/layout.mk layout \
        SIZES=[file join $scratch sizes.txt] LAYOUT_DIR=[file join $scratch build] 2>@1} output
    regexp {the stacked floorplan needs an odd input finger count, got 4} $output
} -cleanup {
    file delete -force $scratch
} -result 1

test tail-wider-than-input "a tail finger wider than the input fingers is rejected" -setup {
    file delete -force $scratch
    set sizes [::feltslicer::sizes::read [file join $root design strongarm_slicer sizes.txt]]
    dict set sizes tail_w [expr {[dict get $sizes input_w] + 0.005}]
    write_text [file join $scratch sizes.txt] [join [lmap {name value} $sizes {list $name $value}] \n]\n
} -body {
    catch {exec make -C $root -f layout/layout.mk layout \
        SIZES=[file join $scratch sizes.txt] LAYOUT_DIR=[file join $scratch build] 2>@1} output
    regexp {the tail finger sits in the input row and can be at most input_w wide} $output
} -cleanup {
    file delete -force $scratch
} -result 1

cleanupTests
