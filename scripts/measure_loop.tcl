source [file join [file dirname [file normalize [info script]]] lib figures.tcl]

namespace eval measure_loop {}

# ngspice gives the phase within +-180 degrees; remove the jumps so the phase
# falls smoothly through -180 where the loop has more than two poles
proc measure_loop::unwrap {phases} {
    set result {}
    set offset 0.0
    set previous {}
    foreach phase $phases {
        if {$previous ne {}} {
            set step [expr {$phase + $offset - $previous}]
            while {$step > 180} {
                set offset [expr {$offset - 360}]
                set step [expr {$step - 360}]
            }
            while {$step < -180} {
                set offset [expr {$offset + 360}]
                set step [expr {$step + 360}]
            }
        }
        set previous [expr {$phase + $offset}]
        lappend result $previous
    }
    return $result
}

# Unity-gain frequency and phase there, interpolated in log frequency at the
# first fall of the gain through 0 dB
proc measure_loop::crossover {frequencies gains phases} {
    set count [llength $frequencies]
    if {$count < 2} {
        error "the loop gain table has fewer than two rows"
    }
    set previous_frequency {}
    foreach frequency $frequencies {
        if {$frequency <= 0 || ($previous_frequency ne {} && $frequency <= $previous_frequency)} {
            error "frequencies must be positive and rising"
        }
        set previous_frequency $frequency
    }
    if {[lindex $gains 0] <= 0} {
        error "the loop gain starts at [lindex $gains 0] dB, so there is no loop to judge"
    }
    for {set index 1} {$index < $count} {incr index} {
        set high [lindex $gains [expr {$index - 1}]]
        set low [lindex $gains $index]
        if {$high > 0 && $low <= 0} {
            set fraction [expr {double($high) / ($high - $low)}]
            set log_low [expr {log10([lindex $frequencies [expr {$index - 1}]])}]
            set log_high [expr {log10([lindex $frequencies $index])}]
            set unity [expr {10 ** ($log_low + $fraction * ($log_high - $log_low))}]
            set phase_low [lindex $phases [expr {$index - 1}]]
            set phase_high [lindex $phases $index]
            set phase [expr {$phase_low + $fraction * ($phase_high - $phase_low)}]
            return [list $unity $phase]
        }
    }
    error "the loop gain never falls through 0 dB up to [lindex $frequencies end] Hz"
}

# One loop-gain table: gain at the lowest frequency, unity-gain frequency
# and phase margin
proc measure_loop::margin {table_path} {
    set table [figures::read_table $table_path]
    set frequencies [figures::column $table frequency]
    set gains [figures::column $table gain_db]
    set phases [unwrap [figures::column $table phase_deg]]

    # The loop gain is positive at low frequency, so its phase starts near 0
    if {abs([lindex $phases 0]) > 45} {
        error "$table_path: the loop phase starts at [lindex $phases 0] degrees, not near 0"
    }
    lassign [crossover $frequencies $gains $phases] unity phase
    return [list [lindex $gains 0] $unity [expr {180 + $phase}]]
}

# Settling of vpb after the loads switch on: the last time it leaves the
# 2 mV band around its final value, from the step
proc measure_loop::settling_ns {values} {
    set band 2e-3
    set step [dict get $values step_ns]
    set deviation [dict get $values deviation_max]
    if {$deviation < 0} {
        error "deviation_max is negative: $deviation"
    }
    if {$deviation <= $band} {
        return 0.0
    }
    set settled [expr {[dict get $values settled_at] * 1e9}]
    if {$settled < $step} {
        error "vpb left the 2 mV band but no settling crossing after the step at $step ns was found"
    }
    return [expr {$settled - $step}]
}

proc measure_loop::measure {on_path off_path values_path} {
    set margins {}
    foreach path [list $on_path $off_path] state {on off} {
        lassign [margin $path] gain unity degrees
        figures::emit dc_gain_${state}_db $gain
        figures::emit ugf_${state}_mhz [expr {$unity / 1e6}]
        figures::emit phase_margin_${state}_deg $degrees
        lappend margins $degrees
    }
    figures::emit phase_margin_deg [figures::worst_min $margins]

    set values [figures::read_values $values_path]
    figures::require $values vpb vpb_off vt replica step_ns deviation_max settled_at
    figures::emit vpb_v [dict get $values vpb]
    figures::emit vpb_off_v [dict get $values vpb_off]
    figures::emit target_v [dict get $values vt]
    figures::emit replica_v [dict get $values replica]
    figures::emit servo_error_mv [expr {([dict get $values replica] - [dict get $values vt]) * 1e3}]
    figures::emit vpb_step_mv [expr {[dict get $values deviation_max] * 1e3}]
    figures::emit settle_ns [settling_ns $values]
}

if {[info script] eq $argv0} {
    figures::main measure_loop {
        measure_loop::measure {*}[figures::inputs $argv {loop_gain.txt loop_gain_off.txt loop_values.txt}]
    }
}
