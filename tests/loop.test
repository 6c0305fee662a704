source [file join [file dirname [info script]] helpers.tcl]

set script scripts/measure_loop.tcl
set values [file join $::cases loop_values.txt]
set two_pole [read_text [file join $::cases loop_two_pole.txt]]
set two_pole_path [file join $::cases loop_two_pole.txt]
set three_pole_path [file join $::cases loop_three_pole.txt]

# The table under test is the loads-on one; the loads-off table is the
# two-pole case, whose margin is the larger
proc measure {table {values {}}} {
    if {$values eq {}} {
        set values $::values
    }
    run_script $::script [write_temp loop_gain.txt $table] $::two_pole_path $values
}

# Replaces whole lines "name = value" of the values case
proc edited_values {changes} {
    set text [read_text $::values]
    foreach {name value} $changes {
        if {![regsub -line "^$name = .*\$" $text "$name = $value" text]} {
            error "no line $name in the values case"
        }
    }
    return $text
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
    lassign [run_script $script $two_pole_path $two_pole_path $values] code output
    list $code [printed $output dc_gain_on_db] \
        [near [printed $output ugf_on_mhz] 0.99504 0.002] \
        [near [printed $output phase_margin_on_deg] 84.893 0.05] \
        [near [printed $output phase_margin_deg] 84.893 0.05]
} -result {0 39.96 1 1 1}

# Poles at 10 kHz, 200 kHz and 400 kHz: unity gain at 360.4 kHz, where the
# phase has passed -180 degrees and ngspice writes it wrapped to positive
test loop-wrapped "a phase that wraps before unity gain gives a negative margin" -body {
    lassign [run_script $script $three_pole_path $two_pole_path $values] code output
    list $code [near [printed $output ugf_on_mhz] 0.36038 0.002] \
        [near [printed $output phase_margin_on_deg] -11.40 0.05]
} -result {0 1 1}

# WORST OF LOADS ON AND OFF
test loop-worst-off "the worse margin wins when it is the loads-off one" -body {
    lassign [run_script $script $two_pole_path $three_pole_path $values] code output
    list $code [near [printed $output phase_margin_off_deg] -11.40 0.05] \
        [near [printed $output phase_margin_deg] -11.40 0.05]
} -result {0 1 1}

test loop-worst-on "the worse margin wins when it is the loads-on one" -body {
    lassign [run_script $script $three_pole_path $two_pole_path $values] code output
    list $code [near [printed $output phase_margin_off_deg] 84.893 0.05] \
        [near [printed $output phase_margin_deg] -11.40 0.05]
} -result {0 1 1}

test loop-operating-point "the operating point and servo error are printed beside the loop" -body {
    lassign [run_script $script $two_pole_path $two_pole_path $values] code output
    list $code [printed $output vpb_v] [printed $output vpb_off_v] [printed $output target_v] \
        [printed $output replica_v] [printed $output servo_error_mv]
} -result {0 0.396 0.402 0.35 0.351 1}

test loop-servo-sign "a replica under its target gives a negative servo error" -body {
    lassign [run_script $script $two_pole_path $two_pole_path [write_temp loop_values.txt [edited_values {replica 0.347}]]] code output
    list $code [printed $output servo_error_mv]
} -result {0 -3}

# SETTLING AFTER THE LOAD STEP
test loop-settling "settling counts from the step to the last exit from the band" -body {
    lassign [run_script $script $two_pole_path $two_pole_path $values] code output
    list $code [printed $output vpb_step_mv] [printed $output settle_ns]
} -result {0 50 150}

test loop-settled-inside "a vpb that never leaves the 2 mV band has settled at once" -body {
    lassign [run_script $script $two_pole_path $two_pole_path [write_temp loop_values.txt [edited_values {deviation_max 0.0015 settled_at -1}]]] code output
    list $code [printed $output settle_ns]
} -result {0 0}

test loop-no-settling "a vpb that left the band with no crossing after the step fails" -body {
    lassign [run_script $script $two_pole_path $two_pole_path [write_temp loop_values.txt [edited_values {settled_at -1}]]] code output
    list $code [string match "*no settling crossing*" $output]
} -result {1 1}

test loop-run-folder "without arguments both files are read from SIGNOFF_DIR" -setup {
    set folder [makeDirectory loop_run]
    file copy -force [file join $::cases loop_two_pole.txt] [file join $folder loop_gain.txt]
    file copy -force [file join $::cases loop_three_pole.txt] [file join $folder loop_gain_off.txt]
    file copy -force $values [file join $folder loop_values.txt]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    lassign [run_script $script] code output
    list $code [printed $output dc_gain_on_db] [near [printed $output phase_margin_deg] -11.40 0.05]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    removeDirectory loop_run
} -result {0 39.96 1}

# CROSSINGS
test loop-first-crossing "the first fall through 0 dB counts, not a later one" -body {
    lassign [measure [flat_phase_table {1e3 20 1e4 10 1e5 -10 1e6 5 1e7 -5}]] code output
    list $code [printed $output ugf_on_mhz] [printed $output phase_margin_on_deg]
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
    lassign [run_script $script [file join $::cases loop_none.txt] $two_pole_path $values] code output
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

test loop-missing-off "a run without its loads-off table fails" -body {
    lassign [run_script $script $two_pole_path [file join $::cases loop_none.txt] $values] code output
    list $code [string match "*no such file*" $output]
} -result {1 1}

test loop-missing-settling "a values file without the load step fails" -body {
    set text [regsub -line -all {^(step_ns|deviation_max|settled_at) = .*\n} [read_text $values] ""]
    lassign [run_script $script $two_pole_path $two_pole_path [write_temp loop_values.txt $text]] code output
    list $code [string match "*missing value step_ns*" $output]
} -result {1 1}

test loop-missing-values "a run without its operating point fails" -body {
    lassign [measure $two_pole [file join $::cases loop_none.txt]] code output
    list $code [string match "*no such file*" $output]
} -result {1 1}

cleanupTests
