# caetia_core: amplifier, trim DAC, both feedback ladders and the input dummy

# Device sizes, as in the schematics
array set size {
    pair_w 220  pair_l 0.25  pair_nf 44
    tail_w 360  tail_l 0.5   tail_nf 60
    load_w 168  load_l 0.25  load_nf 42
    out_p_w 360 out_p_l 0.35 out_p_nf 72
    out_n_w 360 out_n_l 0.5  out_n_nf 60
    mirror_w 6  mirror_l 0.5
    cm_w 40     cm_l 0.25    cm_nf 8
    cm_tail_w 90 cm_tail_l 0.5 cm_tail_nf 15
    cm_load_w 32 cm_load_l 0.25 cm_load_nf 8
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
    seg_side {9.6 13.27 13.27 12.1 11.25 11.68}
    tap_n_w {44 18 9 4.5 2.5 1.3}  tap_n_l 0.15
    tap_p_w {128 52 26 13 7.2 3.8} tap_p_l 0.35
    ladder_inv_n_w 0.65  ladder_inv_p_w 1  ladder_inv_l 0.5
    dummy_side 13.07
}

# Layout choices: fingers per device, MIM units and floorplan pitches
array set fingers {
    pair 20  tail 40  load 28  out_p 48  out_n 40  cm_tail 15  cm_load 8
    dac_unit 4  tap_n {8 4 2 1 1 1}  tap_p {16 8 4 3 1 1}
}
set miller_units 2
set miller_width 24.1
set spacing 0.65
set left 2.0

# Drawing primitives
proc at {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {level x y} {
    switch $level {
        0 {square mcon $x $y 0.085; rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]}
        1 {square via1 $x $y 0.13; square m1 $x $y 0.16; square m2 $x $y 0.16}
        2 {square via2 $x $y 0.14; square m2 $x $y 0.185; square m3 $x $y 0.2}
        3 {square via3 $x $y 0.16; square m3 $x $y 0.2; square m4 $x $y 0.2}
    }
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {via $level $x $y}
}

proc wire {layer net x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
}

proc place {name cell args} {
    box 0 0 0 0
    magic::gencell sky130::$cell $name {*}$args
}

proc moveto {name x y} {
    select cell $name
    set bounds [box values]
    move [at [expr {$x - [lindex $bounds 0] / 200.0}]] [at [expr {$y - [lindex $bounds 1] / 200.0}]]
    select clear
}

proc connect {net pin} {
    lappend ::pins($net) $pin
}

# Footprint of one transistor drawn by mos, in um along the row
proc footprint {w l nf} {
    set le [expr {($nf > 1 && $l < 0.185) ? 0.185 : $l}]
    return [expr {$nf * ($le + 0.29) + 0.29 + 3.35}]
}

# A transistor with its gate strapped on first metal and its two diffusion
# sides strapped on second metal.  Pins: g at the left, a (even contacts),
# b (odd contacts, escaping to the right).
proc mos {name model w l nf xl yc a g b} {
    set wf [expr {double($w) / $nf}]
    set le [expr {($nf > 1 && $l < 0.185) ? 0.185 : $l}]
    set pitch [expr {$le + 0.29}]
    set width [expr {$nf * $pitch + 0.29}]
    set pmos [string match p* $model]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set reach [expr {$pmos ? 0.32 : 0.275}]
    set well [expr {$pmos ? 0.18 : 0.0}]
    set below [expr {$pmos ? ($alternate ? 0.5 : 0.31) : ($alternate ? 0.44 : 0.13)}]
    place $name sky130_fd_pr__$model w $wf l $l nf $nf m 1 guard 0 topc 1 botc $alternate \
        viasrc 100 viadrn 100 viagate 100
    moveto $name [expr {$xl - $well}] [expr {$yc - $wf / 2.0 - $below}]
    set xr [expr {$xl + $width}]
    set ytop [expr {$yc + $wf / 2.0 + $reach}]
    set ybot [expr {$yc - $wf / 2.0 - $reach}]
    set xg [expr {$xl - 0.85}]

    # gate straps
    set last_top $xg
    set last_bot $xg
    for {set i 0} {$i < $nf} {incr i} {
        set xc [expr {$xl + 0.145 + ($i + 0.5) * $pitch}]
        if {!$alternate || $i % 2 == 1} {set last_top $xc}
        if {$alternate && $i % 2 == 0} {set last_bot $xc}
    }
    wire m1 $g $xg $ytop $last_top $ytop 0.23
    if {$alternate} {
        wire m1 $g $xg $ybot $last_bot $ybot 0.23
        wire m1 $g $xg $ybot $xg $ytop 0.23
    }
    via 1 $xg $ytop
    set ::pin($name.g) [list $g $xg $xg $ytop]
    connect $g $name.g

    # diffusion straps; a single finger takes both below the diffusion
    set x0 [expr {$xl + 0.145}]
    set xa [expr {$x0 - 0.2}]
    set xb [expr {$xr + 0.6}]
    if {$nf == 1} {
        set ya [expr {$yc - $wf / 2.0 - 0.45}]
        set yb [expr {$yc - $wf / 2.0 - 1.0}]
        set x1 [expr {$x0 + $pitch}]
        wire m1 $a $x0 $ya $x0 $yc 0.23
        wire m1 $b $x1 $yb $x1 $yc 0.23
        via 1 $x0 $ya
        via 1 $x1 $yb
        set last_a $x0
        set first_b $x1
    } else {
        set ya [expr {$yc + $wf / 4.0}]
        set yb [expr {$yc - $wf / 4.0}]
        set last_a $x0
        set first_b $xr
        for {set j 0} {$j <= $nf} {incr j} {
            set xj [expr {$x0 + $j * $pitch}]
            if {$j % 2 == 0} {
                via 1 $xj $ya
                set last_a $xj
            } else {
                via 1 $xj $yb
                if {$xj < $first_b} {set first_b $xj}
            }
        }
    }
    wire m2 $a $xa $ya $last_a $ya 0.32
    wire m2 $b $first_b $yb $xb $yb 0.32
    set ::pin($name.a) [list $a $xa $last_a $ya]
    set ::pin($name.b) [list $b $xb $xb $yb]
    connect $a $name.a
    connect $b $name.b
    return [expr {$xb + 0.85 + 0.7}]
}

# Vertical drop from a pin's second-metal strap to a fourth-metal track
proc drop {pin y {x {}}} {
    lassign $::pin($pin) net x1 x2 ystrap
    if {$x eq {}} {set x $x1}
    via 2 $x $ystrap
    set low [expr {min($ystrap, $y)}]
    set high [expr {max($ystrap, $y)}]
    if {$high - $low < 0.3} {set high [expr {$low + 0.3}]}
    wire m3 $net $x $low $x $high 0.4
    via 3 $x $y
    return $x
}

proc trunk {net y x1 x2} {
    wire m4 $net $x1 $y $x2 $y 0.3
}

# Tap ring on local interconnect, kind p (substrate) or n (n-well)
proc ring {kind x1 y1 x2 y2} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    if {$kind eq "p"} {
        sky130::guard_ring_draw psc psd
    } else {
        sky130::guard_ring_draw nsc nsd
        rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 1.1}] [expr {$x2 + 0.3}] [expr {$y2 + 1.1}]
    }
}

# Straight drops from each listed net's pins of the last row to its track,
# the track running on to the net's spine where it has one.  Nets grouped
# in one entry share a track, so their pins must not overlap along x.
proc route {tracks y0} {
    set y $y0
    foreach group $tracks {
        foreach net $group {
            set xs {}
            foreach pin $::pins($net) {
                if {[info exists ::routed($pin)]} continue
                set ::routed($pin) 1
                lappend xs [drop $pin $y]
            }
            if {[info exists ::spine($net)]} {
                lappend xs $::spine($net)
                lappend ::spiny($net) $y
            }
            trunk $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
            set ::track($net) $y
        }
        set y [expr {$y + $::spacing}]
    }
}

proc tie {x y} {
    stack $x $y 0 3
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
    via 3 $x $y
}

# One row of transistors in its tap ring, with its tracks over it.  A spec
# {@ X} starts the next device at X or later.  Rows of opposite kinds sit
# 0.7 um further apart, to clear the n-well past the ring.
proc row {y kind specs tracks} {
    if {[info exists ::last_kind] && $::last_kind ne $kind} {
        set y [expr {$y + 0.7}]
    }
    set ::last_kind $kind
    set tall 0
    foreach spec $specs {
        lassign $spec name model w l nf
        if {$name eq "@"} continue
        set tall [expr {max($tall, double($w) / $nf + 2.2)}]
    }
    set height [expr {max($tall, [llength $tracks] * $::spacing + 1.2)}]
    set yc [expr {$y + $height / 2.0}]
    set x $::left
    foreach spec $specs {
        lassign $spec name model w l nf a g b
        if {$name eq "@"} {
            set x [expr {max($x, $model)}]
            continue
        }
        set x [mos $name $model $w $l $nf [expr {$x + 1.2}] $yc $a $g $b]
    }
    set x2 [expr {$x - 0.6}]
    ring $kind [expr {$::left - 0.4}] $y $x2 [expr {$y + $height}]
    set supply [expr {$kind eq "p" ? "avss" : "avdd"}]
    set start [expr {$yc - ([llength $tracks] - 1) * $::spacing / 2.0}]
    route $tracks $start
    tie $x2 $::track($supply)
    return [expr {$y + $height + 0.8}]
}

# Channel of fourth-metal tracks, one per net, from y0 upward
proc channel {nets y0} {
    unset -nocomplain ::last_kind
    set y $y0
    foreach net $nets {
        set ::track($net) $y
        set ::reach($net) {}
        set y [expr {$y + $::spacing}]
    }
    return [expr {$y - $::spacing}]
}

# Third-metal drop from a point already on third metal to its channel track
proc hook {net x y} {
    wire m3 $net $x $y $x $::track($net) 0.4
    via 3 $x $::track($net)
    lappend ::reach($net) $x
}

proc close_channel {nets} {
    foreach net $nets {
        set xs $::reach($net)
        if {[info exists ::spine($net)]} {
            lappend xs $::spine($net)
            lappend ::spiny($net) $::track($net)
        }
        trunk $net $::track($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# MIMs in a row over a channel, each {name side top bottom}, side being
# the width or {width length}.  The top plate leaves on fourth metal and
# drops on third metal 1.4 um below the bottom plate, clear of the 1.2 um
# that the plate needs to unrelated third metal.
proc caps {entries x y} {
    foreach entry $entries {
        lassign $entry name side top bottom
        lassign [concat $side $side] side length
        place $name sky130_fd_pr__cap_mim_m3_1 w $side l $length
        moveto $name $x $y
        set xt [expr {$x + 1.0}]
        set yt [expr {$y - 1.6}]
        wire m4 $top $xt [expr {$y + 1.0}] $xt $yt 0.4
        via 3 $xt $yt
        hook $top $xt $yt
        hook $bottom [expr {$x + $side + 1.6}] [expr {$y + 0.3}]
        set x [expr {$x + $side + 1.86 + 1.2}]
    }
    return $x
}

# res_high_po pieces joined head to head on second metal.  Piece i sits at
# xs(i) with its bottom at ybase; joins alternate between the ends, the
# first at the end named first, at height offset level inside the heads.
# Returns the piece ends as {x ybottom ytop} per piece.
proc chain {prefix model lengths xs ybase level first} {
    set ends {}
    set count [llength $lengths]
    for {set i 0} {$i < $count} {incr i} {
        set length [lindex $lengths $i]
        set x [lindex $xs $i]
        place $prefix$i sky130_fd_pr__$model l $length nx 1 guard 0
        moveto $prefix$i [expr {$x - 0.175}] $ybase
        lappend ends [list $x [expr {$ybase + $level}] [expr {$ybase + $length + 4.16 - $level}]]
    }
    set parity [expr {$first eq "bottom" ? 0 : 1}]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lindex $ends $i] x1 b1 t1
        lassign [lindex $ends [expr {$i + 1}]] x2 b2 t2
        set y [expr {$i % 2 == $parity ? $b1 : $t1}]
        via 1 $x1 $y
        via 1 $x2 $y
        wire m2 $prefix $x1 $y $x2 $y 0.32
    }
    return $ends
}

# Columns of devices from x0, one per width; the gap after each column
# carries one spine per entry of its spines list (nets in an entry share x)
proc columns {x0 widths spines} {
    set x $x0
    set starts {}
    foreach width $widths nets $spines {
        lappend starts $x
        set x [expr {$x + $width + 0.4}]
        foreach group $nets {
            foreach net $group {set ::spine($net) $x}
            set x [expr {$x + $::spacing}]
        }
    }
    return $starts
}

proc label_port {name layer x y} {
    box [at [expr {$x - 0.1}]] [at [expr {$y - 0.1}]] [at [expr {$x + 0.1}]] [at [expr {$y + 0.1}]]
    label $name c $layer
}

# Build
file mkdir build/layout
cd build/layout
load caetia_core
snap internal

# Spines.  The band at the right holds nets that cross blocks, and nets
# local to one block reuse x between blocks.
set band 112.3
set x $band
foreach group {avss avdd outp outn inp inn o1p o1n {pd zp} zn cms {ib_dac lp_t1} ln_t1
               {tail lp_t2} {ib_fda ln_t2} {vocm lp_t3} {pdb ln_t3} {cmfb lp_t4}
               {earef ln_t4} {st lp_t5} ln_t5 lp_t6 ln_t6} {
    foreach net $group {set spine($net) $x}
    set x [expr {$x + $spacing}]
}

# trim DAC in two pairs of rows, one column per bit with its switches and
# inverters, the bit's select lines on spines in the gap after it
set unit $size(dac_unit_w)
set switch_l $size(dac_switch_l)
set inv_l $size(dac_inv_l)
set inv_n [footprint $size(dac_inv_n_w) $inv_l 1]
set inv_p [footprint $size(dac_inv_p_w) $inv_l 1]
set specs(ref,p) [list \
    [list dac_mref nfet_01v8 $unit $size(dac_l) 1 ib_dac ib_dac avss] \
    [list dac_mpd nfet_01v8 $size(dac_pd_w) $size(dac_pd_l) 1 ib_dac pd avss]]
set specs(ref,n) {}
set widths(ref) [expr {[footprint $unit $size(dac_l) 1] + [footprint $size(dac_pd_w) $size(dac_pd_l) 1]}]
set gaps(ref) {}
foreach bit {0 1 2 3 4 h} {
    if {$bit eq "h"} {
        set w $unit
        set switch_w [lindex $size(dac_switch_w) 0]
        lassign {dh half halfa halfb 10 11} d c ca cb even odd
        set specs(h,p) [list \
            [list dac_msh nfet_01v8 $w $size(dac_l) 1 avss ib_dac $d] \
            [list dac_mswh nfet_01v8 $switch_w $switch_l 1 o1p $ca $d]]
        set switches 1
    } else {
        set w [expr {$unit * (1 << $bit)}]
        set switch_w [lindex $size(dac_switch_w) $bit]
        lassign [list d$bit c$bit c${bit}a c${bit}b [expr {2 * $bit}] [expr {2 * $bit + 1}]] d c ca cb even odd
        set specs($bit,p) [list \
            [list dac_ms$bit nfet_01v8 $w $size(dac_l) [expr {max(1, int($w / $fingers(dac_unit)))}] avss ib_dac $d] \
            [list dac_mswp$bit nfet_01v8 $switch_w $switch_l 1 o1p $cb $d] \
            [list dac_mswn$bit nfet_01v8 $switch_w $switch_l 1 o1n $ca $d]]
        set switches 2
    }
    set nf [lindex [lindex $specs($bit,p) 0] 4]
    lappend specs($bit,p) \
        [list dac_min$even nfet_01v8 $size(dac_inv_n_w) $inv_l 1 $cb $c avss] \
        [list dac_min$odd nfet_01v8 $size(dac_inv_n_w) $inv_l 1 $ca $cb avss]
    set specs($bit,n) [list \
        [list dac_mip$even pfet_01v8 $size(dac_inv_p_w) $inv_l 1 $cb $c avdd] \
        [list dac_mip$odd pfet_01v8 $size(dac_inv_p_w) $inv_l 1 $ca $cb avdd]]
    set widths($bit) [expr {max([footprint $w $size(dac_l) $nf] + \
        $switches * [footprint $switch_w $switch_l 1] + 2 * $inv_n, 2 * $inv_p)}]
    set gaps($bit) [list $ca $cb $c]
    set locals($bit) [list $d $ca $cb $c]
}

# one pair of rows; order p puts the NMOS row first
proc dac_pair {y group order} {
    global specs widths gaps locals left
    set starts [columns $left [lmap bit $group {set widths($bit)}] [lmap bit $group {set gaps($bit)}]]
    foreach kind $order {
        set row {}
        lassign {{} {} {} {}} ds cas cbs cs
        foreach bit $group start $starts {
            if {![llength $specs($bit,$kind)]} continue
            lappend row [list @ $start] {*}$specs($bit,$kind)
            if {[info exists locals($bit)]} {
                lassign $locals($bit) d ca cb c
                if {$kind eq "p"} {lappend ds $d}
                lappend cas $ca
                lappend cbs $cb
                lappend cs $c
            }
        }
        if {$kind eq "p"} {
            set tracks [list avss ib_dac o1p o1n]
            if {"ref" in $group} {lappend tracks pd}
        } else {
            set tracks [list avdd]
        }
        foreach shared [list $ds $cas $cbs $cs] {
            if {[llength $shared]} {lappend tracks $shared}
        }
        set y [row $y $kind $row $tracks]
    }
    return $y
}

set y 2.0
set y [dac_pair $y {ref 0 1 2} {p n}]
set y [dac_pair $y {3 4 h} {n p}]

# second-stage sinks and tail
set y [row $y p [list \
    [list fda_m7p nfet_01v8 $size(out_n_w) $size(out_n_l) $fingers(out_n) outp ib_fda avss] \
    [list fda_m3 nfet_01v8 $size(tail_w) $size(tail_l) $fingers(tail) tail ib_fda avss] \
    [list fda_m7n nfet_01v8 $size(out_n_w) $size(out_n_l) $fingers(out_n) outn ib_fda avss] \
] {avss outp ib_fda tail outn}]

# input pair, common centroid A B A with dummies at both ends
set half_w [expr {$size(pair_w) / 2.0}]
set y [row $y p [list \
    [list fda_dummy1 nfet_01v8 [expr {$half_w / $fingers(pair) * 2}] $size(pair_l) 2 avss avss avss] \
    [list fda_m1a nfet_01v8 $half_w $size(pair_l) $fingers(pair) o1p inp tail] \
    [list fda_m2 nfet_01v8 $size(pair_w) $size(pair_l) [expr {2 * $fingers(pair)}] o1n inn tail] \
    [list fda_m1b nfet_01v8 $half_w $size(pair_l) $fingers(pair) o1p inp tail] \
    [list fda_dummy2 nfet_01v8 [expr {$half_w / $fingers(pair) * 2}] $size(pair_l) 2 avss avss avss] \
] {avss o1p inp tail inn o1n}]

# CMFB amplifier, bias mirror, CM start-up and power-down clamps
set y [row $y p [list \
    [list fda_m9 nfet_01v8 $size(cm_tail_w) $size(cm_tail_l) $fingers(cm_tail) eatail ib_fda avss] \
    [list fda_m8a nfet_01v8 $size(cm_w) $size(cm_l) $size(cm_nf) cmfb cms eatail] \
    [list fda_m8b nfet_01v8 $size(cm_w) $size(cm_l) $size(cm_nf) earef vocm eatail] \
    [list fda_mb0 nfet_01v8 $size(mirror_w) $size(mirror_l) 1 ib_fda ib_fda avss] \
    [list fda_ms1 nfet_01v8 $size(start_sense_w) $size(start_sense_l) 1 st cms avss] \
    [list fda_ms3 nfet_01v8 $size(start_pull_w) $size(start_pull_l) 1 o1p st avss] \
    [list fda_ms4 nfet_01v8 $size(start_pull_w) $size(start_pull_l) 1 o1n st avss] \
    [list fda_mi2 nfet_01v8 $size(pd_inv_n_w) $size(pd_inv_n_l) 1 pdb pd avss] \
    [list fda_mc1 nfet_01v8 $size(clamp_bias_w) $size(clamp_l) 1 ib_fda pd avss] \
    [list fda_mc9 nfet_01v8 $size(clamp_start_w) $size(clamp_l) 1 st pd avss] \
] {avss eatail ib_fda cmfb cms earef vocm st o1p o1n pdb pd}]

# second-stage sources and first-stage loads
set y [row $y n [list \
    [list fda_m6p pfet_01v8_lvt $size(out_p_w) $size(out_p_l) $fingers(out_p) outp o1p avdd] \
    [list fda_m6n pfet_01v8_lvt $size(out_p_w) $size(out_p_l) $fingers(out_p) outn o1n avdd] \
    [list fda_m5p pfet_01v8 $size(load_w) $size(load_l) $fingers(load) o1p cmfb avdd] \
    [list fda_m5n pfet_01v8 $size(load_w) $size(load_l) $fingers(load) o1n cmfb avdd] \
] {avdd outp o1p outn o1n cmfb}]

# CMFB loads, start-up load and power-down switches
set y [row $y n [list \
    [list fda_m10a pfet_01v8 $size(cm_load_w) $size(cm_load_l) $fingers(cm_load) cmfb cmfb avdd] \
    [list fda_m10b pfet_01v8 $size(cm_load_w) $size(cm_load_l) $fingers(cm_load) earef earef avdd] \
    [list fda_ms2 pfet_01v8 $size(start_load_w) $size(start_load_l) 1 st earef avdd] \
    [list fda_mi1 pfet_01v8 $size(pd_inv_p_w) $size(pd_inv_p_l) 1 pdb pd avdd] \
    [list fda_mc2 pfet_01v8 $size(clamp_w) $size(clamp_l) 1 earef pdb avdd] \
    [list fda_mc3 pfet_01v8 $size(clamp_w) $size(clamp_l) 1 cmfb pdb avdd] \
    [list fda_mc5 pfet_01v8 $size(clamp_w) $size(clamp_l) 1 o1p pdb avdd] \
    [list fda_mc6 pfet_01v8 $size(clamp_w) $size(clamp_l) 1 o1n pdb avdd] \
    [list fda_mc7 pfet_01v8 $size(clamp_out_w) $size(clamp_l) 1 outp pdb avdd] \
    [list fda_mc8 pfet_01v8 $size(clamp_out_w) $size(clamp_l) 1 outn pdb avdd] \
] {avdd cmfb earef st pdb pd o1p o1n outp outn}]

# Miller capacitors above the second stage, in one row p n n p, each split
# in units of equal area with no side over 30 um (the kit generator's limit)
set unit_length [expr {round(100.0 * $size(miller_side) ** 2 / $miller_units / $miller_width) / 100.0}]
set units {}
for {set i 0} {$i < $miller_units} {incr i} {
    set unit [list $miller_width $unit_length]
    set pair [list [list ccp$i $unit zp outp] [list ccn$i $unit zn outn]]
    if {$i % 2} {set pair [lreverse $pair]}
    lappend units {*}$pair
}
set nets {zp zn outp outn}
set y [expr {[channel $nets $y] + 2.3}]
caps $units $left $y
close_channel $nets
set y [expr {$y + $unit_length + 1.9}]

# transmission gates in columns below their taps, each column's inverters
# and select line on third-metal spines in the gap after it
set gate_widths {}
set gate_spines {}
foreach k {0 1 2 3 4 5} {
    set wide [expr {2 * [footprint $size(ladder_inv_p_w) $size(ladder_inv_l) 1] + \
        [footprint [lindex $size(tap_p_w) $k] $size(tap_p_l) [lindex $fingers(tap_p) $k]]}]
    set narrow [expr {2 * [footprint $size(ladder_inv_n_w) $size(ladder_inv_l) 1] + \
        [footprint [lindex $size(tap_n_w) $k] $size(tap_n_l) [lindex $fingers(tap_n) $k]]}]
    lappend gate_widths [expr {max($wide, $narrow)}]
    set tap [expr {$k + 1}]
    lappend gate_spines [list [list lp_on$tap ln_on$tap] [list lp_onb$tap ln_onb$tap] s$k]
}
foreach k {0 1 2 3 4 5} start [columns $left $gate_widths $gate_spines] {set column($k) $start}

proc gates {y side out kind} {
    global size fingers column
    set specs {}
    foreach k {0 1 2 3 4 5} {
        set tap [expr {$k + 1}]
        set on l${side}_on$tap
        set onb l${side}_onb$tap
        lappend specs [list @ $column($k)]
        if {$kind eq "p"} {
            set w $size(ladder_inv_n_w)
            lappend specs [list ${on}_mina nfet_01v8 $w $size(ladder_inv_l) 1 $onb s$k avss]
            lappend specs [list ${on}_minb nfet_01v8 $w $size(ladder_inv_l) 1 $on $onb avss]
            lappend specs [list l${side}_mn$tap nfet_01v8_lvt [lindex $size(tap_n_w) $k] $size(tap_n_l) \
                [lindex $fingers(tap_n) $k] l${side}_t$tap $on $out]
        } else {
            set w $size(ladder_inv_p_w)
            lappend specs [list ${on}_mipa pfet_01v8 $w $size(ladder_inv_l) 1 $onb s$k avdd]
            lappend specs [list ${on}_mipb pfet_01v8 $w $size(ladder_inv_l) 1 $on $onb avdd]
            lappend specs [list l${side}_mp$tap pfet_01v8_lvt [lindex $size(tap_p_w) $k] $size(tap_p_l) \
                [lindex $fingers(tap_p) $k] l${side}_t$tap $onb $out]
        }
    }
    set supply [expr {$kind eq "p" ? "avss" : "avdd"}]
    set tracks [list $out $supply]
    set ons {}
    set onbs {}
    set selects {}
    foreach tap {1 2 3 4 5 6} {
        lappend tracks l${side}_t$tap
        lappend ons l${side}_on$tap
        lappend onbs l${side}_onb$tap
        lappend selects s[expr {$tap - 1}]
    }
    lappend tracks $ons $onbs $selects
    return [row $y $kind $specs $tracks]
}

set y [gates $y p outn p]
set y [gates $y p outn n]
set y [gates $y n outp n]
set y [gates $y n outp p]

# Feedback ladders, xladder_p and xladder_n piece by piece, taps at the
# bottom ends facing their gates
set taps {avss outp outn cms zp zn o1p o1n}
foreach k {1 2 3 4 5 6} {lappend taps lp_t$k ln_t$k}
set ychannel $y
set ybank [expr {[channel $taps $y] + 2.1}]
set lengths {}
foreach length $size(seg_l) count $size(seg_n) {
    lappend lengths {*}[lrepeat $count $length]
}
set tall [expr {[tcl::mathfunc::max {*}$lengths $size(sense_l)] + 4.16}]
set pitch 0.83
set x0 [expr {$left + 1.0}]
foreach side {p n} offset {0 1} level {0.7 1.5} {
    set xs {}
    for {set i 0} {$i < [llength $lengths]} {incr i} {
        lappend xs [expr {$x0 + (2 * $i + $offset) * $pitch}]
    }
    set ends($side) [chain l${side}_r res_high_po_0p35 $lengths $xs $ybank $level bottom]
}
set last [expr {[llength $lengths] - 1}]
set end -1
foreach k {1 2 3 4 5 6} count $size(seg_n) {
    incr end $count
    foreach side {p n} {
        lassign [lindex $ends($side) $end] xt yt
        if {$end < $last} {
            set xt [expr {$xt + $pitch}]
            via 2 $xt $yt
        } else {
            stack $xt $yt 1 3
        }
        hook l${side}_t$k $xt $yt
    }
}

# CM sense resistors after the ladders, both ends at the bottom
set sense [lrepeat $size(sense_n) $size(sense_l)]
set x [expr {$x0 + 2 * [llength $lengths] * $pitch + 0.6}]
foreach side {p n} out {outp outn} {
    set xs {}
    for {set i 0} {$i < $size(sense_n)} {incr i} {lappend xs [expr {$x + $i * $pitch}]}
    set pieces [chain rs$side res_high_po_0p35 $sense $xs $ybank 0.7 top]
    lassign [lindex $pieces 0] xa ya
    lassign [lindex $pieces end] xb yb
    stack $xa $ya 1 3
    hook $out $xa $ya
    stack $xb $yb 1 3
    hook cms $xb $yb
    set x [expr {$x + $size(sense_n) * $pitch}]
}
set x1 [expr {$x0 - 1.7}]
set x2 [expr {$x - $pitch + 1.7}]
ring p $x1 [expr {$ybank - 1.5}] $x2 [expr {$ybank + $tall + 1.5}]
stack $x2 [expr {$ybank + 1.0}] 0 3
hook avss $x2 [expr {$ybank + 1.0}]

# nulling resistors under the tap channel
set x [expr {$x2 + 2.0}]
foreach {name z o} {rzp zp o1p rzn zn o1n} {
    place $name sky130_fd_pr__res_high_po_5p73 l $size(null_l) nx 1 guard 0
    moveto $name [expr {$x + 0.3}] $ychannel
    stack [expr {$x + 1.3}] [expr {$ychannel + 1.0}] 1 3
    hook $z [expr {$x + 1.3}] [expr {$ychannel + 1.0}]
    set yhead [expr {$ychannel + $size(null_l) + 3.16}]
    stack [expr {$x + 5.0}] $yhead 1 3
    hook $o [expr {$x + 5.0}] $yhead
    set x [expr {$x + 5.73 + 1.8}]
}
close_channel $taps

# ladder MIMs over the ladders, twins side by side, the ladder inputs
# dropping past them at the left; the input dummy ends the first row
set nets {inp inn lp_t1 ln_t1 lp_t2 ln_t2 lp_t3 ln_t3 avss}
set y [expr {[channel $nets [expr {$ybank + 2.4}]] + 2.3}]
foreach side {p n} net {inp inn} {
    lassign [lindex $ends($side) 0] xin yb yin
    stack $xin $yin 1 3
    hook $net $xin $yin
}
set xcaps [expr {$x0 + 3.0}]
set entries {}
set previous {inp inn}
foreach k {1 2 3} {
    set side [lindex $size(seg_side) [expr {$k - 1}]]
    lappend entries [list lp_c$k $side [lindex $previous 0] lp_t$k] [list ln_c$k $side [lindex $previous 1] ln_t$k]
    set previous [list lp_t$k ln_t$k]
}
lappend entries [list dummy $size(dummy_side) inn avss]
caps $entries $xcaps $y
close_channel $nets
set y [expr {$y + [tcl::mathfunc::max {*}[lrange $size(seg_side) 0 2] $size(dummy_side)] + 1.9}]

# second row, then the CM sense capacitors
set nets {lp_t3 ln_t3 lp_t4 ln_t4 lp_t5 ln_t5 lp_t6 ln_t6 outp outn cms}
set y [expr {[channel $nets $y] + 2.3}]
set entries {}
foreach k {4 5 6} {
    set side [lindex $size(seg_side) [expr {$k - 1}]]
    lappend entries [list lp_c$k $side [lindex $previous 0] lp_t$k] [list ln_c$k $side [lindex $previous 1] ln_t$k]
    set previous [list lp_t$k ln_t$k]
}
lappend entries [list csp $size(sense_side) cms outp] [list csn $size(sense_side) cms outn]
caps $entries $left $y
close_channel $nets

# spines
foreach net [array names spiny] {
    set ys [lsort -real $spiny($net)]
    if {[llength $ys] > 1} {
        wire m3 $net $spine($net) [lindex $ys 0] $spine($net) [lindex $ys end] 0.3
        foreach yy $ys {via 3 $spine($net) $yy}
    }
}

# ports, on fourth metal where each leaves on its spine
foreach port {avdd avss inp inn outp outn ib_fda ib_dac vocm pd s0 s1 s2 s3 s4 s5 c0 c1 c2 c3 c4 half} {
    label_port $port m4 $spine($port) [lindex [lsort -real $spiny($port)] 0]
}

select top cell
writeall force
gds write caetia_core.gds
quit -noprompt
