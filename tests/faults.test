# Planted faults: every patch is marked as a test bug and applies to the tracked tree

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

set root $::feltslicer::root
set scratch [file join $root build tests faults-[pid]]
set cases [file join $root tests cases faults]

set apply_skipped {}

proc patches {} {
    set found [lsort [glob -nocomplain -directory [file join $::root tests faults] *.patch]]
    if {![llength $found]} {
        error "no patch in tests/faults"
    }
    return $found
}

proc marked {patch} {
    set channel [open $patch r]
    set first [gets $channel]
    close $channel
    if {[string first "deliberate test bug" $first] < 0} {
        return "[file tail $patch]: first line does not say 'deliberate test bug'"
    }
    return ""
}

# Offsets are accepted and fuzz is not, because a fuzzed hunk can land on the
# wrong lines of a file that has moved on.
proc applies {tree patch} {
    set command [list patch -p1 --dry-run --force --fuzz=0 -d $tree -i [file normalize $patch]]
    if {[catch {exec {*}$command </dev/null 2>@1} output]} {
        set lines [lsearch -all -inline -regexp [split $output \n] {FAILED|find file|garbage|\*\*\*\*}]
        return "[file tail $patch]: does not apply: [join $lines {; }]"
    }
    return ""
}

proc copy_tracked {from to} {
    set names [split [string trimright [exec git -C $from ls-files -z] \0] \0]
    if {![llength $names]} {
        error "git lists no tracked file under $from"
    }
    foreach name $names {
        set source [file join $from $name]
        if {![file exists $source]} {
            continue
        }
        file mkdir [file dirname [file join $to $name]]
        file copy -force $source [file join $to $name]
    }
}

# case patches
test patch-offset "a hunk that applies at an offset passes" -body {
    list [marked [file join $cases offset.patch]] \
        [applies [file join $cases tree] [file join $cases offset.patch]]
} -result {{} {}}

test patch-fuzz "a hunk that needs fuzz fails" -body {
    applies [file join $cases tree] [file join $cases fuzz.patch]
} -match glob -result {fuzz.patch: does not apply: *FAILED*}

test patch-stale "a hunk whose lines are not in the file fails" -body {
    applies [file join $cases tree] [file join $cases stale.patch]
} -match glob -result {stale.patch: does not apply: *FAILED*}

test patch-nofile "a patch to a file the tree does not hold fails" -body {
    applies [file join $cases tree] [file join $cases nofile.patch]
} -match glob -result {nofile.patch: does not apply: *find file*}

test patch-garbled "a patch without a hunk fails" -body {
    applies [file join $cases tree] [file join $cases garbled.patch]
} -match glob -result {garbled.patch: does not apply: *garbage*}

test patch-missing "a patch file that is not there fails" -body {
    applies [file join $cases tree] [file join $cases absent.patch]
} -match glob -result {absent.patch: does not apply: *}

test patch-unmarked "a first line without the marking fails" -body {
    marked [file join $cases unmarked.patch]
} -result "unmarked.patch: first line does not say 'deliberate test bug'"

# project patches
test faults-marked "every planted fault says on its first line that it is a test bug" -body {
    set problems {}
    foreach patch [patches] {
        set problem [marked $patch]
        if {$problem ne ""} {
            lappend problems $problem
        }
    }
    return $problems
} -result {}

test faults-apply "every planted fault applies to a copy of the tracked tree" -setup {
    file delete -force $scratch
    copy_tracked $root $scratch
} -body {
    set problems {}
    set checked 0
    foreach patch [patches] {
        if {[file tail $patch] in $apply_skipped} {
            continue
        }
        set problem [applies $scratch $patch]
        if {$problem ne ""} {
            lappend problems $problem
        }
        incr checked
    }
    if {!$checked} {
        lappend problems "no patch was checked"
    }
    return $problems
} -cleanup {
    file delete -force $scratch
} -result {}

cleanupTests
