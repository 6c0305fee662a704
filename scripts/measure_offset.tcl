source [file join [file dirname [file normalize [info script]]] lib figures.tcl]

proc value {values name} {
    figures::require $values $name
    return [dict get $values $name]
}

# Delay from sae to done in one overdrive run, in ns. A crossing the deck did
# not find has no line, so the latch never resolved.
proc decision {values side index} {
    foreach edge {sae done} {
        if {![dict exists $values ${edge}_${side}_cm$index]} {
            error "$edge never crossed half the supply in the $side run at cm$index"
        }
    }
    set delay [expr {([dict get $values done_${side}_cm$index] - [dict get $values sae_${side}_cm$index]) * 1e9}]
    if {$delay <= 0} {
        error "done crossed before sae in the $side run at cm$index"
    }
    return $delay
}

proc measure {path} {
    set values [figures::read_values $path]
    set span [value $values span]
    set overdrive [value $values overdrive]
    if {$span <= 0 || $overdrive <= 0} {
        error "span and overdrive must be positive"
    }

    set offsets {}
    set gains {}
    set delays {}
    set currents {}
    foreach index {0 1 2} {
        value $values cm$index

        # OFFSET
        set low [value $values low_cm$index]
        set high [value $values high_cm$index]
        if {$low >= $high} {
            error "bisection bounds at cm$index are out of order"
        }
        if {$low <= -$span || $high >= $span} {
            error "the trip point at cm$index lies outside the search range of +-[expr {$span * 1e3}] mV"
        }
        lappend offsets [expr {($low + $high) / 2 * 1e3}]

        # DECISIONS
        set slowest {}
        foreach side {up down} {
            set half [expr {[value $values vdd] / 2}]
            set level [value $values t_${side}_cm$index]
            if {$side eq "up" && $level < $half} {
                error "t stayed low with the input above the trip point at cm$index"
            }
            if {$side eq "down" && $level > $half} {
                error "t went high with the input below the trip point at cm$index"
            }
            lappend slowest [decision $values $side $index]
            lappend currents [value $values current_${side}_cm$index]
        }
        lappend delays [figures::worst_max $slowest]

        # GAIN
        # Spread of the preamp outputs at the sense instant for the two inputs
        set spread [expr {[value $values spread_up_cm$index] - [value $values spread_down_cm$index]}]
        if {$spread <= 0} {
            error "the preamp output moves against its input at cm$index"
        }
        lappend gains [expr {$spread / (2 * $overdrive)}]
    }

    # INPUT LOAD
    set inputs {}
    foreach name {cin_inp cin_inn cin_common cin_dummy} {
        set capacitance [value $values $name]
        if {$capacitance <= 0} {
            error "$name is not a capacitance: $capacitance"
        }
        lappend inputs [expr {$capacitance * 1e15}]
    }

    figures::emit offset_mv [figures::worst_abs $offsets]
    foreach index {0 1 2} {
        figures::emit offset_cm${index}_mv [lindex $offsets $index]
    }
    foreach index {0 1 2} {
        figures::emit gain_cm$index [lindex $gains $index]
    }
    figures::emit gain_min [figures::worst_min $gains]
    foreach index {0 1 2} {
        figures::emit decision_cm${index}_ns [lindex $delays $index]
    }
    figures::emit decision_ns [figures::worst_max $delays]
    figures::emit cin_ff [figures::worst_max [lrange $inputs 0 1]]
    figures::emit cin_common_ff [lindex $inputs 2]
    figures::emit cin_dummy_ff [lindex $inputs 3]
    figures::emit current_ua [expr {[figures::worst_max $currents] * 1e6}]
    figures::emit pd_na [expr {[value $values pd_current] * 1e9}]
}

figures::main measure_offset {
    measure {*}[figures::inputs $argv offset.txt]
}
