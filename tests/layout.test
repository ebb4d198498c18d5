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
# finger a side. The front end grows too: a 33 x 22 um plate, 0.525 um
# resistors and 6.75 um switch fingers.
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
proc scratch_config {folder {ports "INP INN VCM CLK POL OUT OUTB VDD VSS"}} {
    set limits [read_text [file join $::root signoff strongarm_slicer.limits.toml]]
    write_text [file join $folder signoff strongarm_slicer.limits.toml] $limits
    write_text [file join $folder signoff pending] ""
    set lines [list {include = "signoff/strongarm_slicer.limits.toml"} {} {[[cell]]} \
        {name = "strongarm_slicer"} {layout = "build/mag/strongarm_slicer.mag"} \
        {schematic = "build/cells/strongarm_slicer.spice"} "ports = \"$ports\"" {parasitics = "rc"}]
    write_text [file join $folder signoff strongarm_slicer.toml] [join $lines \n]\n
}

# The committed sizes with some changed, as a sizes file
proc changed_sizes {changes} {
    set sizes [::feltslicer::sizes::read [file join $::root design strongarm_slicer sizes.txt]]
    set sizes [dict merge $sizes $changes]
    return [join [lmap {name value} $sizes {list $name $value}] \n]\n
}

# drc and lvs of a scratch build: status, passes of each, failures, verdict
proc drc_lvs {folder} {
    set status [catch {
        exec sh -c {cd "$1" && signoff run signoff/strongarm_slicer.toml --only drc,lvs 2>&1} sh $folder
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
}

test wider-drc-lvs "wider devices and more fingers still pass drc and lvs" -setup {
    file delete -force $scratch
    set sizes [::feltslicer::sizes::read [file join $root design strongarm_slicer sizes.txt]]
    write_text [file join $scratch sizes.txt] [wider_sizes $sizes]
    scratch_config $scratch
} -body {
    exec make -C $root -f layout/layout.mk layout \
        SIZES=[file join $scratch sizes.txt] LAYOUT_DIR=[file join $scratch build] 2>@1
    drc_lvs $scratch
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

test core-form "the core and output stage drawn alone pass drc and lvs against the core schematic" -setup {
    file delete -force $scratch
    write_text [file join $scratch sizes.txt] [changed_sizes {}]
    scratch_config $scratch "INP INN CLK OUT OUTB VDD VSS"
} -body {
    exec make -C $root -f layout/layout.mk layout LAYOUT_FORM=core \
        SIZES=[file join $scratch sizes.txt] LAYOUT_DIR=[file join $scratch build] 2>@1
    list [regexp {^\.subckt strongarm_slicer INP INN CLK OUT OUTB VDD VSS$} \
        [lindex [split [read_text [file join $scratch build cells strongarm_slicer.spice]] \n] 1]] \
        {*}[drc_lvs $scratch]
} -cleanup {
    file delete -force $scratch
} -result {1 0 1 1 0 1}

test form-unknown "a layout form other than block and core is rejected" -setup {
    file delete -force $scratch
    write_text [file join $scratch sizes.txt] [changed_sizes {}]
} -body {
    catch {exec make -C $root -f layout/layout.mk layout LAYOUT_FORM=split \
        SIZES=[file join $scratch sizes.txt] LAYOUT_DIR=[file join $scratch build] 2>@1} output
    regexp {the layout draws the form block or core, got 'split'} $output
} -cleanup {
    file delete -force $scratch
} -result 1

test front-missing "block sizes without the coupling plate are rejected" -setup {
    file delete -force $scratch
    set sizes [::feltslicer::sizes::read [file join $root design strongarm_slicer sizes.txt]]
    dict unset sizes coupling_w
    write_text [file join $scratch sizes.txt] [join [lmap {name value} $sizes {list $name $value}] \n]\n
} -body {
    catch {exec make -C $root -f layout/layout.mk layout \
        SIZES=[file join $scratch sizes.txt] LAYOUT_DIR=[file join $scratch build] 2>@1} output
    regexp {sizes: coupling_w is missing} $output
} -cleanup {
    file delete -force $scratch
} -result 1

test switch-fingers-odd "an odd switch finger count is rejected by the switch island" -setup {
    file delete -force $scratch
    write_text [file join $scratch sizes.txt] [changed_sizes {switch_nf 3}]
} -body {
    catch {exec make -C $root -f layout/layout.mk layout \
        SIZES=[file join $scratch sizes.txt] LAYOUT_DIR=[file join $scratch build] 2>@1} output
    regexp {so switch_nf must be even, got 3} $output
} -cleanup {
    file delete -force $scratch
} -result 1

test switch-narrow "a switch finger under 2.5 um, too narrow for the two coupled-node bars, is rejected" -setup {
    file delete -force $scratch
    write_text [file join $scratch sizes.txt] [changed_sizes {switch_w 2.495}]
} -body {
    catch {exec make -C $root -f layout/layout.mk layout \
        SIZES=[file join $scratch sizes.txt] LAYOUT_DIR=[file join $scratch build] 2>@1} output
    regexp {so switch_w must be at least 2.5 um} $output
} -cleanup {
    file delete -force $scratch
} -result 1

test switch-narrowest "a 2.5 um switch finger passes drc and lvs" -setup {
    file delete -force $scratch
    write_text [file join $scratch sizes.txt] [changed_sizes {switch_w 2.5}]
    scratch_config $scratch
} -body {
    exec make -C $root -f layout/layout.mk layout \
        SIZES=[file join $scratch sizes.txt] LAYOUT_DIR=[file join $scratch build] 2>@1
    drc_lvs $scratch
} -cleanup {
    file delete -force $scratch
} -result {0 1 1 0 1}

test polarity-lengths "unequal inverter lengths are rejected, in either order" -setup {
    file delete -force $scratch
} -body {
    lmap changes {{polarity_n_l 0.18} {polarity_p_l 0.18}} {
        write_text [file join $scratch sizes.txt] [changed_sizes $changes]
        catch {exec make -C $root -f layout/layout.mk layout \
            SIZES=[file join $scratch sizes.txt] LAYOUT_DIR=[file join $scratch build] 2>@1} output
        regexp {so polarity_n_l and polarity_p_l must be equal} $output
    }
} -cleanup {
    file delete -force $scratch
} -result {1 1}

test bias-segments-odd "an odd resistor segment count is rejected by the resistor rows" -setup {
    file delete -force $scratch
    write_text [file join $scratch sizes.txt] [changed_sizes {bias_segments 3}]
} -body {
    catch {exec make -C $root -f layout/layout.mk layout \
        SIZES=[file join $scratch sizes.txt] LAYOUT_DIR=[file join $scratch build] 2>@1} output
    regexp {so bias_segments must be even, got 3} $output
} -cleanup {
    file delete -force $scratch
} -result 1

test bias-segments-four "four resistor segments a side pass drc and lvs" -setup {
    file delete -force $scratch
    write_text [file join $scratch sizes.txt] [changed_sizes {bias_segments 4 bias_l 11.5}]
    scratch_config $scratch
} -body {
    exec make -C $root -f layout/layout.mk layout \
        SIZES=[file join $scratch sizes.txt] LAYOUT_DIR=[file join $scratch build] 2>@1
    drc_lvs $scratch
} -cleanup {
    file delete -force $scratch
} -result {0 1 1 0 1}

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
