source [file join [file dirname [info script]] helpers.tcl]

set script scripts/stimulus.tcl
set pattern [file join $cases pattern.hex]

proc stimulus_run {pattern} {
    set folder [file join [temporaryDirectory] stimulus]
    file delete -force $folder
    lassign [run_script $::script $pattern $folder] code output
    return [list $code $output $folder]
}

proc expect_rows {folder {bench read}} {
    set rows {}
    foreach line [lrange [split [string trim [read_text [file join $folder ${bench}_expect.txt]]] "\n"] 1 end] {
        lappend rows $line
    }
    return $rows
}

proc relation {from to} {
    if {$from % 16 == $to % 16} {
        return column
    }
    if {($from % 16) / 4 == ($to % 16) / 4} {
        return group
    }
    return across
}

test stimulus-every-word "the 48 % parts of read and read2 read every word of the pattern" -body {
    lassign [stimulus_run $pattern] code output folder
    set words [split [string trim [read_text $pattern]] "\n"]
    set seen {}
    set wrong 0
    foreach row [concat [expect_rows $folder] [expect_rows $folder read2]] {
        lassign $row read edge duty address value
        if {$duty == 0.48} {
            lappend seen $address
        }
        if {$value != [lindex $words $address]} {
            incr wrong
        }
    }
    list $code [llength [lsort -unique $seen]] $wrong
} -result {0 256 0}

test stimulus-transitions "every code follows every code in the column, the group and across" -body {
    lassign [stimulus_run $pattern] code output folder
    set covered {}
    foreach bench {read read2} {
        set previous ""
        foreach row [expect_rows $folder $bench] {
            lassign $row read edge duty address value
            if {$previous ne ""} {
                lassign $previous from from_code
                lappend covered "[relation $from $address] $from_code $value"
            }
            set previous [list $address $value]
        }
    }
    llength [lsort -unique $covered]
} -result 48

test stimulus-timing "reads start at 60 ns, one a cycle, and end at 52 % duty" -body {
    lassign [stimulus_run $pattern] code output folder
    set rows [expect_rows $folder]
    list [lindex $rows 0 1] [lindex $rows 1 1] [lindex $rows end 2] [lindex $rows 0 2]
} -result {60.0 70.0 0.52 0.48}

proc pwl_times {text name} {
    set times {}
    set inside 0
    foreach line [split $text "\n"] {
        if {[string match "$name *" $line]} {
            set inside 1
            continue
        }
        if {$inside && $line eq "+ )"} {
            break
        }
        if {$inside} {
            lappend times [string trimright [lindex $line 1] n]
        }
    }
    return $times
}

# Falling clock edges against the breakpoints of vlatch, which must follow
# each of them at the given offsets and nowhere else
proc latch_check {text offsets} {
    set falls {}
    set index 0
    foreach {start end} [lrange [pwl_times $text vclk_source] 1 end] {
        if {$index % 2 == 1} {
            lappend falls [expr {($start + $end) / 2}]
        }
        incr index
    }
    set steps [lrange [pwl_times $text vlatch] 1 end]
    set wrong 0
    set position 0
    foreach fall $falls {
        foreach offset $offsets {
            set found [lindex $steps $position]
            if {$found eq "" || abs($found - ($fall + $offset)) > 1e-6} {
                incr wrong
            }
            incr position
        }
    }
    list [llength $falls] [expr {[llength $steps] - [llength $offsets] * [llength $falls]}] $wrong [lindex $steps 0]
}

# Widths of the edges of one PWL source, from the corner pairs after time 0
proc edge_widths {text name} {
    set widths {}
    foreach {start end} [lrange [pwl_times $text $name] 1 end] {
        lappend widths [format %.3f [expr {$end - $start}]]
    }
    lsort -unique $widths
}

test stimulus-latch-steps "four breakpoints 0.15 ns apart follow each falling clock edge of the read" -body {
    lassign [stimulus_run $pattern] code output folder
    set text [read_text [file join $folder read_stimulus.spice]]
    list $code {*}[latch_check $text {0.15 0.3 0.45 0.6}]
} -result {0 156 0 0 14.950}

test stimulus-latch-steps-wake "eight breakpoints 0.1 ns apart follow each falling clock edge of the wake" -body {
    lassign [stimulus_run $pattern] code output folder
    set text [read_text [file join $folder wake_stimulus.spice]]
    list $code {*}[latch_check $text {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7}]
} -result {0 14 0 0 14.800}

test stimulus-edges "addresses and clock move in 0.1 ns in both benches" -body {
    lassign [stimulus_run $pattern] code output folder
    set read [read_text [file join $folder read_stimulus.spice]]
    set wake [read_text [file join $folder wake_stimulus.spice]]
    list $code [edge_widths $read va0_source] [edge_widths $read va7_source] \
        [edge_widths $read vclk_source] [edge_widths $wake va0_source]
} -result {0 0.100 0.100 0.100 0.100}

proc wake_rows {folder} {
    lrange [split [string trim [read_text [file join $folder wake_expect.txt]]] "\n"] 1 end
}

proc csparam {text name} {
    if {![regexp -line "^\\.csparam $name = (\\S+)\$" $text -> value]} {
        error "no .csparam $name"
    }
    return $value
}

test stimulus-wake-reads "from the rdy edge at 50 ns the reads run through codes 1 2 0 3 on the lowest unused words" -body {
    lassign [stimulus_run $pattern] code output folder
    set words [split [string trim [read_text $pattern]] "\n"]
    set judged {}
    set edges {}
    set wrong 0
    foreach row [wake_rows $folder] {
        lassign $row read edge address value
        lappend edges $edge
        if {$value != [lindex $words $address]} {
            incr wrong
        }
        if {$edge >= 50 && $edge < 130} {
            lappend judged [format 0x%02x $address] $value
        }
    }
    list $code $wrong $judged [lindex $edges 0] [lindex $edges end] [llength $edges]
} -result {0 0 {0x00 1 0x03 2 0x02 0 0x01 3 0x04 1 0x0b 2 0x05 0 0x06 3} 10.0 130.0 13}

test stimulus-wake-every-edge "every edge reads a word of another code than the edge before, so rdy may rise at any of them" -body {
    lassign [stimulus_run $pattern] code output folder
    set codes [lmap row [wake_rows $folder] {lindex $row 3}]
    set repeats 0
    foreach previous [lrange $codes 0 end-1] next [lrange $codes 1 end] {
        if {$previous == $next} {
            incr repeats
        }
    }
    set addresses [lmap row [wake_rows $folder] {lindex $row 2}]
    list $repeats [lindex $codes 0] [llength [lsort -unique $addresses]]
} -result {0 1 13}

test stimulus-wake-release "pd falls release_offset after the edge at 10 ns, 8 ns unless the deck sets it" -body {
    lassign [stimulus_run $pattern] code output folder
    set text [read_text [file join $folder wake_stimulus.spice]]
    set times [pwl_times $text vpd_source]
    set points [lmap time [lrange $times 1 2] {expr [string map {release_offset 8.0} $time]}]
    regexp -line {^\.param release_offset = (\S+)$} $text -> offset
    list [format %.2f [expr {([lindex $points 0] + [lindex $points 1]) / 2 * 1e9}]] \
        [format %.2f [expr {([lindex $points 1] - [lindex $points 0]) * 1e9}]] \
        [string match "*release_offset*" [lindex $times 2]] $offset [csparam $text release_ns]
} -result {18.00 0.10 1 8.0 {{10.0+release_offset}}}

test stimulus-wake-stretch "pd rises after the spare read's sample, the clock stops one edge later and the run ends 210 ns after" -body {
    lassign [stimulus_run $pattern] code output folder
    set text [read_text [file join $folder wake_stimulus.spice]]
    set assert [csparam $text assert_ns]
    set stop [csparam $text stop_ns]
    regexp -line {^\.param t_stop = (\S+)n$} $text -> end
    set clock [pwl_times $text vclk_source]
    list [format %.1f [expr {$assert - 130.0}]] [format %.1f [expr {$stop - $assert}]] [format %.1f [expr {$end - $stop}]] \
        [csparam $text reads_end_ns] [lindex $clock end] [lindex [pwl_times $text vpd_source] end]
} -result {9.8 5.0 210.0 139.6 144.850 139.850}

test stimulus-wake-duty "the wake clock runs at 48 % duty from 10 ns with latch breakpoints after each fall" -body {
    lassign [stimulus_run $pattern] code output folder
    set text [read_text [file join $folder wake_stimulus.spice]]
    set clock [lrange [pwl_times $text vclk_source] 1 end]
    set highs {}
    foreach {rise_start rise_end fall_start fall_end} $clock {
        lappend highs [format %.2f [expr {($fall_start + $fall_end - $rise_start - $rise_end) / 2}]]
    }
    list [lindex $clock 0] [lsort -unique $highs] [llength $highs] \
        [expr {[llength [pwl_times $text vlatch]] - 1}]
} -result {9.950 4.80 14 112}

test stimulus-no-zero-group "the qualification run refuses contents without an all-zero group" -body {
    set words {}
    for {set n 0} {$n < 256} {incr n} {
        lappend words [expr {($n + $n / 16) % 4}]
    }
    set path [write_temp plain.hex [join $words "\n"]\n]
    set folder [file join [temporaryDirectory] stimulus]
    lassign [run_script $script --full $path $folder] code output
    list $code [string match "*no group of four code 0 words*" $output]
} -result {1 1}

test stimulus-any-contents "contents of code 0 alone give both benches and list what they lack" -body {
    lassign [stimulus_run [file join $cases contents_zero.hex]] code output folder
    set rows [concat [expect_rows $folder] [expect_rows $folder read2]]
    set coverage [read_text [file join $folder coverage.txt]]
    set wake [read_text [file join $folder wake_expect.txt]]
    list $code [llength $rows] [lsort -unique [lmap row $rows {lindex $row 4}]] \
        [string match "*no column transition from code 0 to code 3*" $coverage] \
        [string match "*no word of code 3 for the wake reads*" $output] \
        [string match "*too few words*" $output] [llength [split [string trim $wake] "\n"]] \
        [file exists [file join $folder read_stimulus.spice]] [file exists [file join $folder read2_stimulus.spice]] [file exists [file join $folder wake_stimulus.spice]]
} -result {0 267 0 1 1 0 14 1 1 1}

test stimulus-full-zero "the qualification run refuses contents of code 0 alone" -body {
    set folder [file join [temporaryDirectory] stimulus]
    lassign [run_script $script --full [file join $cases contents_zero.hex] $folder] code output
    list $code [string match "*does not cover every case*" $output]
} -result {1 1}

test stimulus-full-pattern "the qualification pattern covers every case" -body {
    set folder [file join [temporaryDirectory] stimulus]
    lassign [run_script $script --full $pattern $folder] code output
    list $code [string trim [lindex [split [read_text [file join $folder coverage.txt]] "\n"] 1]]
} -result {0 {every case is covered}}

test stimulus-bad-pattern "a short pattern fails with its line" -body {
    lassign [stimulus_run [write_temp short.hex "0\n1\n2\n"]] code output folder
    list $code [string match "*:3: file ends after 3 words*" $output]
} -result {1 1}

cleanupTests
