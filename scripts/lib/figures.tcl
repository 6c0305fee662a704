# Shared reading and reporting for the measurement scripts.

namespace eval figures {
    namespace export read_values read_table column emit worst_min worst_max worst_abs require
}

# VALUE FILES
# Lines of "name = number" as the decks write them with echo. Blank lines and
# lines starting with '*' or '#' are skipped, anything else must parse.
proc figures::read_values {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] in {* #}} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)$} $text -> name value]} {
            error "$path:$number: cannot read '$text'"
        }
        if {![string is double -strict $value]} {
            error "$path:$number: $name is not a number: '$value'"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "$path: no values"
    }
    return $values
}

# TABLE FILES
# A header line of column names, then rows of numbers, as ngspice's wrdata
# writes them. wrdata repeats the time column at the end of "all", so a
# repeated name keeps its first column. Returns a dict of column lists.
proc figures::read_table {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel

    if {[llength $lines] < 2} {
        error "$path: no rows"
    }
    set names [lindex $lines 0]
    set width [llength $names]
    set keep {}
    set table [dict create]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path:1: the header is missing"
        }
        if {[dict exists $table $name]} {
            lappend keep 0
        } else {
            lappend keep 1
            dict set table $name {}
        }
    }

    set columns [lmap name $names flag $keep {expr {$flag ? $name : ""}}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "$path:$number: [llength $line] fields where the header has $width"
        }
        foreach name $columns value $line {
            if {![string is double -strict $value]} {
                error "$path:$number: '$value' is not a number"
            }
            if {$name ne ""} {
                dict lappend table $name $value
            }
        }
    }
    return $table
}

proc figures::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name"
    }
    return [dict get $table $name]
}

proc figures::require {values args} {
    foreach name $args {
        if {![dict exists $values $name]} {
            error "missing value $name"
        }
    }
}

# WORST CASES
proc figures::worst_min {numbers} {
    if {[llength $numbers] == 0} {
        error "no values to take the worst of"
    }
    return [tcl::mathfunc::min {*}$numbers]
}

proc figures::worst_max {numbers} {
    if {[llength $numbers] == 0} {
        error "no values to take the worst of"
    }
    return [tcl::mathfunc::max {*}$numbers]
}

# The signed value of largest magnitude; the first one wins a tie
proc figures::worst_abs {numbers} {
    if {[llength $numbers] == 0} {
        error "no values to take the worst of"
    }
    set worst [lindex $numbers 0]
    foreach value $numbers {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# REPORTING
proc figures::emit {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# INPUTS AND EXIT
# A script's input files: all named on the command line, or else the given
# names in the run folder of signoff ($SIGNOFF_DIR) or the current folder.
# A name with a folder is taken as it is.
proc figures::inputs {arguments names} {
    if {[llength $arguments] == [llength $names]} {
        return $arguments
    }
    if {[llength $arguments] != 0} {
        error "usage: give all of [join $names {, }] or none"
    }
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    return [lmap name $names {
        expr {[file dirname $name] eq "." ? [file join $folder $name] : $name}
    }]
}

# Runs a script's body; any error becomes a message and a failed exit
proc figures::main {tool body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "$tool: $message"
        exit 1
    }
}
