set here [file dirname [info script]]
source [file join $here lib figures.tcl]
source [file join $here lib waves.tcl]
source [file join $here lib sense.tcl]

namespace eval measure_wake {
    variable sample_ns 9.5
    variable reads 2       ;# the bench simulates the second read only after a wrong first one
}

proc measure_wake::measure {wave_path values_path expect_path} {
    variable sample_ns
    variable reads

    set values [figures::read_values $values_path]
    figures::require $values vdd i_pd_supply i_pd_pin i_pd_wl i_pd_ld i_pd_bias i_pd_cmp i_pd_log \
        v_ibias vclamp vpb vpb_woken
    set expect [figures::read_values $expect_path]
    figures::require $expect release_ns read_edge_ns code
    set vdd [dict get $values vdd]
    set level [expr {$vdd / 2.0}]
    set code [dict get $expect code]

    set wave [figures::read_table $wave_path]
    set times [lmap time [figures::column $wave time] {expr {$time * 1e9}}]
    set edges [waves::crossings $times [figures::column $wave clk] $level]
    set releases [waves::crossings $times [figures::column $wave pd] $level]
    set d0 [figures::column $wave d0]
    set d1 [figures::column $wave d1]
    set rdy [figures::column $wave rdy]
    set changes [concat [waves::crossings $times $d0 $level] [waves::crossings $times $d1 $level]]

    # RELEASE
    set nominal [dict get $expect release_ns]
    set release [lindex [waves::within $releases [expr {$nominal - 1.0}] [expr {$nominal + 1.0}] 0] 0]
    if {$release eq ""} {
        error "pd does not fall near $nominal ns"
    }

    # FIRST CORRECT READ
    set wake ""
    for {set index 0} {$index < $reads} {incr index} {
        set nominal [expr {[dict get $expect read_edge_ns] + 10.0 * $index}]
        set edge [lindex [waves::within $edges [expr {$nominal - 1.0}] [expr {$nominal + 1.0}] 1] 0]
        if {$edge eq ""} {
            error "no rising clock edge near $nominal ns"
        }
        set sample [expr {$edge + $sample_ns}]
        set word [expr {2 * ([waves::sample $times $d1 $sample] > $level) + ([waves::sample $times $d0 $sample] > $level)}]
        set ready [expr {[waves::sample $times $rdy $sample] > $level}]
        if {!$ready || $word != $code} {
            continue
        }
        set moves [lsort -real [waves::within $changes $edge [expr {$edge + 10.0}]]]
        if {[llength $moves] == 0} {
            error "the read at $nominal ns leaves the outputs unchanged, so its time is unknown"
        }
        set wake [expr {[lindex $moves end] - $release}]
        break
    }

    # MARGIN OF THE FIRST READ
    set nominal [dict get $expect read_edge_ns]
    set sae [lindex [waves::within [waves::crossings $times [figures::column $wave xdut.sae] $level] \
        $nominal [expr {$nominal + 10.0}] 1] 0]
    if {$sae eq ""} {
        error "sae does not rise in the first read after the release"
    }
    set bd [waves::sample $times [figures::column $wave xdut.bd] $sae]
    set references [lmap name {rb0 rb1 rb2} {waves::sample $times [figures::column $wave xdut.$name] $sae}]
    set first_gap [tcl::mathfunc::min {*}[dict values [sense::gaps $code $bd $references]]]

    # POWER-DOWN
    set microamps 1e6
    set supply [expr {[dict get $values i_pd_supply] * $microamps}]
    set pin [expr {[dict get $values i_pd_pin] * $microamps}]
    figures::emit pd_ua [expr {$supply + $pin}]
    figures::emit pd_supply_ua $supply
    figures::emit pd_pin_ua $pin
    foreach part {wl ld bias cmp log} {
        figures::emit pd_${part}_ua [expr {[dict get $values i_pd_$part] * $microamps}]
    }
    figures::emit ibias_pin_v [dict get $values v_ibias]
    figures::emit vclamp_v [dict get $values vclamp]
    figures::emit vpb_v [dict get $values vpb]
    figures::emit vpb_wake_error_mv [expr {1000 * ([dict get $values vpb_woken] - [dict get $values vpb])}]
    figures::emit wake_gap_mv [expr {1000 * $first_gap}]

    if {$wake eq ""} {
        error "no correct read of code $code after the release"
    }
    figures::emit wake_ns $wake
}

if {[info script] eq $argv0} {
    figures::main measure_wake {
        measure_wake::measure {*}[figures::inputs $argv {wake_wave.txt wake_values.txt build/bench/wake_expect.txt}]
    }
}
