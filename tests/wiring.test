# Tests of the wiring capacitance fit

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

set root $::feltslicer::root
set table [file join $root data strongarm_slicer wiring.csv]
set scratch [file join $root build tests wiring-[pid]]
# fixed sizes of the design input with the hand-chosen sizes
lassign [::feltslicer::sizes::design [file join $root design strongarm_slicer design.txt]] fixed
set committed [dict merge $fixed {input_w 1.6 input_l 0.15 latch_n_w 1.2 latch_p_w 0.72 tail_w 1.6}]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The committed table with one cell changed, or one column dropped
proc edited_table {column {cell ""}} {
    set lines [split [string trimright [read_text $::table] \n] \n]
    set header [split [lindex $lines 1] ,]
    set index [lsearch -exact $header $column]
    set result [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set cells [split $line ,]
        if {$cell eq ""} {
            set cells [lreplace $cells $index $index]
        } elseif {[lindex $cells 0] eq "input_w*input_nf"} {
            lset cells $index $cell
        }
        lappend result [join $cells ,]
    }
    set path [file join $::scratch table.csv]
    ::feltslicer::write_file $path [join $result \n]\n
    return $path
}

# One capacitor on every net, so that the sums can be told apart
set netlist {* wiring of every net
.subckt block INP INN CLK OUT OUTB VDD VSS
C0 p__label0xn0 VSS 1f
C1 q VSS 1.5f
C2 x__label10xn2 y__label11xt4 2e-16
C3 x__label10xn5 VDD 0.5f
C4 x__a x__b 4f
C5 sx CLK 0.25f
C6 sy__label3xn1 VSS 0.75f
C7 OUT__label7xn2 OUTB
+ 3e-16
C8 OUT VDD 0.1f
C9 tail__a_n764_0n2 p 2f
R0 p p__label0xn0 12.5
X0 x y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends block
}

# extracted netlist

test caps-sums "wiring capacitance sums by net, pieces merged, couplings apart" -body {
    set caps [::feltslicer::wiring::caps $netlist]
    lmap name {p q x y sx sy out outb tail x_y out_outb} {format %.3f [dict get $caps $name]}
} -result {3.000 1.500 0.700 0.200 0.250 0.750 0.400 0.300 2.000 0.200 0.300}

test caps-garbled "a capacitor line with no value is rejected" -body {
    ::feltslicer::wiring::caps [string map {{C1 q VSS 1.5f} {C1 q VSS}} $netlist]
} -returnCodes error -result "cannot read the capacitor line 'C1 q VSS'"

test caps-bad-value "a capacitor value that is no number is rejected" -body {
    ::feltslicer::wiring::caps [string map {1.5f 1.5q} $netlist]
} -returnCodes error -result "cannot read the value '1.5q'"

test caps-missing-net "a netlist with no wiring on a fitted net is rejected" -body {
    ::feltslicer::wiring::caps [string map {{C9 tail__a_n764_0n2 p 2f} {}} $netlist]
} -returnCodes error -result "the extracted netlist has no wiring on net tail"

# terms and fitting

test term-rows "a row height is the widest of its groups" -body {
    list [::feltslicer::wiring::value core_top {input_w 1.6 latch_n_w 1.8}] \
        [::feltslicer::wiring::value core_top {input_w 1.8 latch_n_w 1.6}] \
        [::feltslicer::wiring::value input_w*input_nf {input_w 1.5 input_nf 5}] \
        [::feltslicer::wiring::value input_w*input_nf*input_l {input_w 1.5 input_nf 5 input_l 0.2}] \
        [::feltslicer::wiring::value 1/input_w {input_w 0.5}]
} -result {1.8 1.8 7.5 1.5 2.0}

test term-garbled "a term outside the forms is rejected" -body {
    ::feltslicer::wiring::names max(input_w,latch_n_w)
} -returnCodes error -result "cannot read the term 'max(input_w,latch_n_w)'"

test term-four "a product of four is one past the forms and is rejected" -body {
    ::feltslicer::wiring::names input_w*input_nf*input_l*tail_w
} -returnCodes error -result "cannot read the term 'input_w*input_nf*input_l*tail_w'"

test term-inverse-product "the inverse of a product is rejected" -body {
    ::feltslicer::wiring::names 1/input_w*input_l
} -returnCodes error -result "cannot read the term '1/input_w*input_l'"

# generated sizes

test generated-chosen "every generated size and the held-back one give every chosen size" -body {
    set misses {}
    foreach {name changes} [concat $::feltslicer::wiring::generated [list held $::feltslicer::wiring::held]] {
        foreach size $::feltslicer::characterise::swept {
            if {![dict exists $changes $size]} {
                lappend misses $name:$size
            }
        }
    }
    set misses
} -result {}

test generated-base "a generated size is the design input's fixed sizes, less the trim unit, with the changes" -body {
    set sizes [::feltslicer::wiring::sizes_with [dict get $::feltslicer::wiring::generated committed]]
    set drawn [dict filter $committed script {name value} {expr {![string match unit_* $name]}}]
    list [expr {[lsort -stride 2 $sizes] eq [lsort -stride 2 $drawn]}] \
        [llength [dict filter $sizes key unit_*]] \
        [dict get [::feltslicer::wiring::sizes_with {input_w 2 input_l 0.3 latch_n_w 1 latch_p_w 1 tail_w 1
            precharge_w 0.5}] precharge_w]
} -result {1 0 0.5}

test generated-missing-chosen "changes without a chosen size are rejected" -body {
    ::feltslicer::wiring::sizes_with {input_w 1.6 latch_n_w 1.2 latch_p_w 0.72 tail_w 1.6}
} -returnCodes error -result "generated sizes: input_l is chosen by feltslicer size and must be given"

# samples of figure = 1 + 2a + effect*b at spread values of a and b
proc samples {effect} {
    lmap {a b} {1 2 2 4 3 1 4 3 5 5} {
        dict create sizes [dict create a $a b $b c [expr {$a * $a}]] \
            figure [expr {1.0 + 2.0 * $a + $effect * $b}]
    }
}

test select-fewest "a term that moves the figure by less than the tolerance is left out" -body {
    set fit [::feltslicer::wiring::select [samples 0.01] {b a c}]
    list [dict get $fit terms] [expr {[dict get $fit worst] <= $::feltslicer::wiring::tolerance}]
} -result {{constant a} 1}

test select-needed "a term that moves the figure by more than the tolerance is kept, in either order" -body {
    list [dict get [::feltslicer::wiring::select [samples 0.5] {b a c}] terms] \
        [dict get [::feltslicer::wiring::select [samples 0.5] {c a b}] terms] \
        [lmap number [dict get [::feltslicer::wiring::select [samples 0.5] {a b}] coefficients] {
            format %.4f $number
        }]
} -result {{constant b a} {constant a b} {1.0000 2.0000 0.5000}}

test table-round-trip "a written table predicts what its fit gives, within the fitted range" -setup {
    file mkdir $scratch
} -body {
    set fits [dict create]
    foreach net {p q x y sx sy out outb tail x_y out_outb} {
        dict set fits $net [dict create terms {constant input_w} coefficients {1.0 2.0} worst 0.0]
    }
    set wider [dict merge $committed {input_w 2.0}]
    set path [file join $scratch table.csv]
    ::feltslicer::write_file $path [::feltslicer::wiring::table $fits [list $committed $wider] "a test"]
    list [dict get [::feltslicer::wiring::predict $committed $path] x] \
        [dict get [::feltslicer::wiring::predict $wider $path] out_outb] \
        [catch {::feltslicer::wiring::predict [dict merge $committed {input_w 2.1}] $path}]
} -cleanup {
    file delete -force $scratch
} -result {4.2 5.0 1}

# the committed table

test table-command "the table names the command that made it" -body {
    lindex [split [read_text $table] \n] 0
} -match glob -result "# made by tclsh lib/feltslicer/wiring.tcl*"

test table-missing-column "a table without a column is rejected" -setup {
    file mkdir $scratch
} -body {
    ::feltslicer::wiring::read [edited_table x]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -result "[file join $scratch table.csv]:2: the table has no column x"

test table-garbled-number "a table with a garbled coefficient is rejected" -setup {
    file mkdir $scratch
} -body {
    ::feltslicer::wiring::read [edited_table p 0.1x7]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result "*table.csv:*: p of input_w\\*input_nf is not a number: '0.1x7'"

test sizes-missing-group "sizes without a group the fit needs are rejected" -body {
    ::feltslicer::wiring::predict [dict remove $committed keeper_n_w keeper_n_l keeper_n_nf keeper_n_lvt]
} -returnCodes error -result "sizes: keeper_n_w is missing, and the wiring fit needs it"

test sizes-committed "the committed sizes lie within the fit" -body {
    set caps [::feltslicer::wiring::predict $committed]
    lmap net {p q x y sx sy out outb tail x_y out_outb} {expr {[dict get $caps $net] > 0}}
} -result {1 1 1 1 1 1 1 1 1 1 1}

foreach {name width accepted} {
    above-high 2.405 0
    below-high 2.395 1
    above-low 1.205 1
    below-low 1.195 0
} {
    test range-$name "an input width of $width is [expr {$accepted ? "accepted" : "rejected"}]" -body {
        set sizes [dict merge $committed [dict create input_w $width tail_w 1.0]]
        if {[catch {::feltslicer::wiring::predict $sizes} message]} {
            set message
        } else {
            dict size $message
        }
    } -result [expr {$accepted ? 11 :
        "input_w $width lies outside the generated sizes, 1.2 to 2.4, and the wiring fit does not extrapolate"}]
}

test range-fingers "an input finger count past the generated ones is rejected" -body {
    ::feltslicer::wiring::predict [dict merge $committed {input_nf 11}]
} -returnCodes error -result "input_nf 11 lies outside the generated sizes, 5 to 9, and the wiring fit does not extrapolate"

foreach {name length accepted} {
    above-long 0.355 0
    below-long 0.345 1
    above-short 0.155 1
    below-short 0.145 0
} {
    test length-$name "an input length of $length is [expr {$accepted ? "accepted" : "rejected"}]" -body {
        if {[catch {::feltslicer::wiring::predict [dict merge $committed [dict create input_l $length]]} message]} {
            set message
        } else {
            dict size $message
        }
    } -result [expr {$accepted ? 11 :
        "input_l $length lies outside the generated sizes, 0.15 to 0.35, and the wiring fit does not extrapolate"}]
}

test length-term "P, Q and TAIL fall as the input length grows, and X stays" -body {
    set short [::feltslicer::wiring::predict $committed]
    set long [::feltslicer::wiring::predict [dict merge $committed {input_l 0.35}]]
    lmap net {p q tail x} {
        set ratio [expr {[dict get $long $net] / [dict get $short $net]}]
        expr {$ratio < 0.95 ? "falls" : ($ratio == 1.0 ? "stays" : $ratio)}
    }
} -result {falls falls falls stays}

# the held-back size, drawn and extracted afresh

test held-back "the fit gives the held-back size, at input length 0.3, within 10% on every net" -body {
    set sizes [::feltslicer::wiring::sizes_with $::feltslicer::wiring::held]
    set extracted [::feltslicer::wiring::extract $sizes [file join $scratch held]]
    set predicted [::feltslicer::wiring::predict $sizes]
    set misses {}
    dict for {net figure} $extracted {
        set error [expr {abs([dict get $predicted $net] - $figure) / $figure}]
        if {$error > 0.1} {
            lappend misses [format "%s %.3f fF against %.3f fF extracted" $net \
                [dict get $predicted $net] $figure]
        }
    }
    list [dict size $extracted] $misses
} -cleanup {
    file delete -force $scratch
} -result {11 {}}

cleanupTests
