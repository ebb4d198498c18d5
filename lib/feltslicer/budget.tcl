# Step 1: BER to Q, and Q to the slicer's noise and offset budgets

namespace eval ::feltslicer::budget {
    # levels per rail of each square QAM
    variable levels {qpsk 2 16qam 4 64qam 8}

    # Below this BER the erfc we search underflows before Q reaches the top
    # of its bracket.
    variable smallest_ber 1e-300
}

# complementary error function
proc ::feltslicer::budget::erfc {x} {
    set x [expr {double($x)}]
    if {$x < 0.0} {
        return [expr {2.0 - [erfc [expr {-$x}]]}]
    }

    # Taylor series of erf below 2, where its cancellation costs under three digits
    if {$x < 2.0} {
        set sum 0.0
        set power $x
        for {set n 0} {$n < 60} {incr n} {
            set sum [expr {$sum + $power / (2 * $n + 1)}]
            set power [expr {-$power * $x * $x / ($n + 1)}]
        }
        return [expr {1.0 - 2.0 / sqrt(acos(-1.0)) * $sum}]
    }

    # continued fraction above, summed from its tail
    set fraction $x
    for {set k 120} {$k >= 1} {incr k -1} {
        set fraction [expr {$x + 0.5 * $k / $fraction}]
    }
    return [expr {exp(-$x * $x) / (sqrt(acos(-1.0)) * $fraction)}]
}

proc ::feltslicer::budget::ber_of_q {q} {
    return [expr {0.5 * [erfc [expr {$q / sqrt(2.0)}]]}]
}

# Bisection on BER = 0.5*erfc(Q/sqrt(2)); 100 halvings of [0, 40] leave no
# bit of a double unresolved.
proc ::feltslicer::budget::q_of_ber {ber} {
    set low 0.0
    set high 40.0
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[ber_of_q $middle] > $ber} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc ::feltslicer::budget::rail_levels {modulation} {
    variable levels
    set name [string tolower $modulation]
    if {![dict exists $levels $name]} {
        error "unknown modulation '$modulation', expected qpsk, 16qam or 64qam"
    }
    return [dict get $levels $name]
}

# Peak SNR is the corner symbol's power over the complex noise power, which
# for square QAM is ((L-1)*d/sigma)^2 with d the half-distance per rail.
proc ::feltslicer::budget::peak_snr_db {q modulation} {
    set outer [expr {[rail_levels $modulation] - 1}]
    return [expr {20.0 * log10($outer * $q)}]
}

proc ::feltslicer::budget::eye_over_noise {snr_db modulation} {
    set outer [expr {[rail_levels $modulation] - 1}]
    return [expr {pow(10.0, $snr_db / 20.0) / $outer}]
}

# option values
proc ::feltslicer::budget::number {option text} {
    if {![string is double -strict $text] || [string match -nocase *inf* $text]
            || [string match -nocase *nan* $text]} {
        error "$option needs a number, got '$text'"
    }
    return [expr {double($text)}]
}

proc ::feltslicer::budget::positive {option text} {
    set value [number $option $text]
    if {$value <= 0.0} {
        error "$option must be above 0, got $text"
    }
    return $value
}

proc ::feltslicer::budget::ber {text} {
    variable smallest_ber
    if {$text eq ""} {
        error "budget needs --ber"
    }
    set value [number --ber $text]
    if {$value < $smallest_ber || $value >= 0.5} {
        error "--ber must be at least $smallest_ber and below 0.5, got $text"
    }
    return $value
}

# Takes the budget options (ber, modulation, eye-mv or peak-snr-db, noise-mv,
# offset-mv) and returns the figures in print order and a failure message,
# empty when the slicer meets the BER.
proc ::feltslicer::budget::run {options} {
    set ber [ber [dict get $options ber]]
    set modulation [dict get $options modulation]
    rail_levels $modulation
    set eye_text [dict get $options eye-mv]
    set snr_text [dict get $options peak-snr-db]
    if {$eye_text ne "" && $snr_text ne ""} {
        error "give either --eye-mv or --peak-snr-db, not both"
    }
    if {$eye_text eq "" && $snr_text eq ""} {
        error "budget needs --eye-mv or --peak-snr-db"
    }
    set noise [positive --noise-mv [dict get $options noise-mv]]
    set offset [number --offset-mv [dict get $options offset-mv]]
    if {$offset < 0.0} {
        error "--offset-mv must not be negative, got [dict get $options offset-mv]"
    }

    set q [q_of_ber $ber]
    set required_db [peak_snr_db $q $modulation]
    set failure ""

    # eye at the pins in mV
    if {$eye_text ne ""} {
        set eye [positive --eye-mv $eye_text]
        set eye_min [expr {$q * $noise + $offset}]
        set figures [dict create \
            q [format %.4f $q] \
            eye_min_mv [format %.4f $eye_min] \
            noise_budget_mv [format %.4f [expr {($eye - $offset) / $q}]] \
            offset_budget_mv [format %.4f [expr {$eye - $q * $noise}]] \
            peak_snr_db [format %.2f $required_db]]
        if {$eye < $eye_min} {
            set failure [format "an eye of %s mV is below the %.4f mV that BER %s\
                needs with %s mV noise and %s mV offset" \
                $eye_text $eye_min [dict get $options ber] \
                [dict get $options noise-mv] [dict get $options offset-mv]]
        }
        return [list $figures $failure]
    }

    # Peak SNR of the link gives the eye only as a multiple of the noise
    # sigma, so the offset budget comes out in sigmas too.
    set snr [number --peak-snr-db $snr_text]
    set ratio [eye_over_noise $snr $modulation]
    set figures [dict create \
        q [format %.4f $q] \
        eye_over_noise [format %.4f $ratio] \
        offset_budget_sigma [format %.4f [expr {$ratio - $q}]] \
        peak_snr_db [format %.2f $required_db] \
        peak_snr_margin_db [format %.2f [expr {$snr - $required_db}]]]
    if {$ratio < $q} {
        set failure [format "a peak SNR of %s dB is below the %.2f dB that %s\
            needs at BER %s" $snr_text $required_db \
            [string tolower $modulation] [dict get $options ber]]
    }
    return [list $figures $failure]
}
