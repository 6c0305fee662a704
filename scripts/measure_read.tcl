set here [file dirname [info script]]
source [file join $here lib figures.tcl]
source [file join $here lib waves.tcl]
source [file join $here lib sense.tcl]

namespace eval measure_read {
    variable sample_ns 9.5     ;# data is sampled just before the next edge
    variable edge_window_ns 1.0
    variable start_ns 0.05     ;# precharged start, just before the rising edge
}

proc measure_read::column {table name} {
    return [figures::column $table $name]
}

# The wordline columns of the heaviest group, which the stimulus saves
proc measure_read::wordline_columns {table} {
    set data {}
    set reference {}
    foreach name [dict keys $table] {
        if {[regexp {^xdut\.wl(\d+)_(\d+)$} $name -> row group]} {
            lappend data $name $row $group
        } elseif {[regexp {^xdut\.wlr(\d+)$} $name]} {
            lappend reference $name
        }
    }
    if {[llength $data] != 3 || [llength $reference] != 1} {
        error "the waveforms must hold one data and one reference wordline"
    }
    return [list {*}$data [lindex $reference 0]]
}

proc measure_read::first {list} {
    if {[llength $list] == 0} {
        return ""
    }
    return [lindex $list 0]
}

proc measure_read::last {list} {
    if {[llength $list] == 0} {
        return ""
    }
    return [lindex $list end]
}

proc measure_read::measure {wave_path values_path expect_path} {
    variable sample_ns
    variable edge_window_ns
    variable start_ns

    set values [figures::read_values $values_path]
    figures::require $values vdd i_wl i_ld i_bias i_cmp i_log p_pin v_ibias window_ns
    set vdd [dict get $values vdd]
    set level [expr {$vdd / 2.0}]

    set expect [figures::read_table $expect_path]
    foreach name {read edge_ns duty address code} {
        figures::column $expect $name
    }

    set wave [figures::read_table $wave_path]
    set times [column $wave time]
    set time_scale 1e9
    set times [lmap time $times {expr {$time * $time_scale}}]
    lassign [wordline_columns $wave] wordline zero_row zero_group reference_wordline

    set edges [waves::crossings $times [column $wave clk] $level]
    foreach name {d0 d1 xdut.sae xdut.done xdut.pre xdut.xreadchan.t0 xdut.xreadchan.t1 xdut.xreadchan.t2 rdy} {
        set cross($name) [waves::crossings $times [column $wave $name] $level]
    }
    set cross(wordline) [waves::crossings $times [column $wave $wordline] $level]
    set bd [column $wave xdut.bd]
    set references [list [column $wave xdut.rb0] [column $wave xdut.rb1] [column $wave xdut.rb2]]
    set nodes [dict create bd $bd rb0 [lindex $references 0] rb1 [lindex $references 1] rb2 [lindex $references 2]]
    foreach name [dict keys $nodes] {
        set starts($name) {}
    }
    foreach name {rb0 rb1 rb2} {
        set sensed($name) {}
    }
    set loads {bd 0 1 2}
    foreach load $loads {
        set drain($load) [column $wave xdut.xreadchan.xload$load.ld]
        set drains($load) {}
    }
    set cross(wordline80) [waves::crossings $times [column $wave $wordline] [expr {0.8 * $vdd}]]

    set errors 0
    set access(main) {}
    set access(tail) {}
    set sae_delays {}
    set latch_delays {}
    set output_delays {}
    set wordline_delays {}
    set done_to_pre {}
    set levels {}
    set gaps {}
    set missing_done 0

    foreach index [column $expect read] nominal [column $expect edge_ns] duty [column $expect duty] \
            address [column $expect address] code [column $expect code] {
        set edge [first [waves::within $edges [expr {$nominal - $edge_window_ns}] [expr {$nominal + $edge_window_ns}] 1]]
        if {$edge eq ""} {
            error "read $index: no rising clock edge near $nominal ns"
        }
        set end [expr {$edge + 10.0}]
        dict for {name node} $nodes {
            lappend starts($name) [waves::sample $times $node [expr {$edge - $start_ns}]]
        }
        set fall [first [waves::within $edges $edge $end 0]]
        if {$fall eq ""} {
            error "read $index: no falling clock edge"
        }

        # DATA
        set sample [expr {$edge + $sample_ns}]
        set d0 [expr {[waves::sample $times [column $wave d0] $sample] > $level}]
        set d1 [expr {[waves::sample $times [column $wave d1] $sample] > $level}]
        set ready [expr {[waves::sample $times [column $wave rdy] $sample] > $level}]
        if {!$ready} {
            incr errors 2
        } else {
            incr errors [expr {($d0 != ($code & 1)) + ($d1 != (($code >> 1) & 1))}]
        }

        set data_change [last [lsort -real [concat \
            [waves::within $cross(d0) $edge $end] [waves::within $cross(d1) $edge $end]]]]
        if {$data_change ne ""} {
            lappend access([expr {$duty > 0.5 ? "tail" : "main"}]) [expr {$data_change - $edge}]
        }

        # SENSE AND LATCH
        set sae [first [waves::within $cross(xdut.sae) $fall $end 1]]
        if {$sae eq ""} {
            error "read $index: sae never rises"
        }
        lappend sae_delays [expr {$sae - $fall}]
        set done [first [waves::within $cross(xdut.done) $sae $end 1]]
        if {$done eq ""} {
            incr missing_done
        } else {
            lappend latch_delays [expr {$done - $sae}]
            set precharge [first [waves::within $cross(xdut.pre) [expr {$edge + 0.5}] $end 1]]
            if {$precharge ne ""} {
                lappend done_to_pre [expr {$precharge - $done}]
            }
        }
        set latch_change [last [lsort -real [concat \
            [waves::within $cross(xdut.xreadchan.t0) $sae $end] \
            [waves::within $cross(xdut.xreadchan.t1) $sae $end] \
            [waves::within $cross(xdut.xreadchan.t2) $sae $end]]]]
        if {$latch_change ne "" && $data_change ne "" && $data_change > $latch_change} {
            lappend output_delays [expr {$data_change - $latch_change}]
        }

        # WORDLINE OF THE HEAVIEST GROUP
        if {$address / 16 == $zero_row && ($address % 16) / 4 == $zero_group} {
            set rise [first [waves::within $cross(wordline) $edge $end 1]]
            if {$rise eq ""} {
                error "read $index: the wordline of word $address never rises"
            }
            lappend wordline_delays [expr {$rise - $edge}]
            set high [first [waves::within $cross(wordline80) $edge $end 1]]
            if {$high eq ""} {
                error "read $index: the wordline of word $address never reaches 80 %"
            }
            foreach load $loads {
                lappend drains($load) [waves::sample $times $drain($load) $high]
            }
        }

        # NODES AT THE SENSE INSTANT
        set node [waves::sample $times $bd $sae]
        set at_sense [lmap reference $references {waves::sample $times $reference $sae}]
        lappend levels $node
        lappend gaps {*}[dict values [sense::gaps $code $node $at_sense]]
        foreach name {rb0 rb1 rb2} value $at_sense {
            lappend sensed($name) $value
        }
    }

    # POWER
    set microwatts 1e6
    set parts [dict create \
        wl [expr {$vdd * [dict get $values i_wl] * $microwatts}] \
        ld [expr {$vdd * [dict get $values i_ld] * $microwatts}] \
        bias [expr {$vdd * [dict get $values i_bias] * $microwatts}] \
        cmp [expr {$vdd * [dict get $values i_cmp] * $microwatts}] \
        log [expr {$vdd * [dict get $values i_log] * $microwatts}] \
        pin [expr {[dict get $values p_pin] * $microwatts}]]
    set total 0.0
    dict for {name power} $parts {
        set total [expr {$total + $power}]
    }

    set bitline_maxima {}
    dict for {name value} $values {
        if {[string match bl_max_* $name]} {
            lappend bitline_maxima $value
        }
    }

    figures::emit errors $errors %d
    figures::emit reads [llength [column $expect read]] %d
    set all_access [concat $access(main) $access(tail)]
    if {[llength $all_access] == 0} {
        puts "note: no access time, because d0 and d1 never change in this run"
    } else {
        figures::emit access_ns [figures::worst_max $all_access]
    }
    if {[llength $access(main)] > 0} {
        figures::emit access_main_ns [figures::worst_max $access(main)]
    }
    if {[llength $access(tail)] > 0} {
        figures::emit access_tail_ns [figures::worst_max $access(tail)]
    }
    figures::emit power_uw $total
    dict for {name power} $parts {
        figures::emit power_${name}_uw $power
    }
    if {[llength $wordline_delays] > 0} {
        figures::emit wordline_ns [figures::worst_max $wordline_delays]
    }
    figures::emit sae_ns [figures::worst_max $sae_delays]
    figures::emit missing_done $missing_done %d
    if {[llength $latch_delays] > 0} {
        figures::emit latch_ns [figures::worst_max $latch_delays]
    }
    if {[llength $done_to_pre] > 0} {
        figures::emit done_to_pre_ns [figures::worst_min $done_to_pre]
    }
    if {[llength $output_delays] > 0} {
        figures::emit output_ns [figures::worst_max $output_delays]
    }
    figures::emit level_min_v [figures::worst_min $levels]
    foreach name {rb0 rb1 rb2} {
        figures::emit sense_${name}_min_v [figures::worst_min $sensed($name)]
        figures::emit sense_${name}_max_v [figures::worst_max $sensed($name)]
    }
    if {[llength $drains(bd)] > 0} {
        foreach load $loads name {bd rb0 rb1 rb2} {
            figures::emit drain_${name}_max_v [figures::worst_max $drains($load)]
        }
    }
    foreach name {bd rb0 rb1 rb2} {
        figures::emit start_${name}_min_v [figures::worst_min $starts($name)]
        figures::emit start_${name}_max_v [figures::worst_max $starts($name)]
    }
    figures::emit read_gap_min_mv [expr {1000 * [figures::worst_min $gaps]}]
    if {[llength $bitline_maxima] > 0} {
        figures::emit bl_max_v [figures::worst_max $bitline_maxima]
    }
    figures::emit ibias_pin_v [dict get $values v_ibias]
}

# --expect FILE reads the run folder's waveform and values against another
# read order's contents (read2 reads the second half of the pattern).
if {[info script] eq $argv0} {
    figures::main measure_read {
        set names {read_wave.txt read_values.txt build/bench/read_expect.txt}
        set arguments $argv
        if {[lindex $arguments 0] eq "--expect"} {
            if {[llength $arguments] != 2} {
                error "usage: --expect FILE"
            }
            lset names 2 [lindex $arguments 1]
            set arguments {}
        }
        measure_read::measure {*}[figures::inputs $arguments $names]
    }
}
