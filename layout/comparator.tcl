# =============================================================================
# comparator.tcl  Magic drawing of the comparator core
# =============================================================================
# Run headless from the project's root by make layout. Only the GDS is
# written: Magic's save would leave .mag files in the working folder.

set out build/layout/comparator.gds

drc off
snap internal
cellname rename (UNNAMED) comparator
load comparator

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
# Coordinates are in um on the 5 nm grid.
proc g {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
        [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}

proc square {x y side} {
    set h [expr {$side / 2.0}]
    box [g [expr {$x - $h}]]um [g [expr {$y - $h}]]um \
        [g [expr {$x + $h}]]um [g [expr {$y + $h}]]um
}

# Via1 with both metals stretched vertically, to sit on a 0.23 um column.
proc via1 {x y} {
    square $x $y 0.26
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint m1
    paint m2
}

proc via2 {x y} {square $x $y 0.28; sky130::via2_draw}
proc via3 {x y} {square $x $y 0.32; sky130::via3_draw}
proc mcon {x y} {square $x $y 0.17; sky130::mcon_draw vert}

# -----------------------------------------------------------------------------
# Channel tracks
# -----------------------------------------------------------------------------
# Each net has one metal3 track; nets on one track must not overlap in x.
# The phase lines run low in the channel, and each p and n signal pair
# lies between two quiet tracks, so that a phase edge reaches both alike.
set ychannel 8.0
set pitch    0.8
set tracks {
    vss vdd
    {rst1 rst2 rst3 iso}
    {rst1b rst2b rst3b isob}
    nbias vcm
    {topp i2p i3p r3p}
    {topn i2n i3n r3n}
    pbias
    {s1_tail s2_tail s3_tail strobe}
    {o1p o2p o3p l_strobeb}
    {o1n o2n o3n l_tail}
    {s1_cm s2_cm s3_cm l_xn}
    {s1_clamp s2_clamp s3_clamp l_xp}
    lp ln l_op l_on l_bp l_bn outp outn
}
set index 0
foreach group $tracks {
    foreach net $group {set track($net) $index}
    incr index
}
set ntracks $index

proc ytrack {net} {
    global ychannel pitch track
    if {![info exists track($net)]} {error "net $net has no track"}
    return [expr {$ychannel + $pitch * $track($net)}]
}

# Record an x where a net lands on its track.
proc use {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) a b
        set span($net) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# Metal2 riser from (x, y) to the net's track.
proc rise {net x y} {
    set yt [ytrack $net]
    rect m2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $yt
    via2 $x $yt
    use $net $x
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# Place a kit cell with its origin at (x, y) under the given instance name.
proc place {name x y generator args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set def [instance list celldef]
    delete
    box 0um 0um 0um 0um
    getcell $def child 0 0 parent [g $x]um [g $y]um
    identify $name
}

# Cursor along the row, and the devices of the current group.
set cursor 0.0
set members {}

# Finger pitch of the kit's generator; fingers under 0.26 um interleave
# their gate contacts top and bottom.
proc finger_pitch {l nf} {
    if {$l < 0.26 && $nf > 1} {return 0.48}
    return [expr {$l + 0.29}]
}

# One transistor: even columns on net s, odd columns on net d, gate on g,
# its gate lifted left of the columns, or right of them for the mirrored
# device of a pair (hand right, columns counted from the right).
# A net in strap() takes only a via at that height, for a strap drawn apart.
# Both gate contacts are drawn, which keeps the device centred on (x, y).
proc fet {name type w l nf d g s {y 0.0} {hand left}} {
    global cursor members rail strap
    set p  [finger_pitch $l $nf]
    set il [expr {$l < 0.26 && $nf > 1}]
    set x0 [expr {$cursor + ($hand eq "left" ? 0.8 : 0.45)}]
    set xn [expr {$x0 + $nf * $p}]
    set xc [expr {$x0 + $nf * $p / 2.0}]
    place $name $xc $y sky130_fd_pr__$type w $w l $l nf $nf guard 0 \
        topc 1 botc 1
    lappend members [list $y $w]

    # Source and drain columns
    set yv [expr {$w >= 0.8 ? $y + $w / 2.0 - 0.2 : $y}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x   [expr {$hand eq "left" ? $x0 + $k * $p : $xn - $k * $p}]
        set net [expr {$k % 2 ? $d : $s}]
        if {[info exists strap($net)]} {
            via1 $x $strap($net)
        } else {
            via1 $x $yv
            rise $net $x $yv
        }
    }

    # Gate straps over both rows of contacts, joined where the fingers
    # interleave, and lifted beside the columns
    if {$hand eq "left"} {
        set xg [expr {$x0 - 0.5}]
        set xa [expr {$xg - 0.1}]
        set xb [expr {$xn - $p / 2.0 + 0.15}]
    } else {
        set xg [expr {$xn + 0.5}]
        set xa [expr {$x0 + $p / 2.0 - 0.15}]
        set xb [expr {$xg + 0.1}]
    }
    set yt [expr {$y + $w / 2.0 + 0.3}]
    set yb [expr {$y - $w / 2.0 - 0.3}]
    rect m1 $xa [expr {$yt - 0.085}] $xb [expr {$yt + 0.085}]
    rect m1 $xa [expr {$yb - 0.085}] $xb [expr {$yb + 0.085}]
    if {$il} {
        rect m1 [expr {$xg - 0.1}] [expr {$yb - 0.085}] [expr {$xg + 0.1}] $yt
    }
    via1 $xg $yt
    rise $g $xg $yt
    set cursor [expr {$hand eq "left" ? $xn + 0.45 : $xg + 0.3}]
}

# A dummy finger: gate, source and drain shorted on metal1 to the rail.
proc dummy {name type w l {y 0.0}} {
    global cursor members rail
    set p  [finger_pitch $l 1]
    set xc [expr {$cursor + 0.8 + $p / 2.0}]
    place $name $xc $y sky130_fd_pr__$type w $w l $l nf 1 guard 0 topc 1 botc 1
    lappend members [list $y $w]
    rect m1 [expr {$xc - $p / 2.0 - 0.115}] [expr {$y - $w / 2.0 - 0.385}] \
        [expr {$xc + $p / 2.0 + 0.115}] [expr {$y + $w / 2.0 + 0.385}]
    via1 $xc [expr {$y + $w / 2.0 - 0.2}]
    rise $rail $xc [expr {$y + $w / 2.0 - 0.2}]
    set cursor [expr {$xc + $p / 2.0 + 0.45}]
}

# -----------------------------------------------------------------------------
# Groups in guard rings
# -----------------------------------------------------------------------------
# An nfet group sits in a ptap ring tied to vss, a pfet group in an nwell
# with an ntap ring tied to vdd. Risers cross the rings on metal2.
proc begin {kind} {
    global cursor members rail group_kind group_x
    set group_kind $kind
    set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
    set members {}
    set group_x $cursor
    set cursor [expr {$cursor + 0.8}]
}

# One tap bar with its contacts, local interconnect and metal1 along it;
# a bar across a ring keeps its first contacts clear of the ring's.
proc bar {kind x1 y1 x2 y2 {inset 0.3}} {
    if {$kind eq "n"} {set tap psd; set cut psc} {set tap nsd; set cut nsc}
    rect $tap $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $cut [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
        rect li   [expr {$x1 + 0.04}] [expr {$yc - 0.17}]  [expr {$x2 - 0.04}] [expr {$yc + 0.17}]
        rect m1   [expr {$x1 + 0.04}] [expr {$yc - 0.17}]  [expr {$x2 - 0.04}] [expr {$yc + 0.17}]
        for {set x [expr {$x1 + $inset}]} {$x < $x2 - $inset} {set x [expr {$x + 0.5}]} {
            square $x $yc 0.17
            paint mcon
        }
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect $cut [expr {$xc - 0.085}] [expr {$y1 + 0.8}] [expr {$xc + 0.085}] [expr {$y2 - 0.8}]
        rect li   [expr {$xc - 0.17}]  [expr {$y1 + 0.04}] [expr {$xc + 0.17}] [expr {$y2 - 0.04}]
        rect m1   [expr {$xc - 0.17}]  [expr {$y1 + 0.04}] [expr {$xc + 0.17}] [expr {$y2 - 0.04}]
        for {set y [expr {$y1 + 0.8}]} {$y < $y2 - 0.8} {set y [expr {$y + 0.5}]} {
            square $xc $y 0.17
            paint mcon
        }
    }
}

# A ring of four bars round the box, each 0.5 um wide.
proc ring {kind x1 y1 x2 y2} {
    bar $kind $x1 $y1 $x2 [expr {$y1 + 0.5}]
    bar $kind $x1 [expr {$y2 - 0.5}] $x2 $y2
    bar $kind $x1 $y1 [expr {$x1 + 0.5}] $y2
    bar $kind [expr {$x2 - 0.5}] $y1 $x2 $y2
}

# Close the group: its ring, extra bars across it, its riser and its well.
proc finish {{extra {}}} {
    global cursor members rail group_kind group_x gaps
    set x1 $group_x
    set x2 [expr {$cursor + 0.8}]
    set ylow 0.0
    set yhigh 0.0
    foreach m $members {
        lassign $m y w
        set ylow  [expr {min($ylow,  $y - $w / 2.0)}]
        set yhigh [expr {max($yhigh, $y + $w / 2.0 + 0.6)}]
    }
    set y1 [expr {$ylow - 1.25}]
    set y2 [expr {$yhigh + 0.7}]
    ring $group_kind $x1 $y1 $x2 $y2
    foreach yt $extra {
        bar $group_kind $x1 [expr {$yt - 0.5}] $x2 $yt 0.8
    }
    via1 [expr {$x1 + 0.3}] [expr {$y1 + 0.25}]
    rise $rail [expr {$x1 + 0.3}] [expr {$y1 + 0.25}]
    if {$group_kind eq "p"} {
        rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    }
    lappend gaps [expr {$x2 + 1.0}]
    set cursor [expr {$x2 + 2.0}]
}

# -----------------------------------------------------------------------------
# Capacitors and resistors
# -----------------------------------------------------------------------------
set ycap [expr {$ychannel + $pitch * $ntracks + 2.0}]
set gaps  {}
set rings {}

# MIM capacitor at x with its capm plate on top and metal3 plate on bottom;
# both drop on metal4 to their tracks.
proc mim {name w top bottom x} {
    global ycap
    set y [expr {$ycap + $w / 2.0 + 0.2}]
    place $name $x $y sky130_fd_pr__cap_mim_m3_1 w $w l $w
    set xt [expr {$x - 0.73}]
    set yt [ytrack $top]
    rect m4 [expr {$xt - 0.5}] [expr {$y - $w / 2.0 + 0.5}] [expr {$xt + 0.5}] [expr {$yt - 0.17}]
    via3 $xt $yt
    use $top $xt
    set xb [expr {$x + $w / 2.0 + 0.67}]
    set yb [ytrack $bottom]
    rect m4 [expr {$xb - 0.24}] [expr {$y - $w / 2.0}] [expr {$xb + 0.24}] [expr {$yb - 0.17}]
    via3 $xb $yb
    use $bottom $xb
}

# A ptap ring round a capacitor pair, tied to the upper vss track.
proc cap_ring {w x1 x2} {
    global ycap ychannel pitch ntracks rings
    set y1 [expr {$ycap - 1.3}]
    ring n $x1 $y1 $x2 [expr {$ycap + $w + 1.7}]
    via1 [expr {$x1 + 0.3}] [expr {$y1 + 0.25}]
    set yv [expr {$ychannel + $pitch * $ntracks}]
    rect m2 [expr {$x1 + 0.23}] $yv [expr {$x1 + 0.37}] [expr {$y1 + 0.25}]
    via2 [expr {$x1 + 0.3}] $yv
    lappend rings [expr {$x1 + 0.3}]
}

# High-resistance poly resistor with the kit's ptap ring, upright at the
# cursor; the lower end turns under the ring and rises at the left.
proc resistor {name l a b} {
    global cursor
    set x [expr {$cursor + 2.0}]
    place $name $x 0.0 sky130_fd_pr__res_high_po_0p35 l $l
    set ye [expr {$l / 2.0 + 1.0}]
    via1 $x $ye
    rise $a $x $ye
    via1 $x -$ye
    set ylow [expr {-$l / 2.0 - 3.3}]
    set xl [expr {$x - 1.4}]
    rect m2 [expr {$x - 0.13}] $ylow [expr {$x + 0.13}] -$ye
    rect m2 [expr {$xl - 0.07}] $ylow [expr {$x + 0.13}] [expr {$ylow + 0.26}]
    rise $b $xl $ylow
    mcon [expr {$x + 0.74}] 0.0
    via1 [expr {$x + 0.74}] 0.0
    rise vss [expr {$x + 0.74}] 0.0
    set cursor [expr {$x + 2.5}]
}

# -----------------------------------------------------------------------------
# Input reset gates (rst1)
# -----------------------------------------------------------------------------
# Widths here are per finger. Every size is the schematic's, and the netlist
# match holds the drawing to it.
begin n
fet m1a nfet_01v8_lvt 10 0.15 40 topp rst1 vcm
fet m2a nfet_01v8_lvt 10 0.15 40 topn rst1 vcm 0.0 right
finish
begin p
fet m1b pfet_01v8_lvt 10 0.5 8 topp rst1b vcm
fet m2b pfet_01v8_lvt 10 0.5 8 topn rst1b vcm 0.0 right
finish

# -----------------------------------------------------------------------------
# Stage 1: cross-quad input pair over its tail
# -----------------------------------------------------------------------------
# Units of two 6 um fingers. The lower row is offset by half a slot, so its
# risers pass between the upper row's units; the centroids still coincide.
set quad_slot 4.4
begin n
set quad_x [expr {$cursor + 3.0}]
set slots {
    {0 dummy}  {1 a} {2 b} {3 b} {4 a} {5 dummy}
}
foreach row {upper lower} y {0.0 -8.0} shift {0.0 0.5} {
    foreach s $slots {
        lassign $s i role
        if {$row eq "lower" && $role ne "dummy"} {
            set role [expr {$role eq "a" ? "b" : "a"}]
        }
        set cursor [expr {$quad_x + ($i + $shift) * $quad_slot}]
        set name x1_${row}$i
        switch $role {
            dummy {dummy $name nfet_01v8 6 0.3 $y}
            a     {fet $name nfet_01v8 6 0.3 2 o1n topp s1_tail $y}
            b     {fet $name nfet_01v8 6 0.3 2 o1p topn s1_tail $y}
        }
    }
}

# Tail below the quad: drains strapped on metal2 and lifted at the right.
set quad_end [expr {$quad_x + 6.5 * $quad_slot}]
set tail_pitch [finger_pitch 1.0 24]
set cursor [expr {($quad_x + $quad_end) / 2.0 - 12 * $tail_pitch - 0.8}]
set tail_x0 [expr {$cursor + 0.8}]
set strap_y -15.0
set strap(s1_tail) $strap_y
set strap(vss) -17.0
fet x1_m3 nfet_01v8 5 1.0 24 s1_tail nbias vss -16.0
unset strap
rect m2 [expr {$tail_x0 - 1.2 - 0.07}] -17.13 [expr {$tail_x0 + 24 * $tail_pitch + 0.13}] -16.87
rise vss [expr {$tail_x0 - 1.2}] -17.13
set xs [expr {$tail_x0 + 24 * $tail_pitch + 0.8}]
rect m2 [expr {$tail_x0 + $tail_pitch - 0.13}] [expr {$strap_y - 0.13}] [expr {$xs + 0.07}] [expr {$strap_y + 0.13}]
rise s1_tail $xs $strap_y
set cursor [expr {max($cursor, $xs + 0.5)}]
fet x1_m10 nfet_01v8 2 1.0 1 s1_clamp nbias vss
finish {-3.9 -11.9}

# -----------------------------------------------------------------------------
# Stage loads, clamp and its bias
# -----------------------------------------------------------------------------
# The load row mirrors about its middle: loads outside, clamp inside.
proc loads {stage lw lnf dw dl cw cl} {
    set op o${stage}p
    set on o${stage}n
    set cm s${stage}_cm
    set cp s${stage}_clamp
    begin p
    fet x${stage}_m7  pfet_01v8 $lw 1.0  $lnf $op pbias vdd
    fet x${stage}_m4  pfet_01v8 $dw $dl  1    $op $op   vdd
    fet x${stage}_m12 pfet_01v8_lvt 4 0.35 1  $op $cp   $on
    fet x${stage}_m8  pfet_01v8 $cw $cl  1    $cm $cm   vdd
    fet x${stage}_m9  pfet_01v8_lvt 4 0.35 1  $cp $cp   $cm
    fet x${stage}_m11 pfet_01v8_lvt 4 0.35 1  $on $cp   $op   0.0 right
    fet x${stage}_m5  pfet_01v8 $dw $dl  1    $on $on   vdd   0.0 right
    fet x${stage}_m6  pfet_01v8 $lw 1.0  $lnf $on pbias vdd   0.0 right
    finish
}

set stage1_loads $cursor
loads 1 1 24 1.5 0.3 0.42 0.3

# -----------------------------------------------------------------------------
# C12 pair
# -----------------------------------------------------------------------------
mim c1 24.35 i2p o1p [expr {$stage1_loads + 15.0}]
mim c2 24.35 i2n o1n [expr {$stage1_loads + 45.0}]
cap_ring 24.35 [expr {$stage1_loads + 15.0 - 14.4}] [expr {$stage1_loads + 45.0 + 14.4}]

# -----------------------------------------------------------------------------
# Stages 2 and 3 with their reset gates
# -----------------------------------------------------------------------------
# The pair is interdigitated in units of two 6 um fingers, ABBA between
# dummies.
proc stage {stage} {
    set ip i${stage}p
    set in i${stage}n
    set op o${stage}p
    set on o${stage}n
    set tl s${stage}_tail
    begin n
    fet m${stage}pa nfet_01v8_lvt [expr {$stage == 2 ? 2 : 1}] 0.15 1 $ip rst$stage vcm
    fet m${stage}na nfet_01v8_lvt [expr {$stage == 2 ? 2 : 1}] 0.15 1 $in rst$stage vcm 0.0 right
    dummy x${stage}_d0 nfet_01v8 6 0.15
    fet x${stage}_a0 nfet_01v8 6 0.15 2 $on $ip $tl
    fet x${stage}_b0 nfet_01v8 6 0.15 2 $op $in $tl
    fet x${stage}_b1 nfet_01v8 6 0.15 2 $op $in $tl 0.0 right
    fet x${stage}_a1 nfet_01v8 6 0.15 2 $on $ip $tl 0.0 right
    dummy x${stage}_d1 nfet_01v8 6 0.15
    fet x${stage}_m3  nfet_01v8 5 1.0 12 $tl nbias vss
    fet x${stage}_m10 nfet_01v8 2 1.0 1 s${stage}_clamp nbias vss
    finish
    begin p
    fet m${stage}pb pfet_01v8_lvt [expr {$stage == 2 ? 2 : 1}] 0.35 1 $ip rst${stage}b vcm
    fet m${stage}nb pfet_01v8_lvt [expr {$stage == 2 ? 2 : 1}] 0.35 1 $in rst${stage}b vcm 0.0 right
    finish
}

stage 2
set stage2_loads $cursor
loads 2 1 12 0.42 0.25 0.42 0.25

mim c3 20 i3p o2p [expr {$stage2_loads + 12.0}]
mim c4 20 i3n o2n [expr {$stage2_loads + 37.0}]
cap_ring 20 [expr {$stage2_loads + 12.0 - 12.2}] [expr {$stage2_loads + 37.0 + 12.2}]

stage 3
loads 3 1 12 0.42 0.25 0.42 0.25

# -----------------------------------------------------------------------------
# Isolation gates with their resistors
# -----------------------------------------------------------------------------
resistor r1 7.7 r3p o3p
resistor r2 7.7 r3n o3n
set cursor [expr {$cursor + 1.0}]
begin n
fet m7a nfet_01v8_lvt 4 0.15 1 r3p iso lp
fet m8a nfet_01v8_lvt 4 0.15 1 r3n iso ln 0.0 right
finish
begin p
fet m7b pfet_01v8_lvt 4 0.35 1 r3p isob lp
fet m8b pfet_01v8_lvt 4 0.35 1 r3n isob ln 0.0 right
finish

# -----------------------------------------------------------------------------
# Latch
# -----------------------------------------------------------------------------
set latch_x $cursor
begin p
dummy x4_d0 pfet_01v8_lvt 2 0.35
fet x4_m1a pfet_01v8_lvt 2 0.35 1 l_xn lp l_tail
fet x4_m2a pfet_01v8_lvt 2 0.35 1 l_xp ln l_tail
fet x4_m2b pfet_01v8_lvt 2 0.35 1 l_xp ln l_tail 0.0 right
fet x4_m1b pfet_01v8_lvt 2 0.35 1 l_xn lp l_tail 0.0 right
dummy x4_d1 pfet_01v8_lvt 2 0.35
fet x4_m0 pfet_01v8 2 0.15 2 l_tail l_strobeb vdd
fet x4_m3 pfet_01v8 2 0.15 1 l_on l_op l_xn
fet x4_m4 pfet_01v8 2 0.15 1 l_op l_on l_xp 0.0 right
finish
begin n
fet x4_m5  nfet_01v8 1   0.15 1 l_on l_op vss
fet x4_m6  nfet_01v8 1   0.15 1 l_op l_on vss 0.0 right
fet x4_m7  nfet_01v8 0.5 0.15 1 l_tail l_strobeb vss
fet x4_m8  nfet_01v8 0.5 0.15 1 l_xn l_strobeb vss
fet x4_m9  nfet_01v8 0.5 0.15 1 l_xp l_strobeb vss
fet x4_m10 nfet_01v8 0.5 0.15 1 l_on l_strobeb vss
fet x4_m11 nfet_01v8 0.5 0.15 1 l_op l_strobeb vss
fet x4_m20 nfet_01v8 0.65 0.15 2 l_strobeb strobe vss
fet x4_m22 nfet_01v8 0.42 0.15 1 l_bp l_op vss
fet x4_m24 nfet_01v8 0.65 0.15 2 outp l_bp vss
fet x4_m26 nfet_01v8 0.42 0.15 1 l_bn l_on vss
fet x4_m28 nfet_01v8 0.65 0.15 2 outn l_bn vss
finish
begin p
fet x4_m21 pfet_01v8_hvt 1    0.15 2 l_strobeb strobe vdd
fet x4_m23 pfet_01v8_hvt 0.64 0.15 1 l_bp l_op vdd
fet x4_m25 pfet_01v8_hvt 1    0.15 2 outp l_bp vdd
fet x4_m27 pfet_01v8_hvt 0.64 0.15 1 l_bn l_on vdd
fet x4_m29 pfet_01v8_hvt 1    0.15 2 outn l_bn vdd
finish

mim c5 8.5 lp vss [expr {$latch_x + 8.0}]
mim c6 8.5 ln vss [expr {$latch_x + 22.0}]
cap_ring 8.5 [expr {$latch_x + 8.0 - 6.4}] [expr {$latch_x + 22.0 + 6.4}]

# -----------------------------------------------------------------------------
# Tracks and port labels
# -----------------------------------------------------------------------------
# Upper vss track for the capacitor rings, joined to the lower one in the
# gaps between groups, where no riser runs.
set yv [expr {$ychannel + $pitch * $ntracks}]
set xs [lsort -real [concat $gaps $rings]]
rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$yv - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$yv + 0.2}]
foreach x $gaps {
    rect m2 [expr {$x - 0.07}] [ytrack vss] [expr {$x + 0.07}] $yv
    via2 $x [ytrack vss]
    via2 $x $yv
    use vss $x
}

foreach net [array names span] {
    lappend on_track($track($net)) $net
}
foreach index [array names on_track] {
    set nets [lsort $on_track($index)]
    foreach a $nets {
        foreach b $nets {
            if {$a >= $b} continue
            lassign $span($a) a1 a2
            lassign $span($b) b1 b2
            if {$a1 < $b2 + 1.0 && $b1 < $a2 + 1.0} {
                error "nets $a and $b overlap on track $index"
            }
        }
    }
}
foreach net [array names span] {
    lassign $span($net) x1 x2
    set y [ytrack $net]
    rect m3 [expr {$x1 - 0.3}] [expr {$y - 0.2}] [expr {$x2 + 0.3}] [expr {$y + 0.2}]
}

set ports {vdd vss topp topn vcm nbias pbias rst1 rst1b rst2 rst2b rst3 rst3b
           iso isob strobe outp outn}
set order 1
foreach net $ports {
    lassign $span($net) x1 x2
    set y [ytrack $net]
    box [g [expr {$x1 - 0.2}]]um [g [expr {$y - 0.1}]]um [g [expr {$x1 - 0.1}]]um [g [expr {$y + 0.1}]]um
    label $net c metal3
    port make $order
    incr order
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
select top cell
puts "comparator bounding box (um): [box size]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
