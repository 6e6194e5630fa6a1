# Drawing primitives for the cell scripts under layout/: rectangles in a
# side's frame, wires and cut arrays with their conductor records, kit cells
# and strapped guard rings

# A side's frame: x runs from the p half's outer edge to ::axis, and the n
# half is the same drawing mirrored about it.  ::flip mirrors one device
# about its own centre.
set side p
set flip {}
set paint_net {}
set records {}

proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc tx {x} {
    set x [grid $x]
    if {$::flip ne {}} {set x [expr {$::flip - $x}]}
    if {$::side eq "n"} {set x [expr {2 * [grid $::axis] - $x}]}
    return $x
}

proc mirrored {} {
    return [expr {($::flip ne {}) != ($::side eq "n")}]
}

proc um {units} {
    return [expr {$units / 200.0}]um
}

# Box of a rectangle of the frame in the cell's own coordinates (internal units)
proc frame_box {x1 y1 x2 y2} {
    set a [tx $x1]
    set b [tx $x2]
    return [list [expr {min($a, $b)}] [expr {min([grid $y1], [grid $y2])}] \
        [expr {max($a, $b)}] [expr {max([grid $y1], [grid $y2])}]]
}

proc microns {box} {
    return [lmap v $box {format %.3f [expr {$v / 200.0}]}]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [frame_box $x1 $y1 $x2 $y2] lo bottom hi top
    box [um $lo] [um $bottom] [um $hi] [um $top]
    paint $layer
    return [list $lo $bottom $hi $top]
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Conductor records: kind NET LAYER CARRIER SHARE X1 Y1 X2 Y2, the box in um
proc record {kind net layer carrier share box} {
    lappend ::records [join [list $kind $net $layer $carrier $share {*}[microns $box]] " "]
}

proc write_records {path header} {
    set out [open $path w]
    puts $out $header
    puts $out "# device NAME MODEL L GATE A B"
    puts $out "# wire NET LAYER CARRIER SHARE X1 Y1 X2 Y2 | cuts NET LAYER CARRIER SHARE X1 Y1 X2 Y2 (um)"
    foreach line [lsort -command {apply {{a b} {expr {[string match device* $b] - [string match device* $a]}}}} $::records] {
        puts $out $line
    }
    close $out
}

# A straight run of width on layer between two centre points; an empty
# carrier draws it without a record
proc wire {layer net x1 y1 x2 y2 width {carrier net} {share 1}} {
    set ::paint_net $net
    set half [expr {$width / 2.0}]
    set box [rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
    set ::paint_net {}
    if {$carrier ne ""} {record wire $net $layer $carrier $share $box}
    return $box
}

# Cuts: mcon, via1, via2 and via3 by level 0 to 3, each its own minimum
# contact with its landings.  A lone via is recorded when ::carry holds
# {net carrier}.
array set pitch {0 0.36 1 0.5 2 0.6 3 0.6}
array set cut_half {0 0.085 1 0.13 2 0.14 3 0.16}
set level_name {mcon via via2 via3}
set carry {}

proc via {level x y} {
    switch $level {
        0 {square mcon $x $y 0.085; rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]}
        1 {square via1 $x $y 0.13; square m1 $x $y 0.16; square m2 $x $y 0.16}
        2 {square via2 $x $y 0.14; square m2 $x $y 0.185; rect m3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]}
        3 {square via3 $x $y 0.16; rect m3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]; square m4 $x $y 0.2}
    }
    if {$::carry ne {}} {
        lassign $::carry net carrier
        set h $::cut_half($level)
        record cuts $net [lindex $::level_name $level] $carrier 1 \
            [frame_box [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
    }
}

# An array of nx by ny cuts centred on x y, recorded as one conductor
proc cuts {level net x y nx ny {carrier net} {share 1}} {
    set ::paint_net $net
    set carry $::carry
    set ::carry {}
    set p $::pitch($level)
    set x0 [expr {$x - ($nx - 1) * $p / 2.0}]
    set y0 [expr {$y - ($ny - 1) * $p / 2.0}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            via $level [expr {$x0 + $i * $p}] [expr {$y0 + $j * $p}]
        }
    }
    if {$nx * $ny > 1} {
        set dx [expr {($nx - 1) * $p / 2.0 + 0.2}]
        set dy [expr {($ny - 1) * $p / 2.0 + 0.2}]
        foreach layer [dict get {0 {m1} 1 {m1 m2} 2 {m2 m3} 3 {m3 m4}} $level] {
            set ey [expr {$layer eq "m3" ? $dy + 0.11 : $dy}]
            rect $layer [expr {$x - $dx}] [expr {$y - $ey}] [expr {$x + $dx}] [expr {$y + $ey}]
        }
    }
    set ::paint_net {}
    set ::carry $carry
    if {$carrier ne ""} {
        set h $::cut_half($level)
        set dx [expr {($nx - 1) * $p / 2.0 + $h}]
        set dy [expr {($ny - 1) * $p / 2.0 + $h}]
        record cuts $net [lindex $::level_name $level] $carrier $share \
            [frame_box [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]]
    }
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {via $level $x $y}
}

# Kit cells: made at the origin, then moved so that their box starts at x y
proc place {name cell args} {
    box 0 0 0 0
    magic::gencell sky130::$cell $name {*}$args
}

proc moveto {name x y} {
    select cell $name
    if {[mirrored]} {sideways}
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set a [tx $x]
    set b [expr {$a + ([mirrored] ? -$width : $width)}]
    move to [um [expr {min($a, $b)}]] [um [grid $y]]
    select clear
}

proc label_port {name layer x y} {
    square $layer $x $y 0.1
    label $name c $layer
}

# A kit transistor's diffusion column at x: its first-metal strip over the
# whole finger width wf and its mcon array, as the kit cell draws them
proc column_records {net carrier share x yc wf} {
    set h [expr {$wf / 2.0}]
    record wire $net m1 $carrier $share [frame_box [expr {$x - 0.115}] [expr {$yc - $h}] [expr {$x + 0.115}] [expr {$yc + $h}]]
    set count [expr {int(($wf - 0.29) / 0.36 + 1e-9) + 1}]
    set c [expr {(($count - 1) * 0.36 + 0.17) / 2.0}]
    record cuts $net mcon $carrier $share [frame_box [expr {$x - 0.085}] [expr {$yc - $c}] [expr {$x + 0.085}] [expr {$yc + $c}]]
}

# Guard ring: the kit's tap ring on local interconnect, strapped on first
# metal with a contact every 0.9 um or less.  The strap carries no drain or
# source current, so it is recorded as body.
proc guard_ring {kind x1 y1 x2 y2} {
    lassign [frame_box $x1 $y1 $x2 $y2] a bottom b top
    box [um $a] [um $bottom] [um $b] [um $top]
    if {$kind eq "p"} {
        sky130::guard_ring_draw psc psd
        set net avss
    } else {
        sky130::guard_ring_draw nsc nsd
        set right [expr {$x2 + 0.3}]
        if {$right > $::axis - 1.5 && $right < $::axis + 1.5} {set right $::axis}
        rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 1.1}] $right [expr {$y2 + 1.1}]
        set net avdd
    }
    foreach {u1 v1 u2 v2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        set length [expr {hypot($u2 - $u1, $v2 - $v1)}]
        set count [expr {int(ceil(($length - 0.8) / 0.9)) + 1}]
        for {set i 0} {$i < $count} {incr i} {
            set f [expr {($count > 1 ? double($i) / ($count - 1) : 0.5) * (1 - 0.8 / $length) + 0.4 / $length}]
            # on the grid, so that a contact half way between two grid
            # points rounds alike on both sides
            set u [expr {round(($u1 + ($u2 - $u1) * $f) * 200) / 200.0}]
            set v [expr {round(($v1 + ($v2 - $v1) * $f) * 200) / 200.0}]
            square mcon $u $v 0.085
        }
        set box [wire m1 $net $u1 $v1 $u2 $v2 0.3 body]
        record cuts $net mcon body 1 [list [expr {[lindex $box 0] + 6}] [expr {[lindex $box 1] + 6}] \
            [expr {[lindex $box 2] - 6}] [expr {[lindex $box 3] - 6}]]
    }
    return $net
}
