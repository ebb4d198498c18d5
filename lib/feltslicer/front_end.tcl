# Front end of the block: coupling capacitors, bias resistors and polarity
# switches read from a netlist, the coupling gain and the common-mode kick

namespace eval ::feltslicer::front_end {
    variable mim sky130_fd_pr__cap_mim_m3_1
    variable native sky130_fd_pr__nfet_03v3_nvt
    variable poly sky130_fd_pr__res_xhigh_po

    # coupled node and pair gate of each side
    variable sides {p {cinp gp} n {cinn gn}}
}

# MIM capacitors, bias resistor segments and switches of a flat netlist, by
# side. A core netlist has none, and gives an empty dict.
proc ::feltslicer::front_end::parts {text} {
    variable mim
    variable native
    variable poly
    set parts [dict create coupling {} bias {} switches {}]
    set joined [regsub -all {\n\+} $text " "]
    foreach line [split $joined \n] {
        set line [string trim $line]
        if {![string match -nocase x* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set parameters [dict create m 1]
        foreach word $words {
            if {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            }
        }
        if {[lsearch -exact $words $mim] == 3} {
            set kind coupling
            set nets [lrange $words 1 2]
        } elseif {[regexp "^${poly}(?:_(\\d+)p(\\d+))?\$" [lindex $words 4] -> whole fraction]} {
            set kind bias
            set nets [lrange $words 1 2]

            # the extraction names the width in the model and gives no w
            if {$whole ne "" && ![dict exists $parameters w]} {
                dict set parameters w $whole.$fraction
            }
        } elseif {[lindex $words 5] eq $native} {
            set kind switches
            set nets [lrange $words 1 3]
        } else {
            continue
        }
        foreach key {w l} {
            if {![dict exists $parameters $key] || ![::feltslicer::runner::number [dict get $parameters $key]]} {
                error "front end device [lindex $words 0] has no number for $key"
            }
        }
        set nets [lmap net $nets {::feltslicer::estimate::base $net}]
        dict lappend parts $kind [dict create name [lindex $words 0] nets $nets \
            w [dict get $parameters w] l [dict get $parameters l] m [dict get $parameters m]]
    }
    return $parts
}

proc ::feltslicer::front_end::present {parts} {
    return [expr {[llength [dict get $parts coupling]] > 0}]
}

# The kit's MIM density (fF/um2) and plate growth (um) at a corner's
# capacitor setting, read from the parameter file the corner's models load
proc ::feltslicer::front_end::mim_constants {corner} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set setting [dict get $corner cap]
    set file [dict get {typ nom high high low low} $setting]
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_$file.spice]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set constants [dict create]
    foreach {name key scale} {sw_cap_mim_ca density 1e15 sw_cap_mim_dw growth 1e6} {
        if {![regexp -line "^\\.param $name = \\{(\[-+0-9.eE\]+)\\+corner_factor\\*(\[-+0-9.eE\]+)\\}" \
                $text -> base step]} {
            error "$path has no $name in the form the kit writes it"
        }
        dict set constants $key [expr {($base + $step) * $scale}]
    }
    return $constants
}

# One MIM's capacitance, fF
proc ::feltslicer::front_end::plate {device constants} {
    dict with constants {}
    return [expr {$density * ([dict get $device w] + $growth) * ([dict get $device l] + $growth) \
        * [dict get $device m]}]
}

# Coupling capacitance and the load of each side, fF, and the gain
# Cc/(Cc + Cin). Cin is all the capacitance on the coupled node and the pair
# gate, to anything but the pin across the MIM.
#
# An extracted netlist can hold capacitors from the coupled node to its own
# pin beside the MIM (Magic counts metal 4 over metal 3 inside the plate);
# those are given in across, {net net fF} each, and go to Cc, not to Cin.
proc ::feltslicer::front_end::coupling {parts caps corner {across {}}} {
    variable sides
    set constants [mim_constants $corner]
    set result [dict create]
    set gains {}
    dict for {side nets} $sides {
        lassign $nets coupled gate
        set cc 0.0
        set pins {}
        foreach device [dict get $parts coupling] {
            if {$coupled in [dict get $device nets]} {
                set cc [expr {$cc + [plate $device $constants]}]
                lappend pins {*}[lsearch -all -inline -not -exact [dict get $device nets] $coupled]
            }
        }
        if {$cc == 0.0} {
            error "the netlist has no coupling capacitor on $coupled"
        }
        set parallel 0.0
        foreach capacitor $across {
            lassign $capacitor first second femto
            foreach pin $pins {
                if {[lsort [list $first $second]] eq [lsort [list $coupled $pin]]} {
                    set parallel [expr {$parallel + $femto}]
                }
            }
        }
        set cc [expr {$cc + $parallel}]
        set cin [expr {[::feltslicer::estimate::cap $caps $coupled] + [::feltslicer::estimate::cap $caps $gate] \
            - $parallel}]
        dict set result cc_${side}_ff $cc
        dict set result cin_${side}_ff $cin
        lappend gains [expr {$cc / ($cc + $cin)}]
    }
    dict set result gain [tcl::mathfunc::min {*}$gains]
    return $result
}

# Common-mode drop of the coupled nodes over one evaluation, mV, by charge.
# The pair's gates give up the channel charge of the on pair,
# Cox*W*L*(VG - Vth), with VG - Vth taken as 2*I/gm, and the overlap charge
# as the tail falls from about VCM and P falls from VDD. Cc + Cin takes it.
proc ::feltslicer::front_end::kick {sizes figures coupling vdd {vcm 0.9}} {
    variable ::feltslicer::estimate::oxide
    variable ::feltslicer::estimate::overlap
    set width [expr {[dict get $sizes input_w] * [dict get $sizes input_nf]}]
    set area [expr {$width * [dict get $sizes input_l]}]
    set overdrive [expr {[dict get $figures current_ma] / [dict get $figures gm_input_ms]}]
    set charge [expr {$oxide * $area * $overdrive + $overlap * $width * ($vcm + $vdd)}]
    set total [expr {min([dict get $coupling cc_p_ff] + [dict get $coupling cin_p_ff],
        [dict get $coupling cc_n_ff] + [dict get $coupling cin_n_ff])}]
    return [dict create charge_fc $charge kick_mv [expr {1e3 * $charge / $total}] overdrive_v $overdrive]
}
