set folder [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] > 0 ? [lindex $argv 0] : "*"}]
set files [lsort [glob -nocomplain -directory $folder $pattern.test]]
if {[llength $files] == 0} {
    puts stderr "tests: no test files match $pattern"
    exit 1
}

set bad {}
foreach file $files {
    set name [file tail $file]
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        lappend bad "$name: no summary"
    } elseif {$failed > 0 || $skipped > 0 || $total == 0} {
        lappend bad "$name: $failed failed, $skipped skipped of $total"
    }
}

if {[llength $bad] > 0} {
    puts stderr "tests failed:\n  [join $bad "\n  "]"
    exit 1
}
puts "tests: [llength $files] files passed"
