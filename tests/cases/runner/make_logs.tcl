#!/usr/bin/env tclsh
# Remakes the stored runner logs from the decks beside them

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root lib]
package require feltslicer

foreach deck [lsort [glob -directory $here *.sp]] {
    set name [file rootname [file tail $deck]]
    set folder [file join $root build cases runner $name]
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    catch {::feltslicer::runner::run $folder $text} message
    file copy -force [file join $folder run.log] [file join $here $name.log]
    puts "$name: $message"
}
