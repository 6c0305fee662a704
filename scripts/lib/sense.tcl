namespace eval sense {}

# Signed distances of the data node from the references next to its code,
# positive when the comparators see the right side
proc sense::gaps {code bd references} {
    set gaps {}
    if {$code >= 1} {
        lappend gaps [expr {$bd - [lindex $references [expr {$code - 1}]]}]
    }
    if {$code <= 2} {
        lappend gaps [expr {[lindex $references $code] - $bd}]
    }
    return $gaps
}
