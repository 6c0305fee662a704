source [file join [file dirname [info script]] helpers.tcl]
source [file join $root scripts lib figures.tcl]
source [file join $root scripts lib waves.tcl]

test figures-values "name = number lines, comments skipped" -body {
    set path [write_temp values.txt "* run\nvdd = 1.2\n\ni_wl = -3e-6\n"]
    figures::read_values $path
} -result {vdd 1.2 i_wl -3e-6}

test figures-values-garbled "a line that does not parse names its line" -body {
    figures::read_values [write_temp values.txt "vdd = 1.2\nvdd is high\n"]
} -returnCodes error -match glob -result "*:2: cannot read 'vdd is high'"

test figures-values-text "a value that is not a number fails" -body {
    figures::read_values [write_temp values.txt "vdd = high\n"]
} -returnCodes error -match glob -result "*vdd is not a number*"

test figures-values-empty "an empty file fails" -body {
    figures::read_values [write_temp values.txt "\n"]
} -returnCodes error -match glob -result "*no values"

test figures-table "columns by name, a repeated name keeps its first column" -body {
    set table [figures::read_table [write_temp table.txt "time a time\n0 1 0\n1e-9 2 1e-9\n"]]
    list [figures::column $table time] [figures::column $table a]
} -result {{0 1e-9} {1 2}}

test figures-table-short "a short row fails with its line" -body {
    figures::read_table [write_temp table.txt "time a\n0 1\n1\n"]
} -returnCodes error -match glob -result "*:3: 1 fields where the header has 2"

test figures-table-header "a table without a header fails" -body {
    figures::read_table [write_temp table.txt "0 1\n1 2\n"]
} -returnCodes error -match glob -result "*the header is missing"

test figures-worst "worst cases in both orders" -body {
    list [figures::worst_min {3 -1 2}] [figures::worst_min {2 -1 3}] \
        [figures::worst_max {1 5 2}] [figures::worst_max {2 5 1}] \
        [figures::worst_abs {1 -4 3}] [figures::worst_abs {3 -4 1}] [figures::worst_abs {-1 4 -3}]
} -result {-1 -1 5 5 -4 -4 4}

test figures-worst-empty "no values to pick from fails" -body {
    figures::worst_max {}
} -returnCodes error -result "no values to take the worst of"

test waves-crossings "rising and falling crossings at the interpolated time" -body {
    waves::crossings {0 1 2 3} {0 1 1 0} 0.25
} -result {0.25 1 2.75 0}

test waves-within "crossings in a window and one direction" -body {
    list [waves::within {1 1 2 0 3 1} 1.5 4 1] [waves::within {1 1 2 0 3 1} 0 2.5]
} -result {3 {1 2}}

test waves-sample "interpolation, and a time outside the waveform fails" -body {
    list [waves::sample {0 1 2} {0 10 30} 1.5] [catch {waves::sample {0 1 2} {0 10 30} 3}]
} -result {20.0 1}

cleanupTests
