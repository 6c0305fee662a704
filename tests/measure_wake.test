source [file join [file dirname [info script]] helpers.tcl]

set script scripts/measure_wake.tcl

# Release at 18 ns, reads every 10 ns from 10 to 130 ns with the codes of
# the wake stimulus, and rdy from the read at 50 ns unless moved. words maps
# a read's edge to the word that it puts out, and by default every read from
# the rdy edge puts out its own code.
set codes {10 1 20 2 30 0 40 3 50 1 60 2 70 0 80 3 90 1 100 2 110 0 120 3 130 1}
set levels {0 0.10 1 0.17 2 0.27 3 0.36}

proc wake_case {args} {
    set options [dict merge {rdy_edge 50 words {} bd {} d1_ns 5.5 d0_ns 5.6 overrides {} end 140} $args]
    set rdy_edge [dict get $options rdy_edge]

    set clock {}
    foreach edge [dict keys $::codes] {
        lappend clock $edge 1.2 [expr {$edge + 4.8}] 0
    }
    set d0 {}
    set d1 {}
    set sae {}
    set bd {}
    dict for {edge code} $::codes {
        if {$edge < $rdy_edge} {
            continue
        }
        set word $code
        if {[dict exists $options words $edge]} {
            set word [dict get $options words $edge]
        }
        lappend d1 [expr {$edge + [dict get $options d1_ns]}] [expr {$word & 2 ? 1.2 : 0}]
        lappend d0 [expr {$edge + [dict get $options d0_ns]}] [expr {$word & 1 ? 1.2 : 0}]
        lappend sae [expr {$edge + 5.0}] 1.2 [expr {$edge + 9.9}] 0
        set level [dict get $::levels $code]
        if {[dict exists $options bd $edge]} {
            set level [dict get $options bd $edge]
        }
        lappend bd [expr {$edge + 2.0}] $level
    }

    set signals [dict create \
        clk [list 0 $clock] \
        pd {1.2 {18.0 0 139.8 1.2}} \
        rdy [list 0 [list [expr {$rdy_edge + 0.2}] 1.2]] \
        d0 [list 0 $d0] \
        d1 [list 0 $d1] \
        xdut.sae [list 0 $sae] \
        xdut.bd [list 0.4 $bd] \
        xdut.rb0 {0.14 {}} \
        xdut.rb1 {0.22 {}} \
        xdut.rb2 {0.31 {}}]
    return [step_table [dict merge $signals [dict get $options overrides]] [dict get $options end]]
}

set values_text {vdd = 1.2
release_ns = 18.0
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
}

set release_text {vdd = 1.2
release_ns = 18.0
}

set expect_text "read edge_ns address code\n"
set index 1
dict for {edge code} $codes {
    append expect_text "$index $edge.0 $index $code\n"
    incr index
}

proc measure {wave {values ""} {expect ""} {mode ""}} {
    if {$values eq ""} {
        set values $::values_text
    }
    if {$expect eq ""} {
        set expect $::expect_text
    }
    run_script $::script {*}$mode [write_temp wave.txt $wave] [write_temp values.txt $values] \
        [write_temp expect.txt $expect]
}

proc figures_of {output names} {
    lmap name $names {printed $output $name}
}

test wake-known "eight right reads from the rdy edge at 50 ns" -body {
    lassign [measure [wake_case]] code output
    list $code {*}[figures_of $output {wrong_reads wake_ns wake_gap_mv pd_ua pd_supply_ua pd_wl_ua ibias_pin_v vpb_v}]
} -result {0 0 37.6 30 1.3 1.25 0.5 0.56 0.7}

test wake-wrong-word "a wrong word with rdy high counts once and moves the wake time past it" -body {
    lassign [measure [wake_case words {60 3}]] code output
    list $code {*}[figures_of $output {wrong_reads wake_ns}]
} -result {0 1 57.6}

test wake-rdy-low "a read sampled with rdy low after the rdy edge counts as wrong" -body {
    set wave [wake_case overrides {rdy {0 {50.2 1.2 80.1 0 90.2 1.2}}}]
    lassign [measure $wave] code output
    list $code {*}[figures_of $output {wrong_reads wake_ns}]
} -result {0 1 77.5}

test wake-late-wrong "a wrong read late in the eight restarts the wake time" -body {
    lassign [measure [wake_case words {110 1}]] code output
    list $code {*}[figures_of $output {wrong_reads wake_ns}]
} -result {0 1 107.5}

test wake-held-outputs "a right read that finds the outputs already at its word counts from its sample" -body {
    lassign [measure [wake_case words {50 2}]] code output
    list $code {*}[figures_of $output {wrong_reads wake_ns}]
} -result {0 1 51.5}

test wake-rdy-early "rdy one edge early judges the reads from 40 ns" -body {
    lassign [measure [wake_case rdy_edge 40]] code output
    list $code {*}[figures_of $output {wrong_reads wake_ns wake_gap_mv}]
} -result {0 0 27.6 30}

test wake-data-order "the later of d0 and d1 counts, in either order" -body {
    lassign [measure [wake_case rdy_edge 40]] code output
    set forward [printed $output wake_ns]
    lassign [measure [wake_case rdy_edge 40 d1_ns 5.6 d0_ns 5.5]] code output
    list $forward [printed $output wake_ns]
} -result {27.6 27.6}

test wake-rdy-late "rdy one edge late judges the reads from 60 ns through the spare" -body {
    lassign [measure [wake_case rdy_edge 60]] code output
    list $code {*}[figures_of $output {wrong_reads wake_ns}]
} -result {0 0 47.5}

test wake-rdy-late-wrong "with rdy late, a wrong spare read is one of the eight" -body {
    lassign [measure [wake_case rdy_edge 60 words {130 2}]] code output
    list $code [printed $output wrong_reads] [string match "*no read stays right*" $output]
} -result {1 1 1}

test wake-short-run "a run that ends before the eighth read's sample fails" -body {
    lassign [measure [wake_case rdy_edge 60 end 129.8]] code output
    list $code [string match "*samples 7 reads from the rdy edge at 60.0 ns*" $output]
} -result {1 1}

test wake-gap-sign "a read on the wrong side of its reference gives a negative gap" -body {
    lassign [measure [wake_case bd {80 0.30}]] code output
    list $code {*}[figures_of $output {wrong_reads wake_gap_mv}]
} -result {0 0 -10}

test wake-gap-worst "the smallest gap wins in either order of the reads" -body {
    lassign [measure [wake_case bd {50 0.16 110 0.125}]] code output
    set forward [printed $output wake_gap_mv]
    lassign [measure [wake_case bd {50 0.155 110 0.12}]] code output
    list $forward [printed $output wake_gap_mv]
} -result {15 15}

test wake-gap-late-read "a gap in the eighth read counts" -body {
    lassign [measure [wake_case bd {120 0.33}]] code output
    printed $output wake_gap_mv
} -result 20

test wake-never "no read that stays right fails after printing the other figures" -body {
    lassign [measure [wake_case words {120 0}]] code output
    list $code {*}[figures_of $output {wrong_reads pd_ua vclamp_v}] [string match "*no read stays right*" $output]
} -result {1 1 1.3 0.91 1}

test wake-no-rdy "rdy low at every sample fails" -body {
    lassign [measure [wake_case overrides {rdy {0 {}}}]] code output
    list $code [string match "*rdy is low at the sample of every read*" $output]
} -result {1 1}

test wake-no-sae "a read with rdy high and no sae fails" -body {
    set wave [wake_case overrides {xdut.sae {0 {55.0 1.2 59.9 0 65.0 1.2 69.9 0}}}]
    lassign [measure $wave] code output
    list $code [string match "*sae does not rise in the read at 70.0 ns*" $output]
} -result {1 1}

test wake-no-release "pd that falls away from release_ns fails" -body {
    lassign [measure [wake_case overrides {pd {1.2 {15.0 0 139.8 1.2}}}]] code output
    list $code [string match "*pd does not fall near 18.0 ns*" $output]
} -result {1 1}

test wake-release-bench "--release takes the reads alone and prints no power-down figure" -body {
    lassign [measure [wake_case] $release_text "" --release] code output
    list $code {*}[figures_of $output {wrong_reads wake_ns wake_gap_mv}] [regexp {pd_ua} $output]
} -result {0 0 37.6 30 0}

test wake-release-values "the wake bench's values without the power-down current fail" -body {
    lassign [measure [wake_case] $release_text] code output
    list $code [string match "*missing value i_pd_supply*" $output]
} -result {1 1}

test wake-missing-value "a values file without the pin current fails" -body {
    lassign [measure [wake_case] [string map {"i_pd_pin = 0.05e-6\n" ""} $values_text]] code output
    list $code [string match "*missing value i_pd_pin*" $output]
} -result {1 1}

test wake-garbled "a garbled values line fails" -body {
    lassign [measure [wake_case] "$values_text\nvpb is high\n"] code output
    list $code [string match "*cannot read*" $output]
} -result {1 1}

test wake-garbled-wave "a wave row with a word in it fails" -body {
    set wave [string map {"1.000000e-08 " "1.000000e-08 high "} [wake_case]]
    lassign [measure $wave] code output
    list $code [string match "*fields where the header has*" $output]
} -result {1 1}

test wake-no-codes "an expected list without codes fails" -body {
    lassign [measure [wake_case] "" [string map {" code\n" " word\n"} $expect_text]] code output
    list $code [string match "*no column code*" $output]
} -result {1 1}

test wake-missing-wave "a missing wave file fails" -body {
    lassign [run_script $script [file join [temporaryDirectory] none.txt] \
        [write_temp values.txt $values_text] [write_temp expect.txt $expect_text]] code output
    list $code [string match "*no such file*" $output]
} -result {1 1}

cleanupTests
