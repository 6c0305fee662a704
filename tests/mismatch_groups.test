source [file join [file dirname [info script]] helpers.tcl]

set script scripts/mismatch_groups.tcl
source [file join $::root $script]
set netlist [read_text [file join $::cases mismatch_netlist.spice]]

proc switched_off {text} {
    lmap line [split $text "\n"] {
        if {![string match "* mm_ok=0" $line]} continue
        lindex $line 0
    }
}

# KNOWN ANSWERS
test groups-restrict-cells "only the kept subcircuit keeps its mismatch" -body {
    switched_off [mismatch_groups::restrict $::netlist {cell0}]
} -result {XM2 XR1 xmref}

test groups-restrict-loads "a kept load leaves the cells, resistors and top level switched off" -body {
    switched_off [mismatch_groups::restrict $::netlist {colload}]
} -result {XM1 XR1 xmref}

test groups-restrict-resistor "a resistor in a kept block keeps its mismatch, other parts are untouched" -body {
    set text [mismatch_groups::restrict $::netlist {bias}]
    list [switched_off $text] [regexp -line {^xcap .*mm_ok} $text] [regexp -line {^x1 .*mm_ok} $text]
} -result {{XM1 XM2 xmref} 0 0}

test groups-sigma "mean and sample sigma" -body {
    lassign [mismatch_groups::sigma {1 2 3 4 5}] mean deviation
    list $mean [format %.4f $deviation]
} -result {3.0 1.5811}

# INPUTS THAT MUST FAIL
test groups-one-sample "a sigma of one sample fails" -body {
    list [catch {mismatch_groups::sigma {4}} message] $message
} -result {1 {a sigma needs two samples or more, not 1}}

test groups-no-run "a folder without sample runs fails" -setup {
    set folder [makeDirectory groups_empty]
} -body {
    lassign [run_script $script $folder [file join $folder out]] code output
    list $code [string match "*fewer than two sample runs*" $output]
} -cleanup {
    removeDirectory groups_empty
} -result {1 1}

test groups-usage "a call without both folders fails" -body {
    lassign [run_script $script] code output
    list $code [string match "*usage*" $output]
} -result {1 1}

cleanupTests
