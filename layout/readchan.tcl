# FOLDERS
# READCHAN_NETLIST and READCHAN_OUT override the defaults below the project root
set netlist_folder [expr {[info exists env(READCHAN_NETLIST)] ? $env(READCHAN_NETLIST) : "build/cells"}]
set out_folder [expr {[info exists env(READCHAN_OUT)] ? $env(READCHAN_OUT) : "build/layout"}]
set kit_cells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set netlist_folder [file normalize $netlist_folder]
file mkdir $out_folder
set out_folder [file normalize $out_folder]

# Magic names a cell after the path that it is saved to, so every cell is
# saved from inside the output folder.
cd $out_folder

# GRID AND PITCHES (um)
set track_pitch 0.8
set track_width 0.3
set spine_pitch 2.5
set spine_width 0.3
set band_gap 1.0

proc fail {message} {
    puts stderr "readchan: $message"
    exit 1
}

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# NETLIST
# Each device of the subcircuit as a dict: kind, nets, and its size parameters.
proc read_subckt {path cell} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text

    set devices [dict create]
    set inside 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] in {* .}} {
            if {$inside && [regexp -nocase {^\.ends} $line]} {
                break
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set name [string toupper [lindex $words 0]]
        set nets {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        dict set devices $name [dict create model $model nets $nets params $params]
    }
    if {!$inside} {
        fail "no .subckt $cell in $path"
    }
    return $devices
}

# SPICE value with an optional scale suffix, in um
proc to_um {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.e]+?)([fpnum]?)$} $value -> number suffix] && $suffix ne ""} {
        return [expr {$number * [dict get $scale [string tolower $suffix]] * 1e6}]
    }
    if {[string is double -strict $value]} {
        return [expr {$value * 1e6}]
    }
    fail "cannot read the size $value"
}

proc param_um {device key} {
    return [to_um [dict get $device params $key]]
}

# GENERATED CELLS
# Each generated device is saved, and its .mag read back for the places of its
# contacts, because findlabel needs a window.
set generated [dict create]

proc read_mag {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set scale 0.01
    if {[regexp {magscale\s+(\d+)\s+(\d+)} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    set layer ""
    set shapes [dict create]
    set labels {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> labellayer x1 y1 x2 y2 text]} {
            lappend labels [list $text [expr {($x1 + $x2) * $scale / 2}] [expr {($y1 + $y2) * $scale / 2}]]
        }
    }
    return [dict create shapes $shapes labels $labels]
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc generate {device args} {
    global generated out_folder top
    set key [list $device {*}$args]
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    box 0um 0um 0um 0um
    set name [magic::gencell_makecell sg13g2::$device {*}$args]
    load $name
    save $name
    load $top
    set mag [read_mag $name.mag]
    set all {}
    dict for {layer rects} [dict get $mag shapes] {
        if {$layer ni {checkpaint properties}} {
            lappend all {*}$rects
        }
    }
    dict set mag name $name
    dict set mag bbox [bounds $all]
    dict set generated $key $mag
    return $mag
}

# Centres of the contact columns, left to right
proc columns {mag layer} {
    set centres {}
    foreach rect [dict get $mag shapes $layer] {
        lassign $rect x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        if {[lsearch -real $centres $x] < 0} {
            lappend centres $x
        }
    }
    return [lsort -real $centres]
}

# ITEMS
# An item is one placed piece of a row: a generated device, a kit cell or a
# painted tap. Its bbox and terminals are relative to its origin, and a
# terminal {dx dy net direction layer} is a pad whose stub runs down or up to
# a metal3 track of its net.

proc mos_item {name model width length fingers gate drain source} {
    # Gate contacts on top only, 0.35 um off the channel and joined, so that
    # the generator's pads keep their spacing on narrow and short devices.
    set mag [generate $model w $width l $length nf $fingers botc 0 conn_gates 1 gate_to_polycont 0.35]
    set contact [expr {$model eq "sg13_lv_pmos" ? "pdiffc" : "ndiffc"}]
    set terminals {}
    set paint {}
    set index 0
    set contact_y [lindex [bounds [dict get $mag shapes $contact]] 1]
    foreach x [columns $mag $contact] {
        set net [expr {$index % 2 == 0 ? $drain : $source}]
        set rects [dict get $mag shapes $contact]
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {abs(($x1 + $x2) / 2 - $x) < 1e-6} {
                set contact_y [expr {($y1 + $y2) / 2}]
            }
        }
        lappend terminals [list $x $contact_y $net down m2]
        # a narrow device's contact pad is under the metal1 minimum area
        lappend paint [list m1 [expr {$x - 0.15}] [expr {$contact_y - 0.16}] [expr {$x + 0.15}] [expr {$contact_y + 0.16}]]
        incr index
    }
    if {$index != $fingers + 1} {
        fail "$name: $index contact columns for $fingers fingers"
    }
    set gates 0
    foreach rect [dict get $mag shapes polycont] {
        lassign $rect x1 y1 x2 y2
        lappend terminals [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $gate up m2]
        if {$fingers == 1} {
            lappend paint [list m1 [expr {($x1 + $x2) / 2 - 0.18}] [expr {($y1 + $y2) / 2 - 0.145}] \
                [expr {($x1 + $x2) / 2 + 0.18}] [expr {($y1 + $y2) / 2 + 0.145}]]
        }
        incr gates
    }
    if {$gates != $fingers} {
        fail "$name: $gates gate contacts for $fingers fingers"
    }
    return [dict create name $name cell [dict get $mag name] bbox [dict get $mag bbox] \
        terminals $terminals paint $paint]
}

# Well or substrate tap with its contact above the via, so the two never stack
proc tap_item {name kind net} {
    if {$kind eq "n"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    set paint [list \
        [list $diffusion -0.25 0.0 0.25 1.2] \
        [list $contact -0.08 0.07 0.08 1.13] \
        [list m1 -0.15 -0.55 0.15 1.2]]
    return [dict create name $name cell "" bbox {-0.25 -0.7 0.25 1.2} \
        terminals [list [list 0 -0.35 $net down via1]] paint $paint]
}

# Straight segments joined in series on metal1, because the snake of the
# generator leaves the pSD off its last head. Magic writes no EXTBlock for a
# poly resistor, so the cell carries it as a mask hint over the poly grown by
# 0.18 um.
proc resistor_item {name width length segments net1 net2} {
    set mag [generate rppd w $width l $length nx $segments snake 0 bar 0 vias 0]
    set cell [dict get $mag name]
    set poly {}
    foreach layer {poly polycont ppolyres} {
        lappend poly {*}[dict get $mag shapes $layer]
    }
    lassign [bounds $poly] x1 y1 x2 y2
    load $cell
    property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" \
        [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]]
    save $cell
    load $::top

    # heads by segment, each as its metal1 rectangle
    set heads [dict create]
    foreach label [dict get $mag labels] {
        lassign $label text x y
        if {![regexp {^R([12])(?:_(\d+))?$} $text -> end index]} {
            continue
        }
        if {$index eq ""} {
            set index 0
        }
        # the contact and the metal1 pieces that touch it
        foreach rect [dict get $mag shapes polycont] {
            lassign $rect a b c d
            if {$a <= $x && $x <= $c && $b <= $y && $y <= $d} {
                set pieces [list $rect]
                foreach piece [dict get $mag shapes metal1] {
                    lassign $piece e f g h
                    if {$e <= $c && $g >= $a && $f <= $d && $h >= $b} {
                        lappend pieces $piece
                    }
                }
                dict set heads $index $end [bounds $pieces]
            }
        }
    }
    if {[dict size $heads] != $segments} {
        fail "$name: [dict size $heads] resistor segments found for $segments"
    }

    # Links alternate from the top, so that with an even count both ends face down.
    set paint {}
    for {set index 0} {$index < $segments - 1} {incr index} {
        set end [expr {$index % 2 == 0 ? 1 : 2}]
        lassign [dict get $heads $index $end] a b c d
        lassign [dict get $heads [expr {$index + 1}] $end] e f g h
        lappend paint [list m1 $a [expr {max($b, $f)}] $g [expr {min($d, $h)}]]
    }
    set last [expr {$segments - 1}]
    set last_end [expr {$last % 2 == 0 ? 1 : 2}]
    set terminals {}
    foreach {index end net} [list 0 2 $net1 $last $last_end $net2] {
        lassign [dict get $heads $index $end] a b c d
        set direction [expr {$end == 1 ? "up" : "down"}]
        set x [expr {($a + $c) / 2}]
        set y [expr {($b + $d) / 2}]
        lappend paint [list m1 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 0.23}] [expr {$y + 0.15}]]
        lappend terminals [list $x $y $net $direction via1x]
    }
    return [dict create name $name cell $cell bbox [dict get $mag bbox] \
        terminals $terminals paint $paint]
}

# The top plate leaves on TopMetal1 and comes down beside the bottom plate.
# Both vias to metal4 stand 0.81 um clear of the MIM, as Magic's MIM.i asks.
proc capacitor_item {name width length top bottom} {
    set mag [generate cap_cmim w $width l $length]
    lassign [bounds [dict get $mag shapes metal5]] x1 y1 x2 y2
    set drop [expr {$y1 - 1.6}]
    set paint [list \
        [list m6 -0.82 [expr {$drop - 0.82}] 0.82 0.0] \
        [list via5 -0.31 [expr {$drop - 0.31}] 0.31 [expr {$drop + 0.31}]] \
        [list m5 -0.31 [expr {$drop - 0.31}] 0.31 [expr {$drop + 0.31}]] \
        [list m5 [expr {$x2 - 0.3}] [expr {$y1 + 0.15}] [expr {$x2 + 0.65}] [expr {$y1 + 0.75}]]]
    set terminals [list \
        [list 0 $drop $top down via4] \
        [list [expr {$x2 + 0.35}] [expr {$y1 + 0.45}] $bottom down via4]]
    return [dict create name $name cell [dict get $mag name] \
        bbox [list $x1 [expr {$drop - 0.82}] [expr {$x2 + 0.65}] $y2] terminals $terminals paint $paint]
}

# Kit cells come from the GDS, their pins from the LEF
proc read_lef {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set macros [dict create]
    set macro ""
    set pin ""
    set layer ""
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            MACRO {set macro [lindex $words 1]}
            SIZE {dict set macros $macro size [list [lindex $words 1] [lindex $words 3]]}
            PIN {set pin [lindex $words 1]}
            DIRECTION {dict set macros $macro pins $pin direction [lindex $words 1]}
            LAYER {set layer [lindex $words 1]}
            RECT {
                if {$pin ne "" && $layer eq "Metal1"} {
                    set rects {}
                    if {[dict exists $macros $macro rects $pin]} {
                        set rects [dict get $macros $macro rects $pin]
                    }
                    dict set macros $macro rects $pin [linsert $rects end [lrange $words 1 4]]
                }
            }
            END {
                if {[lindex $words 1] eq $pin} {set pin ""}
                if {[lindex $words 1] eq $macro} {set macro ""}
            }
        }
    }
    return $macros
}

proc kit_ports {path} {
    set channel [open $path]
    set ports [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell names]} {
            dict set ports $cell [regexp -all -inline {\S+} $names]
        }
    }
    close $channel
    return $ports
}

proc kit_item {name cell nets {keep_up {}}} {
    global lef kit_port_names
    if {![dict exists $lef $cell size]} {
        fail "$name: no LEF view of $cell"
    }
    lassign [dict get $lef $cell size] width height

    # Outputs first, each from the highest of its wide rectangles with its via
    # near the top. Inputs go up too, unless an output via stands over them.
    set pins {}
    foreach port [dict get $kit_port_names $cell] net $nets {
        if {$port ni {VDD VSS}} {
            set output [expr {[dict get $lef $cell pins $port direction] ne "INPUT"}]
            lappend pins [list $output $port $net]
        }
    }
    # An output rect over an input on a net of keep_up is taken last, so
    # that input keeps its via up.
    set kept_xs {}
    foreach pin $pins {
        lassign $pin output port net
        if {!$output && $net in $keep_up} {
            foreach rect [dict get $lef $cell rects $port] {
                lassign $rect x1 y1 x2 y2
                lappend kept_xs [expr {($x1 + $x2) / 2}]
            }
        }
    }

    set terminals {}
    set output_xs {}
    foreach pin [lsort -decreasing -index 0 $pins] {
        lassign $pin output port net
        set best ""
        set best_key -1e9
        foreach rect [dict get $lef $cell rects $port] {
            lassign $rect x1 y1 x2 y2
            set size [expr {min($x2 - $x1, $y2 - $y1)}]
            if {$size < 0.21} {
                continue
            }
            set key [expr {$output ? $y2 * 10 + $size : $size}]
            foreach kept $kept_xs {
                if {$output && abs($kept - ($x1 + $x2) / 2) < 0.45} {
                    set key [expr {$key - 100}]
                }
            }
            if {$key > $best_key + 1e-6} {
                set best $rect
                set best_key $key
            }
        }
        if {$best eq ""} {
            fail "$name: pin $port of $cell is too narrow for a via"
        }
        lassign $best x1 y1 x2 y2
        set along [expr {$x2 - $x1 > $y2 - $y1 ? "x" : "y"}]
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {($y1 + $y2) / 2}]
        set direction up
        if {$output} {
            set y [expr {max($y, $y2 - 0.3)}]
            lappend output_xs $x
        } else {
            foreach other $output_xs {
                if {abs($other - $x) < 0.45} {
                    set direction down
                }
            }
        }
        lappend terminals [list $x $y $net $direction via1$along]
    }
    return [dict create name $name cell $cell bbox [list 0 -0.22 $width [expr {$height + 0.22}]] \
        terminals $terminals paint {}]
}

# The first nets of the differential pairs are mirrored against the second,
# one empty slot away from other nets, so that both halves of a pair see the
# same neighbours.
set pairs {}

proc mirror_pairs {nets} {
    global pairs
    set first {}
    set second {}
    foreach pair $pairs {
        lassign $pair a b
        if {$a in $nets && $b in $nets} {
            set first [linsert $first 0 $a]
            lappend second $b
        }
    }
    if {[llength $first] == 0} {
        return $nets
    }
    set others {}
    foreach net $nets {
        if {$net ni $first && $net ni $second} {
            lappend others $net
        }
    }
    if {[llength $others] > 0} {
        lappend others ""
    }
    return [concat $others $first $second]
}

proc inner_first {nets inner} {
    set first {}
    foreach net $inner {
        if {$net in $nets} {
            lappend first $net
        }
    }
    set rest {}
    foreach net $nets {
        if {$net ni $inner} {
            lappend rest $net
        }
    }
    return [concat $first $rest]
}

# ROWS
set terminals {}
set row_top 0.0
set x_right 0.0
set rails {}

# Items are placed left to right from x = 0, and the row is lifted over the
# last one with room for its bands of tracks. Nets named in inner take the
# tracks next to the row.
proc place_row {row items {gap 0.4} {well ""} {inner {}}} {
    global terminals row_top x_right band_gap track_pitch

    set low 1e9
    set high -1e9
    set down {}
    set up {}
    foreach item $items {
        lassign [dict get $item bbox] x1 y1 x2 y2
        set half [expr {($y2 - $y1) / 2}]
        set low [expr {min($low, -$half)}]
        set high [expr {max($high, $half)}]
        foreach terminal [dict get $item terminals] {
            lassign $terminal dx dy net direction
            if {$direction eq "down" && $net ni $down} {lappend down $net}
            if {$direction eq "up" && $net ni $up} {lappend up $net}
        }
    }
    set down [inner_first [mirror_pairs $down] $inner]
    set up [inner_first [mirror_pairs $up] $inner]
    set base [expr {$row_top + $band_gap + [llength $down] * $track_pitch + 0.6 - $low}]

    set cursor 0.0
    set placed {}
    foreach item $items {
        lassign [dict get $item bbox] x1 y1 x2 y2
        set x [snap [expr {$cursor - $x1}]]
        set y [snap [expr {$base - ($y1 + $y2) / 2}]]
        if {[dict get $item cell] ne ""} {
            box ${x}um ${y}um ${x}um ${y}um
            getcell [dict get $item cell] child 0 0
            identify [dict get $item name]
        }
        foreach shape [dict get $item paint] {
            lassign $shape layer a b c d
            paint_rect $layer [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]
        }
        foreach terminal [dict get $item terminals] {
            lassign $terminal dx dy net direction layer
            lappend terminals [list $row [snap [expr {$x + $dx}]] [snap [expr {$y + $dy}]] $net $direction $layer]
        }
        lappend placed [list [dict get $item name] $x $y]
        set cursor [expr {$x + $x2 + $gap}]
    }
    set x_right [expr {max($x_right, $cursor)}]
    if {$well ne ""} {
        paint_rect nwell -0.3 [expr {$base + $low - 0.3}] [expr {$cursor - $gap + 0.3}] [expr {$base + $high + 0.3}]
    }

    # track heights of this row
    set tracks [dict create]
    set index 0
    foreach net $down {
        if {$net ne ""} {
            dict set tracks down $net [snap [expr {$base + $low - 0.6 - ($index + 0.5) * $track_pitch}]]
        }
        incr index
    }
    set index 0
    foreach net $up {
        if {$net ne ""} {
            dict set tracks up $net [snap [expr {$base + $high + 0.6 + ($index + 0.5) * $track_pitch}]]
        }
        incr index
    }
    set row_top [expr {$base + $high + 0.6 + [llength $up] * $track_pitch}]
    puts [format "readchan: row %s from %.2f to %.2f um, %.2f um wide, tracks %d down %d up" \
        $row [expr {$base + $low}] [expr {$base + $high}] $cursor [llength $down] [llength $up]]
    return [dict create name $row base $base low $low high $high tracks $tracks \
        placed $placed width $cursor]
}

# ROUTING
# Stubs run on metal2 (metal4 from the capacitors) to their metal3 track. A
# net with more than one track, or a port, gets a metal4 spine: over its own
# terminals, or right of every row for the supplies, whose rails reach it.
proc pad {layer x y half} {
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via with 0.045 um of its lower metal one way and of its upper metal the
# other, as the kit's via generators draw it. Those read the box in internal
# units, so they fail under 'units microns'.
proc via {type x y} {
    set metals {via2 {m2 m3} via3 {m4 m3} via4 {m5 m4}}
    lassign [dict get $metals $type] vertical horizontal
    paint_rect $vertical [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    paint_rect $horizontal [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    pad $type $x $y 0.1
}

proc route {rows ports} {
    global terminals x_right track_width spine_pitch spine_width rails pairs

    # tracks by net
    set tracks [dict create]
    foreach row $rows {
        dict for {direction nets} [dict get $row tracks] {
            dict for {net y} $nets {
                dict lappend tracks $net [list [dict get $row name] $direction $y]
            }
        }
    }
    set spine_nets {}
    dict for {net list} $tracks {
        if {[llength $list] > 1 || $net in $ports} {
            lappend spine_nets $net
        }
    }
    set spine_nets [mirror_pairs $spine_nets]
    foreach port $ports {
        if {![dict exists $tracks $port]} {
            fail "port $port has no terminal"
        }
    }
    set spine_x [dict create]
    set index 0
    foreach net $spine_nets {
        if {$net ne ""} {
            dict set spine_x $net [snap [expr {$x_right + 1.5 + $index * $spine_pitch}]]
        }
        incr index
    }

    # A pair's spines stand side by side over its own terminals, which keeps
    # the tracks of the sense nodes short and of equal length. Metal4 already
    # there (capacitor stubs, other pairs) is kept a spine pitch away.
    set taken {}
    foreach terminal $terminals {
        lassign $terminal row x y net direction layer
        if {$layer eq "via4"} {
            foreach entry [dict get $tracks $net] {
                lassign $entry track_row track_direction track_y
                if {$track_row eq $row && $track_direction eq $direction} {
                    lappend taken [list $x [expr {min($y, $track_y)}] [expr {max($y, $track_y)}]]
                }
            }
        }
    }
    foreach pair $pairs {
        lassign $pair a b
        if {![dict exists $spine_x $a] || ![dict exists $spine_x $b]} {
            continue
        }
        set xs {}
        set ys {}
        foreach terminal $terminals {
            lassign $terminal row x y net
            if {$net eq $a || $net eq $b} {
                lappend xs $x
            }
        }
        foreach net $pair {
            foreach entry [dict get $tracks $net] {
                lappend ys [lindex $entry 2]
            }
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 1.0}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 1.0}]
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
        for {set step 0} {$step < 40} {incr step} {
            set shift [expr {($step % 2 == 0 ? 1 : -1) * (($step + 1) / 2) * $spine_pitch}]
            set left [snap [expr {$centre + $shift - $spine_pitch / 2}]]
            set right [snap [expr {$centre + $shift + $spine_pitch / 2}]]
            set free 1
            foreach used $taken {
                lassign $used x y1 y2
                if {$y1 < $high && $y2 > $low && (abs($x - $left) < $spine_pitch || abs($x - $right) < $spine_pitch)} {
                    set free 0
                }
            }
            if {$free} {
                break
            }
        }
        if {!$free} {
            fail "no room for the spines of $a and $b"
        }
        dict set spine_x $a $left
        dict set spine_x $b $right
        lappend taken [list $left $low $high] [list $right $low $high]
    }

    # every other spine but the supplies' over its own terminals too
    set paired [concat {*}$pairs]
    foreach net [dict keys $spine_x] {
        if {$net in $paired || $net in {vdd vss}} {
            continue
        }
        set xs {}
        set ys {}
        foreach terminal $terminals {
            if {[lindex $terminal 3] eq $net} {
                lappend xs [lindex $terminal 1]
            }
        }
        foreach entry [dict get $tracks $net] {
            lappend ys [lindex $entry 2]
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 1.0}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 1.0}]
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
        set found ""
        for {set step 0} {$step < 80} {incr step} {
            set x [snap [expr {$centre + ($step % 2 == 0 ? 1 : -1) * (($step + 1) / 2) * $spine_pitch}]]
            set free 1
            foreach used $taken {
                lassign $used other y1 y2
                if {$y1 < $high && $y2 > $low && abs($other - $x) < $spine_pitch} {
                    set free 0
                }
            }
            if {$free} {
                set found $x
                break
            }
        }
        if {$found eq ""} {
            fail "no room for the spine of $net"
        }
        dict set spine_x $net $found
        lappend taken [list $found $low $high]
    }

    # stubs
    set reach [dict create]
    foreach terminal $terminals {
        lassign $terminal row x y net direction layer
        set track ""
        foreach entry [dict get $tracks $net] {
            lassign $entry track_row track_direction track_y
            if {$track_row eq $row && $track_direction eq $direction} {
                set track $track_y
            }
        }
        if {$track eq ""} {
            fail "no track for $net in row $row"
        }
        set key [list $row $direction $net]
        dict lappend reach $key $x
        switch -glob -- $layer {
            via1* {
                set along [expr {$layer eq "via1x" ? "x" : "y"}]
                paint_rect m1 [expr {$x - ($along eq "x" ? 0.15 : 0.105)}] [expr {$y - ($along eq "x" ? 0.105 : 0.15)}] \
                    [expr {$x + ($along eq "x" ? 0.15 : 0.105)}] [expr {$y + ($along eq "x" ? 0.105 : 0.15)}]
                pad via1 $x $y 0.1
            }
            via4 {
                via via4 $x $y
            }
        }
        # A stub from a generated pad starts at the pad's centre, to keep clear of the gate pads.
        set stub [expr {$layer eq "via4" ? "m4" : "m2"}]
        set start [expr {$layer eq "m2" ? 0.0 : 0.15}]
        if {$track < $y} {
            paint_rect $stub [expr {$x - 0.1}] [expr {$track - 0.15}] [expr {$x + 0.1}] [expr {$y + $start}]
        } else {
            paint_rect $stub [expr {$x - 0.1}] [expr {$y - $start}] [expr {$x + 0.1}] [expr {$track + 0.15}]
        }
        via [expr {$stub eq "m4" ? "via3" : "via2"}] $x $track
    }

    # tracks, a pair's two of equal length
    set partner [dict create]
    foreach pair $pairs {
        lassign $pair a b
        dict set partner $a $b
        dict set partner $b $a
    }
    dict for {net list} $tracks {
        foreach entry $list {
            lassign $entry row direction y
            set xs [dict get $reach [list $row $direction $net]]
            if {[dict exists $partner $net]} {
                set other [dict get $partner $net]
                if {[dict exists $reach [list $row $direction $other]]} {
                    lappend xs {*}[dict get $reach [list $row $direction $other]]
                }
                if {[dict exists $spine_x $other]} {
                    lappend xs [dict get $spine_x $other]
                }
            }
            if {[dict exists $spine_x $net]} {
                lappend xs [dict get $spine_x $net]
                via via3 [dict get $spine_x $net] $y
            }
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            paint_rect m3 [expr {$x1 - 0.3}] [expr {$y - $track_width / 2}] [expr {$x2 + 0.3}] [expr {$y + $track_width / 2}]
        }
    }

    # rails of the kit cells, carried on metal1 to their spines
    foreach rail $rails {
        lassign $rail net x y
        set xs [dict get $spine_x $net]
        paint_rect m1 $x [expr {$y - 0.22}] [expr {$xs + 0.3}] [expr {$y + 0.22}]
        pad m2 $xs $y 0.2
        pad m3 $xs $y 0.2
        pad via1 $xs $y 0.1
        pad via2 $xs $y 0.1
        pad via3 $xs $y 0.1
        dict lappend tracks $net [list rail rail $y]
    }

    # spines and port labels
    foreach net [dict keys $spine_x] {
        set ys {}
        foreach entry [dict get $tracks $net] {
            lappend ys [lindex $entry 2]
        }
        set x [dict get $spine_x $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        paint_rect m4 [expr {$x - $spine_width / 2}] $y1 [expr {$x + $spine_width / 2}] $y2
        if {$net in $ports} {
            set y [expr {($y1 + $y2) / 2}]
            box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
            label $net c metal4
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }
}

# OUTPUT
proc write_cell {top} {
    select top cell
    puts "readchan: $top [box width] um x [box height] um"
    drc catchup
    drc check
    drc catchup
    puts "readchan: $top Magic DRC errors [drc list count total]"
    save $top
    gds write $top.gds
}

# COMPARATOR
set top comparator
set pairs {{inp inn} {om op} {ps pr} {outs outr} {ns nr}}
foreach old [glob -nocomplain -directory $out_folder *.mag *.gds *.ext] {
    file delete $old
}
gds readonly true
gds read $kit_cells/gds/sg13g2_stdcell.gds
set lef [read_lef $kit_cells/lef/sg13g2_stdcell.lef]
set kit_port_names [kit_ports $kit_cells/spice/sg13g2_stdcell.spice]
cellname create $top
load $top

set devices [read_subckt $netlist_folder/comparator.spice comparator]

proc device {name} {
    global devices top
    if {![dict exists $devices $name]} {
        fail "no $name in the $top netlist"
    }
    return [dict get $devices $name]
}

# One item a MOS device, its fingers as drawn in the schematic
proc mos {name {suffix ""} {fingers ""}} {
    set device [device $name]
    lassign [dict get $device nets] drain gate source body
    set count [expr {[dict exists $device params ng] ? [dict get $device params ng] : 1}]
    if {$fingers eq ""} {
        set fingers $count
    }
    set width [snap [expr {[param_um $device w] / $count}]]
    return [mos_item $name$suffix [dict get $device model] $width [snap [param_um $device l]] $fingers $gate $drain $source]
}

# Common-centroid pair: A B B A, each half of a device's fingers, between
# dummies whose every terminal is on the given net
proc pair {first second dummy_net} {
    set device [device $first]
    set count [dict get $device params ng]
    if {$count % 2 != 0 || [dict get [device $second] params ng] != $count} {
        fail "$first and $second need equal, even finger counts"
    }
    set half [expr {$count / 2}]
    set width [snap [expr {[param_um $device w] / $count}]]
    set length [snap [param_um $device l]]
    set model [dict get $device model]
    return [list \
        [mos_item ${first}_dummy_left $model $width $length 1 $dummy_net $dummy_net $dummy_net] \
        [mos $first a $half] [mos $second a $half] [mos $second b $half] [mos $first b $half] \
        [mos_item ${first}_dummy_right $model $width $length 1 $dummy_net $dummy_net $dummy_net]]
}

proc kit {name {keep_up {}}} {
    set device [device $name]
    return [kit_item $name [dict get $device model] [dict get $device nets] $keep_up]
}

# Kit cells abut, with a filler between neighbours so their pins keep clear.
# The control buffers take a row of their own below the SR latch, so that
# the latch row carries few tracks and the spines of outs and outr stay short.
proc logic_row {row names {keep_up {}}} {
    global rails
    set items {}
    foreach name $names {
        if {[llength $items] > 0} {
            lappend items [dict create name ${name}_fill cell sg13g2_fill_1 bbox {0 -0.22 0.48 4.0} terminals {} paint {}]
        }
        lappend items [kit $name $keep_up]
    }
    set placed [place_row $row $items 0.0]
    set width [dict get $placed width]
    set y [lindex [dict get $placed placed] 0 2]
    lappend rails [list vss $width $y] [list vdd $width [expr {$y + 3.78}]]
    return $placed
}
set control_row [logic_row control {X4 X3 X2 X1}]

# outs and outr keep their vias up, so neither needs a track under the latch row
set latch_row [logic_row latch {X7 X8 X9} {outs outr}]

# Each side of the latch mirrors the other about the middle of its pair.
# outs and outr take the tracks next to their rows, in the orders that
# leave them within 0.2 fF of each other after extraction, because a
# difference of 1.2 fF moved the mean trip point to 7.6 mV at ff_hot.
set nmos_row [place_row nmos [list [mos XM15] [mos XM19] [mos XM13] [mos XM14] [mos XM20] [mos XM16] \
    [tap_item vss_tap p vss]] 0.4 "" {ns nr outs outr}]

set pmos_row [place_row pmos [list [tap_item vdd_tap_left n vdd] [mos XM17] [mos XM11] [mos XM12] [mos XM18] {*}[pair XM9 XM10 vdd] \
    [mos XM8] [tap_item vdd_tap_right n vdd]] 0.4 nwell {la outr outs}]

set tail_row [place_row tail [list [tap_item tail_tap_left n vdd] [mos XM4] [mos XM5] [mos XM1] [mos XM3] [tap_item tail_tap_right n vdd]] 0.4 nwell]

set pair_row [place_row pair [list [tap_item cs_tap_left n cs] {*}[pair XM6 XM7 cs] [tap_item cs_tap_right n cs]] 0.4 nwell]

proc resistor {name} {
    set device [device $name]
    lassign [dict get $device nets] first second
    set segments [expr {[dict exists $device params b] ? [dict get $device params b] + 1 : 1}]
    return [resistor_item $name [snap [param_um $device w]] [snap [param_um $device l]] $segments $first $second]
}

proc capacitor {name} {
    set device [device $name]
    lassign [dict get $device nets] first second
    return [capacitor_item $name [snap [param_um $device w]] [snap [param_um $device l]] $first $second]
}

set load_row [place_row load [list [resistor XR2] [resistor XR3] [capacitor XC1] [capacitor XC2]] 1.0]
set bias_row [place_row bias [list [resistor XR1] [mos XM2] [tap_item bias_tap p vss]]]

route [list $control_row $latch_row $nmos_row $pmos_row $tail_row $pair_row $load_row $bias_row] {vdd vss inp inn pre sae pd t rsv}

write_cell $top

# COLUMN LOAD
# The load's fingers stand between dummies tied to vdd, and every column
# gets the same cell, drawn the same way round.
set top colload
set pairs {}
set terminals {}
set row_top 0.0
set x_right 0.0
set rails {}
cellname create $top
load $top
set devices [read_subckt $netlist_folder/colload.spice colload]

set logic_row [logic_row logic {X1 X2}]

set nmos_row [place_row nmos [list [mos XM3] [tap_item vss_tap p vss]]]

set load [device XM2]
set load_width [snap [expr {[param_um $load w] / [dict get $load params ng]}]]
set load_length [snap [param_um $load l]]
set pmos_row [place_row pmos [list [tap_item vdd_tap_left n vdd] [mos XM1] \
    [mos_item XM2_dummy_left sg13_lv_pmos $load_width $load_length 1 vdd vdd vdd] [mos XM2] \
    [mos_item XM2_dummy_right sg13_lv_pmos $load_width $load_length 1 vdd vdd vdd] \
    [mos XM4] [tap_item vdd_tap_right n vdd]] 0.4 nwell]

route [list $logic_row $nmos_row $pmos_row] {vdd vss node vpb vclamp pre wld}
write_cell $top
quit -noprompt
