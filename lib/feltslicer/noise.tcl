# Input-referred noise and offset sigma of the StrongARM core

namespace eval ::feltslicer::noise {
    variable boltzmann 1.380649e-23

    # device groups whose sizes the characterisation table sweeps
    variable swept {input latch_n latch_p tail}

    # matching constants of the kit, V um, from one device's threshold
    variable mismatch sky130A/libs.tech/combined/continuous/models_global.spice
}

# Corner and sizes

# A corner name, or a corner dict whose name is looked up, as the locked
# limits give it
proc ::feltslicer::noise::corner {corner {limits ""}} {
    variable ::feltslicer::root
    if {$limits eq ""} {
        set limits [file join $root signoff strongarm_slicer.limits.toml]
    }
    set name [expr {[llength $corner] > 1 ? [dict get $corner name] : $corner}]
    return [::feltslicer::bench::corner [::feltslicer::bench::corners $limits] $name]
}

proc ::feltslicer::noise::check {sizes} {
    variable swept
    foreach group $swept {
        foreach part {w l nf} {
            set name ${group}_$part
            if {![dict exists $sizes $name]} {
                error "sizes: $name is missing"
            }
            set value [dict get $sizes $name]
            if {![::feltslicer::runner::number $value] || $value <= 0} {
                error "sizes: $name needs a positive number, got '$value'"
            }
        }
    }
    return [::feltslicer::sizes::require $sizes $swept]
}

# Table

# Figures of the step 2 table at the sizes, the operating point among them.
# C on P and X is the larger of the two sides.
proc ::feltslicer::noise::lookup {rows sizes name} {
    set found [::feltslicer::characterise::interpolate $rows $sizes $name \
        {t_int_ps a_int t_xy_ps c_p_ff c_q_ff c_x_ff c_y_ff current_ma gm_input_ms vtn_on gamma}]
    set figures [dict remove $found c_q_ff c_y_ff]
    dict set figures c_p_ff [expr {max([dict get $found c_p_ff], [dict get $found c_q_ff])}]
    dict set figures c_x_ff [expr {max([dict get $found c_x_ff], [dict get $found c_y_ff])}]
    return $figures
}

# Kit

# sw_mm_vth0_<model> of the kit: one device's threshold sigma is this over
# sqrt(W*L*mult), W and L in um, so a pair's difference is sqrt(2) times that
proc ::feltslicer::noise::coefficients {{path ""}} {
    variable mismatch
    if {$path eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set path [file join $::env(PDK_ROOT) $mismatch]
    }
    if {![file readable $path]} {
        error "cannot read the kit's matching constants $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set coefficients [dict create]
    foreach {- model value} [regexp -all -inline -line {^\+\s*sw_mm_vth0_(\S+)\s*=\s*(\S+)} $text] {
        if {![::feltslicer::runner::number $value] || $value <= 0} {
            error "$path: sw_mm_vth0_$model is not a positive number, got '$value'"
        }
        dict set coefficients $model $value
    }
    if {![dict size $coefficients]} {
        error "$path holds no sw_mm_vth0 matching constant"
    }
    return $coefficients
}

proc ::feltslicer::noise::coefficient {coefficients model} {
    if {![dict exists $coefficients $model]} {
        error "the kit gives no threshold matching constant for $model"
    }
    return [dict get $coefficients $model]
}

proc ::feltslicer::noise::options {arguments} {
    variable ::feltslicer::root
    set options [dict create -table [file join $root data strongarm_slicer characterise.csv] \
        -limits "" -inputs "" -matching ""]
    if {[llength $arguments] % 2} {
        error "option '[lindex $arguments end]' has no value"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option '$name', expected one of: [join [dict keys $options] {, }]"
        }
        dict set options $name $value
    }
    return $options
}

# Inputs of both models: the table's figures at the sizes, the corner's
# temperature, and the window and gain derived from them
proc ::feltslicer::noise::inputs {sizes corner args} {
    set options [options $args]
    set corner [corner $corner [dict get $options -limits]]
    set name [dict get $corner name]
    check $sizes
    set rows [::feltslicer::characterise::read [dict get $options -table] [dict get $options -limits]]
    set inputs [lookup $rows $sizes $name]
    dict set inputs temp [dict get $corner temp]
    dict set inputs corner $name
    return [derive $inputs]
}

# Inputs given with -inputs, from an earlier call, or from a run. The corner
# and the sizes are checked either way.
proc ::feltslicer::noise::given {sizes corner arguments} {
    set options [options $arguments]
    set name [dict get [corner $corner [dict get $options -limits]] name]
    check $sizes
    set inputs [dict get $options -inputs]
    if {$inputs eq ""} {
        return [inputs $sizes $corner {*}[dict remove $options -inputs -matching]]
    }
    if {[dict exists $inputs corner] && [dict get $inputs corner] ne $name} {
        error "the inputs given are for corner [dict get $inputs corner], not $name"
    }
    return $inputs
}

# The pair integrates until X and Y have come down by a PMOS threshold, or
# until one of them crosses VDD/2 if that is sooner: at ss_cold the PMOS
# threshold is more than VDD/2 and the decision is made first. The gain is
# the table's A_int, but at most the pair's own gm*window/C(P), because at
# ss_cold the table's gain already holds part of the regeneration.
proc ::feltslicer::noise::derive {inputs} {
    require $inputs {t_int_ps t_xy_ps a_int c_p_ff gm_input_ms}
    set window [expr {min([dict get $inputs t_int_ps], [dict get $inputs t_xy_ps])}]
    # mS * ps / fF
    set charge_gain [expr {[dict get $inputs gm_input_ms] * $window / [dict get $inputs c_p_ff]}]
    dict set inputs window_ps $window
    dict set inputs gain [expr {min([dict get $inputs a_int], $charge_gain)}]
    return $inputs
}

proc ::feltslicer::noise::require {inputs names} {
    foreach name $names {
        if {![dict exists $inputs $name]} {
            error "the noise inputs have no $name"
        }
        set value [dict get $inputs $name]
        if {![string is double -strict $value] || ($value <= 0 && $name ne "temp")} {
            error "the noise input $name must be a positive number, got '$value'"
        }
    }
}

# Noise

# Input-referred rms noise, mV. The pair: both drain noise currents,
# 4kT*gamma*gm each, integrated over the window against the signal charge
# gm*dV*window, give 4kT*gamma/(gm*window). The latch: kT*gamma/C(X) on each
# of X and Y as it regenerates, referred back through the integration gain.
proc ::feltslicer::noise::vn {sizes corner args} {
    return [vn_model [given $sizes $corner $args]]
}

proc ::feltslicer::noise::vn_model {inputs} {
    variable boltzmann
    require $inputs {temp gamma gm_input_ms window_ps gain c_x_ff}
    foreach name {temp gamma gm_input_ms window_ps gain c_x_ff} {
        set $name [dict get $inputs $name]
    }
    set kelvin [expr {$temp + 273.15}]
    if {$kelvin <= 0} {
        error "the noise input temp must be above absolute zero, got $temp"
    }
    set thermal [expr {4 * $boltzmann * $kelvin * $gamma}]
    set pair [expr {sqrt($thermal / ($gm_input_ms * 1e-3 * $window_ps * 1e-12))}]
    set latch [expr {sqrt(2 * $boltzmann * $kelvin * $gamma / ($c_x_ff * 1e-15)) / $gain}]
    return [dict create vn_mv [expr {1e3 * hypot($pair, $latch)}] \
        pair_mv [expr {1e3 * $pair}] latch_mv [expr {1e3 * $latch}] \
        gamma $gamma window_ps $window_ps gain $gain]
}

# Offset

# Offset sigma at the input pins, mV, from the kit's threshold mismatch and
# the device areas. The pair counts at the gate. A latch nfet threshold shift
# moves the moment its side starts to pull X down, which the input meets
# with the charge on P when the latch nfet turns on: P has then fallen by its
# threshold, so the gain is that threshold times gm/I_D of the pair. The
# latch pfet turns on at the end of integration and counts through the
# integration gain. The kit gives no current-factor mismatch for the 1.8 V
# devices, so none is added.
proc ::feltslicer::noise::offset_sigma {sizes corner args} {
    set coefficients [coefficients [dict get [options $args] -matching]]
    return [offset_model $sizes [given $sizes $corner $args] $coefficients]
}

proc ::feltslicer::noise::offset_model {sizes inputs coefficients} {
    check $sizes
    require $inputs {current_ma gm_input_ms vtn_on gain}
    set sigmas [dict create]
    foreach {group kind} {input nfet latch_n nfet latch_p pfet} {
        set model [::feltslicer::netlist::model $sizes $group $kind]
        set constant [coefficient $coefficients $model]
        set area [expr {[dict get $sizes ${group}_w] * [dict get $sizes ${group}_l] * [dict get $sizes ${group}_nf]}]
        dict set sigmas $group [expr {1e3 * $constant * sqrt(2.0 / $area)}]
    }
    set turn_on [expr {[dict get $inputs gm_input_ms] / ([dict get $inputs current_ma] / 2.0)
        * [dict get $inputs vtn_on]}]
    set gain [dict get $inputs gain]
    set pair [dict get $sigmas input]
    set latch_n [expr {[dict get $sigmas latch_n] / $turn_on}]
    set latch_p [expr {[dict get $sigmas latch_p] / $gain}]
    return [dict create offset_sigma_mv [expr {sqrt($pair**2 + $latch_n**2 + $latch_p**2)}] \
        pair_mv $pair latch_n_mv $latch_n latch_p_mv $latch_p \
        latch_n_gate_mv [dict get $sigmas latch_n] latch_p_gate_mv [dict get $sigmas latch_p] \
        turn_on_gain $turn_on gain $gain]
}
