source [file join [file dirname [file normalize [info script]]] lib figures.tcl]

namespace eval mismatch_groups {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable groups {
        cells {cell0 cell1 cell2 cell3}
        references {ref01 ref12 ref23}
        loads {colload}
        replica {bias}
    }
    variable pairs {gap_0_01_mv gap_1_01_mv gap_1_12_mv gap_2_12_mv gap_2_23_mv gap_3_23_mv}
    variable devices {sg13_lv_nmos sg13_lv_pmos rppd}
}

# A netlist with mismatch switched off (mm_ok=0) on every kit device that
# does not sit directly in one of the kept subcircuits
proc mismatch_groups::restrict {text kept} {
    variable devices
    set subckt {}
    set lines {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set subckt [lindex $words 1]
        } elseif {$first eq ".ends"} {
            set subckt {}
        } elseif {[string match x* $first] && $subckt ni $kept} {
            foreach device $devices {
                if {$device in $words} {
                    append line " mm_ok=0"
                    break
                }
            }
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

proc mismatch_groups::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc mismatch_groups::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the prepared sample folders, two at a time
proc mismatch_groups::run_all {folders spice_init} {
    set waiting $folders
    set running {}
    while {[llength $waiting] > 0 || [llength $running] > 0} {
        while {[llength $running] < 2 && [llength $waiting] > 0} {
            set folder [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            exec sh -c "cd '$folder' && SPICE_USERINIT_DIR='$spice_init' ngspice -b run.sp > run.log 2>&1; echo \$? > rc" &
            lappend running $folder
        }
        after 500
        set still {}
        foreach folder $running {
            if {![file exists [file join $folder rc]]} {
                lappend still $folder
            }
        }
        set running $still
    }
}

proc mismatch_groups::sigma {numbers} {
    set count [llength $numbers]
    if {$count < 2} {
        error "a sigma needs two samples or more, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$numbers] / double($count)}]
    set sum 0.0
    foreach value $numbers {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# run_folder: a levels run of signoff with samples (its spec/levels folder)
proc mismatch_groups::main {run_folder out_folder} {
    variable root
    variable groups
    variable pairs
    set samples [lsort -dictionary [glob -nocomplain -type d -directory $run_folder *_sample_*]]
    if {[llength $samples] < 2} {
        error "$run_folder holds fewer than two sample runs"
    }
    set spice_init [file normalize [file join $run_folder .. .. spice]]
    if {![file exists [file join $spice_init .spiceinit]]} {
        error "no .spiceinit in $spice_init"
    }

    # PREPARE AND RUN
    set folders {}
    dict for {group kept} $groups {
        foreach sample $samples {
            set folder [file join $out_folder $group [file tail $sample]]
            file mkdir $folder
            file delete -force [file join $folder rc]
            foreach name {run.sp cells.spice} {
                write [file join $folder $name] [restrict [read_file [file join $sample $name]] $kept]
            }
            lappend folders $folder
        }
    }
    run_all $folders $spice_init

    # SIGMA OF EACH PAIR BY GROUP
    puts [format "%-11s %s" group [join [lmap pair $pairs {format %12s [string range $pair 4 end-3]}]]]
    dict for {group kept} $groups {
        set gaps [dict create]
        foreach sample $samples {
            set folder [file join $out_folder $group [file tail $sample]]
            set values [file join $folder levels_values.txt]
            if {[catch {exec [info nameofexecutable] [file join $root scripts measure_levels.tcl] $values} output]} {
                error "$folder: $output"
            }
            foreach pair $pairs {
                if {![regexp -line "^$pair = (\\S+)\$" $output -> millivolts]} {
                    error "$folder: no $pair"
                }
                dict lappend gaps $pair $millivolts
            }
        }
        set row {}
        foreach pair $pairs {
            lassign [sigma [dict get $gaps $pair]] mean deviation
            lappend row [format %12.2f $deviation]
        }
        puts [format "%-11s %s" $group [join $row]]
    }
}

if {[info script] eq $argv0} {
    figures::main mismatch_groups {
        if {[llength $argv] != 2} {
            error "usage: mismatch_groups.tcl LEVELS_RUN_FOLDER OUT_FOLDER"
        }
        mismatch_groups::main {*}$argv
    }
}
