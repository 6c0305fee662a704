source [file join [file dirname [file normalize [info script]]] lib figures.tcl]
source [file join [file dirname [file normalize [info script]]] lib sense.tcl]

namespace eval measure_levels {
    variable codes {0 1 2 3}
    variable passes {a b}
    variable nodes {bd rb0 rb1 rb2}
    variable references {rb0 rb1 rb2}
    variable reference_names {ref01 ref12 ref23}
    variable parts {cell bitline precharge}
}

proc measure_levels::value {values name} {
    figures::require $values $name
    return [dict get $values $name]
}

# gap_2_12_mv: code 2 against the reference between codes 1 and 2
proc measure_levels::gap_name {code reference {pass {}}} {
    set name gap_${code}_$reference[expr {$reference + 1}]
    if {$pass ne {}} {
        append name _$pass
    }
    return ${name}_mv
}

# Signed distances in mV of one pass, positive when the comparators see the
# right side
proc measure_levels::gaps {values pass} {
    variable references
    set gaps [dict create]
    foreach code {0 1 2 3} {
        set level [value $values bd_code${code}_$pass]
        set levels [lmap node $references {value $values ${node}_code${code}_$pass}]
        dict for {reference volts} [sense::gaps $code $level $levels] {
            dict set gaps [gap_name $code $reference $pass] [expr {$volts * 1e3}]
        }
    }
    return $gaps
}

# Every value whose name matches the pattern; none is an error
proc measure_levels::matching {values pattern what} {
    set found {}
    dict for {name number} $values {
        if {[string match $pattern $name]} {
            lappend found $number
        }
    }
    if {[llength $found] == 0} {
        error "no $what ($pattern) in the values"
    }
    return $found
}

proc measure_levels::measure {path} {
    variable codes
    variable passes
    variable nodes
    variable references
    variable reference_names
    variable parts
    set values [figures::read_values $path]

    # NODES AT THE SENSE INSTANTS
    set levels {}
    foreach pass $passes {
        foreach code $codes {
            foreach node $nodes {
                set volts [value $values ${node}_code${code}_$pass]
                figures::emit ${node}_code${code}_${pass}_v $volts
                lappend levels $volts
            }
        }
    }

    # SEPARATION
    # Each gap's worse pass, then the worst gap
    set worst {}
    foreach pass $passes {
        dict for {name millivolts} [gaps $values $pass] {
            figures::emit $name $millivolts
        }
    }
    set gaps_a [gaps $values a]
    set gaps_b [gaps $values b]
    foreach code $codes {
        foreach reference [list [expr {$code - 1}] $code] {
            if {$reference < 0 || $reference > 2} {
                continue
            }
            set pair [figures::worst_min [list \
                [dict get $gaps_a [gap_name $code $reference a]] \
                [dict get $gaps_b [gap_name $code $reference b]]]]
            figures::emit [gap_name $code $reference] $pair
            lappend worst $pair
        }
    }
    figures::emit separation_mv [figures::worst_min $worst]

    # REFERENCE SPREAD OVER THE EIGHT READS
    foreach reference $references name $reference_names {
        set readings {}
        foreach pass $passes {
            foreach code $codes {
                lappend readings [value $values ${reference}_code${code}_$pass]
            }
        }
        set spread [expr {([figures::worst_max $readings] - [figures::worst_min $readings]) * 1e3}]
        figures::emit spread_${name}_mv $spread
    }

    # RANGE
    figures::emit bl_max_v [figures::worst_max [matching $values max_* "bitline maxima"]]
    figures::emit level_min_v [figures::worst_min $levels]

    # PRECHARGE
    # Every node just before each clock edge, against the V_L of the bias
    set vl [value $values vl]
    set starts [matching $values start_* "precharge end levels"]
    set errors [lmap volts $starts {expr {($volts - $vl) * 1e3}}]
    figures::emit start_min_v [figures::worst_min $starts]
    figures::emit start_max_v [figures::worst_max $starts]
    figures::emit precharge_error_mv [figures::worst_abs $errors]

    # BIAS
    figures::emit vl_v $vl
    figures::emit target_v [value $values vt]
    figures::emit replica_v [value $values replica]
    figures::emit servo_error_mv [expr {([value $values replica] - [value $values vt]) * 1e3}]
    figures::emit vclamp_v [value $values vclamp]
    figures::emit vpb_v [value $values vpb]
    figures::emit ibias_pin_v [value $values ibias_pin]

    # CURRENTS AND POWER
    set vdd [value $values vdd]
    if {$vdd <= 0} {
        error "vdd of $vdd V is not a supply"
    }
    figures::emit i_load_ua [expr {[value $values i_loads] * 1e6 / 4}]
    figures::emit i_precharge_ua [expr {[value $values i_precharge] * 1e6}]
    figures::emit i_bias_ua [expr {[value $values i_bias] * 1e6}]
    figures::emit column_power_uw [expr {[value $values i_column] * $vdd * 1e6}]
    figures::emit bias_power_uw [expr {[value $values i_bias] * $vdd * 1e6}]

    # NODE ADMITTANCE
    # code 3 on bd and the three references, from one small-signal point
    foreach node $nodes tag {code3 rb0 rb1 rb2} name [list code3 {*}$reference_names] {
        set ohms [value $values r_$tag]
        set farads [value $values cnode_$tag]
        if {$ohms <= 0} {
            error "r_$tag is not a resistance: $ohms"
        }
        if {$farads <= 0} {
            error "cnode_$tag is not a capacitance: $farads"
        }
        figures::emit rinc_${name}_kohm [expr {$ohms / 1e3}]
        figures::emit tau_${name}_ns [expr {$ohms * $farads * 1e9}]

        # CAPACITANCE BY CONTRIBUTOR
        # The rest is the total less the listed parts
        set total [expr {$farads * 1e15}]
        set listed 0.0
        foreach part $parts {
            set femtofarads [value $values c_${node}_$part]
            if {$femtofarads < 0} {
                error "c_${node}_$part is negative: $femtofarads"
            }
            figures::emit c_${node}_${part}_ff $femtofarads
            set listed [expr {$listed + $femtofarads}]
        }
        figures::emit c_${node}_rest_ff [expr {$total - $listed}]
        figures::emit c_${node}_total_ff $total
    }
}

if {[info script] eq $argv0} {
    figures::main measure_levels {
        measure_levels::measure {*}[figures::inputs $argv levels_values.txt]
    }
}
