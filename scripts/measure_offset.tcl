source [file join [file dirname [file normalize [info script]]] lib figures.tcl]

proc value {values name} {
    figures::require $values $name
    return [dict get $values $name]
}

# Delay from sae to rsv in one overdrive run, in ns. A crossing the deck did
# not find has no line, so the latch never resolved.
proc decision {values side index} {
    foreach edge {sae rsv} {
        if {![dict exists $values ${edge}_${side}_cm$index]} {
            error "$edge never crossed half the supply in the $side run at cm$index"
        }
    }
    set delay [expr {([dict get $values rsv_${side}_cm$index] - [dict get $values sae_${side}_cm$index]) * 1e9}]
    if {$delay <= 0} {
        error "rsv crossed before sae in the $side run at cm$index"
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
    foreach index {0 1 2} {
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
        foreach side {up down} {
            set half [expr {[value $values vdd_${side}_cm$index] / 2}]
            set level [value $values t_${side}_cm$index]
            if {$side eq "up" && $level < $half} {
                error "t stayed low with the input above the trip point at cm$index"
            }
            if {$side eq "down" && $level > $half} {
                error "t went high with the input below the trip point at cm$index"
            }
            lappend delays [decision $values $side $index]
        }

        # GAIN
        set spread [expr {[value $values spread_up_cm$index] - [value $values spread_down_cm$index]}]
        lappend gains [expr {$spread / (2 * $overdrive)}]
    }

    figures::emit offset_mv [figures::worst_abs $offsets]
    foreach index {0 1 2} {
        figures::emit offset_cm${index}_mv [lindex $offsets $index]
    }
    foreach index {0 1 2} {
        figures::emit gain_cm$index [lindex $gains $index]
    }
    figures::emit decision_ns [figures::worst_max $delays]
}

figures::main measure_offset {
    measure {*}[figures::inputs $argv offset.txt]
}
