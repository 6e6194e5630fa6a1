# caetia_core: amplifier, trim DAC, both feedback ladders and the input dummy,
# drawn as two mirror images about one vertical axis

# Device sizes, as in the schematics
array set size {
    pair_w 220  pair_l 0.25
    tail_w 360  tail_l 0.5
    load_w 168  load_l 0.25
    out_p_w 360 out_p_l 0.35
    out_n_w 360 out_n_l 0.5
    mirror_w 6  mirror_l 0.5
    cm_w 40     cm_l 0.25
    cm_tail_w 90 cm_tail_l 0.5
    cm_load_w 32 cm_load_l 0.25
    start_sense_w 1  start_sense_l 1  start_pull_w 4  start_pull_l 0.5
    start_load_w 1   start_load_l 4
    pd_inv_n_w 0.5  pd_inv_n_l 0.15  pd_inv_p_w 0.42  pd_inv_p_l 1
    clamp_l 0.15  clamp_bias_w 1  clamp_start_w 0.5  clamp_w 1  clamp_out_w 2
    miller_side 38  null_l 2.5
    sense_l 24.16 sense_n 4  sense_side 7
    dac_l 2  dac_unit_w 2  dac_switch_w {0.42 0.42 0.6 1.2 2.4}  dac_switch_l 0.15
    dac_inv_n_w 0.42  dac_inv_p_w 1  dac_inv_l 0.5  dac_pd_w 0.42  dac_pd_l 0.15
    seg_l {19.08 14.11 24.16 24.16 24.16 24.16}
    seg_n {1 2 2 4 8 16}
    seg_side {9.4 10.9 9.45 6.75 4.3 3.8}
    tap_n_w {44 18 9 4.5 2.5 1.3}  tap_n_l 0.15
    tap_p_w {128 52 26 13 7.2 3.8} tap_p_l 0.35
    ladder_inv_n_w 0.65  ladder_inv_p_w 1  ladder_inv_l 0.5
    dummy_side 13.07
}

# Fingers per device as drawn.  Shared devices (tail, CMFB tail, bias
# mirror, DAC sources) are split into two halves, one on each side.
array set fingers {
    pair 22  tail 24  load 42  out_p 56  out_n 45  cm 8  cm_tail 6  cm_load 8
    tap_n {8 4 2 1 1 1}  tap_p {20 8 4 2 1 1}
}

# Miller capacitors: two units a side in a cross-coupled quad, each unit no
# more than 30 um on a side (the kit generator's limit)
set miller_units 2
set miller_width 24.1

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Finger pitch and footprint of a transistor drawn by mos
proc finger_pitch {l nf} {
    set le [expr {($nf > 1 && $l < 0.185) ? 0.185 : $l}]
    return [expr {$le + 0.29}]
}

proc footprint {w l nf} {
    return [expr {$nf * [finger_pitch $l $nf] + 0.29 + 2.15}]
}

# A transistor with its gate strapped on first metal and its two diffusion
# sides strapped on second metal: a on the even columns, b on the odd ones
# and leaving at the right, the gate pin at the left.  Options: wa and wb,
# the strap widths, flip, which mirrors the device about its own centre,
# and drops and to for device_drops.  Each pin keeps the places where a drop
# may leave it.
proc mos {name model w l nf xl yc a g b {options {}}} {
    array set opt {wa 0.32 wb 0.32 flip 0 drops {} to {}}
    array set opt $options
    set wf [expr {double($w) / $nf}]
    set pitch [finger_pitch $l $nf]
    set width [expr {$nf * $pitch + 0.29}]
    set pmos [string match p* $model]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set reach [expr {$pmos ? 0.32 : 0.275}]
    set well [expr {$pmos ? 0.18 : 0.0}]
    set below [expr {$pmos ? ($alternate ? 0.5 : 0.31) : ($alternate ? 0.44 : 0.13)}]
    set xr [expr {$xl + $width}]
    set xg [expr {$xl - 0.85}]
    set xb [expr {$xr + 0.6}]
    set left [expr {$xg - 0.16}]
    set right [expr {$xb + 0.16}]
    set centre [expr {[grid $left] + [grid $right]}]
    if {$opt(flip)} {set ::flip $centre}

    place $name sky130_fd_pr__$model w $wf l $l nf $nf m 1 guard 0 topc 1 botc $alternate \
        viasrc 100 viadrn 100 viagate 100
    moveto $name [expr {$xl - $well}] [expr {$yc - $wf / 2.0 - $below}]
    set ytop [expr {$yc + $wf / 2.0 + $reach}]
    set ybot [expr {$yc - $wf / 2.0 - $reach}]

    # gate straps
    set last_top $xg
    set last_bot $xg
    set tops {}
    for {set i 0} {$i < $nf} {incr i} {
        set xc [expr {$xl + 0.145 + ($i + 0.5) * $pitch}]
        if {!$alternate || $i % 2 == 1} {
            set last_top $xc
            lappend tops $xc
        }
        if {$alternate && $i % 2 == 0} {set last_bot $xc}
    }
    # The straps run to the far edge of the last gate contact, which is
    # l - 0.04 wide and at least 0.29, so that their records cover the kit
    # cell's contacts.
    set pad [expr {max(0.145, ($l - 0.04) / 2.0) - 0.115}]
    set box [wire m1 $g $xg $ytop [expr {$last_top + $pad}] $ytop 0.23 body]
    record cuts $g mcon body 1 $box
    if {$alternate} {
        set box [wire m1 $g $xg $ybot [expr {$last_bot + $pad}] $ybot 0.23 body]
        record cuts $g mcon body 1 $box
        wire m1 $g $xg $ybot $xg $ytop 0.23 body
    }
    via 1 $xg $ytop
    set ::gate_cut($name) [frame_box [expr {$xg - 0.13}] [expr {$ytop - 0.13}] [expr {$xg + 0.13}] [expr {$ytop + 0.13}]]

    # diffusion columns and straps; a single finger takes both below the diffusion
    set x0 [expr {$xl + 0.145}]
    set xa [expr {$x0 - 0.2}]
    set columns_a {}
    set columns_b {}
    if {$nf == 1} {
        set ya [expr {$yc - $wf / 2.0 - 0.45}]
        set yb [expr {$yc - $wf / 2.0 - 1.0}]
        set x1 [expr {$x0 + $pitch}]
        wire m1 $a $x0 $ya $x0 $yc 0.23 $name
        wire m1 $b $x1 $yb $x1 $yc 0.23 $name
        via 1 $x0 $ya
        via 1 $x1 $yb
        lappend columns_a $x0
        lappend columns_b $x1
        set first_b $x1
        set places_a [list $xa $x0]
        set places_b [list $x1 $xb]
        set places_g [list $xg]
    } else {
        set ya [expr {$yc + $wf / 4.0}]
        set yb [expr {$yc - $wf / 4.0}]
        for {set j 0} {$j <= $nf} {incr j} {
            set xj [expr {$x0 + $j * $pitch}]
            if {$j % 2 == 0} {
                via 1 $xj $ya
                lappend columns_a $xj
            } else {
                via 1 $xj $yb
                lappend columns_b $xj
            }
        }
        set first_b [lindex $columns_b 0]
        set places_a $columns_a
        set places_b [concat $columns_b [list $xb]]
        set places_g [concat [list $xg] [lrange $tops 1 end]]
    }
    set last_a [lindex $columns_a end]
    wire m2 $a $xa $ya $last_a $ya $opt(wa) $name
    wire m2 $b $first_b $yb $xb $yb $opt(wb) $name

    # the device and each side's columns, for the current check; the kit
    # cell's columns lie 0.48 um apart at l = 0.15, 5 nm more than finger_pitch
    lappend ::records "device $name $model $l $g $a $b"
    set kit_pitch [expr {($nf > 1 && $l < 0.185) ? 0.48 : $l + 0.29}]
    foreach net [list $a $b] columns [list $columns_a $columns_b] y [list $ya $yb] {
        set count [llength $columns]
        foreach x $columns {
            set column [expr {$x0 + round(($x - $x0) / $pitch) * $kit_pitch}]
            column_records $net $name $count $column $yc $wf
            record cuts $net via $name $count [frame_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
        }
    }

    # pins in the frame of the row
    set ::flip {}
    set map [list apply {{centre flip x} {expr {$flip ? $centre / 200.0 - $x : $x}}} $centre $opt(flip)]
    foreach pin {a b g} y [list $ya $yb $ytop] net [list $a $b $g] places [list $places_a $places_b $places_g] {
        set ::pin($name.$pin) [list $net $y [lsort -real [lmap x $places {{*}$map $x}]]]
    }
    set ::options($name) [dict merge {a {1 1 1} b {1 1 1} g {1 1 1}} $opt(drops)]
    set ::to($name) $opt(to)
    return [expr {$xb + 0.35}]
}

proc ring {name kind x1 y1 x2 y2} {
    guard_ring $kind $x1 $y1 $x2 $y2
    lappend ::rings [list $::side $kind $x1 $y1 $x2 $y2 $name]
}

# Ties from a ring's first metal up to the supply track over its long sides,
# near the corners and at most about 10 um apart.  Magic writes no via3 where
# a tie stands on one of the strap's contacts, so each tie stands midway
# between two of them; a tie that would meet a drop moves along the strap by
# the whole contact pitches of tie_shift, and one marked "none" is left out.
set tie_shift {
    A {top {0 1 3 2 5 2}}
    B {bottom {0 8 3 3 4 1 5 1} top {2 1 5 1}}
    C {top {0 1 3 1 4 1 5 2 6 1 7 -1} sides right}
    D {bottom {0 8 3 1 4 1 5 2 6 -2 7 none} top {3 -1}}
    E {bottom {3 -1 4 1 5 1 6 1} top {3 2 4 1 5 1}}
    F1 {bottom {1 -1}}
    F3 {bottom {1 4}}
    F3n {bottom {1 -1} top {0 1}}
    G {top {0 1 1 1}}
    H {bottom {1 1 2 -1 3 -1 5 -3} top {0 1 3 1 4 1}}
    pair {bottom {0 5 2 3 4 -5} top {0 none 1 1 3 -1 4 none}}
}

proc ring_ties {index} {
    lassign [lindex $::rings $index] ::side kind x1 y1 x2 y2 name
    set shifts [expr {[dict exists $::tie_shift $name] ? [dict get $::tie_shift $name] : {}}]
    set net [expr {$kind eq "p" ? "avss" : "avdd"}]
    set ::carry [list $net body]
    set count [expr {int(ceil(($x2 - $x1 - 1.0) / 10.0)) + 1}]
    set cuts [expr {int(ceil(($x2 - $x1 - 0.8) / 0.9))}]
    set pitch [expr {($x2 - $x1 - 0.8) / $cuts}]
    foreach y [list $y1 $y2] edge {bottom top} {
        set moves [expr {[dict exists $shifts $edge] ? [dict get $shifts $edge] : {}}]
        for {set k 0} {$k < $count} {incr k} {
            set shift [expr {[dict exists $moves $k] ? [dict get $moves $k] : 0}]
            if {$shift eq "none"} continue
            set want [expr {$x1 + 0.5 + $k * ($x2 - $x1 - 1.0) / max(1, $count - 1)}]
            set j [expr {min($cuts - 1, int(floor(($want - $x1 - 0.4) / $pitch))) + $shift}]
            set x [expr {$x1 + 0.4 + ($j + 0.5) * $pitch}]
            stack $x $y 1 3
            rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
            via 3 $x $y
            lappend ::ties [list $index $x $y]
        }
    }
    # tall rings get a tie at the middle of each short side, up to the top
    # track; the pair ring's run also joins its bottom track, which has the exits
    if {$y2 - $y1 > 12.0} {
        set ym [expr {($y1 + $y2) / 2.0}]
        set low [expr {$index == $::pair_ring ? $y1 : $ym}]
        set sides [expr {[dict exists $shifts sides] ? [dict get $shifts sides] : {left right}}]
        foreach x [list $x1 $x2] where {left right} {
            if {$where ni $sides} continue
            stack $x $ym 1 3
            if {$low == $y1} {
                set ::carry [list $net $::dummies]
                wire m3 $net $x $low $x $y2 0.4 $::dummies
                via 3 $x $y1
            } else {
                wire m3 $net $x $low $x $y2 0.4 body
            }
            via 3 $x $y2
            set ::carry [list $net body]
            lappend ::ties [list $index $x $ym]
        }
    }
    set ::carry {}
}

# Drop from a second-metal pin to a fourth-metal track.  A body drop that
# lands where an earlier drop of its net stands leaves the shared cut and
# its landing to the earlier drop's records.
proc drop {net x ystrap ytrack {nx 1} {ny 1} {carrier net} {share 1}} {
    set width [expr {($nx - 1) * 0.6 + 0.4}]
    set low [expr {min($ystrap, $ytrack)}]
    set high [expr {max($ystrap, $ytrack)}]
    if {$high - $low < 0.4} {set high [expr {$low + 0.4}]}
    set place $::side,$net,[tx $x],[grid $ytrack]
    set shared [info exists ::landed($place)]
    set ::landed($place) 1
    if {$shared && $carrier eq "body"} {
        set half [expr {$width / 2.0}]
        wire m3 $net $x $low $x $high $width {}
        if {$ystrap > $ytrack} {
            set box [frame_box [expr {$x - $half}] [expr {$ytrack + 0.31}] [expr {$x + $half}] [expr {$high + $half}]]
        } else {
            set box [frame_box [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$ytrack - 0.31}]]
        }
        record wire $net m3 body 1 $box
        cuts 2 $net $x $ystrap $nx $ny body
        cuts 3 $net $x $ytrack $nx $ny {}
        return
    }
    wire m3 $net $x $low $x $high $width $carrier $share
    cuts 2 $net $x $ystrap $nx $ny $carrier $share
    cuts 3 $net $x $ytrack $nx $ny $carrier $share
}

# Fourth-metal track from the first to the last of the places it reaches,
# at least 0.6 um long
proc run {net y width places {carrier net}} {
    set places [concat {*}$places]
    set lo [tcl::mathfunc::min {*}$places]
    set hi [expr {max([tcl::mathfunc::max {*}$places], $lo + 0.6)}]
    wire m4 $net $lo $y $hi $y $width $carrier
}

# A row's track of a role, and its y by role or net
proc track {row role args} {
    lassign $::track_of($::side,$row,$role) net y width
    run $net $y $width $args
}

proc ty {row name} {
    return [lindex $::track_of($::side,$row,$name) 1]
}

# Places of a pin's drops
proc at {pin} {
    return $::drops_at($::side,$pin)
}

# One row of transistors in its ring, from y (kept in ::yrow).  Each spec
# is {name model w l nf a g b options}; {@ X} starts the next device at X or
# later.  The supply runs over both long sides of the ring on 1.6 um fourth
# metal from the spine.  Each of tracks, {nets width}, gets its place over
# the devices, where track draws it later.  Returns the row's top.
proc row {row x0 y kind specs tracks} {
    set ::yrow($row) $y
    set supply [expr {$kind eq "p" ? "avss" : "avdd"}]
    set tall 0
    foreach spec $specs {
        lassign $spec name model w l nf
        if {$name eq "@"} continue
        set tall [expr {max($tall, double($w) / $nf + ($nf == 1 ? 3.2 : 2.4))}]
    }
    set band 0
    foreach t $tracks {set band [expr {$band + [lindex $t 1] + 0.3}]}
    set height [expr {max($tall, $band + 1.9)}]
    set yc [expr {$y + $height / 2.0}]
    set y2 [expr {$y + $height}]

    set x $x0
    foreach spec $specs {
        lassign $spec name model w l nf a g b options
        if {$name eq "@"} {
            set x [expr {max($x, $model)}]
            continue
        }
        set x [mos $name $model $w $l $nf [expr {$x + 1.2}] $yc $a $g $b $options]
        set ::row_of($name) [list $y $y2 $supply]
        lappend ::devices($::side,$row) $name
    }
    set x1 [expr {$x0 - 0.4}]
    set x2 [expr {$x + 0.6}]
    ring $row $kind $x1 $y $x2 $y2
    foreach yt [list $y $y2] {
        run $supply $yt 1.6 [list $::spine_x($supply) [expr {$x2 > $::axis - 2.5 ? $::axis : $x2}]]
        cuts 3 $supply $::spine_x($supply) $yt 6 3
    }
    set yt [expr {$y + 1.1}]
    foreach t $tracks {
        lassign $t nets width roles
        if {$roles eq {}} {set roles $nets}
        foreach net $nets role $roles {
            foreach key [list $role $net] {
                if {![info exists ::track_of($::side,$row,$key)]} {
                    set ::track_of($::side,$row,$key) [list $net [expr {$yt + $width / 2.0}] $width]
                }
            }
        }
        set yt [expr {$yt + $width + 0.3}]
    }
    return $y2
}

# Drops from a device's pins: supply pins to their own row's supply, the
# rest to their net's track (or the role named in the option to) in the
# row, or else in the paired row.  A pin's drops share it evenly, each at
# the place nearest its share, moved by the pin's shift (in places) where
# it would meet the drops of the device's other side, or standing on the
# drop of the pin named last.
proc device_drops {name row} {
    foreach end {a b g} {
        set pin $name.$end
        lassign $::pin($pin) net ystrap places
        set target [expr {[dict exists $::to($name) $end] ? [dict get $::to($name) $end] : $net}]
        if {$target eq "none"} continue
        if {$net eq [lindex $::row_of($name) 2]} {
            lassign $::row_of($name) y1 y2
            set ytrack [expr {abs($ystrap - $y1) < abs($ystrap - $y2) ? $y1 : $y2}]
        } else {
            set at [expr {[info exists ::track_of($::side,$row,$target)] ? $row : [dict get $::partner $row]}]
            set ytrack [ty $at $target]
        }
        lassign [dict get $::options($name) $end] count nx ny shift with
        if {$shift eq {}} {set shift 0}
        set low [lindex $places 0]
        set high [lindex $places end]
        for {set k 0} {$k < $count} {incr k} {
            set want [expr {$low + ($k + 0.5) * ($high - $low) / $count}]
            if {$count == 1} {set want [expr {$end eq "b" ? $high : $low}]}
            set i 0
            for {set j 1} {$j < [llength $places]} {incr j} {
                if {abs([lindex $places $j] - $want) < abs([lindex $places $i] - $want)} {set i $j}
            }
            set best [lindex $places [expr {$i + $shift}]]
            if {$with ne {}} {set best [lindex [at $with] 0]}
            lappend ::drops_at($::side,$pin) $best
            if {$end eq "g"} {
                set ystrap [expr {$ystrap + 0.2}]
                record wire $net m1 body 1 [rect m1 [expr {$best - 0.115}] [expr {$ystrap - 0.2}] [expr {$best + 0.115}] $ystrap]
                via 1 $best $ystrap
                # a drop from the strap's own via merges with it into one cut
                lassign $::gate_cut($name) u1 v1 u2 v2
                lassign [frame_box [expr {$best - 0.13}] [expr {$ystrap - 0.13}] [expr {$best + 0.13}] [expr {$ystrap + 0.13}]] a1 b1 a2 b2
                if {$a1 == $u1} {
                    record cuts $net via body 1 [list $u1 [expr {min($v1, $b1)}] $u2 [expr {max($v2, $b2)}]]
                    unset ::gate_cut($name)
                } else {
                    record cuts $net via body 1 [list $a1 $b1 $a2 $b2]
                }
            }
            drop $net $best $ystrap $ytrack $nx $ny [expr {$end eq "g" ? "body" : $name}] $count
        }
    }
}

proc row_drops {args} {
    foreach row $args {
        foreach name $::devices($::side,$row) {device_drops $name $row}
    }
}

# Third-metal link between two tracks of one net at x
proc link {net y1 y2 x {width 0.4} {ncut 1} {share 1} {rows 1} {carrier net}} {
    wire m3 $net $x $y1 $x $y2 $width $carrier $share
    cuts 3 $net $x $y1 $ncut $rows $carrier $share
    cuts 3 $net $x $y2 $ncut $rows $carrier $share
    return $x
}

# Net of each role on this side: own input, first-stage output, output
# stage, own output, the ladder's output (the other side's output), ...
proc side_nets {} {
    global N
    array unset N
    set p [expr {$::side eq "p"}]
    foreach {role netp netn} {
        in inp inn  other_in inn inp  o1 o1p o1n  other_o1 o1n o1p  drv drvp drvn  other_drv drvn drvp
        out outp outn  fb outn outp  z xfda_zp xfda_zn  lad xladder_p xladder_n
        cmd xfda_cmfb xfda_earef  cmg xfda_cms vocm
    } {
        set N($role) [expr {$p ? $netp : $netn}]
    }
    array set N {cmfb xfda_cmfb  tail xfda_tail  eatail xfda_eatail  pdb xfda_pdb  st xfda_st}
    foreach k {1 2 3 4 5 6} {
        set N(t$k) $N(lad)_t$k
        set N(on$k) $N(lad)_on$k
        set N(onb$k) $N(lad)_onb$k
    }
    foreach k {0 1 2 3 4} {
        set N(d$k) xdac_d$k
        set N(di$k) [expr {$p ? "c$k" : "xdac_c${k}b"}]
        set N(dg$k) [expr {$p ? "xdac_c${k}b" : "xdac_c${k}a"}]
    }
}

# Roles of a track list resolved to nets
proc roles {list} {
    set out {}
    foreach t $list {
        lassign $t names width
        lappend out [list [lmap r $names {expr {[info exists ::N($r)] ? $::N($r) : $r}}] $width $names]
    }
    return $out
}

# Transmission-gate columns: inverters s -> onb -> on, then the gate itself
proc gate_column {k kind} {
    global N size fingers
    set i [expr {$k - 1}]
    set lad [string index $N(lad) end]
    set name l${lad}
    set w [expr {$kind eq "p" ? $size(ladder_inv_n_w) : $size(ladder_inv_p_w)}]
    set model [expr {$kind eq "p" ? "nfet_01v8" : "pfet_01v8"}]
    set supply [expr {$kind eq "p" ? "avss" : "avdd"}]
    set s s$i
    set specs [list \
        [list ${name}_inv${k}a$kind $model $w $size(ladder_inv_l) 1 $supply $s $N(onb$k)] \
        [list ${name}_inv${k}b$kind $model $w $size(ladder_inv_l) 1 $supply $N(onb$k) $N(on$k)]]
    set end [expr {$::colstart($k) + [column_width $k]}]
    if {$kind eq "p"} {
        set fp [footprint [lindex $size(tap_n_w) $i] $size(tap_n_l) [lindex $fingers(tap_n) $i]]
    } else {
        set fp [footprint [lindex $size(tap_p_w) $i] $size(tap_p_l) [lindex $fingers(tap_p) $i]]
    }
    lappend specs [list @ [expr {$end - $fp}]]
    if {$kind eq "p"} {
        lappend specs [list ${name}_mn$k nfet_01v8_lvt [lindex $size(tap_n_w) $i] $size(tap_n_l) \
            [lindex $fingers(tap_n) $i] $N(fb) $N(on$k) $N(t$k)]
    } else {
        lappend specs [list ${name}_mp$k pfet_01v8_lvt [lindex $size(tap_p_w) $i] $size(tap_p_l) \
            [lindex $fingers(tap_p) $i] $N(fb) $N(onb$k) $N(t$k)]
    }
    return $specs
}

proc column_width {k} {
    global size fingers
    set i [expr {$k - 1}]
    set inv [expr {2 * [footprint 1 $size(ladder_inv_l) 1]}]
    set n [footprint [lindex $size(tap_n_w) $i] $size(tap_n_l) [lindex $fingers(tap_n) $i]]
    set p [footprint [lindex $size(tap_p_w) $i] $size(tap_p_l) [lindex $fingers(tap_p) $i]]
    return [expr {$inv + max($n, $p)}]
}

# The rows of one half, from y up; returns the top
proc half_rows {y} {
    global N size fingers xrow xinner xdac
    set gap 2.0
    set x $xrow
    foreach k {1 2 3 4 5 6} {
        if {$k == 3} {set x $xrow}
        set col($k) $x
        set ::colstart($k) $x
        set x [expr {$x + [column_width $k]}]
    }
    set sfx $::side
    set half_tail [expr {$size(tail_w) / 2.0}]
    set half_cm_tail [expr {$size(cm_tail_w) / 2.0}]

    # A: gates of taps 1 and 2, CMFB pair half, CMFB tail half, tail half
    set specs {}
    foreach k {1 2} {lappend specs [list @ $col($k)] {*}[gate_column $k p]}
    lappend specs [list @ $xinner] \
        [list cm$sfx nfet_01v8 $size(cm_w) $size(cm_l) $fingers(cm) $N(eatail) $N(cmg) $N(cmd)] \
        [list cmtail$sfx nfet_01v8 $half_cm_tail $size(cm_tail_l) $fingers(cm_tail) avss ib_fda $N(eatail) \
            {drops {a {1 2 1} b {1 2 1} g {1 1 1 1}}}] \
        [list tail$sfx nfet_01v8 $half_tail $size(tail_l) $fingers(tail) avss ib_fda $N(tail) \
            {wa 1.0 wb 1.0 drops {a {3 2 1} b {3 2 1} g {1 1 1 1}}}]
    set y [row A $xrow $y p $specs [roles {{{on1 on2} 0.4} {{t1 t2} 0.4} {fb 0.4} {eatail 0.4} {ib_fda 0.4} {tail 1.0} {cmg 0.4}}]]

    # B: gates of taps 1 and 2, CMFB load half and its clamp, first-stage load
    set specs {}
    foreach k {1 2} {lappend specs [list @ $col($k)] {*}[gate_column $k n]}
    # on the p side the CMFB load's drain is the CMFB line itself, and its
    # pins keep to the drain's own track as the n side's do
    lappend specs [list @ $xinner] \
        [list cmload$sfx pfet_01v8 $size(cm_load_w) $size(cm_load_l) $fingers(cm_load) avdd $N(cmd) $N(cmd) \
            {to {g cmd b cmd}}] \
        [list cmclamp$sfx pfet_01v8 $size(clamp_w) $size(clamp_l) 1 avdd $N(pdb) $N(cmd) {to {b cmd}}] \
        [list load$sfx pfet_01v8 $size(load_w) $size(load_l) $fingers(load) avdd $N(cmfb) $N(o1) \
            {wa 0.6 wb 0.6 drops {a {2 2 1} b {2 2 1 1}} to {g cmfb}}]
    set y [row B $xrow [expr {$y + $gap}] n $specs \
        [roles {{{onb1 onb2} 0.4} {{t1 t2} 0.4} {s0 0.4} {s1 0.4} {fb 0.4} {cmd 0.4} {pdb 0.4} {o1 0.6} {cmfb 0.4}}]]
    row_drops A B

    # C: gates of taps 3 to 6, DAC inverters, first-stage clamp
    set specs {}
    foreach k {3 4 5 6} {lappend specs [list @ $col($k)] {*}[gate_column $k n]}
    lappend specs [list @ $xdac]
    foreach k {4 3 2 1 0} {
        lappend specs [list dacinv${k}$sfx pfet_01v8 $size(dac_inv_p_w) $size(dac_inv_l) 1 avdd $N(di$k) $N(dg$k)]
    }
    lappend specs [list o1clamp$sfx pfet_01v8 $size(clamp_w) $size(clamp_l) 1 avdd $N(pdb) $N(o1)]
    set y [row C $xrow [expr {$y + $gap}] n $specs \
        [roles {{{onb3 onb4 onb5 onb6} 0.4} {t3 0.4} {t4 0.4} {t5 0.4} {t6 0.4} {s2 0.4} {s3 0.4} {s4 0.4} {s5 0.4} {fb 0.4}
                {di4 0.4} {di3 0.4} {di2 0.4} {di1 0.4} {di0 0.4} {pdb 0.4} {o1 0.4}}]]

    # D: gates of taps 3 to 6, DAC inverters, CM start-up pull-down
    set specs {}
    foreach k {3 4 5 6} {lappend specs [list @ $col($k)] {*}[gate_column $k p]}
    lappend specs [list @ $xdac]
    foreach k {4 3 2 1 0} {
        lappend specs [list dacinv${k}n$sfx nfet_01v8 $size(dac_inv_n_w) $size(dac_inv_l) 1 avss $N(di$k) $N(dg$k)]
    }
    lappend specs \
        [list pull$sfx nfet_01v8 $size(start_pull_w) $size(start_pull_l) 1 avss $N(st) $N(o1) [list drops [list b [list 1 1 1 0 o1clamp$sfx.b]]]]
    set y [row D $xrow [expr {$y + $gap}] p $specs \
        [roles {{{on3 on4 on5 on6} 0.4} {{t3 t4 t5 t6} 0.4} {fb 0.4} {dg4 0.4} {dg3 0.4} {dg2 0.4} {dg1 0.4} {dg0 0.4}
                {ib_fda 0.4} {st 0.4}}]]

    # E: DAC current sources, then their switches, each switch's gate under
    # its inverter's output
    set specs [list [list @ $xrow]]
    foreach k {4 3 2 1 0} {
        set w [expr {$size(dac_unit_w) * (1 << $k) / 2.0}]
        set nf [expr {max(1, (1 << $k) / 2)}]
        lappend specs [list dacsrc${k}$sfx nfet_01v8 $w $size(dac_l) $nf avss ib_dac $N(d$k)]
    }
    set inverter [footprint 1 $size(dac_inv_l) 1]
    foreach k {4 3 2 1 0} i {0 1 2 3 4} {
        lappend specs [list @ [expr {$xdac + $i * $inverter + 2.53}]] \
            [list dacsw${k}$sfx nfet_01v8 [lindex $size(dac_switch_w) $k] $size(dac_switch_l) 1 $N(d$k) $N(dg$k) $N(o1)]
    }
    set y [row E $xrow [expr {$y + $gap}] p $specs \
        [roles {{d4 0.4} {d3 0.4} {d2 0.4} {d1 0.4} {d0 0.4} {ib_dac 0.4} {o1 0.6}}]]
    row_drops C D E
    return $y
}

# res_high_po_0p35 pieces with their tops at ytop, joined head to head on
# second metal, alternately at the top and the bottom, the first join at
# the top.  Returns {x ybottom ytop} of each piece's contact points.
proc chain {prefix lengths xs ytop} {
    set ends {}
    foreach length $lengths x $xs {
        set name $prefix[llength $ends]
        set ybase [expr {$ytop - $length - 4.16}]
        place $name sky130_fd_pr__res_high_po_0p35 l $length nx 1 guard 0
        moveto $name [expr {$x - 0.175}] $ybase
        lappend ends [list $x [expr {$ybase + 0.7}] [expr {$ytop - 0.7}]]
    }
    for {set i 0} {$i < [llength $ends] - 1} {incr i} {
        lassign [lindex $ends $i] x1 b1 t1
        lassign [lindex $ends [expr {$i + 1}]] x2 b2 t2
        set y [expr {$i % 2 == 0 ? $t1 : $b1}]
        via 1 $x1 $y
        via 1 $x2 $y
        wire m2 $prefix $x1 $y $x2 $y 0.32 {}
    }
    return $ends
}

# A MIM of w by l with the lower left of its bottom plate at x y.  The kit
# cell brings the top plate up on a fourth-metal pad over the plate and the
# bottom plate on a fourth-metal strip along its right side; flip puts the
# strip on the left.  Returns the pad, strip and plate as {x1 y1 x2 y2}.
proc mim {name w l x y {flip 0}} {
    set span [expr {$w + 1.86}]
    if {$flip} {set ::flip [expr {[grid $x] + [grid [expr {$x + $span}]]}]}
    place $name sky130_fd_pr__cap_mim_m3_1 w $w l $l
    moveto $name $x $y
    set ::flip {}
    set map [list apply {{x0 span flip u} {expr {$flip ? 2 * $x0 + $span - $u : $u}}} $x $span $flip]
    set result {}
    foreach {part u1 v1 u2 v2} [list \
            pad [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $w + 0.005}] [expr {$y + $l + 0.005}] \
            strip [expr {$x + $w + 1.36}] [expr {$y + 0.06}] [expr {$x + $w + 1.84}] [expr {$y + $l + 0.34}] \
            plate $x $y [expr {$x + $span}] [expr {$y + $l + 0.4}]] {
        set a [{*}$map $u1]
        set b [{*}$map $u2]
        dict set result $part [list [expr {min($a, $b)}] $v1 [expr {max($a, $b)}] $v2]
    }
    return $result
}

# A MIM's bottom plate and its fourth-metal strip on a net whose current
# does not pass through them
proc mim_body {net parts} {
    dict with parts {
        record wire $net m3 body 1 [frame_box {*}$plate]
        record wire $net m4 body 1 [frame_box {*}$strip]
        record cuts $net via3 body 1 [frame_box {*}$strip]
    }
}

proc centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# One side's feedback ladder.  The res_high_po pieces run from the head (the
# input, beside the pair) outward, with every tap at the top facing the gates.
# The segment MIMs sit over the pieces in two rows: C1 C2 C3 outward with
# their bottom-plate strips outward, then C4 C5 C6 back inward with the
# strips inward, so that each tap's two plates meet on fourth metal.  Each
# tap rises on third metal to its track in the tap channel (ys).
proc ladder {xhead ytop pitch ys} {
    global N size
    set lad [string index $N(lad) end]
    set lengths {}
    set taps {}
    set count 0
    foreach length $size(seg_l) pieces $size(seg_n) {
        lappend lengths {*}[lrepeat $pieces $length]
        incr count $pieces
        lappend taps [expr {$count - 1}]
    }
    set xs {}
    for {set i 0} {$i < [llength $lengths]} {incr i} {lappend xs [expr {$xhead - $i * $pitch}]}
    set ends [chain l${lad}_r $lengths $xs $ytop]
    set last [expr {[llength $ends] - 1}]

    # head, the input, up to fourth metal
    lassign [lindex $ends 0] xh yh
    stack $xh $yh 1 3
    via 3 $xh $yh
    set ::ladder_head [list $xh $yh]

    # tap risers from the top joins, and from the last piece's top
    foreach k {1 2 3 4 5 6} piece $taps {
        lassign [lindex $ends $piece] x1 yb yt
        set x [expr {$piece < $last ? $x1 - $pitch / 2.0 : $x1}]
        if {$piece == $last} {via 1 $x $yt}
        set y [lindex $ys [expr {$k - 1}]]
        drop $N(t$k) $x $yt $y
        set ::tap_x($::side,$k) $x
    }

    # segment MIMs
    set sides $size(seg_side)
    foreach k {1 2 3 4 5 6} {set w($k) [expr {[lindex $sides [expr {$k - 1}]] + 1.86}]}
    set col1 [expr {max($w(1), $w(6))}]
    set col2 [expr {max($w(2), $w(5))}]
    set col3 [expr {max($w(3), $w(4))}]
    set gap 2.0
    set r1 [expr {$xhead - 1.4}]
    set r2 [expr {$r1 - $col1 - $gap}]
    set r3 [expr {$r2 - $col2 - $gap}]
    set ylow 3.0
    set tall 0
    foreach k {1 2 3} {set tall [expr {max($tall, $w($k) - 1.46)}]}
    set ygap [expr {$ylow + $tall + 1.5}]
    set yup [expr {$ylow + $tall + 3.0}]
    foreach k {1 2 3} right [list $r1 $r2 $r3] {
        set s [lindex $sides [expr {$k - 1}]]
        set cap($k) [mim l${lad}_c$k $s $s [expr {$right - $w($k)}] $ylow 1]
    }
    foreach k {4 5 6} right [list $r3 $r2 $r1] width [list $col3 $col2 $col1] {
        set s [lindex $sides [expr {$k - 1}]]
        set cap($k) [mim l${lad}_c$k $s $s [expr {$right - $width}] $yup]
    }
    set top 0
    foreach k {1 2 3 4 5 6} {
        set top [expr {max($top, [lindex [dict get $cap($k) plate] 3])}]
    }
    set ::ladder_top $top
    set yabove [expr {$top + 1.45}]

    # the input onto C1's pad
    lassign [dict get $cap(1) pad] px1 py1 px2 py2
    set yp [expr {min($yh, $py2 - 0.5)}]
    wire m4 $N(in) $xh $yh [expr {$px2 - 0.3}] $yh 0.6 {}
    wire m4 $N(in) [expr {$px2 - 0.3}] $yh [expr {$px2 - 0.3}] $yp 0.6 {}

    # t1 and t2: strip to the next pad, then up into the gap between the rows
    # and over to the gap of the upper row, where third metal may rise
    foreach k {1 2} upper {5 4} {
        lassign [dict get $cap($k) strip] sx1 sy1 sx2 sy2
        lassign [dict get $cap([expr {$k + 1}]) pad] px1 py1 px2 py2
        set xs [expr {($sx1 + $sx2) / 2.0}]
        set y [expr {($sy1 + $sy2) / 2.0}]
        wire m4 $N(t$k) $px2 $y $xs $y 0.48 {}
        wire m4 $N(t$k) $xs $y $xs $ygap 0.48 {}
        set xr [expr {[lindex [dict get $cap($upper) plate] 2] + 0.65}]
        wire m4 $N(t$k) $xs $ygap $xr $ygap 0.48 {}
        lappend ::tap_x($::side,$k) [rise $N(t$k) $xr $ygap [lindex $ys [expr {$k - 1}]]]
    }

    # t3: C3's strip up to C4's pad, rising from the pad
    lassign [dict get $cap(3) strip] sx1 sy1 sx2 sy2
    lassign [dict get $cap(4) pad] px1 py1 px2 py2
    set xs [expr {($sx1 + $sx2) / 2.0}]
    set xp [expr {max($xs, $px1 + 0.3)}]
    wire m4 $N(t3) $xs $sy2 $xs $ygap 0.48 {}
    wire m4 $N(t3) $xs $ygap $xp $ygap 0.48 {}
    wire m4 $N(t3) $xp $ygap $xp [expr {$py1 + 0.5}] 0.48 {}
    set xr [expr {$px1 + 1.0}]
    wire m4 $N(t3) $xr [expr {$py2 - 0.5}] $xr $yabove 0.48 {}
    lappend ::tap_x($::side,3) [rise $N(t3) $xr $yabove [lindex $ys 2]]

    # t4 and t5: strip to the next pad; t4 to t6 rise from their strips
    foreach k {4 5} {
        lassign [dict get $cap($k) strip] sx1 sy1 sx2 sy2
        lassign [dict get $cap([expr {$k + 1}]) pad] px1 py1 px2 py2
        set y [expr {min($sy2 - 1.0, $py2 - 0.5)}]
        wire m4 $N(t$k) [expr {($sx1 + $sx2) / 2.0}] $y [expr {$px1 + 0.3}] $y 0.48 {}
    }
    foreach k {4 5 6} {
        lassign [dict get $cap($k) strip] sx1 sy1 sx2 sy2
        set xs [expr {($sx1 + $sx2) / 2.0}]
        wire m4 $N(t$k) $xs [expr {$sy2 - 0.5}] $xs $yabove 0.48 {}
        lappend ::tap_x($::side,$k) [rise $N(t$k) $xs $yabove [lindex $ys [expr {$k - 1}]]]
    }
}

# Third metal from a fourth-metal point up to a track
proc rise {net x y ytrack} {
    wire m3 $net $x $y $x $ytrack 0.4 {}
    via 3 $x $y
    via 3 $x $ytrack
    return $x
}

# Two nets swap tracks at the axis: a runs from (axis - d, ya) to
# (axis + d, yb) on third metal, b from (axis + d, ya) to (axis - d, yb) on
# second metal.  Both ends of each are fourth-metal track ends unless bare.
proc twist {a b ya yb d {ends track} {ncut 1} {width 0.4} {carriers {}}} {
    lassign [concat $carriers $carriers] ca cb
    set ::side p
    set x1 [expr {$::axis - $d}]
    set x2 [expr {$::axis + $d}]
    set ym [expr {$ya + 0.9}]
    set ym2 [expr {$yb - 0.9}]
    if {$ends eq "track"} {
        foreach {x y net carrier} [list $x1 $ya $a $ca $x2 $yb $a $ca $x2 $ya $b $cb $x1 $yb $b $cb] {
            cuts 3 $net $x $y $ncut 1 $carrier
        }
        foreach {x y} [list $x2 $ya $x1 $yb] {cuts 2 $b $x $y $ncut 1 $cb}
    } else {
        foreach {x y} [list $x1 $ya $x2 $yb $x2 $ya $x1 $yb] {via 1 $x $y}
        via 2 $x1 $ya
        via 2 $x2 $yb
    }
    wire m3 $a $x1 $ya $x1 $ym $width $ca
    wire m3 $a $x1 $ym $x2 $ym $width $ca
    wire m3 $a $x2 $ym $x2 $yb $width $ca
    wire m2 $b $x2 $ya $x2 $ym2 $width $cb
    wire m2 $b $x2 $ym2 $x1 $ym2 $width $cb
    wire m2 $b $x1 $ym2 $x1 $yb $width $cb
}

# Input pair: a cross-coupled quad on the axis in its own ring.  Each half
# holds the own input's device in the bottom row and the other input's in
# the top row, each mirrored so that its gate faces the axis and its drain
# leaves outward, with a dummy device at the outer end.
proc pair_half {yq xleft} {
    global N size fingers axis
    set w [expr {$size(pair_w) / 2.0}]
    set nf $fingers(pair)
    set width [expr {$nf * [finger_pitch $size(pair_l) $nf] + 0.29}]
    set xl [expr {$axis - 1.8 - $width}]
    set dummy_w [expr {$w / $nf * 2}]
    set yb [expr {$yq + 3.7}]
    set yt [expr {$yb + 8.55}]
    set y2 [expr {$yt + 3.7}]
    set s $::side
    foreach row {b t} yc [list $yb $yt] g [list $N(in) $N(other_in)] d [list $N(o1) $N(other_o1)] \
            drops {{a {2 2 1} b {2 2 1 -1}} {a {2 2 1 2} b {2 2 1 1}}} {
        mos pair$row$s nfet_01v8 $w $size(pair_l) $nf $xl $yc $N(tail) $g $d \
            [list wa 0.6 wb 0.6 flip 1 drops $drops to {g none}]
        mos dummy$row$s nfet_01v8 $dummy_w $size(pair_l) 2 [expr {$xleft + 1.9}] $yc avss avss avss
        set ::row_of(pair$row$s) {}
        set ::row_of(dummy$row$s) [list $yq $y2 avss]
        lappend ::devices($s,pair) pair$row$s dummy$row$s
    }
    set wf [expr {$w / $nf}]
    set ::pair_gates [list [expr {$yb - $wf / 2.0 - 0.275}] [expr {$yb + $wf / 2.0 + 0.275}] \
        [expr {$yt - $wf / 2.0 - 0.275}] [expr {$yt + $wf / 2.0 + 0.275}]]
    foreach y [list $yq $y2] {run avss $y 1.6 [list $xleft $axis] $::dummies}
    set ytail [expr {($yb + $yt) / 2.0}]
    run $N(tail) $ytail 1.0 [list [expr {$::xquad - 1.45}] $axis]
    set ::track_of($s,pair,$N(tail)) [list $N(tail) $ytail 1.0]
    set ::track_of($s,pair,$N(o1)) [list $N(o1) [lindex $::yo1 0] 0.6]
    set ::track_of($s,pair,$N(other_o1)) [list $N(other_o1) [lindex $::yo1 1] 0.6]
    row_drops pair
    return $y2
}

# Output stage, CM sense and the p side's odd devices, beside the Miller quad.
# Returns the top.
proc top_half {y} {
    global N size fingers xrow axis
    set s $::side
    set gap 2.0

    # CM sense resistor from the own output to cms, both ends at the bottom, and its MIM
    set lengths [lrepeat $size(sense_n) $size(sense_l)]
    set xs {}
    for {set i 0} {$i < $size(sense_n)} {incr i} {lappend xs [expr {$::xsense + $i * 1.55}]}
    set ytop [expr {$y + 1.0 + $size(sense_l) + 4.16}]
    set ends [chain rs$s $lengths $xs $ytop]
    lassign [lindex $ends 0] xa ya
    lassign [lindex $ends end] xb yb
    stack $xa $ya 1 2
    stack $xb $yb 1 2
    set ::sense_ends [list $xa $ya $xb $yb]
    set side7 $size(sense_side)
    set ::sense_cap [mim cs$s $side7 $side7 [expr {$::xsense + 7.5}] [expr {$y + 3.0}]]

    # odd devices: DAC reference and half cell, CM start-up, power-down inverter and clamps
    set x0 $xrow
    set yrow [expr {$y + 0.8}]
    if {$s eq "p"} {
        set yrow [row F1 $x0 $yrow p [list \
            [list dacref nfet_01v8 $size(dac_unit_w) $size(dac_l) 1 avss ib_dac ib_dac] \
            [list dachalf nfet_01v8 $size(dac_unit_w) $size(dac_l) 1 avss ib_dac xdac_dh] \
            [list dachalfinvn nfet_01v8 $size(dac_inv_n_w) $size(dac_inv_l) 1 avss half xdac_halfb] \
            [list dachalfinv2n nfet_01v8 $size(dac_inv_n_w) $size(dac_inv_l) 1 avss xdac_halfb xdac_halfa] \
            [list dachalfsw nfet_01v8 [lindex $size(dac_switch_w) 0] $size(dac_switch_l) 1 xdac_dh xdac_halfa o1p] \
        ] {{ib_dac 0.4} {xdac_dh 0.4} {xdac_halfa 0.4} {xdac_halfb 0.4} {pd 0.4} {half 0.4} {o1p 0.4}}]
        set yrow [row F2 $x0 [expr {$yrow + $gap}] p [list \
            [list startsense nfet_01v8 $size(start_sense_w) $size(start_sense_l) 1 avss xfda_cms xfda_st] \
            [list pdinvn nfet_01v8 $size(pd_inv_n_w) $size(pd_inv_n_l) 1 avss pd xfda_pdb] \
            [list biasclamp nfet_01v8 $size(clamp_bias_w) $size(clamp_l) 1 avss pd ib_fda] \
            [list startclamp nfet_01v8 $size(clamp_start_w) $size(clamp_l) 1 avss pd xfda_st] \
            [list mirror nfet_01v8 $size(mirror_w) $size(mirror_l) 1 avss ib_fda ib_fda] \
            [list dacpd nfet_01v8 $size(dac_pd_w) $size(dac_pd_l) 1 avss pd ib_dac] \
        ] {{xfda_cms 0.4} {xfda_st 0.4} {pd 0.4} {xfda_pdb 0.4} {ib_fda 0.4} {ib_dac 0.4}}]
        set yrow [row F3 $x0 [expr {$yrow + $gap}] n [list \
            [list dachalfinvp pfet_01v8 $size(dac_inv_p_w) $size(dac_inv_l) 1 avdd half xdac_halfb] \
            [list dachalfinv2p pfet_01v8 $size(dac_inv_p_w) $size(dac_inv_l) 1 avdd xdac_halfb xdac_halfa] \
            [list pdinvp pfet_01v8 $size(pd_inv_p_w) $size(pd_inv_p_l) 1 avdd pd xfda_pdb] \
        ] {{half 0.4} {pd 0.4} {xfda_pdb 0.4} {xdac_halfa 0.4} {xdac_halfb 0.4}}]
    } else {
        set yrow [row F3n $x0 [expr {$yrow + 14.6}] n [list \
            [list startload pfet_01v8 $size(start_load_w) $size(start_load_l) 1 avdd xfda_earef xfda_st] \
        ] {{xfda_earef 0.4} {xfda_st 0.4}}]
    }
    set y [expr {max($ytop, $yrow) + $gap}]

    # output stage: sink, then source with its power-down clamp
    set specs [list [list sink$s nfet_01v8 $size(out_n_w) $size(out_n_l) $fingers(out_n) avss ib_fda $N(drv) \
        {wa 1.0 wb 1.0 drops {a {4 2 1} b {4 2 1}}}]]
    set y [row G $xrow $y p $specs [roles {{ib_fda 0.4} {drv 0.8}}]]
    set y [row H $xrow [expr {$y + $gap}] n [list \
        [list source$s pfet_01v8_lvt $size(out_p_w) $size(out_p_l) $fingers(out_p) avdd $N(o1) $N(drv) \
            {wa 1.0 wb 1.0 drops {a {4 2 1} b {4 2 1 1}}}] \
        [list outclamp$s pfet_01v8 $size(clamp_out_w) $size(clamp_l) 1 avdd $N(pdb) $N(drv)] \
    ] [roles {{o1 0.4} {pdb 0.4}}]]
    row_drops {*}[expr {$s eq "p" ? {F1 F2 F3} : {F3n}}] G H

    # nulling resistor from the first-stage output to the Miller top plates
    place rz$s sky130_fd_pr__res_high_po_5p73 l $size(null_l) nx 1 guard 0
    set yz [expr {$y + 1.0}]
    moveto rz$s [expr {$xrow + 1.0}] $yz
    set ::rz [list [expr {$xrow + 1.0 + 2.865}] [expr {$yz + 1.0}] [expr {$yz + $size(null_l) + 3.16}]]
    set box [frame_box [expr {$xrow + 1.0}] $yz [expr {$xrow + 6.73}] [expr {$yz + 2.1}]]
    record wire $N(o1) m1 body 1 $box
    record cuts $N(o1) mcon body 1 $box
    return [expr {$yz + $size(null_l) + 4.16}]
}

# a row's pins that have no track of their net in it drop to the paired row's
set partner {A B B A C D D C E D H G}
array set spine_x {avss 2.1 avdd 6.3}

# the pair ring's supply tracks and their ties carry the dummies' current alone
set dummies dummybp+dummytp+dummybn+dummytn

# Floorplan in the p frame
set axis 81.0
set xrow 9.0
set xinner 44.7
set xdac 55.5
set xsense 33.5
set xhead 57.0
set xquad 61.6
set ybank 34.5
set ychannel {35.3 36.0 36.7 37.4 38.1 38.8}
set yquad 19.25
set yo1 {36.6 38.4}
set yrows 40.1
set twist_d 0.9

file mkdir build/layout
cd build/layout
load caetia_core
snap internal
set records {}
set rings {}

# both halves: ladder, half of the pair, rows, channel, output stage
foreach side {p n} {
    side_nets
    ladder $xhead $ybank 1.4 $ychannel
    set yquad_top [pair_half $yquad $xquad]
    set yband [half_rows $yrows]

    # channel: own output and the ladder's output swap sides at the axis,
    # so do the output-stage drains that feed the lower Miller units
    set yout [expr {$yband + 1.4}]
    set yfb [expr {$yband + 3.2}]
    set ydrv [expr {$yband + 4.2}]
    set ydrv2 [expr {$yband + 6.0}]
    set ycms [expr {$yband + 7.1}]
    set ypdb [expr {$yband + 2.3}]

    set ytop_region [expr {$yband + 8.0}]
    set ytop [top_half $ytop_region]

    # Miller units: the own one above, the other side's below
    set xcap [expr {$axis - 1.5 - $miller_width - 1.86}]
    set unit_l [expr {round(100.0 * $size(miller_side) ** 2 / $miller_units / $miller_width) / 100.0}]
    set ymiller $ytop_region
    set miller(lower,$side) [mim ccl$side $miller_width $unit_l $xcap $ymiller]
    set miller(upper,$side) [mim ccu$side $miller_width $unit_l $xcap [expr {$ymiller + $unit_l + 3.4}]]
    mim_body $N(other_drv) $miller(lower,$side)
    mim_body $N(drv) $miller(upper,$side)
    set ytop [expr {max($ytop, $ymiller + 2 * $unit_l + 3.8)}]
}
puts "core top $ytop"

# Pair ring across the axis, then the inputs swap sides between its rows
set side p
set pair_ring [llength $rings]
ring pair p $xquad $yquad [expr {2 * $axis - $xquad}] $yquad_top
lassign $pair_gates gate_bb gate_bt gate_tb gate_tt
twist inp inn $gate_bt $gate_tb 1.2 gate
twist o1p o1n {*}$yo1 1.8 track 3 0.5 {pairbp pairbn}

# Dummy detector on inn; the p side has a bare plate of the same outline
set side n
side_nets
set xdummy [expr {$axis - 3.0 - $size(dummy_side) - 1.86}]
set dummy [mim dummy $size(dummy_side) $size(dummy_side) $xdummy 2.6 1]
lassign [centre [dict get $dummy strip]] xs
mim_body avss $dummy
wire m4 avss $xs [lindex [dict get $dummy strip] 1] $xs 1.0 0.48 body
set side p
lassign [dict get $dummy plate] px1 py1 px2 py2
record wire avss m3 body 1 [rect m3 $px1 $py1 $px2 $py2]
lassign [dict get $dummy pad] qx1 qy1 qx2 qy2
rect m4 $qx1 $qy1 $qx2 $qy2
record wire avss m3 body 1 [rect m3 [expr {$px1 + 1.0}] 1.0 [expr {$px1 + 1.6}] $py1]
set carry {avss body}
via 3 [expr {$px1 + 1.3}] 1.0
set carry {}

# Inputs: from the port up the axis to the pair's lower row, past the
# ladder's head and the detector's plate, with avss between them
foreach side {p n} {
    side_nets
    set xi [expr {$axis - 1.2}]
    wire m2 $N(in) $xi 0.3 $xi $gate_bb 0.4 {}
    via 1 $xi $gate_bb
    lassign $ladder_head xh yh
    wire m2 $N(in) $xi $yh $xh $yh 0.4 {}
    stack $xi 6.0 2 3
    via 3 $xi 6.0
    wire m4 $N(in) $xi 6.0 [expr {$axis - 3.695}] 6.0 0.4 {}
}
set side p
wire m2 avss $axis 0.3 $axis [expr {$yquad - 1.2}] 0.4 $dummies
set carry [list avss $dummies]
stack $axis 1.0 2 3
via 3 $axis 1.0
set carry {}

# Outputs and output-stage drains swap sides in the channel
twist outp outn $yout $yfb $twist_d
twist drvp drvn $ydrv $ydrv2 $twist_d track 1 0.4 {body body}

# Miller quad: drains onto the plates, top plates crossing at the centre
foreach side {p n} {
    side_nets
    lassign [dict get $miller(lower,$side) plate] lx1 ly1 lx2 ly2
    set x [expr {$lx1 + 18.0}]
    wire m3 $N(other_drv) $x $ydrv2 $x [expr {$ly1 + 0.5}] 0.8 body
    cuts 3 $N(other_drv) $x $ydrv2 2 1 body
    lassign [dict get $miller(upper,$side) plate] ux1 uy1 ux2 uy2
    set ydg [ty G $N(drv)]
    set x [expr {$ux1 - 1.8}]
    wire m3 $N(drv) $x $ydg [expr {$ux1 + 0.5}] $ydg 0.8 body
    cuts 3 $N(drv) $x $ydg 2 1 body
    set x [expr {$ux1 - 2.1}]
    wire m3 $N(drv) $x $ydg $x $ydrv 0.4 body
    cuts 3 $N(drv) $x $ydrv 1 1 body

    # nulling resistor: the first-stage output below, the top plate above
    lassign $rz xz yzo yzz
    lassign [dict get $miller(upper,$side) pad] px1 py1 px2 py2
    stack $xz $yzz 1 3
    via 3 $xz $yzz
    wire m4 $N(z) $xz $yzz [expr {$px1 + 0.5}] $yzz 0.6 {}
    set carry [list $N(o1) body]
    via 1 $xz $yzo
    set carry {}
    set yo [ty H $N(o1)]
    drop $N(o1) $xz $yzo $yo 1 1 body

    # CM sense: the own output and cms down to the channel, and its MIM
    lassign $sense_ends xa ya xb yb
    drop $N(out) $xa $ya $yout
    drop xfda_cms $xb $yb $ycms
    lassign [dict get $sense_cap strip] sx1 sy1 sx2 sy2
    set x [expr {($sx1 + $sx2) / 2.0}]
    wire m4 $N(out) $x [expr {$sy1 + 0.3}] $x [expr {$sy1 - 1.5}] 0.48 {}
    rise $N(out) $x [expr {$sy1 - 1.5}] $yout
    lassign [dict get $sense_cap pad] px1 py1 px2 py2
    set x [expr {$px1 - 1.9}]
    wire m4 xfda_cms $x [expr {$py1 + 1.0}] [expr {$px1 + 0.5}] [expr {$py1 + 1.0}] 0.48 {}
    rise xfda_cms $x [expr {$py1 + 1.0}] $ycms
}

# Top plates: zp on fourth metal, zn under it on third metal in the gap
set side p
lassign [dict get $miller(upper,p) pad] px1 py1 px2 py2
lassign [dict get $miller(lower,p) pad] qx1 qy1 qx2 qy2
set ygap [expr {([lindex [dict get $miller(lower,p) plate] 3] + [lindex [dict get $miller(upper,p) plate] 1]) / 2.0}]
set xa [expr {$axis - 3.8}]
set xb [expr {$axis + 3.8}]
wire m4 xfda_zp $xa [expr {$py1 + 0.5}] $xa $ygap 0.48 {}
wire m4 xfda_zp $xa $ygap $xb $ygap 0.48 {}
wire m4 xfda_zp $xb $ygap $xb [expr {$qy2 - 0.5}] 0.48 {}
set xa [expr {$axis - 5.5}]
set xb [expr {$axis + 5.5}]
wire m4 xfda_zn $xb [expr {$py1 + 0.5}] $xb $ygap 0.48 {}
via 3 $xb $ygap
wire m3 xfda_zn $xb $ygap $xa $ygap 0.4 {}
via 3 $xa $ygap
wire m4 xfda_zn $xa $ygap $xa [expr {$qy2 - 0.5}] 0.48 {}

# The twin of a link that only the other side has: a run of net from its
# track at yt to yend at x, with no cut at the far end
proc stub {net yt yend x} {
    wire m3 $net $x $yt $x $yend 0.4 body
    cuts 3 $net $x $yt 1 1 body
}

# DAC: the p side's first inverters feed the n side's second ones across the axis
foreach k {0 1 2 3 4} {
    set y1 [lindex $track_of(p,D,xdac_c${k}b) 1]
    set y2 [lindex $track_of(n,C,xdac_c${k}b) 1]
    set x [expr {$axis - 0.5 - 0.7 * $k}]
    wire m3 xdac_c${k}b $x $y1 $x $y2 0.4 {}
    via 3 $x $y1
    via 3 $x $y2
}

foreach side {p n} {
    side_nets
    set s $side

    # taps from the channel to their gates, and between the two rows of each
    # gate column at the switch's drop; taps 3 to 6 enter beside the first
    # inverter's gate, and t6 passes the segment MIMs' strips
    foreach k {1 2 3 4 5 6} {
        set xswitch [at l${s}_mn$k.b]
        if {$k <= 2} {
            set xtap($k) $xswitch
            link $N(t$k) [lindex $ychannel [expr {$k - 1}]] [ty A $N(t$k)] $xswitch
            link $N(t$k) [ty A $N(t$k)] [ty B $N(t$k)] $xswitch
        } else {
            set xtap($k) [expr {$::colstart($k) + ($k == 6 ? 8.35 : 2.15)}]
            link $N(t$k) [lindex $ychannel [expr {$k - 1}]] [ty C $N(t$k)] $xtap($k)
            link $N(t$k) [ty D $N(t$k)] [ty C $N(t$k)] $xswitch
        }
    }
    link $N(fb) [ty A $N(fb)] [ty B $N(fb)] [expr {$xsense + 2.3}]
    link $N(fb) [ty D $N(fb)] [ty C $N(fb)] [expr {$xsense - 0.7}]

    # first-stage output: the load in row B feeds the pair below it (1.17 mA
    # a side at the hottest corner) and the DAC switches above it (0.30 mA with
    # every unit on one side); beyond row E it reaches gates alone
    set switches [join [lmap k {4 3 2 1 0} {set _ dacsw$k$s}] +]
    if {$s eq "p"} {append switches +dachalfsw}
    link $N(o1) [ty pair $N(o1)] [ty B $N(o1)] [expr {$xquad + 5.3}] 1.6 3 1 1 pairb$s

    # tail from the pair to the tail devices: 2.35 mA, half on each side
    link $N(tail) [ty pair $N(tail)] [ty A $N(tail)] [expr {$xquad - 1.45}] 1.0 2 2 2
    link $N(o1) [ty B $N(o1)] [ty C $N(o1)] [expr {$xdac - 2.1}] 0.4 3 1 1 $switches
    link $N(o1) [ty C $N(o1)] [ty E $N(o1)] [expr {$xdac - 4.05}] 0.4 3 1 1 $switches
    link $N(o1) [ty E $N(o1)] [ty H $N(o1)] [expr {$xsense - 4.7}] 0.4 3 1 1

    # ladder output, bias, power-down and start-up lines between rows
    link $N(fb) [ty B $N(fb)] [ty C $N(fb)] [expr {$xinner - 2.35}]
    link $N(fb) [ty C $N(fb)] $yfb [expr {$xinner + 0.85}]
    link ib_fda [ty A ib_fda] [ty D ib_fda] [expr {$xinner + 5.4}]
    link ib_fda [ty D ib_fda] [ty G ib_fda] [expr {$xsense - 1.65}]
    link $N(pdb) [ty B $N(pdb)] [ty C $N(pdb)] [expr {$xdac + 1.85}]
    link $N(pdb) [ty C $N(pdb)] $ypdb [expr {$xdac - 0.35}]
    link $N(pdb) $ypdb [ty H $N(pdb)] [expr {$xsense + 0.8}]

    # the p side's own rows, with their links in the column beside them up
    # to the sense resistor; the other side gets the part of each link
    # outside that region as a stub
    set ylow [expr {$yrow(F1) - 0.5}]
    set yhigh [expr {$yrow(G) - 1.5}]
    if {$s eq "p"} {
        link xfda_cmfb [ty B cmd] [ty B cmfb] [expr {$axis - 4.8}]
        set xcms [link xfda_cms $ycms [ty A xfda_cms] [expr {$xrow + 10.4}]]
        link xfda_cms $ycms [ty F2 xfda_cms] [expr {$xsense - 4.0}]
        link xfda_st [ty D xfda_st] [ty F2 xfda_st] [expr {$xsense + 3.95}]
        link xfda_pdb $ypdb [ty F2 xfda_pdb] [expr {$xsense - 0.7}]
        link xfda_pdb [ty F2 xfda_pdb] [ty F3 xfda_pdb] [expr {$xsense - 0.7}]
        link ib_fda [ty G ib_fda] [ty F2 ib_fda] [expr {$xsense + 8.2}]
        link ib_dac [ty E ib_dac] [ty F1 ib_dac] [expr {$xsense + 1.5}]
        link ib_dac [ty F1 ib_dac] [ty F2 ib_dac] [expr {$xsense - 2.35}]
        link o1p [ty E o1p] [ty F1 o1p] [expr {$xsense + 3.25}] 0.4 1 1 1 dachalfsw
        link pd [ty F1 pd] [ty F2 pd] $xsense
        link pd [ty F2 pd] [ty F3 pd] $xsense
        foreach net {half xdac_halfa xdac_halfb} dx {1.5 -3.05 2.2} {
            link $net [ty F1 $net] [ty F3 $net] [expr {$xsense + $dx}]
        }
        stub xfda_cmfb [ty B xfda_cmfb] $ylow [expr {$xrow + 16.85}]
    } else {
        link xfda_earef [ty B xfda_earef] [ty F3n xfda_earef] [expr {$xrow + 16.85}]
        link xfda_st [ty D xfda_st] [ty F3n xfda_st] [expr {$xsense + 3.95}]
        stub o1n [ty E o1n] $ylow [expr {$xsense + 3.25}]
        stub xfda_cms $ycms $ylow [expr {$xsense - 4.0}]
        stub xfda_pdb $ypdb $ylow [expr {$xsense - 0.7}]
        stub ib_dac [ty E ib_dac] $ylow [expr {$xsense + 1.5}]
        stub ib_fda [ty G ib_fda] $yhigh [expr {$xsense + 8.2}]
    }
}


# The p side's cms line runs down past the taps to its CMFB input; the n side
# gets the same run as a stub of its own CMFB input (vocm), so that the two
# ladders see the same neighbours
set side n
set ya [ty A vocm]
wire m3 vocm $xcms $ya $xcms $ycms 0.4 {}
via 3 $xcms $ya
set side p


# Supply spines at each side's outer edge, avss from the bottom strap and
# avdd from above the ladder MIMs, both up to the avdd strap at the top
set yspine_top [expr {$ytop + 0.6}]

# the pair's ring reaches avss through the shield between the inputs
set side p
wire m2 avss $axis [expr {$yquad - 1.2}] $axis $yquad 0.4 $dummies
set carry [list avss $dummies]
stack $axis $yquad 2 3
via 3 $axis $yquad
set carry {}

# ports at the edges: the own output and the output-stage drains on each
# side's outer edge, the controls on the p side's and vocm on the n side's.
# Each port's track has a twin run to the other edge (the same net, or the
# n side's DAC inputs and the p side's CMFB input), so that the halves match
# at the edges.
foreach side {p n} {
    foreach {role row} {s0 B s1 B s2 C s3 C s4 C s5 C di0 C di1 C di2 C di3 C di4 C ib_fda A ib_dac E cmg A} {
        if {($side eq "p") == ($role ne "cmg")} {
            lassign $track_of($side,$row,$role) net yt
            set port($net) [list $side $yt]
        }
    }
}
foreach {net row} {pd F1 half F3} {set port($net) [list p [lindex $track_of(p,$row,$net) 1]]}

# Fourth-metal tracks, each from the first to the last place that it
# reaches: drops (at), links, the port edge (0.3) and the axis
foreach side {p n} {
    side_nets
    set s $side
    set edge 0.3
    set xtwist [expr {$axis - $twist_d}]

    # taps in the channel, and the gate columns with their n devices in the
    # low row and their p devices in the high one
    foreach k {1 2 3 4 5 6} {
        lassign [expr {$k <= 2 ? {A B} : {D C}}] low high
        run $N(t$k) [lindex $ychannel [expr {$k - 1}]] 0.4 [concat $tap_x($side,$k) $xtap($k)]
        track $low on$k [at l${s}_inv${k}bp.b] [at l${s}_inv${k}bn.b] [at l${s}_mn$k.g]
        track $high onb$k [at l${s}_inv${k}ap.b] [at l${s}_inv${k}an.b] [at l${s}_mp$k.g]
        track $low t$k [at l${s}_mn$k.b]
        track $high t$k [at l${s}_mp$k.b] $xtap($k)
    }
    foreach {row k} {B 0 B 1 C 2 C 3 C 4 C 5} {track $row s$k $edge $axis}

    # ladder output and own output
    track A fb [at l${s}_mn1.a] [at l${s}_mn2.a]
    track B fb [at l${s}_mp1.a] [expr {$xinner - 2.35}]
    track C fb [at l${s}_mp3.a] [at l${s}_mp6.a]
    track D fb [at l${s}_mn3.a] [at l${s}_mn6.a]
    run $N(fb) $yfb 0.6 [list [expr {$xinner + 0.85}] $xtwist]
    run $N(out) $yout 0.6 [list $edge $xtwist]

    # first stage, CMFB and bias
    track A eatail [at cm$s.a] $axis
    track A ib_fda $edge $axis
    track A tail [expr {$xquad - 1.45}] $axis
    track A cmg $edge [at cm$s.g]
    track B cmd [expr {$xrow + 16.85}] [expr {$axis - 4.8}]
    track B pdb [at cmclamp$s.g] [expr {$xdac + 1.85}]
    track B o1 [expr {$xdac - 2.1}] [at load$s.b]
    track B cmfb [at load$s.g] $axis
    track C pdb [expr {$xdac - 0.35}] $axis
    track C o1 [expr {$xdac - 4.05}] [at o1clamp$s.b]
    track D ib_fda [expr {$xsense - 1.65}] [expr {$xinner + 5.4}]
    track D st [expr {$xsense + 3.95}] $axis
    run $N(o1) [lindex $yo1 0] 0.6 [list [expr {$xquad + 5.3}] [expr {$axis - 1.8}]]
    run $N(other_o1) [lindex $yo1 1] 0.6 [list [at pairt$s.b] [expr {$axis - 1.8}]]
    run xfda_cms $ycms 0.4 [list [expr {$xrow + 10.4}] $axis]
    run xfda_pdb $ypdb 0.4 [list [expr {$xsense - 0.7}] $axis]

    # DAC: inverter outputs cross the axis at xcross, the twin tracks run as
    # far out of the axis band
    foreach k {0 1 2 3 4} {
        set xcross [expr {$axis - 0.5 - 0.7 * $k}]
        track C di$k $edge [expr {$s eq "p" ? $axis - 6.2 : 2 * $axis - $xcross}]
        track D dg$k [at dacinv${k}n$s.b] [expr {$s eq "p" ? $xcross : $axis - 6.2}]
        track E d$k [at dacsrc$k$s.b] $axis
    }
    track E ib_dac $edge $axis
    track E o1 [expr {$xsense - 4.7}] [at dacsw0$s.b]

    # output stage and Miller drains
    track G ib_fda [at sink$s.g] [expr {$xsense + 8.2}]
    track G drv $edge [expr {$xcap - 1.8}]
    track H o1 [at source$s.g] [expr {$xsense - 4.7}]
    track H pdb [expr {$xsense + 0.8}] [at outclamp$s.g]
    run $N(drv) $ydrv 0.8 [list [expr {$xcap - 2.1}] $xtwist] body
    run $N(other_drv) $ydrv2 0.8 [list [expr {$xcap + 18.0}] $xtwist] body
}

# the p side's own rows, and the n side's start-up load
set side p
foreach {row net lo hi} {
    F1 ib_dac {[at dacref.g]} {$xsense + 1.5}
    F1 xdac_dh {[at dachalf.b]} {[at dachalfsw.a]}
    F1 xdac_halfa {[at dachalfinv2n.b]} {$xsense - 3.05}
    F1 xdac_halfb {[at dachalfinvn.b]} {$xsense + 2.2}
    F1 pd 0.3 {$xsense}
    F1 half {[at dachalfinvn.g]} {$xsense + 1.5}
    F1 o1p {[at dachalfsw.b]} {$xsense + 3.25}
    F2 xfda_cms {[at startsense.g]} {$xsense - 4.0}
    F2 xfda_st {[at startsense.b]} {$xsense + 3.95}
    F2 pd {[at pdinvn.g]} {$xsense}
    F2 xfda_pdb {[at pdinvn.b]} {$xsense - 0.7}
    F2 ib_fda {[at biasclamp.b]} {$xsense + 8.2}
    F2 ib_dac {[at dacpd.b]} {$xsense - 2.35}
    F3 half 0.3 {$xsense + 1.5}
    F3 pd {[at pdinvp.g]} {$xsense}
    F3 xfda_pdb {[at pdinvp.b]} {$xsense - 0.7}
    F3 xdac_halfa {[at dachalfinv2p.b]} {$xsense - 3.05}
    F3 xdac_halfb {[at dachalfinvp.b]} {$xsense + 2.2}
} {
    track $row $net [expr $lo] [expr $hi]
}
set side n
track F3n xfda_earef [at startload.g] [expr {$xrow + 16.85}]
track F3n xfda_st [at startload.b] [expr {$xsense + 3.95}]

# spines
foreach side {p n} {
    foreach net {avss avdd} ybottom [list 0.2 [expr {$ybank + 0.5}]] {
        set x $spine_x($net)
        record wire $net m3 net 1 [rect m3 [expr {$x - 1.8}] $ybottom [expr {$x + 1.8}] [expr {$yspine_top + ($net eq "avdd" ? 1.6 : 0.0)}]]
    }
}
set side p
wire m4 avss 1.1 1.0 [expr {2 * $axis - 1.1}] 1.0 1.6
wire m4 avdd 1.1 [expr {$yspine_top + 0.8}] [expr {2 * $axis - 1.1}] [expr {$yspine_top + 0.8}] 1.6
foreach side {p n} {
    cuts 3 avss 2.1 1.0 6 3
    cuts 3 avdd 6.3 [expr {$yspine_top + 0.8}] 6 3

}

# The pair ring's bottom track is tied to the avss strap below it on each
# side, beside the shield between the inputs.  The runs cross the detector's
# plate and its bare twin, which are avss too.
set xtie [expr {$xquad + 1.5}]
set ylanding [expr {$yquad - 0.45}]
foreach side {p n} {
    wire m3 avss $xtie 1.0 $xtie $ylanding 1.0 $dummies
    cuts 3 avss $xtie 1.0 1 2 $dummies
    cuts 3 avss $xtie $ylanding 2 1 $dummies
}
set side p

# ties from every ring to its supply
for {set i 0} {$i < [llength $rings]} {incr i} {ring_ties $i}

# labels
foreach side {p n} {
    side_nets
    label_port $N(out) m4 0.6 $yout
    label_port $N(drv) m4 0.6 [ty G $N(drv)]
    label_port $N(in) m2 [expr {$axis - 1.2}] 0.5
}
foreach net [array names port] {
    lassign $port($net) side yt
    label_port $net m4 0.6 $yt
}
set side p
label_port avss m4 [expr {$axis - 8.0}] 1.0
label_port avdd m4 [expr {$axis - 8.0}] [expr {$yspine_top + 0.8}]

# Worst resistance from a ring point to its supply pin: first metal along the
# ring to a tie (0.125 Ohm/sq, 0.3 um), the tie's single cuts (via 4.5, via2
# and via3 3.41 Ohm), then fourth metal along the track (0.047 Ohm/sq) to an
# exit and from there to the pin.  Parallel paths are left out, so the
# figure is an upper bound.
proc strap_ohms {side x y net} {
    set ys [expr {$net eq "avss" ? 1.0 : $::yspine_top + 0.8}]
    set xpin [expr {$::axis - 8.0}]
    set xs [expr {$side eq "n" ? 2 * $::axis - $x : $x}]
    return [expr {abs($y - $ys) / 3.6 * 0.047 + 2 * 3.41 / 18 + abs($xs - $xpin) / 1.6 * 0.047}]
}

for {set i 0} {$i < [llength $rings]} {incr i} {
    lassign [lindex $rings $i] side kind x1 y1 x2 y2
    set net [expr {$kind eq "p" ? "avss" : "avdd"}]
    if {$i == $pair_ring} {
        set exits($i,$y1) [list [list $axis [expr {4 * 3.41 + ($yquad - 1.0) / 0.4 * 0.125 + 8.0 / 1.6 * 0.047}]] \
            [list $xtie [expr {3.41 + ($yquad - 1.0) * 0.047 + ($axis - 8.0 - $xtie) / 1.6 * 0.047}]] \
            [list [expr {2 * $axis - $xtie}] [expr {3.41 + ($yquad - 1.0) * 0.047 + ($axis + 8.0 - $xtie) / 1.6 * 0.047}]]]
        set exits($i,$y2) {}
        foreach x [list $x1 $x2] {
            foreach exit $exits($i,$y1) {
                lassign $exit xe re
                lappend exits($i,$y2) [list $x [expr {2 * 3.41 + ($y2 - $y1) / 0.4 * 0.047 + abs($x - $xe) / 1.6 * 0.047 + $re}]]
            }
        }
    } else {
        set spine $spine_x($net)
        foreach y [list $y1 $y2] {set exits($i,$y) [list [list $spine [strap_ohms $side $spine $y $net]]]}
    }
}

set worst {0 {}}
for {set i 0} {$i < [llength $rings]} {incr i} {
    lassign [lindex $rings $i] side kind x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    set perimeter [expr {2 * ($w + $h)}]
    set reached {}
    foreach t $ties {
        lassign $t index x y
        if {$index != $i} continue
        set ohms [expr {4.5 + 3.41 + 3.41}]
        if {$y == $y1} {
            set s [expr {$x - $x1}]
        } elseif {$y == $y2} {
            set s [expr {$w + $h + ($x2 - $x)}]
        } else {
            set s [expr {$x == $x2 ? $w + ($y - $y1) : 2 * $w + $h + ($y2 - $y)}]
            set ohms [expr {$ohms + ($y2 - $y) / 0.4 * 0.047}]
            set y $y2
        }
        set best {}
        foreach exit $exits($i,$y) {
            lassign $exit xe re
            set r [expr {$ohms + abs($x - $xe) / 1.6 * 0.047 + $re}]
            if {$best eq {} || $r < $best} {set best $r}
        }
        if {$best ne {}} {lappend reached [list $s $best]}
    }
    for {set k 0} {$k < 400} {incr k} {
        set s [expr {$perimeter * $k / 400.0}]
        set best {}
        foreach t $reached {
            lassign $t st rt
            set d [expr {abs($s - $st)}]
            set d [expr {min($d, $perimeter - $d)}]
            set r [expr {$d * 0.125 / 0.3 + $rt}]
            if {$best eq {} || $r < $best} {set best $r}
        }
        if {$best > [lindex $worst 0]} {set worst [list $best [list $side $kind $x1 $y1 $x2 $y2]]}
    }
}
lassign $worst ohms where
puts [format "rings: %d, worst path from a ring point to its supply pin about %.1f Ohm (%s ring of the %s side at y = %.2f)" \
    [llength $rings] $ohms [lindex $where 1] [lindex $where 0] [lindex $where 3]]

# conductor list for the current check, with the gate vias that no drop joined
foreach name [array names gate_cut] {
    lassign [split [lindex $records [lsearch -glob $records "device $name *"]]] _ _ _ _ gate
    record cuts $gate via body 1 $gate_cut($name)
}
write_records caetia_core.wires "# caetia_core conductors, written by layout/caetia_core.tcl"

select top cell
writeall force
gds write caetia_core.gds
quit -noprompt
