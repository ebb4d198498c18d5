# Noise and offset sigma prediction

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require feltslicer

set root $::feltslicer::root
set scratch [file join $root build tests noise-[pid]]
set table [file join $root data strongarm_slicer characterise.csv]
set sizes [dict merge [lindex [::feltslicer::sizes::design [file join $root design strongarm_slicer design.txt]] 0] \
    {input_w 1.6 input_l 0.15 latch_n_w 1.2 latch_p_w 0.72 tail_w 1.6}]
set rows [::feltslicer::characterise::read $table]
file mkdir $scratch

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trim $text] \n]
}

proc figures {result} {
    lmap value [dict values $result] {
        if {![string is double -strict $value]} {
            set value
        } else {
            format %.4f $value
        }
    }
}

# sizes and corners

test sizes-missing "sizes without a latch nfet width are rejected" -body {
    ::feltslicer::noise::vn [dict remove $sizes latch_n_w] tt
} -returnCodes error -result "sizes: latch_n_w is missing"

test sizes-garbled "a width that is not a number is rejected" -body {
    ::feltslicer::noise::offset_sigma [dict replace $sizes input_w 1.6u] tt
} -returnCodes error -result "sizes: input_w needs a positive number, got '1.6u'"

test corner-unknown "a corner outside the locked limits is rejected before any run" -body {
    ::feltslicer::noise::vn $sizes hot_and_wet
} -returnCodes error -result "no corner 'hot_and_wet'; there are tt ss_cold ss_hot ff_hot"

test option-unknown "an unknown option is rejected" -body {
    ::feltslicer::noise::vn $sizes tt -seed 3
} -returnCodes error -result "unknown option '-seed', expected one of: -table, -limits, -inputs, -matching"

test table-garbled "a garbled table is rejected with its line" -body {
    ::feltslicer::noise::vn $sizes tt -table [file join $root tests cases characterise garbled.csv]
} -returnCodes error -match glob -result "*garbled.csv:3: tau_ps is not a number: '19..87'"

# table lookup

test lookup-grid "a size on the grid takes that point alone" -body {
    figures [::feltslicer::noise::lookup $rows $sizes tt]
} -result {67.6200 27.9800 79.5300 6.8710 5.3570 0.5681 2.7563 0.7027 1.6003}

test lookup-middle "an input width half way between two points takes their mean" -body {
    # t_int (67.62 + 70.53)/2, A_int (27.98 + 34.39)/2, t_xy (79.53 + 82.31)/2,
    # C(P) (6.871 + 8.149)/2, C(X) (5.357 + 5.350)/2, gm (2.7563 + 3.2739)/2
    figures [::feltslicer::noise::lookup $rows [dict replace $sizes input_w 1.8] tt]
} -result {69.0750 31.1850 80.9200 7.5100 5.3535 0.5969 3.0151 0.7027 1.6462}

test lookup-number-form "a size written 2.0 takes the grid point written 2 alone" -body {
    figures [::feltslicer::noise::lookup $rows [dict replace $sizes input_w 2.0] tt]
} -result {70.5300 34.3900 82.3100 8.1490 5.3500 0.6257 3.2739 0.7027 1.6920}

test lookup-inside "an input width just inside the range is accepted" -body {
    format %.3f [dict get [::feltslicer::noise::lookup $rows [dict replace $sizes input_w 2.39] tt] t_int_ps]
} -result 74.001

test lookup-above "an input width just above the range is rejected" -body {
    ::feltslicer::noise::lookup $rows [dict replace $sizes input_w 2.41] tt
} -returnCodes error -result "sizes: input_w 2.41 um is outside the table's range at tt, 1.6 to 2.4 um"

test lookup-below "a tail width just below the range is rejected" -body {
    ::feltslicer::noise::lookup $rows [dict replace $sizes tail_w 1.19] ff_hot
} -returnCodes error -result "sizes: tail_w 1.19 um is outside the table's range at ff_hot, 1.2 to 2 um"

test lookup-outside-run "a size outside the range fails the prediction before any run" -body {
    ::feltslicer::noise::vn [dict replace $sizes latch_p_w 1.1] ss_hot
} -returnCodes error -result "sizes: latch_p_w 1.1 um is outside the table's range at ss_hot, 0.72 to 1.08 um"

test lookup-hole "a point of the cell missing from the table is named" -setup {
    set lines [read_lines $table]
    set path [write_text hole.csv [join [lsearch -all -inline -not -glob $lines tt,2,0.15,1.2,0.72,1.6,*] \n]]
} -body {
    ::feltslicer::noise::lookup [::feltslicer::characterise::read $path] [dict replace $sizes input_w 1.8] tt
} -returnCodes error -result "the table has no point at tt with input_w 2, input_l 0.15, latch_n_w 1.2, latch_p_w 0.72, tail_w 1.6 um, so the sizes cannot be interpolated"

test lookup-infeasible "an infeasible point of the cell is named" -setup {
    set lines [read_lines $table]
    set index [lsearch -glob $lines tt,1.6,0.15,1.2,0.72,1.6,*]
    set empty [string repeat , [llength $::feltslicer::characterise::figures]]
    lset lines $index "tt,1.6,0.15,1.2,0.72,1.6${empty},infeasible"
    set path [write_text infeasible.csv [join $lines \n]]
} -body {
    ::feltslicer::noise::lookup [::feltslicer::characterise::read $path] $sizes tt
} -returnCodes error -result "the table's point at tt with input_w 1.6, input_l 0.15, latch_n_w 1.2, latch_p_w 0.72, tail_w 1.6 um is infeasible, so the sizes cannot be interpolated"

# window and gain, each limit in both orders

test derive-window "the window ends at t_xy when that comes before t_int" -body {
    # gain: 2 mS * 80 ps / 8 fF = 20 against A_int 30
    figures [::feltslicer::noise::derive {t_int_ps 100 t_xy_ps 80 a_int 30 c_p_ff 8 gm_input_ms 2}]
} -result {100.0000 80.0000 30.0000 8.0000 2.0000 80.0000 20.0000}

test derive-table "the window is t_int and the gain the table's when both are smaller" -body {
    figures [::feltslicer::noise::derive {t_int_ps 80 t_xy_ps 100 a_int 10 c_p_ff 8 gm_input_ms 2}]
} -result {80.0000 100.0000 10.0000 8.0000 2.0000 80.0000 10.0000}

test derive-garbled "a garbled table figure is rejected" -body {
    ::feltslicer::noise::derive {t_int_ps 80 t_xy_ps failed a_int 10 c_p_ff 8 gm_input_ms 2}
} -returnCodes error -result "the noise input t_xy_ps must be a positive number, got 'failed'"

# models on made-up inputs

test vn-model "noise of made-up figures by hand" -body {
    # pair sqrt(4 k 300.15 K / (1 mS * 100 ps)) = 0.40714 mV, latch
    # sqrt(2 k 300.15 K / 5 fF) / 20 = 1.28748 / 20 = 0.06437 mV, in quadrature 0.41220
    figures [::feltslicer::noise::vn_model {temp 27 gamma 1.0 gm_input_ms 1.0 window_ps 100 gain 20 c_x_ff 5}]
} -result {0.4122 0.4071 0.0644 1.0000 100.0000 20.0000}

test vn-model-missing "noise without gamma is rejected" -body {
    ::feltslicer::noise::vn_model {temp 27 gm_input_ms 1.0 window_ps 100 gain 20 c_x_ff 5}
} -returnCodes error -result "the noise inputs have no gamma"

test offset-model "offset of made-up figures by hand" -body {
    # pair 5 mV um sqrt(2/1.2 um2) = 6.4550, latch nfet 5 sqrt(2/0.18) =
    # 16.667 over 2.5 mS/0.25 mA * 0.7 V = 7, latch pfet 6 sqrt(2/0.108) =
    # 25.820 over 25; sqrt(6.4550^2 + 2.3810^2 + 1.0328^2) = 6.9572
    set constants {sky130_fd_pr__nfet_01v8_lvt 5e-3 sky130_fd_pr__pfet_01v8 6e-3}
    figures [::feltslicer::noise::offset_model $sizes {current_ma 0.5 gm_input_ms 2.5 vtn_on 0.7 gain 25} $constants]
} -result {6.9572 6.4550 2.3810 1.0328 16.6667 25.8199 7.0000 25.0000}

# kit

test kit-constant "the lvt nfet matching constant comes from the kit" -body {
    dict get [::feltslicer::noise::coefficients] sky130_fd_pr__nfet_01v8_lvt
} -result 5.456e-03

test kit-missing "a kit that is not there fails before any run" -body {
    ::feltslicer::noise::offset_sigma $sizes tt \
        -matching [file join $::env(PDK_ROOT) nokit libs.tech combined continuous models_global.spice]
} -returnCodes error -match glob -result "cannot read the kit's matching constants */nokit/libs.tech/combined/continuous/models_global.spice"

test kit-garbled "a garbled matching constant is rejected" -body {
    ::feltslicer::noise::coefficients [write_text garbled.spice ".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03x\n"]
} -returnCodes error -match glob -result "*garbled.spice: sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt is not a positive number, got '5.456e-03x'"

test kit-no-pfet "sizes whose latch pfet the constants do not cover are rejected" -body {
    set constants [::feltslicer::noise::coefficients [write_text nfet.spice ".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03\n"]]
    ::feltslicer::noise::offset_model $sizes {current_ma 0.5 gm_input_ms 2.5 vtn_on 0.7 gain 25} $constants
} -returnCodes error -result "the kit gives no threshold matching constant for sky130_fd_pr__pfet_01v8"

# inputs a corner from the table

proc run_inputs {corner} {
    ::feltslicer::noise::inputs $::sizes $corner
}

# hand checks at tt on the hand sizes. The band 0.8 to 1.25 catches a
# factor of sqrt(2) either way, so one side of the pair left out or counted
# twice fails it.

test vn-tt-hand "noise at tt against the hand figure" -body {
    # gm 2.756 mS and I = 0.568 mA from the operating point; the difference
    # of the drain currents 1.209e-11 A/sqrt(Hz), so gamma = 1.209e-11^2 /
    # (8 k 300.15 K 2.756 mS) = 1.60. Window t_int 67.62 ps (t_xy 79.53).
    # Pair: 4 k 300.15 * 1.60 / (2.756 mS * 67.62 ps) = 1.423e-7 V^2, 0.377 mV.
    # Gain min(27.98, 2.756 * 67.62 / 6.871 = 27.13) = 27.13. Latch:
    # sqrt(2 k 300.15 * 1.60 / 5.357 fF) / 27.13 = 1.573 / 27.13 = 0.058 mV.
    # vn = sqrt(0.377^2 + 0.058^2) = 0.382 mV
    set vn [dict get [::feltslicer::noise::vn $sizes tt -inputs [run_inputs tt]] vn_mv]
    ::feltslicer::estimate::agrees $vn 0.382 0.8 1.25
} -result 1

test offset-tt-hand "offset sigma at tt against the hand figure" -body {
    # sw_mm_vth0 5.456 mV um (nfet_01v8_lvt) and 5.856 mV um (pfet_01v8).
    # Pair: 5.456 sqrt(2 / (1.6 * 0.15 * 5)) = 7.04 mV. Latch nfet:
    # 5.456 sqrt(2 / (1.2 * 0.15)) = 18.19 mV over gm/I_D * vtn =
    # 2.756 / 0.284 * 0.703 = 6.82, 2.67 mV. Latch pfet: 5.856 sqrt(2 /
    # (0.72 * 0.15)) = 25.20 mV over 27.13, 0.93 mV. Together 7.59 mV.
    set sigma [dict get [::feltslicer::noise::offset_sigma $sizes tt -inputs [run_inputs tt]] offset_sigma_mv]
    ::feltslicer::estimate::agrees $sigma 7.59 0.8 1.25
} -result 1

test inputs-other-corner "inputs of one corner are not taken for another" -body {
    ::feltslicer::noise::vn $sizes ff_hot -inputs [run_inputs tt]
} -returnCodes error -result "the inputs given are for corner tt, not ff_hot"

file delete -force $scratch
cleanupTests
