# Step 3: sizing from the committed table and design input

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

set root $::feltslicer::root
set scratch [file join $root build tests size-[pid]]
set design [file join $root design strongarm_slicer design.txt]
set table [file join $root data strongarm_slicer characterise.csv]
set limits [file join $root signoff strongarm_slicer.limits.toml]
set committed [file join $root design strongarm_slicer sizes.txt]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc inputs {} {
    if {![info exists ::inputs]} {
        set ::inputs [::feltslicer::size::inputs $::design $::table $::limits]
    }
    return $::inputs
}

# A copy of the committed table with its lines changed by a script, which
# takes the cells of each data line and returns them, or nothing to drop it
proc derived {name script} {
    set lines [split [string trimright [read_text $::table] \n] \n]
    set header [split [lindex $lines 2] ,]
    set out {}
    foreach line [lrange $lines 3 end] {
        set cells [split $line ,]
        set row [dict create]
        foreach column $header cell $cells {
            dict set row $column $cell
        }
        set row [apply [list row $script] $row]
        if {[llength $row]} {
            set columns [dict keys $row]
            lappend out [join [dict values $row] ,]
        }
    }
    set out [concat [lrange $lines 0 1] [list [join $columns ,]] $out]
    set path [file join $::scratch $name.csv]
    ::feltslicer::write_file $path "[join $out \n]\n"
    return $path
}

# corner choice on made-up figures

test pick-first "the larger figure wins when its corner comes first" -body {
    ::feltslicer::size::pick {ss_cold {tdec_ps 480} ss_hot {tdec_ps 420}} tdec_ps
} -result ss_cold

test pick-second "the larger figure wins when its corner comes second" -body {
    ::feltslicer::size::pick {ss_hot {tdec_ps 420} ss_cold {tdec_ps 480}} tdec_ps
} -result ss_cold

test pick-least "least takes the smaller figure, in both orders" -body {
    list [::feltslicer::size::pick {ff_hot {tdec_ps 230} tt {tdec_ps 300}} tdec_ps 1] \
        [::feltslicer::size::pick {tt {tdec_ps 300} ff_hot {tdec_ps 230}} tdec_ps 1]
} -result {ff_hot ff_hot}

test pick-garbled "a figure that is not a number is rejected" -body {
    ::feltslicer::size::pick {ss_cold {tdec_ps 480} ss_hot {tdec_ps failed}} tdec_ps
} -returnCodes error -result "the tdec_ps at ss_hot is not a number: 'failed'"

test pick-missing "a corner without the figure is rejected" -body {
    ::feltslicer::size::pick {ss_cold {tdec_ps 480} ss_hot {vn_mv 0.5}} tdec_ps
} -returnCodes error -result "no tdec_ps at corner ss_hot"

# corner choice through the predictions. Two corners get the same table
# rows, those of tt, with one figure scaled at one of them, and the choice
# for the hand sizes must follow the figure in both orders.

proc twin {first second figure scale} {
    set base [inputs]
    set all [::feltslicer::bench::corners $::limits]
    set rows {}
    foreach row [dict get $base table] {
        if {[dict get $row corner] ne "tt"} {
            continue
        }
        foreach name [list $first $second] {
            set copy [dict replace $row corner $name]
            if {$name eq $second} {
                dict set copy $figure [expr {[dict get $row $figure] * $scale}]
            }
            lappend rows $copy
        }
    }
    set corners [lmap name [list $first $second] {::feltslicer::bench::corner $all $name}]
    set one [dict replace $base table $rows index [::feltslicer::characterise::index $rows] corners $corners]
    set reversed [lreverse $rows]
    set two [dict replace $base table $reversed index [::feltslicer::characterise::index $reversed] \
        corners [lreverse $corners]]
    set sizes [dict merge [dict get $base fixed] {input_w 1.6 input_l 0.15 latch_n_w 1.2 latch_p_w 0.72 tail_w 1.6}]
    list [::feltslicer::size::corners [::feltslicer::size::predict $sizes $one]] \
        [::feltslicer::size::corners [::feltslicer::size::predict $sizes $two]]
}

test slowest-tau "of two corners of equal t_xy the one of larger tau is the slowest, in both orders" -body {
    lmap chosen [twin ss_cold ss_hot tau_ps 1.2] {dict get $chosen slowest}
} -result {ss_hot ss_hot}

test slowest-tau-swapped "the slowest follows tau, not the corner name" -body {
    lmap chosen [twin ss_hot ss_cold tau_ps 1.2] {dict get $chosen slowest}
} -result {ss_cold ss_cold}

test noisiest-hot "of two 125 C corners the one of larger gamma is the noisiest, in both orders" -body {
    lmap chosen [twin ss_hot ff_hot gamma 1.2] {dict get $chosen noisiest}
} -result {ff_hot ff_hot}

test noisiest-hot-swapped "the noisiest follows the noise, not the corner name" -body {
    lmap chosen [twin ff_hot ss_hot gamma 1.2] {dict get $chosen noisiest}
} -result {ss_hot ss_hot}

# tables that cannot serve

file mkdir $scratch

test table-missing-corner "a table without ff_hot rows fails" -body {
    ::feltslicer::size::inputs $design [derived nocorner {
        expr {[dict get $row corner] eq "ff_hot" ? "" : $row}
    }] $limits
} -returnCodes error -match glob -result "*/nocorner.csv has no row at corner ff_hot for input_w *"

test table-missing-column "a table without the gamma column fails" -body {
    ::feltslicer::size::inputs $design [derived nocolumn {dict remove $row gamma}] $limits
} -returnCodes error -match glob -result "*/nocolumn.csv:3: the table has no column gamma"

test table-garbled "a cell that is not a number fails" -body {
    set count 0
    ::feltslicer::size::inputs $design [derived garbled {
        if {[incr ::count] == 5} {dict set row tau_ps 20..1}
        set row
    }] $limits
} -returnCodes error -match glob -result "*/garbled.csv:8: tau_ps is not a number: '20..1'"

test table-other-corner "a corner not in the locked limits fails" -body {
    ::feltslicer::size::inputs $design [derived othercorner {
        expr {[dict get $row corner] eq "ss_hot" ? [dict replace $row corner hot_and_wet] : $row}
    }] $limits
} -returnCodes error -match glob -result "*/othercorner.csv:* corner 'hot_and_wet' is not one of the locked limits (tt, ss_cold, ss_hot, ff_hot)"

test table-other-fixed "a table made with other fixed sizes fails" -body {
    set lines [split [read_text $table] \n]
    lset lines 1 [string map {"buffer_p_w 1.0" "buffer_p_w 1.2"} [lindex $lines 1]]
    set path [file join $scratch fixed.csv]
    ::feltslicer::write_file $path [join $lines \n]
    ::feltslicer::size::inputs $design $path $limits
} -returnCodes error -match glob -result "*/fixed.csv was made with buffer_p_w 1.2, the design input gives 1.0; characterise again"

test design-missing "a design input without the delay target fails" -body {
    set path [file join $scratch design.txt]
    ::feltslicer::write_file $path [regsub -line {^delay_ps.*$} [read_text $design] ""]
    ::feltslicer::size::inputs $path $table $limits
} -returnCodes error -match glob -result "*/design.txt: the design input has no delay_ps"

test design-chosen "a design input that gives a chosen size fails" -body {
    set path [file join $scratch chosen.txt]
    ::feltslicer::write_file $path "[read_text $design]input_w 2.0\n"
    ::feltslicer::size::inputs $path $table $limits
} -returnCodes error -match glob -result "*/chosen.txt: input_w is chosen by feltslicer size and cannot be given"

test design-budget "an eye too small for the noise and offset budgets fails" -body {
    ::feltslicer::size::budgets [dict replace [lindex [::feltslicer::sizes::design $design] 1] eye_mv 9.0]
} -returnCodes error -match glob -result "the design input's budget does not hold: *"

# acceptance on made-up figures, a case just past each row

proc figures {changes} {
    set result {tdec_ps 480 decision_fj 240 vn_mv 0.8 offset_sigma_mv 6.0 unit_l 0.25 unit_mv 2.0
        sigma_bound_mv 8.57 coverage 0.7}
    set figures [dict create]
    foreach name {tt ss_cold ss_hot ff_hot} {
        dict set figures $name $result
    }
    foreach {corner name value} $changes {
        dict set figures $corner $name $value
    }
    return $figures
}

test accept-holds "figures inside every row pass" -body {
    ::feltslicer::size::accept [figures {ss_cold tdec_ps 500 ff_hot decision_fj 250 ff_hot vn_mv 1.0}] [inputs]
} -result ""

test accept-delay "a delay just past the row fails with the row and corner" -body {
    ::feltslicer::size::accept [figures {ss_hot tdec_ps 500.1}] [inputs]
} -result "the delay row fails at ss_hot: 500 ps predicted against 500 ps"

test accept-energy "an energy just past the row fails with the row and corner" -body {
    ::feltslicer::size::accept [figures {ff_hot decision_fj 250.4}] [inputs]
} -result "the energy row fails at ff_hot: 250 fJ predicted against 250 fJ"

test accept-noise "a noise just past the row fails with the row and corner" -body {
    ::feltslicer::size::accept [figures {tt vn_mv 1.001}] [inputs]
} -result "the noise row fails at tt: 1.001 mV predicted against 1.000 mV"

test accept-unit "a trim unit just past 2.2 mV fails the residual row" -body {
    ::feltslicer::size::accept [figures {ss_cold unit_mv 2.201}] [inputs]
} -result "the offset_residual row fails at ss_cold: the trim unit is 2.20 mV at the pins, more than the 2.20 mV that half a unit plus the vote margin allow"

test accept-coverage "a sigma just past what 15 units cover fails the residual row" -body {
    ::feltslicer::size::accept [figures {ff_hot coverage 1.001 ff_hot offset_sigma_mv 8.58}] [inputs]
} -result "the offset_residual row fails at ff_hot: 15 units of 2.00 mV cover 8.57 mV of sigma at 3.5 sigma, less than the predicted 8.58 mV"

test accept-no-unit "no usable trim unit fails the residual row" -body {
    ::feltslicer::size::accept [figures {tt unit_l {}}] [inputs]
} -result "the offset_residual row fails at tt: no trim unit length of the table moves the decision the right way within 2.20 mV at every corner"

# search against the committed table

proc sized {changes} {
    set base [inputs]
    set targets [dict merge [dict get $base targets] $changes]
    set inputs [dict replace $base targets $targets budgets [::feltslicer::size::budgets $targets]]
    ::feltslicer::size::search $inputs
}

# the least delay at the slowest corner among the candidates that meet every
# other constraint, read from the message of a search that no candidate meets
proc least_delay {} {
    if {![info exists ::least_delay]} {
        catch {sized {delay_ps 1}} message
        if {![regexp {delay: the candidates that meet every other constraint reach (\S+) ps} $message -> ::least_delay]} {
            error "no least delay in '$message'"
        }
    }
    return $::least_delay
}

test search-past "a delay target 1 ps short of what any candidate reaches fails with delay named" -body {
    sized [list delay_ps [expr {[least_delay] - 1}]]
} -returnCodes error -match glob -result "no candidate of * meets every constraint; binding delay: *"

test search-inside "a delay target 1 ps past what the best candidate reaches passes, bound by delay" -body {
    dict get [sized [list delay_ps [expr {[least_delay] + 1}]]] binding
} -result delay

test search-energy-past "an energy target below every candidate fails with energy named" -body {
    sized {energy_fj 1}
} -returnCodes error -match glob -result "no candidate of * meets every constraint; binding energy: *"

test search-other-error "a candidate that fails for a reason other than a missing table point stops the search" -body {
    set base [inputs]
    ::feltslicer::size::search [dict replace $base fixed [dict remove [dict get $base fixed] latch_n_l]]
} -returnCodes error -match glob -result "candidate input_w 1.6 input_l 0.15 * sizes: latch_n_l is missing"

# the committed sizes are what the step makes from the committed inputs

test reproduce "the sizes come out equal to the committed file twice in a row" -body {
    set outputs {}
    foreach run {1 2} {
        set path [file join $scratch sizes-$run.txt]
        exec [file join $root bin feltslicer] size --out $path
        lappend outputs [expr {[read_text $path] eq [read_text $committed]}]
    }
    set outputs
} -result {1 1}

file delete -force $scratch
cleanupTests
