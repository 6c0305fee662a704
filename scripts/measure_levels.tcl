source [file join [file dirname [file normalize [info script]]] lib figures.tcl]

namespace eval measure_levels {
    variable codes {0 1 2 3}
    variable references {rb0 rb1 rb2}
    variable reference_names {ref01 ref12 ref23}
}

proc measure_levels::value {values name} {
    figures::require $values $name
    return [dict get $values $name]
}

# Signed distances in mV, positive when the comparators see the right side:
# code k lies above the reference below it and under the reference above it
proc measure_levels::gaps {values} {
    set gaps [dict create]
    foreach code {0 1 2 3} {
        set level [value $values bd_code$code]
        if {$code >= 1} {
            set below [value $values rb[expr {$code - 1}]_code$code]
            dict set gaps [gap_name $code [expr {$code - 1}]] [expr {($level - $below) * 1e3}]
        }
        if {$code <= 2} {
            set above [value $values rb${code}_code$code]
            dict set gaps [gap_name $code $code] [expr {($above - $level) * 1e3}]
        }
    }
    return $gaps
}

# gap_2_12_mv: code 2 against the reference between codes 1 and 2
proc measure_levels::gap_name {code reference} {
    return gap_${code}_$reference[expr {$reference + 1}]_mv
}

# Time constant of a node from the -3 dB corner of its impedance
proc measure_levels::tau_ns {corner_hz} {
    if {$corner_hz <= 0} {
        error "a node impedance corner of $corner_hz Hz is not a frequency"
    }
    return [expr {1e9 / (2 * acos(-1) * $corner_hz)}]
}

proc measure_levels::measure {path} {
    variable codes
    variable references
    variable reference_names
    set values [figures::read_values $path]

    # NODES AT THE SENSE INSTANT
    set nodes {}
    foreach code $codes {
        foreach node [list bd {*}$references] {
            set volts [value $values ${node}_code$code]
            figures::emit ${node}_code${code}_v $volts
            lappend nodes $volts
        }
    }

    # SEPARATION
    set gaps [gaps $values]
    dict for {name millivolts} $gaps {
        figures::emit $name $millivolts
    }
    figures::emit separation_mv [figures::worst_min [dict values $gaps]]

    # RANGE
    set highest {}
    dict for {name volts} $values {
        if {[string match max_* $name]} {
            lappend highest $volts
        }
    }
    if {[llength $highest] == 0} {
        error "no bitline maxima (max_*) in $path"
    }
    figures::emit bl_max_v [figures::worst_max $highest]
    figures::emit level_min_v [figures::worst_min $nodes]

    # BIAS
    figures::emit vl_v [value $values vl]
    figures::emit target_v [value $values vt]
    figures::emit replica_v [value $values replica]
    figures::emit vclamp_v [value $values vclamp]
    figures::emit vpb_v [value $values vpb]
    figures::emit ibias_pin_v [value $values ibias_pin]
    figures::emit i_bias_ua [expr {[value $values i_bias] * 1e6}]
    figures::emit i_load_ua [expr {[value $values i_loads] * 1e6 / 4}]

    # NODE IMPEDANCE
    foreach tag [list {*}[lmap code $codes {string cat code $code}] {*}$references] \
            name [list {*}[lmap code $codes {string cat code $code}] {*}$reference_names] {
        set ohms [value $values r_$tag]
        if {$ohms <= 0} {
            error "r_$tag is not a resistance: $ohms"
        }
        figures::emit rinc_${name}_kohm [expr {$ohms / 1e3}]
        figures::emit tau_${name}_ns [tau_ns [value $values f3_$tag]]
    }
}

if {[info script] eq $argv0} {
    figures::main measure_levels {
        measure_levels::measure {*}[figures::inputs $argv levels_values.txt]
    }
}
