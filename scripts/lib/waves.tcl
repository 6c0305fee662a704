# Threshold crossings and sampling of waveform tables from ngspice's wrdata.

namespace eval waves {}

# Times at which a column crosses a level, with the direction of each
# crossing: a list of time and rise (1) or fall (0) pairs, in time order.
proc waves::crossings {times values level} {
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($previous < $level) != ($value < $level)} {
            set fraction [expr {($level - $previous) / double($value - $previous)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}] [expr {$value >= $level}]
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

# Crossing times in one direction (1 rise, 0 fall, "" both) within [from, to)
proc waves::within {crossings from to {direction ""}} {
    set result {}
    foreach {time rise} $crossings {
        if {$time >= $to} {
            break
        }
        if {$time >= $from && ($direction eq "" || $rise == $direction)} {
            lappend result $time
        }
    }
    return $result
}

# Linear interpolation of a column at one time; times must rise
proc waves::sample {times values time} {
    set last [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times $last]} {
        error "time $time lies outside the waveform"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}
