set here [file dirname [info script]]
source [file join $here lib figures.tcl]
source [file join $here lib waves.tcl]
source [file join $here lib sense.tcl]

namespace eval measure_wake {
    variable sample_ns 9.5
    variable reads 8       ;# judged from the edge that raises rdy
}

# Every read of the expected list that the run samples: its clock edge,
# sample time, code, rdy and word at the sample
proc measure_wake::launched {expect times wave level} {
    variable sample_ns

    set edges [waves::crossings $times [figures::column $wave clk] $level]
    set d0 [figures::column $wave d0]
    set d1 [figures::column $wave d1]
    set rdy [figures::column $wave rdy]
    set end [lindex $times end]

    set result {}
    foreach nominal [figures::column $expect edge_ns] code [figures::column $expect code] {
        if {$nominal + $sample_ns > $end} {
            break
        }
        set edge [lindex [waves::within $edges [expr {$nominal - 1.0}] [expr {$nominal + 1.0}] 1] 0]
        if {$edge eq ""} {
            error "no rising clock edge near $nominal ns"
        }
        set sample [expr {$edge + $sample_ns}]
        if {$sample > $end} {
            break
        }
        set word [expr {2 * ([waves::sample $times $d1 $sample] > $level) + ([waves::sample $times $d0 $sample] > $level)}]
        set ready [expr {[waves::sample $times $rdy $sample] > $level}]
        lappend result [dict create edge $edge sample $sample code [expr {int($code)}] word $word ready $ready]
    }
    return $result
}

proc measure_wake::measure {wave_path values_path expect_path power_down} {
    variable reads

    set values [figures::read_values $values_path]
    figures::require $values vdd release_ns
    if {$power_down} {
        figures::require $values i_pd_supply i_pd_pin i_pd_wl i_pd_ld i_pd_bias i_pd_cmp i_pd_log \
            v_ibias vclamp vpb
    }
    set expect [figures::read_table $expect_path]
    set level [expr {[dict get $values vdd] / 2.0}]

    set wave [figures::read_table $wave_path]
    set times [lmap time [figures::column $wave time] {expr {$time * 1e9}}]

    # RELEASE
    set nominal [dict get $values release_ns]
    set releases [waves::crossings $times [figures::column $wave pd] $level]
    set release [lindex [waves::within $releases [expr {$nominal - 1.0}] [expr {$nominal + 1.0}] 0] 0]
    if {$release eq ""} {
        error "pd does not fall near $nominal ns"
    }

    # RDY EDGE
    # The first read sampled with rdy high, wherever the wake count put it
    set all [launched $expect $times $wave $level]
    set first ""
    for {set index 0} {$index < [llength $all]} {incr index} {
        if {[dict get [lindex $all $index] ready]} {
            set first $index
            break
        }
    }
    if {$first eq ""} {
        error "rdy is low at the sample of every read"
    }
    set judged [lrange $all $first [expr {$first + $reads - 1}]]
    if {[llength $judged] < $reads} {
        error "the run samples [llength $judged] reads from the rdy edge at\
            [format %.1f [dict get [lindex $all $first] edge]] ns, not $reads"
    }

    # WRONG READS
    set right {}
    foreach read $judged {
        lappend right [expr {[dict get $read ready] && [dict get $read word] == [dict get $read code]}]
    }
    set wrong [expr {$reads - [tcl::mathop::+ {*}$right]}]

    # WAKE TIME
    # From the first read that is right and stays right through the last one.
    # When that read leaves the outputs where a wrong read before it put them,
    # its sample is the latest time they can have become valid.
    set settled $reads
    while {$settled > 0 && [lindex $right $settled-1]} {
        incr settled -1
    }
    set wake ""
    if {$settled < $reads} {
        set read [lindex $judged $settled]
        set moves {}
        foreach name {d0 d1} {
            set changes [waves::crossings $times [figures::column $wave $name] $level]
            lappend moves {*}[waves::within $changes [dict get $read edge] [dict get $read sample]]
        }
        set moves [lsort -real $moves]
        set valid [expr {[llength $moves] > 0 ? [lindex $moves end] : [dict get $read sample]}]
        set wake [expr {$valid - $release}]
    }

    # MARGIN AT THE SENSE INSTANT
    set rises [waves::crossings $times [figures::column $wave xdut.sae] $level]
    set bd [figures::column $wave xdut.bd]
    set references [lmap name {rb0 rb1 rb2} {figures::column $wave xdut.$name}]
    set gaps {}
    foreach read $judged {
        set sae [lindex [waves::within $rises [dict get $read edge] [dict get $read sample] 1] 0]
        if {$sae eq ""} {
            if {[dict get $read ready]} {
                error "sae does not rise in the read at [format %.1f [dict get $read edge]] ns"
            }
            continue
        }
        set levels [lmap column $references {waves::sample $times $column $sae}]
        lappend gaps {*}[dict values [sense::gaps [dict get $read code] [waves::sample $times $bd $sae] $levels]]
    }

    figures::emit wrong_reads $wrong %d
    figures::emit wake_gap_mv [expr {1000 * [figures::worst_min $gaps]}]

    # POWER-DOWN
    if {$power_down} {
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
    }

    if {$wake eq ""} {
        error "the eighth read from the rdy edge is wrong, so no read stays right"
    }
    figures::emit wake_ns $wake
}

# The release bench stops before pd is asserted again, so --release leaves
# the power-down figures out and reads that bench's files.
if {[info script] eq $argv0} {
    figures::main measure_wake {
        set power_down [expr {[lindex $argv 0] ne "--release"}]
        set arguments [expr {$power_down ? $argv : [lrange $argv 1 end]}]
        set bench [expr {$power_down ? "wake" : "release"}]
        measure_wake::measure {*}[figures::inputs $arguments \
            [list ${bench}_wave.txt ${bench}_values.txt build/bench/wake_expect.txt]] $power_down
    }
}
