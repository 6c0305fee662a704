source [file join [file dirname [info script]] helpers.tcl]

set script scripts/measure_loop.tcl
set values [file join $::cases loop_values.txt]
set two_pole [read_text [file join $::cases loop_two_pole.txt]]

proc measure {table {values {}}} {
    if {$values eq {}} {
        set values $::values
    }
    run_script $::script [write_temp loop_gain.txt $table] $values
}

# Rows of a table whose gain follows a list of {frequency gain_db} points and
# whose phase is -45 degrees throughout
proc flat_phase_table {points} {
    set lines {" frequency gain_db phase_deg"}
    foreach {frequency gain} $points {
        lappend lines " $frequency $gain -45"
    }
    return [join $lines "\n"]\n
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# KNOWN ANSWERS
# 40 dB with poles at 10 kHz and 10 MHz: unity gain at 995.0 kHz, 84.89 degrees
test loop-two-pole "unity-gain frequency and phase margin of a two-pole loop" -body {
    lassign [run_script $script [file join $::cases loop_two_pole.txt] $values] code output
    list $code [printed $output dc_gain_db] \
        [near [printed $output ugf_mhz] 0.99504 0.002] \
        [near [printed $output phase_margin_deg] 84.893 0.05]
} -result {0 39.96 1 1}

# Poles at 10 kHz, 200 kHz and 400 kHz: unity gain at 360.4 kHz, where the
# phase has passed -180 degrees and ngspice writes it wrapped to positive
test loop-wrapped "a phase that wraps before unity gain gives a negative margin" -body {
    lassign [run_script $script [file join $::cases loop_three_pole.txt] $values] code output
    list $code [near [printed $output ugf_mhz] 0.36038 0.002] \
        [near [printed $output phase_margin_deg] -11.40 0.05]
} -result {0 1 1}

test loop-operating-point "the operating point is printed beside the loop" -body {
    lassign [run_script $script [file join $::cases loop_two_pole.txt] $values] code output
    list $code [printed $output vpb_v] [printed $output target_v] [printed $output replica_v]
} -result {0 0.396 0.35 0.351}

test loop-run-folder "without arguments both files are read from SIGNOFF_DIR" -setup {
    set folder [makeDirectory loop_run]
    file copy -force [file join $::cases loop_two_pole.txt] [file join $folder loop_gain.txt]
    file copy -force $values [file join $folder loop_values.txt]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    lassign [run_script $script] code output
    list $code [printed $output dc_gain_db]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    removeDirectory loop_run
} -result {0 39.96}

# CROSSINGS
test loop-first-crossing "the first fall through 0 dB counts, not a later one" -body {
    lassign [measure [flat_phase_table {1e3 20 1e4 10 1e5 -10 1e6 5 1e7 -5}]] code output
    list $code [printed $output ugf_mhz] [printed $output phase_margin_deg]
} -result {0 0.03162 135}

test loop-no-crossing "a gain that never reaches 0 dB fails" -body {
    lassign [measure [flat_phase_table {1e3 20 1e4 10 1e5 5 1e6 10}]] code output
    list $code [string match "*never falls through 0 dB*" $output]
} -result {1 1}

# INPUTS THAT MUST FAIL
test loop-no-gain "a loop that starts below 0 dB fails" -body {
    lassign [measure [flat_phase_table {1e3 -3 1e4 -10}]] code output
    list $code [string match "*starts at -3 dB*" $output]
} -result {1 1}

test loop-one-row "a table of one row fails" -body {
    lassign [measure [flat_phase_table {1e3 20}]] code output
    list $code [string match "*fewer than two rows*" $output]
} -result {1 1}

test loop-missing-table "a run without its table fails" -body {
    lassign [run_script $script [file join $::cases loop_none.txt] $values] code output
    list $code [string match "*no such file*" $output]
} -result {1 1}

test loop-missing-column "a table without its phase column fails" -body {
    lassign [measure " frequency gain_db\n 1e3 20\n 1e4 -20\n"] code output
    list $code [string match "*no column phase_deg*" $output]
} -result {1 1}

test loop-garbled "a number that does not parse fails" -body {
    lassign [measure [string map {"3.99317086e+01" "3.99317086e+O1"} $two_pole]] code output
    list $code [string match "*is not a number*" $output]
} -result {1 1}

test loop-falling-frequency "frequencies out of order fail" -body {
    lassign [measure [flat_phase_table {1e4 20 1e3 10 1e5 -10}]] code output
    list $code [string match "*positive and rising*" $output]
} -result {1 1}

test loop-missing-values "a run without its operating point fails" -body {
    lassign [measure $two_pole [file join $::cases loop_none.txt]] code output
    list $code [string match "*no such file*" $output]
} -result {1 1}

cleanupTests
