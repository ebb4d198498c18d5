# Polarity switch table: bench against a hand figure, reader, worst corner and choice

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

set root $::feltslicer::root
set cases [file join $root tests cases switches]
set scratch [file join $root build tests switches-[pid]]
set limits [file join $root signoff strongarm_slicer.limits.toml]
set corners [::feltslicer::bench::corners $limits]

proc case {name} {
    ::feltslicer::switches::read [file join $::cases $name.csv] $::limits
}

proc row {candidate corner r_ohm {junction 1.0}} {
    dict create candidate $candidate corner $corner r_ohm $r_ohm width_um 4 \
        c_drain_ff $junction c_source_ff $junction
}

# hand figures

# one operating point of the native 4/0.5 um switch at tt, shared by the hand tests
proc native_tt {} {
    variable native_row
    if {![info exists native_row]} {
        set typical [::feltslicer::bench::corner $::corners tt]
        lassign [::feltslicer::switches::deck native_4 $typical] text figures
        set folder [file join $::scratch hand]
        set result [::feltslicer::runner::run $folder $text -figures $figures]
        set native_row [::feltslicer::switches::nominal $result native_4 \
            [::feltslicer::switches::bins $folder]]
    }
    return $native_row
}

# The strong-inversion triode law, R = 1/(mu_eff*Cox*Weff/Leff*(Vgs - Vth - Vds/2))
# plus the source and drain diffusion resistance, with Vth, Vgs and Vds
# printed by the operating point. mu_eff is worked from the card of
# ntvnative_model.4 (binunit 2, so the binning terms divide by Leff and Weff
# in metres) at 27 C against its tnom of 30 C, with the mobmod 0 field
# degradation
#   mu_eff = u0(T)/(1 + (ua + uc*Vbs)*E + ub*E^2), E = (Vgs - Vth + 2*Vth)/toxe.
# Velocity saturation and bulk charge change the figure by under 2% at 20 mV.
test hand-native-tt "the native 4/0.5 um switch at tt is within 15% of the triode law from its printed threshold" -body {
    set row [native_tt]
    dict with row operating nfet {}
    set width 4e-6
    set length 0.5e-6
    set weff [expr {$width - 2 * 1e-8}]
    set leff [expr {$length - 2 * 5e-8}]
    set area [expr {$leff * $weff}]
    set u0 [expr {0.098487333 - 5.17976e-9 / $leff + 6.9910667e-9 / $weff - 4.19464e-15 / $area}]
    set ua [expr {-5.2774433e-10 + 2.838569e-15 / $leff + 1.2399333e-15 / $weff - 7.4396e-22 / $area}]
    set ub [expr {2.0036413e-17 - 1.022936e-23 / $leff - 2.9193333e-24 / $weff + 1.7516e-30 / $area}]
    set uc 1.3541e-10
    set ute [expr {-1.098 - 3.09e-7 / $leff}]
    set ratio [expr {300.15 / 303.15}]
    set toxe 1.16e-8
    set cox [expr {3.9 * 8.854e-12 / $toxe}]
    set vbs [expr {$vgs - 1.8}]
    set field [expr {($vgs + $vth) / $toxe}]
    set mobility [expr {$u0 * $ratio ** $ute / (1 + ($ua + $uc * $vbs) * $field + $ub * $field ** 2)}]
    set channel [expr {1.0 / ($mobility * $cox * $weff / $leff * ($vgs - $vth - $vds / 2))}]
    # rsh = 89.1*nf/w + 443.5 Ohm a square over nrd = 0.14/w squares, each side
    set diffusion [expr {2 * (89.1 / 4 + 443.5) * 0.14 / 4}]
    set hand [expr {$channel + $diffusion}]

    set bench [dict get $row r_ohm]
    puts "    native 4/0.5 at tt: Vth [format %.3f $vth] V, mu_eff [format %.4f $mobility] m2/Vs,\
        hand [format %.0f $hand] Ohm, bench [format %.0f $bench] Ohm"
    list [dict get $row bins] [expr {abs($bench / $hand - 1) < 0.15}]
} -result {ntvnative_model.4 1}

# The drain junction of the same switch from the card's area, sidewall and
# gate-edge terms at the drawn 0.39 um strip (ad 1.56 um2, pd 8.78 um, which
# holds the 4 um gate edge under permod 1), reverse biased by 0.91 V. The
# card's temperature terms move it by under 1% at 27 C.
test hand-junction-tt "the native 4/0.5 um switch's drain junction at tt is within 5% of the card's terms" -body {
    set row [native_tt]
    set reverse 0.91
    set bottom [expr {1.56e-12 * 8.31e-4 / (1 + $reverse / 0.66345) ** 0.28329}]
    set sidewall [expr {(8.78e-6 - 4e-6) * 8.88731424e-11 / (1 + $reverse / 1.0) ** 0.057926}]
    set edge [expr {4e-6 * 3.736446e-11 / (1 + $reverse / 0.2442) ** 0.33}]
    set hand [expr {($bottom + $sidewall + $edge) * 1e15}]
    set bench [dict get $row c_drain_ff]
    puts "    native 4/0.5 drain junction at tt: hand [format %.3f $hand] fF, bench [format %.3f $bench] fF"
    expr {abs($bench / $hand - 1) < 0.05}
} -result 1

# reader

test read-good "the hand table reads as eight rows" -body {
    set rows [case good]
    list [llength $rows] [dict get [lindex $rows 6] candidate] [dict get [lindex $rows 6] r_ohm]
} -result {8 wide 480.0}

test read-no-corner "a candidate without one of the locked corners is rejected" -body {
    case nocorner
} -returnCodes error -result "[file join $cases nocorner.csv]: narrow has no row at corner ff_hot"

test read-garbled "a resistance that is not a number is rejected" -body {
    case garbled
} -returnCodes error -result "[file join $cases garbled.csv]:4: r_ohm is not a number: '65O.0'"

test read-no-column "a table without the sigma column is rejected" -body {
    case nocolumn
} -returnCodes error -result "[file join $cases nocolumn.csv]:2: the table has no column sigma_pct"

test read-missing-file "a table that is not there is rejected" -body {
    ::feltslicer::switches::read [file join $cases nothere.csv] $limits
} -returnCodes error -match glob -result "couldn't open *nothere.csv*"

# worst corner

test worst-second "the higher resistance is worst when it comes second" -body {
    dict get [::feltslicer::switches::worst [list [row native tt 606] [row native ss_hot 1051]]] corner
} -result ss_hot

test worst-first "the higher resistance is worst when it comes first" -body {
    dict get [::feltslicer::switches::worst [list [row native ss_hot 1051] [row native tt 606]]] corner
} -result ss_hot

test worst-not-by-name "tt is worst when its figure is the highest" -body {
    dict get [::feltslicer::switches::worst [list [row gate ss_cold 2900] [row gate tt 3100] [row gate ff_hot 340]]] corner
} -result tt

test worst-empty "no rows give no worst corner" -body {
    ::feltslicer::switches::worst {}
} -returnCodes error -result "no rows to take the worst corner from"

test worst-mixed "rows of two candidates are refused" -body {
    ::feltslicer::switches::worst [list [row native tt 606] [row gate tt 555]]
} -returnCodes error -result "the worst corner is taken over one candidate, got native and gate"

# choice

proc pick {rows allowed bound} {
    set choice [::feltslicer::switches::choose $rows $allowed $bound]
    list [dict get $choice candidate] [dict get $choice corner] [dict get $choice r_ohm]
}

test choose-inside "a bound just inside the narrow switch's worst figure takes it, in either order" -body {
    set rows [case good]
    list [pick $rows {narrow wide} 1000.1] [pick $rows {wide narrow} 1000.1] \
        [pick [lreverse $rows] {wide narrow} 1000.1]
} -result {{narrow ss_hot 1000.0} {narrow ss_hot 1000.0} {narrow ss_hot 1000.0}}

test choose-past "a bound just past the narrow switch's worst figure takes the wide one at its own worst corner" -body {
    set rows [case good]
    list [pick $rows {narrow wide} 999.9] [pick $rows {wide narrow} 999.9] \
        [pick [lreverse $rows] {narrow wide} 999.9]
} -result {{wide ss_cold 500.0} {wide ss_cold 500.0} {wide ss_cold 500.0}}

test choose-allowed "a candidate not allowed is never chosen" -body {
    pick [case good] {wide} 2000
} -result {wide ss_cold 500.0}

test choose-none "a bound below every worst figure names each candidate's worst" -body {
    ::feltslicer::switches::choose [case good] {narrow wide} 499.9
} -returnCodes error -result "no candidate is within 499.9 Ohm at its worst corner: narrow 1000.0 Ohm at ss_hot, wide 500.0 Ohm at ss_cold"

test choose-unknown "an allowed name the table does not hold is rejected" -body {
    ::feltslicer::switches::choose [case good] {narrow nokit} 2000
} -returnCodes error -result "the table has no candidate nokit"

test choose-garbled-bound "a bound that is not a number is rejected" -body {
    ::feltslicer::switches::choose [case good] {narrow} 1k
} -returnCodes error -result "the resistance bound must be a number above zero, got '1k'"

# bench pieces

test bins-truncated "a model bin cut short by show's column is an error" -body {
    file mkdir [file join $scratch truncated]
    ::feltslicer::write_file [file join $scratch truncated run.log] \
        "bin native_4_nfet\n BSIM4v5: Berkeley Short Channel IGFET Model-4\n      model xlong:ntvnative_mod\n"
    ::feltslicer::switches::bins [file join $scratch truncated]
} -returnCodes error -match glob -result "run *truncated: the model bin of native_4_nfet cannot be read from 'model xlong:ntvnative_mod'"

test resistance-reversed "a current from the low node to the high one is an error" -body {
    ::feltslicer::switches::resistance {folder f} native_4 -3.3e-5
} -returnCodes error -result "run f: native_4 carries -3.3e-05 A from the high node to the low one"

test spread-missing "a missing sample is an error" -body {
    ::feltslicer::switches::spread {folder f figures {i_native_4_1 3.3e-5}} native_4 2
} -returnCodes error -result "run f: figure i_native_4_2 is missing from the log"

test spread-known "two samples give their sigma over their mean" -body {
    # 20 mV over 40 and 50 uA: 500 and 400 Ohm, sigma 70.71 Ohm on a mean of 450
    format %.3f [::feltslicer::switches::spread {folder f figures {i_native_4_1 4e-5 i_native_4_2 5e-5}} native_4 2]
} -result 15.713

test deck-mismatch "the mismatch deck turns the kit's mismatch on after the corner's models" -body {
    set typical [::feltslicer::bench::corner $corners tt]
    lassign [::feltslicer::switches::mismatch_deck native_9 $typical 3] text figures
    set lines [split $text \n]
    list [lsearch -regexp $lines {^\.lib }] [lsearch -exact $lines {.param MC_MM_SWITCH=1}] $figures \
        [llength [lsearch -all -regexp $lines {^xm1_[123]n .* sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.5 m=2 }]]
} -result {1 3 {i_native_9_1 i_native_9_2 i_native_9_3} 3}

test candidate-unknown "an unknown candidate is rejected" -body {
    ::feltslicer::switches::devices nokit
} -returnCodes error -match glob -result "no switch candidate 'nokit'; there are native_2 *"

test command-samples "the command fails on a single mismatch sample before any run" -body {
    ::feltslicer::main {switches --samples 1 --folder /nonexistent}
} -result 1 -errorOutput "feltslicer: --samples needs at least 2 for a sigma, got 1\n"

test command-threads "the command fails on a garbled thread count before any run" -body {
    ::feltslicer::main {switches --threads two}
} -result 1 -errorOutput "feltslicer: --threads needs a whole number, got 'two'\n"

file delete -force $scratch
cleanupTests
