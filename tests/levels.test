source [file join [file dirname [info script]] helpers.tcl]

set script scripts/measure_levels.tcl
set known [read_text [file join $::cases levels_known.txt]]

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
        if {![regsub -line "^$name = .*\n" $text "" text]} {
            error "no line $name in the known case"
        }
    }
    return $text
}

proc measure {text} {
    run_script $::script [write_temp levels_values.txt $text]
}

proc figures_of {output names} {
    lmap name $names {printed $output $name}
}

# KNOWN ANSWER
test levels-gaps "signed gaps in mV, each code against the references beside it" -body {
    lassign [run_script $script [file join $::cases levels_known.txt]] code output
    list $code [figures_of $output {gap_0_01_mv gap_1_01_mv gap_1_12_mv gap_2_12_mv gap_2_23_mv gap_3_23_mv separation_mv}]
} -result {0 {40 35 30 45 50 65 30}}

test levels-nodes "every node at each sense instant, in volts" -body {
    lassign [run_script $script [file join $::cases levels_known.txt]] code output
    list $code [figures_of $output {bd_code0_v rb0_code0_v bd_code3_v rb2_code3_v rb1_code2_v}]
} -result {0 {0.1 0.14 0.37 0.305 0.215}}

test levels-range "highest bitline and lowest level" -body {
    lassign [run_script $script [file join $::cases levels_known.txt]] code output
    list $code [figures_of $output {bl_max_v level_min_v}]
} -result {0 {0.38 0.1}}

test levels-bias "bias figures and supply currents in uA, one load a quarter of the four" -body {
    lassign [run_script $script [file join $::cases levels_known.txt]] code output
    list $code [figures_of $output {vl_v target_v replica_v vclamp_v vpb_v ibias_pin_v i_bias_ua i_load_ua}]
} -result {0 {0.37 0.345 0.344 0.85 0.4 0.39 33 40}}

test levels-impedance "incremental resistance in kOhm and time constant from the corner" -body {
    lassign [run_script $script [file join $::cases levels_known.txt]] code output
    list $code [figures_of $output {rinc_code0_kohm tau_code0_ns rinc_code3_kohm tau_code3_ns rinc_ref23_kohm tau_ref23_ns}]
} -result {0 {2 1 10 3.979 8 3.183}}

test levels-run-folder "without an argument the file is read from SIGNOFF_DIR" -setup {
    set folder [makeDirectory levels_run]
    file copy -force [file join $::cases levels_known.txt] [file join $folder levels_values.txt]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    lassign [run_script $script] code output
    list $code [printed $output separation_mv]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    removeDirectory levels_run
} -result {0 30}

# WORST CASES
test levels-smallest-first "the smallest gap wins when it comes first" -body {
    lassign [measure [edited {rb0_code0 0.112}]] code output
    list $code [printed $output separation_mv]
} -result {0 12}

test levels-smallest-last "the smallest gap wins when it comes last" -body {
    lassign [measure [edited {bd_code3 0.317}]] code output
    list $code [printed $output separation_mv]
} -result {0 12}

test levels-wrong-side "a level on the wrong side of its reference gives a negative separation" -body {
    lassign [measure [edited {bd_code2 0.32}]] code output
    list $code [figures_of $output {gap_2_12_mv gap_2_23_mv separation_mv}]
} -result {0 {105 -10 -10}}

test levels-max-first "the highest bitline wins when it comes first" -body {
    lassign [measure [edited {max_bl0 0.41}]] code output
    list $code [printed $output bl_max_v]
} -result {0 0.41}

test levels-max-last "the highest bitline wins when it comes last" -body {
    lassign [measure [edited {max_rb2 0.42}]] code output
    list $code [printed $output bl_max_v]
} -result {0 0.42}

test levels-min-reference "the lowest level can be a reference node" -body {
    lassign [measure [edited {rb0_code3 0.09}]] code output
    list $code [printed $output level_min_v]
} -result {0 0.09}

# INPUTS THAT MUST FAIL
test levels-missing-file "a run without its values file fails" -body {
    lassign [run_script $script [file join $::cases levels_none.txt]] code output
    list $code [string match "*no such file*" $output]
} -result {1 1}

test levels-missing-node "a node the deck did not write fails" -body {
    lassign [measure [without {rb1_code2}]] code output
    list $code [string match "*missing value rb1_code2*" $output]
} -result {1 1}

test levels-garbled "a value that is not a number fails" -body {
    lassign [measure [edited {bd_code1 0.18x}]] code output
    list $code [string match "*bd_code1 is not a number*" $output]
} -result {1 1}

test levels-no-maxima "a run without bitline maxima fails" -body {
    lassign [measure [without {max_bl0 max_bl1 max_bd max_rb2}]] code output
    list $code [string match "*no bitline maxima*" $output]
} -result {1 1}

test levels-bad-corner "a zero impedance corner fails" -body {
    lassign [measure [edited {f3_code2 0}]] code output
    list $code [string match "*not a frequency*" $output]
} -result {1 1}

cleanupTests
