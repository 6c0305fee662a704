source [file join [file dirname [info script]] helpers.tcl]

set script scripts/measure_read.tcl

# A two-read waveform, times in ns, written in seconds
proc read_case {overrides} {
    set signals [dict create \
        clk   {0 {10 1.2 14.8 0 20 1.2 25.2 0}} \
        d0    {0 {15.6 1.2}} \
        d1    {0 {15.6 1.2 25.9 0}} \
        rdy   {1.2 {}} \
        xdut.done {0 {15.3 1.2 20.1 0 25.7 1.2}} \
        xdut.pre  {1.2 {10.2 0 15.5 1.2 20.2 0 26.0 1.2}} \
        xdut.sae  {0 {15.0 1.2 20.0 0 25.5 1.2}} \
        xdut.wlen {0 {10.3 1.2 15.4 0 20.3 1.2 25.8 0}} \
        xdut.bd   {0.4 {12 0.36 17 0.4 22 0.18}} \
        xdut.rb0  {0.14 {}} \
        xdut.rb1  {0.22 {}} \
        xdut.rb2  {0.31 {}} \
        xdut.xreadchan.t0 {0 {15.2 1.2}} \
        xdut.xreadchan.t1 {0 {15.2 1.2 25.6 0}} \
        xdut.xreadchan.t2 {0 {15.2 1.2 25.6 0}} \
        xdut.wl0_0 {0 {10.7 1.2 15.4 0 20.7 1.2 25.8 0}} \
        xdut.wlr0  {0 {10.6 1.2 15.4 0 20.6 1.2 25.8 0}} \
        xdut.xreadchan.xloadbd.ld {1.1 {10.5 0.4 15.5 1.1 20.5 0.3}} \
        xdut.xreadchan.xload0.ld {1.1 {10.5 0.5 15.5 1.1 20.5 0.45}} \
        xdut.xreadchan.xload1.ld {1.1 {}} \
        xdut.xreadchan.xload2.ld {1.1 {10.5 0.2 15.5 1.1 20.5 0.25}}]
    return [step_table [dict merge $signals $overrides] 30]
}

set values_text {vdd = 1.2
window_ns = 20
i_wl = 10e-6
i_ld = 100e-6
i_bias = 30e-6
i_cmp = 20e-6
i_log = 40e-6
p_pin = 5e-6
v_ibias = 0.55
bl_max_bl0 = 0.38
bl_max_bl1 = 0.41
}

set expect_text {read edge_ns duty address code
0 10.0 0.48 0 3
1 20.0 0.52 1 1
}

proc measure {wave values expect} {
    run_script $::script [write_temp wave.txt $wave] [write_temp values.txt $values] [write_temp expect.txt $expect]
}

test read-known "every figure of a clean two-read case" -body {
    lassign [measure [read_case {}] $values_text $expect_text] code output
    list $code [printed $output errors] [printed $output access_ns] [printed $output access_main_ns] \
        [printed $output access_tail_ns] [printed $output power_uw] [printed $output power_ld_uw] \
        [printed $output power_pin_uw] [printed $output wordline_ns] [printed $output sae_ns] \
        [printed $output latch_ns] [printed $output done_to_pre_ns] [printed $output output_ns] \
        [printed $output level_min_v] [printed $output read_gap_min_mv] [printed $output bl_max_v]
} -result {0 0 5.9 5.6 5.9 245 120 5 0.7 0.3 0.3 0.2 0.4 0.18 40 0.41}

test read-wrong-bit "one wrong bit counts once" -body {
    lassign [measure [read_case {d0 {0 {15.6 1.2 25.9 0}}}] $values_text $expect_text] code output
    list $code [printed $output errors]
} -result {0 1}

test read-swapped-outputs "d0 and d1 swapped give two errors on code 1" -body {
    lassign [measure [read_case {d0 {0 {15.6 1.2 25.9 0}} d1 {0 {15.6 1.2}}}] $values_text $expect_text] code output
    list $code [printed $output errors]
} -result {0 2}

test read-not-ready "a read while rdy is low counts both bits" -body {
    lassign [measure [read_case {rdy {1.2 {19 0 21 1.2}}}] $values_text $expect_text] code output
    list $code [printed $output errors]
} -result {0 2}

test read-worst-order "the worst access and bitline come from either read" -body {
    set expect "read edge_ns duty address code\n0 10.0 0.52 0 3\n1 20.0 0.48 1 1\n"
    set values [string map {"bl_max_bl0 = 0.38" "bl_max_bl0 = 0.41" "bl_max_bl1 = 0.41" "bl_max_bl1 = 0.38"} $values_text]
    lassign [measure [read_case {d1 {0 {15.9 1.2 25.6 0}} d0 {0 {15.9 1.2}}}] $values $expect] code output
    list $code [printed $output access_ns] [printed $output access_main_ns] [printed $output access_tail_ns] [printed $output bl_max_v]
} -result {0 5.9 5.6 5.9 0.41}

test read-early-precharge "pre rising before done gives a negative margin" -body {
    lassign [measure [read_case {xdut.pre {1.2 {10.2 0 15.1 1.2 20.2 0 26.0 1.2}}}] $values_text $expect_text] code output
    list $code [printed $output done_to_pre_ns]
} -result {0 -0.2}

test read-gap-sign "a level on the wrong side of its reference gives a negative gap" -body {
    lassign [measure [read_case {xdut.bd {0.4 {12 0.30 17 0.4 22 0.18}}}] $values_text $expect_text] code output
    list $code [printed $output read_gap_min_mv]
} -result {0 -10}

test read-start-levels "the lowest and highest precharged start come from either read" -body {
    lassign [measure [read_case {xdut.bd {0.4 {12 0.36 17 0.33 22 0.18}}}] $values_text $expect_text] code output
    set first [list [printed $output start_bd_min_v] [printed $output start_bd_max_v]]
    lassign [measure [read_case {xdut.bd {0.33 {12 0.36 17 0.4 22 0.18}}}] $values_text $expect_text] code output
    list {*}$first [printed $output start_bd_min_v] [printed $output start_bd_max_v] [printed $output start_rb0_max_v]
} -result {0.33 0.4 0.33 0.4 0.14}

test read-sense-references "each reference at sae, lowest and highest, from either read" -body {
    lassign [measure [read_case {xdut.rb2 {0.31 {18 0.29}}}] $values_text $expect_text] code output
    set first [list [printed $output sense_rb2_min_v] [printed $output sense_rb2_max_v]]
    lassign [measure [read_case {xdut.rb2 {0.29 {18 0.31}}}] $values_text $expect_text] code output
    list {*}$first [printed $output sense_rb2_min_v] [printed $output sense_rb2_max_v] [printed $output sense_rb1_min_v]
} -result {0.29 0.31 0.29 0.31 0.22}

test read-still-outputs "contents whose outputs never change give errors and no access time" -body {
    set expect "read edge_ns duty address code\n0 10.0 0.48 0 0\n1 20.0 0.52 1 0\n"
    lassign [measure [read_case {d0 {0 {}} d1 {0 {}}}] $values_text $expect] code output
    list $code [printed $output errors] [regexp -line {^access_ns = } $output] \
        [string match "*no access time, because d0 and d1 never change*" $output]
} -result {0 0 0 1}

test read-still-wrong "outputs stuck at 0 count the errors of code 3 and 1" -body {
    lassign [measure [read_case {d0 {0 {}} d1 {0 {}}}] $values_text $expect_text] code output
    list $code [printed $output errors]
} -result {0 3}

test read-load-drains "each load drain at the wordline's 80 % point, highest of either read" -body {
    lassign [measure [read_case {}] $values_text $expect_text] code output
    set first [list [printed $output drain_bd_max_v] [printed $output drain_rb0_max_v] \
        [printed $output drain_rb1_max_v] [printed $output drain_rb2_max_v]]
    lassign [measure [read_case {xdut.xreadchan.xloadbd.ld {1.1 {10.5 0.3 15.5 1.1 20.5 0.4}}}] $values_text $expect_text] code output
    list {*}$first [printed $output drain_bd_max_v]
} -result {0.4 0.5 1.1 0.25 0.4}

test read-no-drain "a waveform without a load drain fails" -body {
    set case [read_case {}]
    set header [lindex [split $case "\n"] 0]
    set case [string map [list "xdut.xreadchan.xload1.ld" "xdut.xreadchan.xload1.xx"] $case]
    lassign [measure $case $values_text $expect_text] code output
    list $code [string match "*xload1.ld*" $output]
} -result {1 1}

test read-no-sae "a missing sense enable fails" -body {
    lassign [measure [read_case {xdut.sae {0 {}}}] $values_text $expect_text] code output
    list $code [string match "*sae never rises*" $output]
} -result {1 1}

test read-missing-value "a values file without a current fails" -body {
    lassign [measure [read_case {}] [string map {"i_cmp = 20e-6\n" ""} $values_text] $expect_text] code output
    list $code [string match "*missing value i_cmp*" $output]
} -result {1 1}

test read-garbled "a garbled waveform row fails" -body {
    set wave [string map {"1.000000e-08 " "1.0000x0e-08 "} [read_case {}]]
    lassign [measure $wave $values_text $expect_text] code output
    list $code [string match "*not a number*" $output]
} -result {1 1}

test read-missing-file "a missing waveform fails" -body {
    lassign [run_script $script [file join [temporaryDirectory] none.txt] [write_temp values.txt $values_text] [write_temp expect.txt $expect_text]] code output
    list $code [string match "*no such file*" $output]
} -result {1 1}

test read-expect-run-folder "--expect reads the run folder's files against the named contents" -setup {
    set folder [makeDirectory read_run]
    file copy -force [write_temp wave.txt [read_case {}]] [file join $folder read_wave.txt]
    file copy -force [write_temp values.txt $values_text] [file join $folder read_values.txt]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    set expect "read edge_ns duty address code\n0 10.0 0.48 0 3\n1 20.0 0.52 1 2\n"
    lassign [run_script $script --expect [write_temp expect2.txt $expect]] code output
    list $code [printed $output errors] [printed $output access_ns]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result {0 2 5.9}

test read-expect-no-file "--expect without a file fails" -body {
    lassign [run_script $script --expect] code output
    list $code [string match "*usage: --expect FILE*" $output]
} -result {1 1}

cleanupTests
