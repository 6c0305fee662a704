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
    foreach name {offset_mv offset_cm0_mv offset_cm1_mv offset_cm2_mv gain_cm0 gain_cm1 gain_cm2 decision_ns} {
        lappend result [printed $output $name]
    }
    return $result
}

# KNOWN ANSWER
test offset-known "offsets in mV with their sign, gains and the slowest decision" -body {
    lassign [run_script $script [file join $::cases offset_known.txt]] code output
    list $code [figures_of $output]
} -result {0 {-3 -3 1.2 2 5 6 7 0.33}}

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
    lassign [measure [edited {rsv_up_cm0 0.61e-9}]] code output
    list $code [printed $output decision_ns]
} -result {0 0.42}

test offset-decision-down "a slow decision in a down run counts" -body {
    lassign [measure [edited {rsv_down_cm1 0.60e-9}]] code output
    list $code [printed $output decision_ns]
} -result {0 0.41}

# RUNS THAT CANNOT BE TRUSTED
test offset-pinned "a trip point at the end of the search range fails" -body {
    lassign [measure [edited {low_cm1 0.0248 high_cm1 0.025}]] code output
    list $code [string match "*outside the search range*" $output]
} -result {1 1}

test offset-unresolved "a latch that never resolves fails" -body {
    lassign [measure [without {rsv_down_cm1}]] code output
    list $code [string match "*rsv never crossed half the supply in the down run at cm1*" $output]
} -result {1 1}

test offset-swapped-edges "rsv before sae fails" -body {
    lassign [measure [edited {sae_up_cm2 0.6e-9}]] code output
    list $code [string match "*rsv crossed before sae*" $output]
} -result {1 1}

test offset-wrong-way "t low with the input above the trip point fails" -body {
    lassign [measure [edited {t_up_cm2 0.1}]] code output
    list $code [string match "*t stayed low*" $output]
} -result {1 1}

# BAD INPUT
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
