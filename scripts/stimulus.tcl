source [file join [file dirname [info script]] gen_array.tcl]

namespace eval stimulus {
    variable period_ns 10.0
    variable edge_ns 0.1          ;# 10 to 90 % of every input edge
    variable latch_offsets_ns {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7}  ;# after each falling clock edge
    variable read_latch_offsets_ns {0.15 0.3 0.45 0.6}
    variable setup_ns 8.0         ;# addresses change 2 ns after the edge before
    variable first_edge 6         ;# pd released after edge 2, rdy rises at edge 6
    variable release_edge 2
    variable duty_main 0.48       ;# least settling time
    variable duty_tail 0.52       ;# latest sense enable
    variable columns 16
    variable group_width 4
    variable gaps {}              ;# cases the contents cannot give
}

proc stimulus::gap {text} {
    variable gaps
    if {$text ni $gaps} {
        lappend gaps $text
    }
}

# READ ORDER
proc stimulus::relation {from to} {
    variable columns
    variable group_width
    set column_from [expr {$from % $columns}]
    set column_to [expr {$to % $columns}]
    if {$column_from == $column_to} {
        return column
    }
    if {$column_from / $group_width == $column_to / $group_width} {
        return group
    }
    return across
}

# Every word once, in an order that puts every code after every other code
# in the same column, in another column of the group and in another group.
# The choice is greedy and deterministic; transitions still missing at the
# end are appended as extra reads, and those the contents lack are noted.
proc stimulus::main_order {words} {
    set needed [dict create]
    foreach kind {column group across} {
        foreach from {0 1 2 3} {
            foreach to {0 1 2 3} {
                dict set needed "$kind $from $to" 1
            }
        }
    }

    set unvisited [dict create]
    for {set address 0} {$address < [llength $words]} {incr address} {
        dict set unvisited $address 1
    }

    set current 0
    set order [list $current]
    dict unset unvisited $current
    while {[dict size $unvisited] > 0} {
        set next ""
        dict for {address _} $unvisited {
            set key "[relation $current $address] [lindex $words $current] [lindex $words $address]"
            if {[dict exists $needed $key]} {
                set next $address
                break
            }
        }
        if {$next eq ""} {
            set next [lindex [dict keys $unvisited] 0]
        }
        dict unset needed "[relation $current $next] [lindex $words $current] [lindex $words $next]"
        dict unset unvisited $next
        lappend order $next
        set current $next
    }

    foreach key [dict keys $needed] {
        if {![dict exists $needed $key]} {
            continue
        }
        lassign $key kind from to
        set pair [find_pair $words $current $kind $from $to]
        if {$pair eq ""} {
            gap "no $kind transition from code $from to code $to"
            continue
        }
        foreach address $pair {
            dict unset needed "[relation $current $address] [lindex $words $current] [lindex $words $address]"
            lappend order $address
            set current $address
        }
    }
    return $order
}

# Two reads: a word of code from, then one of code to in the given relation,
# or none when the contents hold no such pair
proc stimulus::find_pair {words current kind from to} {
    set size [llength $words]
    for {set first 0} {$first < $size} {incr first} {
        if {[lindex $words $first] != $from} {
            continue
        }
        for {set second 0} {$second < $size} {incr second} {
            if {$second != $first && [lindex $words $second] == $to
                    && [relation $first $second] eq $kind} {
                if {$first == $current} {
                    return [list $second]
                }
                return [list $first $second]
            }
        }
    }
    return {}
}

# Every ordered pair of codes in one column, as a de Bruijn sequence, then
# the heaviest group next to the highest code in another group both ways.
proc stimulus::tail_order {words} {
    variable columns

    set column [busiest_column $words 0]
    set by_code [dict create]
    for {set row 0} {$row < [llength $words] / $columns} {incr row} {
        set address [expr {$row * $columns + $column}]
        dict lappend by_code [lindex $words $address] $address
    }
    set order {}
    foreach code {0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0} {
        if {![dict exists $by_code $code]} {
            continue
        }
        lappend order [lindex [dict get $by_code $code] 0]
    }
    foreach code {0 1 2 3} {
        if {![dict exists $by_code $code]} {
            gap "column $column holds no code $code"
        }
    }

    set heavy [heaviest_group $words]
    set high [highest_across $words $heavy]
    if {[lindex $words $high] != 3} {
        gap "no code 3 outside the group at word $heavy"
    }
    lappend order $heavy $high [expr {$heavy + 1}] $high [expr {$heavy + 3}]
    return $order
}

# The word of the highest code in another group, the first one on a tie
proc stimulus::highest_across {words group_start} {
    set best ""
    for {set address 0} {$address < [llength $words]} {incr address} {
        if {[relation $address $group_start] ne "across"} {
            continue
        }
        if {$best eq "" || [lindex $words $address] > [lindex $words $best]} {
            set best $address
        }
    }
    return $best
}

# The column holding the most words of one code
proc stimulus::busiest_column {words code} {
    variable columns
    set best 0
    set best_count -1
    for {set column 0} {$column < $columns} {incr column} {
        set count 0
        for {set address $column} {$address < [llength $words]} {incr address $columns} {
            if {[lindex $words $address] == $code} {
                incr count
            }
        }
        if {$count > $best_count} {
            set best $column
            set best_count $count
        }
    }
    return $best
}

# The first word of the row group with the most code 0 words, the widest
# cells, whose local wordline carries the heaviest load
proc stimulus::heaviest_group {words} {
    variable group_width
    set best 0
    set best_count -1
    for {set address 0} {$address < [llength $words]} {incr address $group_width} {
        set count [llength [lsearch -all -exact [lrange $words $address [expr {$address + $group_width - 1}]] 0]]
        if {$count > $best_count} {
            set best $address
            set best_count $count
        }
    }
    if {$best_count < $group_width} {
        gap "no group of four code 0 words in one row"
    }
    return $best
}

# WAVEFORMS
proc stimulus::level {bit} {
    return [expr {$bit ? "{vdd}" : "0"}]
}

proc stimulus::point {time shift} {
    if {[string is double -strict $time]} {
        return [format %.3fn [expr {$time + $shift}]]
    }
    return [format "{(%s%+.3f)*1e-9}" $time $shift]
}

# A PWL source that holds its level and moves with a full edge at each change.
# changes is a list of time (ns, 50 % point) and new value, in time order.
# A time may also be an expression of deck parameters in ns, which the deck
# evaluates, so the caller must keep the order for every value it allows.
proc stimulus::pwl {name node initial changes} {
    variable edge_ns
    set half [expr {$edge_ns / 2}]
    set points [list 0 [level $initial]]
    set value $initial
    foreach {time next} $changes {
        if {$next == $value} {
            continue
        }
        lappend points [point $time -$half] [level $value]
        lappend points [point $time $half] [level $next]
        set value $next
    }
    set lines [list "$name $node 0 pwl("]
    foreach {time voltage} $points {
        lappend lines "+ $time $voltage"
    }
    lappend lines "+ )"
    return [join $lines "\n"]
}

# Clock edges as time and value pairs; cycles is a list of start time and duty
proc stimulus::clock_changes {cycles} {
    variable period_ns
    set changes {}
    foreach {start duty} $cycles {
        lappend changes $start 1 [expr {$start + $duty * $period_ns}] 0
    }
    return $changes
}

proc stimulus::address_changes {reads} {
    variable setup_ns
    set changes {}
    foreach {edge address} $reads {
        lappend changes [expr {$edge - $setup_ns}] $address
    }
    return $changes
}

proc stimulus::bit_changes {changes bit} {
    set result {}
    foreach {time address} $changes {
        lappend result $time [expr {($address >> $bit) & 1}]
    }
    return $result
}

# Breakpoints after each falling clock edge, where sae fires, by default every
# 0.1 ns for 0.7 ns, and in the read bench every 0.15 ns up to 0.6 ns, the
# widest spacing tried on the offset bench at ff_hot, where no run stopped.
# Trapezoidal steps of tens of ps through the extracted latches' regeneration
# sometimes end in a Newton iterate that the kit's OSDI models turn to NaN, and
# ngspice restarts a rejected step from that iterate, so the run stops with
# 'timestep too small'. The breakpoints restart the step there at first order.
# The source drives nothing.
proc stimulus::latch_steps {clock {offsets {}}} {
    variable latch_offsets_ns
    if {[llength $offsets] == 0} {
        set offsets $latch_offsets_ns
    }
    set lines [list "vlatch latch 0 pwl("]
    lappend lines "+ 0 0"
    foreach {time value} $clock {
        if {$value} {
            continue
        }
        set step 0
        foreach offset $offsets {
            lappend lines [format "+ %.3fn %d" [expr {$time + $offset}] [expr {$step % 2}]]
            incr step
        }
    }
    lappend lines "+ )"
    return [join $lines "\n"]
}

proc stimulus::sources {clock pd reads initial_address stop_ns {latch_offsets {}}} {
    set lines {}
    lappend lines [pwl vclk_source clk_source 0 $clock]
    lappend lines [latch_steps $clock $latch_offsets]
    lappend lines [pwl vpd_source pd_source 1 $pd]
    set changes [address_changes $reads]
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend lines [pwl va${bit}_source a${bit}_source [expr {($initial_address >> $bit) & 1}] \
            [bit_changes $changes $bit]]
    }
    lappend lines ".param t_stop = [format %.1fn $stop_ns]"
    lappend lines ".csparam t_stop = {t_stop}"
    return [join $lines "\n"]
}

proc stimulus::write_file {path header body} {
    set channel [open $path w]
    puts $channel $header
    puts $channel $body
    close $channel
}

# READ BENCH
# The main reads are split between two benches, read and read2, so that no
# run takes more than about half of the whole read. read2 starts with the
# last word of the first half, so the order keeps every transition, and only
# read carries the 52 % tail.
proc stimulus::read_bench {words source folder} {
    set main [main_order $words]
    set tail [tail_order $words]
    set half [expr {[llength $main] / 2}]
    read_part $words [lrange $main 0 $half-1] $tail $source [file join $folder read]
    read_part $words [lrange $main $half-1 end] {} $source [file join $folder read2]
}

# One read bench: the wake count, the main reads at 48 % duty, then the
# tail at 52 %. prefix names its stimulus and expect files.
proc stimulus::read_part {words main tail source prefix} {
    variable period_ns
    variable first_edge
    variable release_edge
    variable duty_main
    variable duty_tail
    variable read_latch_offsets_ns

    set count [expr {[llength $main] + [llength $tail]}]
    set last_edge [expr {$first_edge + $count}]

    set cycles {}
    for {set edge 1} {$edge <= $last_edge} {incr edge} {
        set duty [expr {$edge - $first_edge < [llength $main] ? $duty_main : $duty_tail}]
        lappend cycles [expr {$edge * $period_ns}] $duty
    }
    set pd [list [expr {$release_edge * $period_ns + 0.3}] 0]

    set reads {}
    set expect [list "read edge_ns duty address code"]
    set index 0
    foreach address [concat $main $tail] {
        set edge [expr {($first_edge + $index) * $period_ns}]
        set duty [expr {$index < [llength $main] ? $duty_main : $duty_tail}]
        lappend reads $edge $address
        lappend expect "$index $edge $duty $address [lindex $words $address]"
        incr index
    }

    # The heaviest group's wordlines, which the bench keeps
    variable columns
    variable group_width
    set heavy [heaviest_group $words]
    set row [expr {$heavy / $columns}]
    set group [expr {($heavy % $columns) / $group_width}]
    set probes ".save v(xdut.wl${row}_$group) v(xdut.wlr$row)"

    # Power is taken over the main reads, where every cycle is a read
    set first_ns [expr {$first_edge * $period_ns}]
    set main_ns [expr {($first_edge + [llength $main]) * $period_ns}]
    append probes "\n.param t_first = ${first_ns}n t_main = ${main_ns}n"
    append probes "\n.csparam t_first = {t_first}\n.csparam t_main = {t_main}"

    set header "* Read bench inputs, generated by scripts/stimulus.tcl from $source"
    write_file ${prefix}_stimulus.spice $header \
        [sources [clock_changes $cycles] $pd $reads [lindex $main 0] [expr {($last_edge + 1) * $period_ns}] \
            $read_latch_offsets_ns]\n$probes
    write_file ${prefix}_expect.txt [join $expect "\n"] ""
}

# WAKE BENCH
# The lowest word of a code that no read has taken yet. Contents short of
# that code give a word already read, or any word when they lack the code.
proc stimulus::unused_word {words code used} {
    set taken ""
    for {set address 0} {$address < [llength $words]} {incr address} {
        if {[lindex $words $address] != $code} {
            continue
        }
        if {$address ni $used} {
            return $address
        }
        if {$taken eq ""} {
            set taken $address
        }
    }
    if {$taken ne ""} {
        gap "too few words of code $code for the wake reads"
        return $taken
    }
    gap "no word of code $code for the wake reads"
    for {set address 0} {$address < [llength $words]} {incr address} {
        if {$address ni $used} {
            return $address
        }
    }
    return 0
}

# The operating point is powered down with the clock low. pd falls
# release_offset ns after edge 1 (a deck parameter), so rdy rises at edge 5.
# The eight reads from there run through codes 1 2 0 3 twice, so that each
# one moves d0 or d1. Every edge carries a read of that cycle of codes, and a
# spare read follows the eighth, so the stimulus still holds when rdy rises
# an edge early or late.
proc stimulus::wake_bench {words source folder} {
    variable period_ns
    variable duty_main

    set release_edge 1
    set ready_edge [expr {$release_edge + 4}]
    set judged 8
    set last_edge [expr {$ready_edge + $judged}]
    set stop_edge [expr {$last_edge + 1}]
    set cycle {1 2 0 3}

    # ADDRESSES
    # The judged reads and the spare take the lowest words of their codes
    set used {}
    set addresses [dict create]
    set edges {}
    for {set edge $ready_edge} {$edge <= $last_edge} {incr edge} {
        lappend edges $edge
    }
    for {set edge 1} {$edge < $ready_edge} {incr edge} {
        lappend edges $edge
    }
    foreach edge $edges {
        set code [lindex $cycle [expr {($edge - $ready_edge) % [llength $cycle]}]]
        set address [unused_word $words $code $used]
        lappend used $address
        dict set addresses $edge $address
    }

    set reads {}
    set expect [list "read edge_ns address code"]
    for {set edge 1} {$edge <= $last_edge} {incr edge} {
        set address [dict get $addresses $edge]
        lappend reads [expr {$edge * $period_ns}] $address
        lappend expect "$edge [expr {$edge * $period_ns}] $address [lindex $words $address]"
    }

    # CLOCK AND PD
    # pd is asserted after the spare read's sample, 0.2 ns before the last
    # clock edge, and the clock stops after that edge. The run ends 210 ns
    # after the stop, so that the deck can average the power-down current
    # over 150 ns from 60 ns after the stop.
    set cycles {}
    for {set edge 1} {$edge <= $stop_edge} {incr edge} {
        lappend cycles [expr {$edge * $period_ns}] $duty_main
    }
    set release [format "%.1f+release_offset" [expr {$release_edge * $period_ns}]]
    set assert_ns [expr {$last_edge * $period_ns + 9.8}]
    set stop_ns [expr {$stop_edge * $period_ns + $duty_main * $period_ns}]
    set pd [list $release 0 $assert_ns 1]

    set times [list \
        ".param release_offset = 8.0" \
        ".csparam release_ns = {$release}" \
        ".csparam assert_ns = $assert_ns" \
        ".csparam stop_ns = $stop_ns" \
        ".csparam reads_end_ns = [expr {$last_edge * $period_ns + 9.6}]"]

    set header "* Wake bench inputs, generated by scripts/stimulus.tcl from $source"
    write_file [file join $folder wake_stimulus.spice] $header \
        [sources [clock_changes $cycles] $pd $reads [dict get $addresses 1] [expr {$stop_ns + 210.0}]]\n[join $times "\n"]
    write_file [file join $folder wake_expect.txt] [join $expect "\n"] ""
}

# Any valid contents give both benches. The qualification pattern must
# cover every case (--full); for other contents the missing ones are listed.
proc stimulus::main {arguments} {
    variable gaps
    set full [expr {[lindex $arguments 0] eq "--full"}]
    if {$full} {
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] != 2} {
        error "usage: tclsh scripts/stimulus.tcl ?--full? PATTERN.hex OUTDIR"
    }
    lassign $arguments source folder
    set words [gen_array::read_pattern $source]
    file mkdir $folder
    read_bench $words $source $folder
    wake_bench $words $source $folder

    if {$full && [llength $gaps] > 0} {
        error "$source does not cover every case: [join $gaps {; }]"
    }
    set lines {}
    foreach text $gaps {
        lappend lines $text
        puts "stimulus: not covered: $text"
    }
    if {[llength $lines] == 0} {
        set lines [list "every case is covered"]
    }
    write_file [file join $folder coverage.txt] \
        "* Cases that $source cannot give, written by scripts/stimulus.tcl" [join $lines "\n"]
}

if {[info script] eq $argv0} {
    if {[catch {stimulus::main $argv} message]} {
        puts stderr "stimulus: $message"
        exit 1
    }
}
