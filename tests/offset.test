source [file join [file dirname [info script]] helpers.tcl]

set script scripts/measure_offset.tcl
set known [read_text [file join $::cases offset_known.txt]]

# Replaces whole lines "name = value" of the known case
proc edited {changes} {
    set text $::known
    foreach {name value} $changes {
        if {![regsub -line "^$name = .*\$" $text "$name = $value" text]} {
            error "no line $name in the known case"
        }
    }
    return $text
}

proc without {names} {
    set text $::known
    foreach name $names {
        regsub -line "^$name = .*\n" $text "" text
    }
    return $text
}

proc measure {text} {
    run_script $::script [write_temp offset.txt $text]
}

proc figures_of {output} {
    set result {}
    foreach name {offset_mv offset_cm0_mv offset_cm1_mv offset_cm2_mv gain_cm0 gain_cm1 gain_cm2 gain_min
            decision_cm0_ns decision_cm1_ns decision_cm2_ns decision_ns cin_ff cin_common_ff cin_dummy_ff
            current_ua pd_na} {
        lappend result [printed $output $name]
    }
    return $result
}

# KNOWN ANSWER
test offset-known "offsets in mV with their sign, gains, decisions, loads and currents" -body {
    lassign [run_script $script [file join $::cases offset_known.txt]] code output
    list $code [figures_of $output]
} -result {0 {-3 -3 1.2 2 5 6 7 5 0.4 0.42 0.34 0.42 23 16 18 24.5 55}}

test offset-run-folder "without an argument the file is read from SIGNOFF_DIR" -setup {
    set folder [makeDirectory offset_run]
    file copy -force [file join $::cases offset_known.txt] [file join $folder offset.txt]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    lassign [run_script $script] code output
    list $code [printed $output offset_mv]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    removeDirectory offset_run
} -result {0 -3}

# WORST CASES
test offset-worst-last "the largest magnitude wins when it comes last" -body {
    lassign [measure [edited {low_cm0 0.0004 high_cm0 0.0006 low_cm2 -0.0043 high_cm2 -0.0041}]] code output
    list $code [printed $output offset_mv]
} -result {0 -4.2}

test offset-worst-positive "a positive offset can be the worst" -body {
    lassign [measure [edited {low_cm1 0.0049 high_cm1 0.0051}]] code output
    list $code [printed $output offset_mv]
} -result {0 5}

test offset-decision-first "the slowest decision wins when it comes first" -body {
    lassign [measure [edited {done_up_cm0 5.31e-9}]] code output
    list $code [printed $output decision_cm0_ns] [printed $output decision_ns]
} -result {0 0.48 0.48}

test offset-decision-down "a slow decision in a down run counts" -body {
    lassign [measure [edited {done_down_cm2 5.30e-9}]] code output
    list $code [printed $output decision_cm2_ns] [printed $output decision_ns]
} -result {0 0.47 0.47}

test offset-gain-last "the lowest gain wins when it comes last" -body {
    lassign [measure [edited {spread_up_cm2 0.08 spread_down_cm2 -0.08}]] code output
    list $code [printed $output gain_cm2] [printed $output gain_min]
} -result {0 4 4}

test offset-load-first "the larger input load wins when it is inp" -body {
    lassign [measure [edited {cin_inp 2.6e-14}]] code output
    list $code [printed $output cin_ff]
} -result {0 26}

test offset-current-first "the largest supply current wins when it comes first" -body {
    lassign [measure [edited {current_up_cm0 3.1e-5}]] code output
    list $code [printed $output current_ua]
} -result {0 31}

# RUNS THAT CANNOT BE TRUSTED
test offset-pinned "a trip point at the end of the search range fails" -body {
    lassign [measure [edited {low_cm1 0.0248 high_cm1 0.025}]] code output
    list $code [string match "*outside the search range*" $output]
} -result {1 1}

test offset-unresolved "a latch that never resolves fails" -body {
    lassign [measure [without {done_down_cm1}]] code output
    list $code [string match "*done never crossed half the supply in the down run at cm1*" $output]
} -result {1 1}

test offset-swapped-edges "done before sae fails" -body {
    lassign [measure [edited {sae_up_cm2 5.2e-9}]] code output
    list $code [string match "*done crossed before sae*" $output]
} -result {1 1}

test offset-wrong-way "t low with the input above the trip point fails" -body {
    lassign [measure [edited {t_up_cm2 0.1}]] code output
    list $code [string match "*t stayed low*" $output]
} -result {1 1}

# BAD INPUT
test offset-gain-sign "swapped preamp outputs fail" -body {
    lassign [measure [edited {spread_up_cm1 -0.125 spread_down_cm1 0.115}]] code output
    list $code [string match "*moves against its input at cm1*" $output]
} -result {1 1}

test offset-load-sign "an input load that is not a capacitance fails" -body {
    lassign [measure [edited {cin_common -1.6e-14}]] code output
    list $code [string match "*cin_common is not a capacitance*" $output]
} -result {1 1}

test offset-missing-level "a missing common mode fails" -body {
    lassign [measure [without {cm2}]] code output
    list $code [string match "*missing value cm2*" $output]
} -result {1 1}

test offset-missing "a missing spread fails" -body {
    lassign [measure [without {spread_up_cm1}]] code output
    list $code [string match "*missing value spread_up_cm1*" $output]
} -result {1 1}

test offset-garbled "a garbled line fails" -body {
    lassign [measure "$known\ngain is large\n"] code output
    list $code [string match "*cannot read*" $output]
} -result {1 1}

test offset-not-a-number "a value that is not a number fails" -body {
    lassign [measure [edited {high_cm0 nan?}]] code output
    list $code [string match "*high_cm0 is not a number*" $output]
} -result {1 1}

test offset-no-file "a missing file fails" -body {
    lassign [run_script $script [file join $::cases offset_absent.txt]] code output
    list $code [string match "*no such file*" $output]
} -result {1 1}

cleanupTests
