source [file join [file dirname [info script]] helpers.tcl]

set script scripts/measure_wake.tcl

# Release at 300.3 ns, reads at 340 and 350 ns of a code 3 word
proc wake_case {overrides {end 360}} {
    set signals [dict create \
        clk {0 {340 1.2 345.2 0 350 1.2 355.2 0}} \
        pd  {1.2 {300.3 0}} \
        rdy {0 {340.2 1.2}} \
        d0  {0 {345.6 1.2}} \
        d1  {0 {345.5 1.2}} \
        xdut.sae {0 {345.0 1.2}} \
        xdut.bd {0.4 {342 0.38}} \
        xdut.rb0 {0.14 {}} \
        xdut.rb1 {0.22 {}} \
        xdut.rb2 {0.31 {}} \
        xdut.vclamp {0.9 {}} \
        xdut.vpb {0.7 {}} \
        xdut.kick {0 {}}]
    return [step_table [dict merge $signals $overrides] $end]
}

set values_text {vdd = 1.2
i_pd_supply = 1.25e-6
i_pd_pin = 0.05e-6
i_pd_wl = 0.5e-6
i_pd_ld = 0.1e-6
i_pd_bias = 0.2e-6
i_pd_cmp = 0.15e-6
i_pd_log = 0.3e-6
v_ibias = 0.56
vclamp = 0.91
vpb = 0.70
vpb_woken = 0.702
}

set expect_text {assert_ns = 77.0
stop_ns = 85.2
restart_ns = 300.0
release_ns = 300.3
read_edge_ns = 340.0
address = 6
code = 3
}

proc measure {wave values expect} {
    run_script $::script [write_temp wave.txt $wave] [write_temp values.txt $values] [write_temp expect.txt $expect]
}

test wake-known "wake time from the pd edge to the last data edge" -body {
    lassign [measure [wake_case {}] $values_text $expect_text] code output
    list $code [printed $output wake_ns] [printed $output pd_ua] [printed $output pd_supply_ua] \
        [printed $output pd_wl_ua] [printed $output vpb_wake_error_mv] [printed $output ibias_pin_v] \
        [printed $output wake_gap_mv]
} -result {0 45.3 1.3 1.25 0.5 2 0.56 70}

test wake-gap-sign "a first read on the wrong side of ref23 gives a negative margin" -body {
    lassign [measure [wake_case {xdut.bd {0.4 {342 0.30}}}] $values_text $expect_text] code output
    list $code [printed $output wake_gap_mv]
} -result {0 -10}

test wake-gap-code "a code 1 word is held to the nearer of its references, either side" -body {
    set expect [string map {"code = 3" "code = 1"} $expect_text]
    lassign [measure [wake_case {xdut.bd {0.4 {342 0.17}} d1 {0 {}}}] $values_text $expect] code output
    set lower [printed $output wake_gap_mv]
    lassign [measure [wake_case {xdut.bd {0.4 {342 0.2}} d1 {0 {}}}] $values_text $expect] code output
    list $code $lower [printed $output wake_gap_mv]
} -result {0 30 20}

test wake-no-sae "a first read without sae fails" -body {
    lassign [measure [wake_case {xdut.sae {0 {}}}] $values_text $expect_text] code output
    list $code [string match "*sae does not rise*" $output]
} -result {1 1}

test wake-order "the later of the two data edges counts, in either order" -body {
    lassign [measure [wake_case {d0 {0 {345.5 1.2}} d1 {0 {345.6 1.2}}}] $values_text $expect_text] code output
    printed $output wake_ns
} -result 45.3

test wake-first-only "a run that ends after the first read's sample needs no second read" -body {
    lassign [measure [wake_case {} 349.8] $values_text $expect_text] code output
    list $code [printed $output wake_ns]
} -result {0 45.3}

test wake-second-read "a wrong first read moves the wake time to the second" -body {
    lassign [measure [wake_case {d0 {0 {345.6 1.2 346 0 355.7 1.2}}}] $values_text $expect_text] code output
    list $code [printed $output wake_ns]
} -result {0 55.4}

test wake-never "no correct read fails after printing the current" -body {
    lassign [measure [wake_case {d1 {0 {}}}] $values_text $expect_text] code output
    list $code [printed $output pd_ua] [string match "*no correct read*" $output]
} -result {1 1.3 1}

test wake-missing-value "a values file without the pin current fails" -body {
    lassign [measure [wake_case {}] [string map {"i_pd_pin = 0.05e-6\n" ""} $values_text] $expect_text] code output
    list $code [string match "*missing value i_pd_pin*" $output]
} -result {1 1}

test wake-garbled "a garbled values line fails" -body {
    lassign [measure [wake_case {}] "$values_text\nvpb is high\n" $expect_text] code output
    list $code [string match "*cannot read*" $output]
} -result {1 1}

cleanupTests
