source [file join [file dirname [info script]] helpers.tcl]

set script scripts/stimulus.tcl
set pattern [file join $cases pattern.hex]

proc stimulus_run {pattern} {
    set folder [file join [temporaryDirectory] stimulus]
    file delete -force $folder
    lassign [run_script $::script $pattern $folder] code output
    return [list $code $output $folder]
}

proc expect_rows {folder} {
    set rows {}
    foreach line [lrange [split [string trim [read_text [file join $folder read_expect.txt]]] "\n"] 1 end] {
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

test stimulus-every-word "the 48 % part reads every word of the pattern" -body {
    lassign [stimulus_run $pattern] code output folder
    set words [split [string trim [read_text $pattern]] "\n"]
    set seen {}
    set wrong 0
    foreach row [expect_rows $folder] {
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
    set previous ""
    foreach row [expect_rows $folder] {
        lassign $row read edge duty address value
        if {$previous ne ""} {
            lassign $previous from from_code
            lappend covered "[relation $from $address] $from_code $value"
        }
        set previous [list $address $value]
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

test stimulus-latch-steps "eight breakpoints 0.1 ns apart follow each falling clock edge" -body {
    lassign [stimulus_run $pattern] code output folder
    set text [read_text [file join $folder read_stimulus.spice]]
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
        for {set step 0} {$step < 8} {incr step} {
            set found [lindex $steps $position]
            if {$found eq "" || abs($found - ($fall + 0.1 * $step)) > 1e-6} {
                incr wrong
            }
            incr position
        }
    }
    list $code [llength $falls] [expr {[llength $steps] - 8 * [llength $falls]}] $wrong [lindex $steps 0]
} -result {0 284 0 0 14.800}

test stimulus-wake "after power-down the first read is code 3 in a new column of another group" -body {
    lassign [stimulus_run $pattern] code output folder
    set values [read_text [file join $folder wake_expect.txt]]
    regexp {address = (\d+)} $values -> address
    regexp {code = (\d+)} $values -> value
    regexp {release_ns = (\S+)} $values -> release
    regexp {read_edge_ns = (\S+)} $values -> edge
    list $value [expr {$address % 16 > 1}] [relation 1 $address] [format %.1f [expr {$edge - $release}]]
} -result {3 1 across 39.7}

test stimulus-wake-stretch "the clock stops one cycle after pd and restarts 214.8 ns later" -body {
    lassign [stimulus_run $pattern] code output folder
    set values [read_text [file join $folder wake_expect.txt]]
    regexp {assert_ns = (\S+)} $values -> assert
    regexp {stop_ns = (\S+)} $values -> stop
    regexp {restart_ns = (\S+)} $values -> restart
    list [format %.1f [expr {$stop - $assert}]] [format %.1f [expr {$restart - $stop}]]
} -result {8.2 214.8}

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
    set rows [expect_rows $folder]
    set coverage [read_text [file join $folder coverage.txt]]
    set wake [read_text [file join $folder wake_expect.txt]]
    list $code [llength $rows] [lsort -unique [lmap row $rows {lindex $row 4}]] \
        [string match "*no column transition from code 0 to code 3*" $coverage] \
        [string match "*no code 3 word outside the columns*" $output] \
        [regexp {code = 0} $wake] [file exists [file join $folder read_stimulus.spice]] \
        [file exists [file join $folder wake_stimulus.spice]]
} -result {0 266 0 1 1 1 1 1}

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
