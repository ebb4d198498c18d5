# Step 1: Q from the BER, the slicer's budgets and the peak-SNR relation

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

proc budget {arguments} {
    set options [dict create ber "" modulation qpsk eye-mv "" peak-snr-db "" \
        noise-mv 1.0 offset-mv 2.0]
    dict for {name value} $arguments {
        dict set options $name $value
    }
    return [::feltslicer::budget::run $options]
}

proc figure {arguments name} {
    return [dict get [lindex [budget $arguments] 0] $name]
}

proc relative {value reference} {
    return [expr {abs($value / $reference - 1.0) <= 1e-3}]
}

# erfc and Q

test erfc-values "erfc matches its tabled values on both sides of the series limit" -body {
    list [format %.10e [::feltslicer::budget::erfc 1.0]] \
        [format %.10e [::feltslicer::budget::erfc 3.0]] \
        [format %.10e [::feltslicer::budget::erfc -1.0]]
} -result {1.5729920705e-01 2.2090496999e-05 1.8427007929e+00}

test q-1e-12 "Q at BER 1e-12 is 7.0345 to 0.1%" -body {
    relative [::feltslicer::budget::q_of_ber 1e-12] 7.0345
} -result 1

test q-1e-10 "Q at BER 1e-10 is 6.3613 to 0.1%" -body {
    relative [::feltslicer::budget::q_of_ber 1e-10] 6.3613
} -result 1

test q-round-trip "the BER of the Q found gives the BER back" -body {
    set q [::feltslicer::budget::q_of_ber 3e-7]
    relative [::feltslicer::budget::ber_of_q $q] 3e-7
} -result 1

# peak SNR per modulation

test peak-snr-1e-12 "peak SNR needed at BER 1e-12 for each modulation" -body {
    lmap modulation {qpsk 16qam 64qam} {
        figure [list ber 1e-12 modulation $modulation eye-mv 10] peak_snr_db
    }
} -result {16.94 26.49 33.85}

# "About 8 dB" is quoted to the whole dB, so we hold it to +-0.5 dB.
test qpsk-16qam-gap "at BER 1e-10 QPSK needs about 8 dB less peak SNR than 16-QAM" -body {
    set q [::feltslicer::budget::q_of_ber 1e-10]
    set gap [expr {[::feltslicer::budget::peak_snr_db $q 16qam]
        - [::feltslicer::budget::peak_snr_db $q qpsk]}]
    if {abs($gap - 8.0) > 0.5} {
        return [format "gap %.2f dB" $gap]
    }
    return ok
} -result ok

test peak-snr-short "a peak SNR just under the one needed is rejected" -body {
    lindex [budget {ber 1e-10 modulation 16qam peak-snr-db 25.6}] 1
} -result "a peak SNR of 25.6 dB is below the 25.61 dB that 16qam needs at BER 1e-10"

test peak-snr-enough "a peak SNR just over the one needed passes with its margin" -body {
    lassign [budget {ber 1e-10 modulation 16qam peak-snr-db 25.62}] figures failure
    list $failure [dict get $figures peak_snr_margin_db] [dict get $figures eye_over_noise]
} -result {{} 0.01 6.3662}

# eye, noise and offset

test eye-minimum "with 1 mV noise and 2 mV offset at 1e-12 the smallest eye is 9.03 mV" -body {
    format %.2f [figure {ber 1e-12 eye-mv 10} eye_min_mv]
} -result 9.03

test eye-at-minimum "an eye at the smallest eye passes with budgets equal to the rows" -body {
    set eye [figure {ber 1e-12 eye-mv 10} eye_min_mv]
    lassign [budget [list ber 1e-12 eye-mv $eye]] figures failure
    list $failure [dict get $figures noise_budget_mv] [dict get $figures offset_budget_mv]
} -result {{} 1.0000 2.0000}

test eye-rounded-up "an eye of 9.04 mV passes" -body {
    lindex [budget {ber 1e-12 eye-mv 9.04}] 1
} -result {}

# 9.03 mV is the smallest eye rounded to the nearest 0.01 mV, 0.0045 mV short of it.
test eye-below-minimum "an eye of 9.03 mV is rejected" -body {
    lindex [budget {ber 1e-12 eye-mv 9.03}] 1
} -result "an eye of 9.03 mV is below the 9.0345 mV that BER 1e-12 needs with 1.0 mV noise and 2.0 mV offset"

test noise-over "noise 0.01 mV over its budget is rejected" -body {
    set allowed [figure {ber 1e-12 eye-mv 9.04} noise_budget_mv]
    set noise [expr {$allowed + 0.01}]
    list $allowed [expr {[lindex [budget [list ber 1e-12 eye-mv 9.04 noise-mv $noise]] 1] ne ""}]
} -result {1.0008 1}

test offset-over "offset 0.01 mV over its budget is rejected" -body {
    set allowed [figure {ber 1e-12 eye-mv 9.04} offset_budget_mv]
    set offset [expr {$allowed + 0.01}]
    list $allowed [expr {[lindex [budget [list ber 1e-12 eye-mv 9.04 offset-mv $offset]] 1] ne ""}]
} -result {2.0055 1}

test noise-under "noise 0.01 mV under its budget passes" -body {
    lindex [budget {ber 1e-12 eye-mv 9.04 noise-mv 0.9908}] 1
} -result {}

# command line

test command-eye "the command prints its figures as name = value" -body {
    ::feltslicer::main {budget --ber 1e-12 --eye-mv 9.04}
} -result 0 -output "q = 7.0345\neye_min_mv = 9.0345\nnoise_budget_mv = 1.0008\noffset_budget_mv = 2.0055\npeak_snr_db = 16.94\n"

test command-small-eye "the command fails on an eye below the smallest" -body {
    ::feltslicer::main {budget --ber 1e-12 --eye-mv 5}
} -result 1 -match glob -output "q = 7.0345\n*" \
    -errorOutput "feltslicer: an eye of 5 mV is below the 9.0345 mV that BER 1e-12 needs with 1.0 mV noise and 2.0 mV offset\n"

test ber-zero "a BER of 0 is rejected" -body {
    ::feltslicer::main {budget --ber 0 --eye-mv 10}
} -result 1 -errorOutput "feltslicer: --ber must be at least 1e-300 and below 0.5, got 0\n"

test ber-one "a BER of 1 is rejected" -body {
    ::feltslicer::main {budget --ber 1 --eye-mv 10}
} -result 1 -errorOutput "feltslicer: --ber must be at least 1e-300 and below 0.5, got 1\n"

test ber-negative "a negative BER is rejected" -body {
    ::feltslicer::main {budget --ber -1e-12 --eye-mv 10}
} -result 1 -errorOutput "feltslicer: --ber must be at least 1e-300 and below 0.5, got -1e-12\n"

test ber-garbled "a garbled BER is rejected" -body {
    ::feltslicer::main {budget --ber 1e-1x --eye-mv 10}
} -result 1 -errorOutput "feltslicer: --ber needs a number, got '1e-1x'\n"

test ber-no-value "--ber without its value is rejected" -body {
    ::feltslicer::main {budget --eye-mv 10 --ber}
} -result 1 -errorOutput "feltslicer: option --ber needs a value\n"

test ber-missing "a budget without a BER is rejected" -body {
    ::feltslicer::main {budget --eye-mv 10}
} -result 1 -errorOutput "feltslicer: budget needs --ber\n"

test modulation-unknown "an unknown modulation is rejected" -body {
    ::feltslicer::main {budget --ber 1e-12 --modulation 8psk --eye-mv 10}
} -result 1 -errorOutput "feltslicer: unknown modulation '8psk', expected qpsk, 16qam or 64qam\n"

test eye-and-snr "an eye and a peak SNR together are rejected" -body {
    ::feltslicer::main {budget --ber 1e-12 --eye-mv 10 --peak-snr-db 20}
} -result 1 -errorOutput "feltslicer: give either --eye-mv or --peak-snr-db, not both\n"

test eye-nor-snr "a budget with neither an eye nor a peak SNR is rejected" -body {
    ::feltslicer::main {budget --ber 1e-12}
} -result 1 -errorOutput "feltslicer: budget needs --eye-mv or --peak-snr-db\n"

test eye-garbled "a garbled eye is rejected" -body {
    ::feltslicer::main {budget --ber 1e-12 --eye-mv 9,04}
} -result 1 -errorOutput "feltslicer: --eye-mv needs a number, got '9,04'\n"

test noise-zero "a noise row of 0 is rejected" -body {
    ::feltslicer::main {budget --ber 1e-12 --eye-mv 10 --noise-mv 0}
} -result 1 -errorOutput "feltslicer: --noise-mv must be above 0, got 0\n"

cleanupTests
