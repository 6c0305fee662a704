namespace eval sense {}

# Signed distances of the data node from the references next to its code,
# positive when the comparators see the right side, keyed by the index of
# the reference (0 for ref01, 1 for ref12, 2 for ref23)
proc sense::gaps {code bd references} {
    set gaps [dict create]
    if {$code >= 1} {
        set below [expr {$code - 1}]
        dict set gaps $below [expr {$bd - [lindex $references $below]}]
    }
    if {$code <= 2} {
        dict set gaps $code [expr {[lindex $references $code] - $bd}]
    }
    return $gaps
}
