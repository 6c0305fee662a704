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
test levels-gaps "signed gaps in mV for each pass and the worse of the two" -body {
    lassign [run_script $script [file join $::cases levels_known.txt]] code output
    list $code [figures_of $output {gap_1_01_a_mv gap_1_01_b_mv gap_1_12_a_mv gap_1_12_b_mv
        gap_0_01_mv gap_1_01_mv gap_1_12_mv gap_2_12_mv gap_2_23_mv gap_3_23_mv separation_mv}]
} -result {0 {35 31 30 34 40 31 30 45 50 65 30}}

test levels-nodes "every node at each sense instant, in volts" -body {
    lassign [run_script $script [file join $::cases levels_known.txt]] code output
    list $code [figures_of $output {bd_code0_a_v rb0_code0_a_v bd_code3_a_v rb2_code3_b_v bd_code1_b_v}]
} -result {0 {0.1 0.14 0.37 0.303 0.176}}

test levels-range "highest bitline and lowest level" -body {
    lassign [run_script $script [file join $::cases levels_known.txt]] code output
    list $code [figures_of $output {bl_max_v level_min_v}]
} -result {0 {0.38 0.1}}

test levels-spread "each reference's spread over the eight reads in mV" -body {
    lassign [run_script $script [file join $::cases levels_known.txt]] code output
    list $code [figures_of $output {spread_ref01_mv spread_ref12_mv spread_ref23_mv}]
} -result {0 {5 5 7}}

test levels-precharge "precharge end levels and their worst distance from V_L" -body {
    lassign [run_script $script [file join $::cases levels_known.txt]] code output
    list $code [figures_of $output {start_min_v start_max_v precharge_error_mv}]
} -result {0 {0.366 0.38 10}}

test levels-precharge-low "a start under V_L gives a negative precharge error" -body {
    lassign [measure [edited {start_bd_2 0.35}]] code output
    list $code [printed $output precharge_error_mv]
} -result {0 -20}

test levels-bias "bias figures and the servo error in mV" -body {
    lassign [run_script $script [file join $::cases levels_known.txt]] code output
    list $code [figures_of $output {vl_v target_v replica_v servo_error_mv vclamp_v vpb_v ibias_pin_v}]
} -result {0 {0.37 0.1 0.103 3 0.85 0.5 0.42}}

test levels-servo-sign "a replica under its target gives a negative servo error" -body {
    lassign [measure [edited {replica 0.095}]] code output
    list $code [printed $output servo_error_mv]
} -result {0 -5}

test levels-power "currents in uA, one load a quarter of the four, and power at vdd" -body {
    lassign [run_script $script [file join $::cases levels_known.txt]] code output
    list $code [figures_of $output {i_load_ua i_precharge_ua i_bias_ua column_power_uw bias_power_uw}]
} -result {0 {40 30 30 120 36}}

test levels-impedance "incremental resistance in kOhm and time constant in ns" -body {
    lassign [run_script $script [file join $::cases levels_known.txt]] code output
    list $code [figures_of $output {rinc_code3_kohm tau_code3_ns rinc_ref01_kohm tau_ref01_ns rinc_ref23_kohm tau_ref23_ns}]
} -result {0 {10 2 3 0.45 8 1.28}}

test levels-capacitance "each node's capacitance by contributor in fF, the rest from the total" -body {
    lassign [run_script $script [file join $::cases levels_known.txt]] code output
    list $code [figures_of $output {c_bd_cell_ff c_bd_precharge_ff c_bd_rest_ff c_bd_total_ff c_rb2_rest_ff c_rb2_total_ff}]
} -result {0 {10 12 138 200 99 160}}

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
    lassign [measure [edited {rb0_code0_a 0.112}]] code output
    list $code [printed $output separation_mv]
} -result {0 12}

test levels-smallest-last "the smallest gap wins when it comes last" -body {
    lassign [measure [edited {bd_code3_b 0.317}]] code output
    list $code [figures_of $output {gap_3_23_a_mv gap_3_23_mv separation_mv}]
} -result {0 {65 14 14}}

test levels-wrong-side "a level on the wrong side of its reference gives a negative separation" -body {
    lassign [measure [edited {bd_code2_a 0.32}]] code output
    list $code [figures_of $output {gap_2_12_a_mv gap_2_23_a_mv separation_mv}]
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
    lassign [measure [edited {rb0_code3_b 0.09}]] code output
    list $code [printed $output level_min_v]
} -result {0 0.09}

test levels-spread-order "a spread is the same whichever read holds the extreme" -body {
    lassign [measure [edited {rb2_code0_a 0.32 rb2_code1_b 0.29}]] code output
    list $code [printed $output spread_ref23_mv]
} -result {0 30}

# INPUTS THAT MUST FAIL
test levels-missing-file "a run without its values file fails" -body {
    lassign [run_script $script [file join $::cases levels_none.txt]] code output
    list $code [string match "*no such file*" $output]
} -result {1 1}

test levels-missing-node "a node the deck did not write fails" -body {
    lassign [measure [without {rb1_code2_b}]] code output
    list $code [string match "*missing value rb1_code2_b*" $output]
} -result {1 1}

test levels-garbled "a value that is not a number fails" -body {
    lassign [measure [edited {bd_code1_a 0.18x}]] code output
    list $code [string match "*bd_code1_a is not a number*" $output]
} -result {1 1}

test levels-no-maxima "a run without bitline maxima fails" -body {
    lassign [measure [without {max_bl0 max_bl1 max_bd max_rb2}]] code output
    list $code [string match "*no bitline maxima*" $output]
} -result {1 1}

test levels-no-starts "a run without precharge end levels fails" -body {
    lassign [measure [without {start_bd_1 start_rb0_1 start_bd_2 start_rb2_8}]] code output
    list $code [string match "*no precharge end levels*" $output]
} -result {1 1}

test levels-bad-resistance "a zero incremental resistance fails" -body {
    lassign [measure [edited {r_rb1 0}]] code output
    list $code [string match "*r_rb1 is not a resistance*" $output]
} -result {1 1}

test levels-bad-capacitance "a negative node capacitance fails" -body {
    lassign [measure [edited {cnode_code3 -2e-13}]] code output
    list $code [string match "*cnode_code3 is not a capacitance*" $output]
} -result {1 1}

test levels-bad-part "a negative contributor fails" -body {
    lassign [measure [edited {c_rb0_precharge -8}]] code output
    list $code [string match "*c_rb0_precharge is negative*" $output]
} -result {1 1}

test levels-no-supply "a zero vdd fails" -body {
    lassign [measure [edited {vdd 0}]] code output
    list $code [string match "*not a supply*" $output]
} -result {1 1}

cleanupTests
