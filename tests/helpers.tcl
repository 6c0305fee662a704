# Shared helpers of the tcltest files

package require tcltest
namespace import -force tcltest::*

set ::root [file normalize [file join [file dirname [info script]] ..]]
set ::cases [file join $::root tests cases]

# Scratch files of the tests stay in the build folder
file mkdir [file join $::root build tests]
tcltest::configure -tmpdir [file join $::root build tests]

# Runs a script of ours in its own tclsh; returns the exit code and all output
proc run_script {script args} {
    set command [list [info nameofexecutable] [file join $::root $script] {*}$args]
    set code [catch {exec -ignorestderr {*}$command 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 0]
    if {$status eq "CHILDSTATUS"} {
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list 1 $output]
}

proc write_temp {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The value printed as "name = number", or an error naming what is missing
proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# Signals that step between levels at the given times: each step is a
# straight edge over one 50 ps sample, so the midpoint crossing falls
# exactly on the time given.
proc step_column {start steps time} {
    set value $start
    foreach {at level} $steps {
        if {$time >= $at + 0.025} {
            set value $level
        } elseif {$time > $at - 0.025} {
            return [expr {$value + ($level - $value) * ($time - $at + 0.025) / 0.05}]
        }
    }
    return $value
}

# A wrdata table of step signals from 0 to end_ns in 50 ps samples, with the
# repeated time column that wrdata writes with "all"
proc step_table {signals end_ns} {
    set names [dict keys $signals]
    set lines [list "time [join $names] time"]
    set count [expr {int(round($end_ns / 0.05))}]
    for {set step 0} {$step <= $count} {incr step} {
        set time [expr {$step * 0.05}]
        set row [list [format %.6e [expr {$time * 1e-9}]]]
        foreach name $names {
            lassign [dict get $signals $name] start steps
            lappend row [format %.6e [step_column $start $steps $time]]
        }
        lappend row [lindex $row 0]
        lappend lines [join $row]
    }
    return [join $lines "\n"]\n
}
