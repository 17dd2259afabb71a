# pa_stage3 layout

# Device sizes in um, as in the schematic
set rbs   {10 10.153}
set rtail {72 6.95}
set rrep  {1 218.593}
set rrt   {12 6.95}
set rdec  {1 114.130}
set rbshunt {2 9.045}
set rsnub {2 113.565}
set rfeed {2 113.565}
set cneut 6.856
set cfeed 36.462
set cccm  57.682
# CDEC and CBM are drawn as four parallel squares each, because one
# 115.4 um square breaks MIM.g (5625 um2 at most). LVS adds the areas.
set cdec  [expr {115.417 / 2}]
set cbm   [expr {115.417 / 2}]

# Unit grid: the kit's npn13G2 cell, abutted
set px 6.7
set py 7.11
set cols 7
set rows 8
set repcol 3
set gap 24.0
# collector and base strap widths
set strap_c 1.6
set strap_b 0.8

set pdk $env(PDK_ROOT)/ihp-sg13g2
set out [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/pa_stage3.gds"}]

# Centre of the point symmetry that maps the P side onto the N side
set xc [expr {($cols - 1) * $px + 3.35 + $gap / 2}]
set yc [expr {($rows - 1) * $py / 2}]
set ybot -3.33
set ytop [expr {($rows - 1) * $py + 3.78}]

drc off
snap internal
gds readonly true
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
cellname create pa_stage3
load pa_stage3

proc um {value} { return [format %.3fum $value] }

# Map a P-side point to its side
proc at {side x y} {
    global xc yc
    if {$side eq "n"} { return [list [expr {2 * $xc - $x}] [expr {2 * $yc - $y}]] }
    return [list $x $y]
}

# Paint one rectangle, given in P-side coordinates
proc rect {side layer x1 y1 x2 y2} {
    lassign [at $side $x1 $y1] ax ay
    lassign [at $side $x2 $y2] bx by
    box [um [expr {min($ax, $bx)}]] [um [expr {min($ay, $by)}]] \
        [um [expr {max($ax, $bx)}]] [um [expr {max($ay, $by)}]]
    paint $layer
}

# Stack vias from metal lo to metal hi over one rectangle
proc stack {side x1 y1 x2 y2 lo hi} {
    for {set k $lo} {$k <= $hi} {incr k} {
        if {$k == 6 && $lo <= 5} {
            rect $side metal6 [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
        } else {
            rect $side metal$k $x1 $y1 $x2 $y2
        }
    }
    for {set k $lo} {$k < $hi} {incr k} {
        rect $side via$k [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# Place a cell by its origin, turned with its side
proc place {side cell x y {turn 0}} {
    lassign [at $side $x $y] ax ay
    if {$side eq "n"} { set turn [expr {($turn + 180) % 360}] }
    box [um $ax] [um $ay] [um $ax] [um $ay]
    if {$turn == 0} {
        getcell $cell child 0 0 parent [um $ax] [um $ay]
    } else {
        getcell $cell $turn child 0 0 parent [um $ax] [um $ay]
    }
}

proc rsil {w l} { return [magic::gencell_makecell sg13g2::rsil w $w l $l bar 0 guard 0] }
proc cmim {w} { return [magic::gencell_makecell sg13g2::cap_cmim w $w l $w] }

# Head of an upright rsil: the y of its metal2 pad from the centre
proc head {l} { return [expr {round($l * 100) / 200.0 + 0.055}] }

proc label_on {side name layer x1 y1 x2 y2} {
    lassign [at $side $x1 $y1] ax ay
    lassign [at $side $x2 $y2] bx by
    box [um [expr {min($ax, $bx)}]] [um [expr {min($ay, $by)}]] \
        [um [expr {max($ax, $bx)}]] [um [expr {max($ay, $by)}]]
    label $name c $layer
    port make
}

# Draw one HBT unit with its local wiring. The collector goes to a
# metal3/4 strap on one outer track, the base to one on the other, and the
# emitter straight up, to the topmetal2 tail bar (main units) or to the
# topmetal1 rtail strap of the column (replica units). With sx = -1 the
# collector and base tracks swap. Each track is given by the distances of
# its inner and outer edges from the unit's centre.
proc unit {side x y kind sx ctrack btrack} {
    lassign $ctrack ci co
    lassign $btrack bi bo
    place $side npn13G2 $x $y
    # collector and base reach their straps on metal1, kept to 0.45 um
    # under the emitter strap, because every um2 there is capacitance to
    # the tail
    rect $side metal1 [expr {$x - $sx * $co}] [expr {$y + 1.05}] [expr {$x - $sx * 1.1}] [expr {$y + 2.9}]
    rect $side metal1 [expr {$x - $sx * 1.1}] [expr {$y + 1.05}] [expr {$x + $sx * 0.9}] [expr {$y + 1.5}]
    rect $side metal2 [expr {$x - $sx * $co}] [expr {$y + 1.5}] [expr {$x - $sx * $ci}] [expr {$y + 2.9}]
    rect $side via1 [expr {$x - $sx * ($co - 0.1)}] [expr {$y + 1.6}] [expr {$x - $sx * ($ci + 0.1)}] [expr {$y + 2.8}]
    rect $side via2 [expr {$x - $sx * ($co - 0.1)}] [expr {$y + 1.6}] [expr {$x - $sx * ($ci + 0.1)}] [expr {$y + 2.8}]
    rect $side metal1 [expr {$x + $sx * 1.1}] [expr {$y - 2.9}] [expr {$x + $sx * $bo}] [expr {$y - 1.05}]
    rect $side metal1 [expr {$x - $sx * 0.9}] [expr {$y - 1.5}] [expr {$x + $sx * 1.1}] [expr {$y - 1.05}]
    rect $side metal2 [expr {$x + $sx * $bi}] [expr {$y - 2.9}] [expr {$x + $sx * $bo}] [expr {$y - 1.5}]
    rect $side via1 [expr {$x + $sx * ($bi + 0.1)}] [expr {$y - 2.8}] [expr {$x + $sx * ($bo - 0.1)}] [expr {$y - 1.6}]
    rect $side via2 [expr {$x + $sx * ($bi + 0.1)}] [expr {$y - 2.8}] [expr {$x + $sx * ($bo - 0.1)}] [expr {$y - 1.6}]
    # emitter: the topvia arrays are as tall as the row allows, because
    # each unit's stack is in series with its emitter
    set top [expr {$kind eq "main" ? 6 : 5}]
    rect $side via2 [expr {$x - 0.8}] [expr {$y - 0.65}] [expr {$x + 0.8}] [expr {$y + 0.65}]
    rect $side via5 [expr {$x - 0.8}] [expr {$y - 1.6}] [expr {$x + 0.8}] [expr {$y + 1.6}]
    if {$top == 6} {
        rect $side metal6 [expr {$x - 1.12}] [expr {$y - 2.4}] [expr {$x + 1.12}] [expr {$y + 2.4}]
        rect $side via6 [expr {$x - 0.95}] [expr {$y - 2.35}] [expr {$x + 0.95}] [expr {$y + 2.35}]
    }
}

# Vertical strap of metal3 up to metal hi on a column track
proc strap {side xa xb y1 y2 {hi 4}} {
    set x1 [expr {min($xa, $xb)}]
    set x2 [expr {max($xa, $xb)}]
    for {set k 3} {$k <= $hi} {incr k} {
        rect $side metal$k $x1 $y1 $x2 $y2
    }
    for {set k 3} {$k < $hi} {incr k} {
        rect $side via$k [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# Tracks of a column's collector and base straps, as distances of their
# inner and outer edges from the column centre. Neighbouring main columns
# share one strap centred on their common edge, which keeps it 1.65 um
# (collector) and 2.05 um (base) from the emitter straps. Base straps are
# narrow because they carry only base current. Straps beside the replica
# column keep 0.6 um from its own narrow straps.
proc tracks {j} {
    global cols repcol strap_c strap_b
    set half [expr {$strap_c / 2}]
    set bhalf [expr {$strap_b / 2}]
    if {$j == $repcol} { return [list {1.45 2.45} {1.45 2.45}] }
    set sx [expr {$j % 2 ? -1 : 1}]
    # neighbour on the collector side and on the base side
    set cn [expr {$j - $sx}]
    set bn [expr {$j + $sx}]
    if {$cn == $repcol} {
        set ctrack {2.05 3.65}
    } else {
        set ctrack [list [expr {3.35 - $half}] [expr {3.35 + $half}]]
    }
    if {$bn == $repcol || $bn < 0 || $bn >= $cols} {
        set btrack [list [expr {3.05 - $strap_b}] 3.05]
    } else {
        set btrack [list [expr {3.35 - $bhalf}] [expr {3.35 + $bhalf}]]
    }
    return [list $ctrack $btrack]
}

# One side: 48 main units and 8 replica units in a 7 by 8 block. The
# replica column sits in the middle, so both share one centroid. Every
# other column is mirrored, so that neighbouring columns face each other
# collector strap to collector strap and base to base. Side by side, a
# collector and a base strap added 57 fF of Cbc to each side.
proc block {side} {
    global px py cols rows repcol ybot ytop
    set y0 -2.9
    set y1 [expr {($rows - 1) * $py + 2.9}]
    for {set j 0} {$j < $cols} {incr j} {
        set x [expr {$j * $px}]
        set sx [expr {$j % 2 ? -1 : 1}]
        set kind [expr {$j == $repcol ? "replica" : "main"}]
        lassign [tracks $j] ctrack btrack
        lassign $ctrack ci co
        lassign $btrack bi bo
        for {set i 0} {$i < $rows} {incr i} {
            unit $side $x [expr {$i * $py}] $kind $sx $ctrack $btrack
        }
        # emitter strap between the collector and base straps shields one
        # from the other. Only metal3 runs the whole column, and metal4 and
        # metal5 stay on each unit's pad, because the full stack beside the
        # collector and base straps gave 100 fF from each to the tail.
        rect $side metal3 [expr {$x - 0.9}] $y0 [expr {$x + 0.9}] $y1
        for {set i 0} {$i < $rows} {incr i} {
            set y [expr {$i * $py}]
            strap $side [expr {$x - 0.9}] [expr {$x + 0.9}] [expr {$y - 2.4}] [expr {$y + 2.4}] 5
        }
        set cm [expr {($ci + $co) / 2}]
        set bm [expr {($bi + $bo) / 2}]
        if {$kind eq "main"} {
            # collector strap to the bus above, base strap to the bus below.
            # The collector strap takes metal5 as well, because a shared
            # strap carries two columns' current, 8 mA or more, against
            # 2 mA/um in each of metal3 to metal5.
            strap $side [expr {$x - $sx * $co}] [expr {$x - $sx * $ci}] $y0 [expr {$ytop + 11}] 5
            # a shared strap widens to 3 um from the top unit up, where it
            # carries 16 units' current, 10 mA at a stage current of 60 mA
            set cn [expr {$j - $sx}]
            if {$cn >= 0 && $cn < $cols && $cn != $repcol} {
                strap $side [expr {$x - $sx * $cm - 1.5}] [expr {$x - $sx * $cm + 1.5}] \
                    [expr {($rows - 1) * $py + 1.6}] [expr {$ytop + 11}] 5
            }
            stack $side [expr {$x - $sx * $cm - 1.5}] [expr {$ytop + 5}] \
                [expr {$x - $sx * $cm + 1.5}] [expr {$ytop + 11}] 4 7
            strap $side [expr {$x + $sx * $bi}] [expr {$x + $sx * $bo}] [expr {$ybot - 15}] $y1
            stack $side [expr {$x + $sx * $bm - 1.5}] [expr {$ybot - 15}] \
                [expr {$x + $sx * $bm + 1.5}] [expr {$ybot - 9}] 4 7
        } else {
            # replica straps run down into the channel below the block
            strap $side [expr {$x - $sx * $co}] [expr {$x - $sx * $ci}] [expr {$ybot - 2.6}] $y1
            strap $side [expr {$x + $sx * $bi}] [expr {$x + $sx * $bo}] [expr {$ybot - 6.6}] $y1
            # rtail: topmetal1 down the column and along the channel to the gap
            rect $side metal6 [expr {$x - 1.2}] [expr {$ybot - 6.9}] [expr {$x + 1.2}] $y1
            set xend [expr {$side eq "p" ? 48.0 : 2 * $::xc - 44.0}]
            rect $side metal6 [expr {$x - 1.2}] [expr {$ybot - 6.9}] $xend [expr {$ybot - 2.9}]
            rect $side via2 [expr {$x - $sx * ($co - 0.1)}] [expr {$ybot - 2.4}] [expr {$x - $sx * ($ci + 0.1)}] [expr {$ybot - 1.6}]
            rect $side via2 [expr {$x + $sx * ($bi + 0.1)}] [expr {$ybot - 6.4}] [expr {$x + $sx * ($bo - 0.1)}] [expr {$ybot - 5.6}]
        }
    }
    # collector bus above and base bus below, in topmetal2
    set x1 [expr {-3.35}]
    set x2 [expr {($cols - 1) * $px + 7.35}]
    rect $side metal7 [expr {$x1 - 6}] [expr {$ytop + 4}] $x2 [expr {$ytop + 12}]
    rect $side metal7 [expr {$x1 - 6}] [expr {$ybot - 16}] $x2 [expr {$ybot - 8}]
}

block p
block n
label_on p outp metal7 10 [expr {$ytop + 6}] 12 [expr {$ytop + 10}]
label_on n outn metal7 10 [expr {$ytop + 6}] 12 [expr {$ytop + 10}]
label_on p basep metal7 10 [expr {$ybot - 14}] 12 [expr {$ybot - 10}]
label_on n basen metal7 10 [expr {$ybot - 14}] 12 [expr {$ybot - 10}]

# Tail bar: a topmetal2 stripe on every row across both sides, joined by
# a spine between them. Stripes with gaps keep it under the 30 um width
# that would need slits. Topmetal1 under it carries rtail and gnd.
set xr [expr {2 * $xc + 3.35}]
for {set i 0} {$i < $rows} {incr i} {
    set y [expr {$i * $py}]
    rect p metal7 -3.35 [expr {$y - 2.5}] $xr [expr {$y + 2.5}]
}

# RTAIL fills the gap from under the CNN plate to the N replica lines,
# turned so that its 72 um width runs along the bars: the heads need 200
# contacts for 60 mA at 0.3 mA each. Tail head west, gnd head east, each
# with its stack straight over the head. Under the CNN plate at the bottom
# the tail stack keeps to metal2 and metal3, which holds its coupling to
# basep near 1 fF, and topmetal1 stops short of the N rtail channel.
set cell [rsil {*}$rtail]
set h [head [lindex $rtail 1]]
set hw [expr {[lindex $rtail 0] / 2 - 0.1}]
# The gnd stack is narrow and keeps 2.4 um from the N block's base strap,
# which runs beside it for 57 um: 0.45 um off it added 10 fF from basen
# to gnd. The top of the head ends 0.27 um short of the N rep line.
set rx [expr {64.3 - $h}]
set ty 18.4
set yb -10.2
set yt 54.0
place p $cell $rx $ty 90
set tx1 [expr {$rx - $h - 0.34}]
set tx2 [expr {$rx - $h + 1.81}]
set gx1 [expr {$rx + $h - 0.05}]
set gx2 [expr {$rx + $h + 1.15}]
stack p $tx1 [expr {$ty - $hw}] $tx2 [expr {$ty + $hw}] 2 3
stack p $tx1 -11.0 $tx2 $yt 3 4
stack p $tx1 $yb $tx2 $yt 4 5
stack p $gx1 [expr {$ty - $hw}] $gx2 [expr {$ty + $hw}] 2 5
stack p $gx1 [expr {$ty - $hw}] $gx2 $yt 5 6

# RRT beside RTAIL at the block centre, so that both replica halves see
# the same rtail run. Same length as RTAIL and a sixth of its width, so
# that their ratio holds at every corner. rtail head west onto the
# topmetal1 rtail spine, gnd head east across RTAIL on topmetal1.
set cell [rsil {*}$rrt]
set hr [head [lindex $rrt 1]]
set wr [expr {[lindex $rrt 0] / 2 - 0.1}]
set ry $yc
set rrx [expr {48.0 + $hr}]
place p $cell $rrx $ry 90
stack p [expr {$rrx - $hr - 0.34}] [expr {$ry - $wr}] [expr {$rrx - $hr + 1.66}] [expr {$ry + $wr}] 2 6
stack p [expr {$rrx + $hr - 0.05}] [expr {$ry - $wr}] [expr {$rrx + $hr + 1.45}] [expr {$ry + $wr}] 2 6

# gnd: a topmetal1 plate on the RTAIL gnd head, on down to the gnd bar,
# with the RRT crossing. The gnd port is here, so that RTAIL and RRT
# share one reference.
set gp1 [expr {$tx2 + 0.25 + 1.65}]
set gp2 [expr {2 * $xc - ($cols - 1) * $px - 2.8}]
rect p metal6 $gp1 -89.75 $gp2 [expr {$yt + 0.25}]
label_on p gnd metal6 $gp1 [expr {$yc - 1}] $gp2 [expr {$yc + 1}]
rect p metal6 [expr {$rrx + $hr - 0.3}] [expr {$ry - $wr - 0.25}] $gp2 [expr {$ry + $wr + 0.25}]

# The tail stack leaves a gap in its topmetal1 for the RRT gnd crossing.
# Under the gap the head's current runs along metal2 to metal5, and the
# spine carries the stripes' current past it.
set gap1 [expr {$ry - $wr - 0.25 - 1.65 - 0.25}]
set gap2 [expr {$ry + $wr + 0.25 + 1.65 + 0.25}]
stack p $tx1 $yb $tx2 $gap1 5 7
stack p $tx1 $gap2 $tx2 $yt 5 7
rect p metal7 [expr {$tx1 - 0.9}] $yb [expr {$tx2 + 0.9}] $yt
label_on p tail metal7 $tx1 [expr {$yc - 1}] $tx2 [expr {$yc + 1}]

# Cross-coupled capacitors in the gap, one at each end: CNN joins the
# P base bus to the N collector bus, and CNP is its turned copy.
proc neutral {side} {
    global cneut xc ybot
    set cell [cmim $cneut]
    set cx [expr {$xc - 1}]
    set cy [expr {$ybot - 12}]
    place $side $cell $cx $cy
    set half [expr {$cneut / 2}]
    # top plate up to the N collector bus
    stack $side [expr {$cx - $half + 0.5}] [expr {$cy - $half + 0.5}] [expr {$cx + $half - 0.5}] [expr {$cy + $half - 0.5}] 6 7
    set nbus [expr {2 * $xc - (($::cols - 1) * $::px + 7.35)}]
    rect $side metal7 [expr {$cx - $half + 0.5}] [expr {$cy - 1.5}] [expr {$nbus + 1}] [expr {$cy + 1.5}]
    # bottom plate along metal5 to the P base bus
    set bx [expr {($::cols - 1) * $::px + 3.9}]
    rect $side metal5 $bx [expr {$cy - 1.5}] [expr {$cx - $half}] [expr {$cy + 1.5}]
    stack $side $bx [expr {$cy - 1.5}] [expr {$bx + 2.6}] [expr {$cy + 1.5}] 5 7
}
neutral p
neutral n

# Base feed resistors below the base bus, input port beyond
proc feed {side name} {
    global rbs ybot px
    set cell [rsil {*}$rbs]
    set cx [expr {4.5 * $px}]
    set h [head [lindex $rbs 1]]
    set cy [expr {$ybot - 16 - 2 - $h - 0.3}]
    place $side $cell $cx $cy
    set hw [expr {[lindex $rbs 0] / 2 - 0.1}]
    rect $side metal2 [expr {$cx - $hw}] [expr {$cy + $h - 0.05}] [expr {$cx + $hw}] [expr {$ybot - 10}]
    stack $side [expr {$cx - 2.9}] [expr {$ybot - 15}] [expr {$cx + 2.9}] [expr {$ybot - 10}] 2 7
    set y2 [expr {$cy - $h - 0.3}]
    rect $side metal2 [expr {$cx - $hw}] [expr {$y2 - 6}] [expr {$cx + $hw}] [expr {$y2 + 0.3}]
    stack $side [expr {$cx - 4}] [expr {$y2 - 6}] [expr {$cx + 4}] [expr {$y2 - 2}] 2 7
    label_on $side $name metal7 [expr {$cx - 1}] [expr {$y2 - 5}] [expr {$cx + 1}] [expr {$y2 - 3}]
}
feed p inp
feed n inn

# Replica channels: metal2 lines beside each block carry rep and rbase to a
# metal3 bundle in the gap, which joins the two replica columns and runs
# down to RDEC and RREP. rtail, which carries the 8 mA replica current,
# runs in topmetal1 beside it, so that its drop stays near the tail bar's.
set xr3 [expr {$repcol * $px}]
# The bundle keeps 2 um from the base strap of the outer column.
set bundle {rep 46.5 rbase 45.3}
set offset {rep 2 rbase 6}
set sr [expr {$repcol % 2 ? -1 : 1}]
set pstart [dict create rep [expr {$xr3 - $sr * 2.25 - 0.8}] rbase [expr {$xr3 + $sr * 2.25 - 0.8}]]
set nend [dict create rep [expr {2 * $xc - $xr3 + $sr * 2.25 + 0.8}] rbase [expr {2 * $xc - $xr3 - $sr * 2.25 + 0.8}]]
set bottom {rep -88 rbase -94}
foreach net {rep rbase} {
    set bx [dict get $bundle $net]
    set ps [expr {$ybot - [dict get $offset $net]}]
    set ns [expr {2 * $yc - $ybot + [dict get $offset $net]}]
    rect p metal2 [dict get $pstart $net] [expr {$ps - 0.5}] [expr {$bx + 0.6}] [expr {$ps + 0.5}]
    rect p metal2 $bx [expr {$ns - 0.5}] [dict get $nend $net] [expr {$ns + 0.5}]
    rect p metal3 $bx [expr {[dict get $bottom $net] - 0.5}] [expr {$bx + 0.6}] [expr {$ns + 0.5}]
    rect p via2 [expr {$bx + 0.05}] [expr {$ps - 0.4}] [expr {$bx + 0.55}] [expr {$ps + 0.4}]
    rect p via2 [expr {$bx + 0.05}] [expr {$ns - 0.4}] [expr {$bx + 0.55}] [expr {$ns + 0.4}]
}
label_on p rep metal3 46.5 -60 47.1 -59
rect p metal6 44.0 [expr {$ybot - 6.9}] 48.0 [expr {2 * $yc - $ybot + 6.9}]
label_on p rtail metal6 44.5 [expr {$yc - 1}] 47.5 [expr {$yc + 1}]

# gnd bar and the substrate tie under it. The plate meets the bar on 18
# topvia2 cuts over RDEC, because 4 under the bar alone allow only 40 mA.
rect p metal7 -137 -82 [expr {$gp2 - 0.5}] -76
stack p [expr {$gp1 + 0.25}] -89.5 [expr {$gp2 - 0.5}] -76.5 6 7
rect p psubdiff 2.0 -85.2 28 -83.8
rect p psubdiffcont 2.2 -85.0 27.8 -84.0
rect p metal1 2.0 -85.2 28 -81.5
stack p 2.0 -81.5 28 -76.5 1 7

# RDEC and RREP lie straight along the bottom, turned
set cell [rsil {*}$rdec]
set h [head [lindex $rdec 1]]
set cx [expr {47.1 + $h + 0.3}]
place p $cell $cx -88 90
rect p metal2 46.4 -88.5 [expr {$cx - $h + 0.05}] -87.5
rect p via2 46.55 -88.4 47.05 -87.6
rect p metal2 [expr {$cx + $h - 0.05}] -89 165 -87
stack p 161.5 -90 165 -86 2 7

set cell [rsil {*}$rrep]
set h [head [lindex $rrep 1]]
set cx [expr {50.5 + $h + 0.3}]
place p $cell $cx -94 90
rect p metal2 45.2 -94.5 [expr {$cx - $h + 0.05}] -93.5
rect p via2 45.35 -94.4 45.85 -93.6
set ex [expr {$cx + $h - 0.05}]
rect p metal2 $ex -95 [expr {$ex + 4}] -93
stack p [expr {$ex + 0.5}] -96 [expr {$ex + 4}] -92 2 7
label_on p vbase metal7 [expr {$ex + 1}] -95 [expr {$ex + 3}] -93

# Capacitor squares: top plates through topvia2 to a topmetal2 strip
proc square {w cx cy} {
    place p [cmim $w] $cx $cy
    rect p via6 [expr {$cx - 4.5}] [expr {$cy - 4.5}] [expr {$cx + 4.5}] [expr {$cy + 4.5}]
    rect p metal7 [expr {$cx - 5}] [expr {$cy - 5}] [expr {$cx + 5}] [expr {$cy + 5}]
}

# CBM west of RFPP, bottom plates to the gnd bar
set west -40
foreach {cx cy} {-46 -41 -106.5 -41 -46 19.5 -106.5 19.5} { square $cbm [expr {$cx + $west}] $cy }
foreach cx {-46 -106.5} {
    set cx [expr {$cx + $west}]
    rect p metal7 [expr {$cx - 5}] -46 [expr {$cx + 5}] 24.5
    rect p metal5 [expr {$cx - 10}] -12 [expr {$cx + 10}] -9.5
    rect p metal5 [expr {$cx - 10}] -80 [expr {$cx + 10}] -70
    stack p [expr {$cx - 10}] -81.5 [expr {$cx + 10}] -76.5 5 7
}
rect p metal7 [expr {-111.5 + $west}] -46 [expr {-41 + $west}] -36
rect p metal5 [expr {-77.5 + $west}] -60 [expr {-75 + $west}] -20
rect p metal5 [expr {-77.5 + $west}] 0 [expr {-75 + $west}] 40
rect p metal7 [expr {-137 + $west}] -82 -137 -76

# RBP and RBN: base shunts to bmid, top head where the short one had it
set hs [head [lindex $rbshunt 1]]
set ys [expr {-23.87 - $hs}]
set yb [expr {$ys - $hs - 3.4}]
proc shunt {side} {
    global rbshunt hs ys yb
    place $side [rsil {*}$rbshunt] -6 $ys
    rect $side metal2 -7.0 [expr {$ys + $hs - 0.05}] -5.1 -16.0
    stack $side -9.0 -18.9 -6.0 -16.0 2 7
    rect $side metal2 -7.0 $yb -5.1 [expr {$ys - $hs + 0.05}]
}
shunt p
shunt n
stack p -9 [expr {$yb - 1.5}] -5 [expr {$yb + 1.5}] 2 7
rect p metal7 [expr {-45 + $west}] [expr {$yb - 1.5}] -5 [expr {$yb + 1.5}]
# bmid from RBN up on metal4, then west along the top edge
lassign [at n -5.1 $yb] bx2 by2
stack p $bx2 $by2 [expr {$bx2 + 2}] [expr {$by2 + 3}] 2 4
rect p metal4 $bx2 $by2 [expr {$bx2 + 2}] 125
stack p [expr {$bx2 - 1}] 121 [expr {$bx2 + 2}] 127 4 7
rect p metal7 [expr {-111.5 + $west}] 123 [expr {$bx2 + 2}] 127
rect p metal7 [expr {-111.5 + $west}] 24.5 [expr {-101.5 + $west}] 127

# CCM and CDEC east of the RFNN column, bottom plates to vcc
set east 50
set cmx [expr {155 + $east}]
square $cccm $cmx 20
set east 60
foreach {cx cy} {215.5 20 276 20 215.5 -40.5 276 -40.5} { square $cdec [expr {$cx + $east}] $cy }
foreach {x1 y1 x2 y2} {210.5 -45.5 220.5 25  271 -45.5 281 25  210.5 15 281 25  210.5 -45.5 281 -35.5} {
    rect p metal7 [expr {$x1 + $east}] $y1 [expr {$x2 + $east}] $y2
}
foreach {x1 y1 x2 y2} {244.5 0 246.6 40  244.5 -30 246.6 0  200 -12 230 -9  261 -12 291 -9} {
    rect p metal5 [expr {$x1 + $east}] $y1 [expr {$x2 + $east}] $y2
}
rect p metal5 [expr {$cmx + 29}] 0 [expr {215.5 + $east - 29}] 40
label_on p vcc metal5 [expr {$cmx + 31}] 10 [expr {$cmx + 31.5}] 11
rect p metal7 161.5 -90 [expr {220.5 + $east}] -86
rect p metal7 [expr {210.5 + $east}] -90 [expr {220.5 + $east}] -45.5

# RSP and RSN: collector snubbers to cmid, turned. Each leaves its
# collector bus on a topmetal2 lead, RSP above the block and RSN below it.
set cell [rsil {*}$rsnub]
set h [head [lindex $rsnub 1]]
set sy 116
set sx [expr {-3.5 + $h}]
place p $cell $sx $sy 90
rect p metal7 -9.35 58 -5.35 [expr {$sy + 2}]
rect p metal2 -7.35 [expr {$sy - 0.9}] [expr {$sx - $h + 0.05}] [expr {$sy + 0.9}]
stack p -9.35 [expr {$sy - 2}] -5.35 [expr {$sy + 2}] 2 7
rect p metal2 [expr {$sx + $h - 0.05}] [expr {$sy - 0.9}] [expr {$sx + $h + 4}] [expr {$sy + 0.9}]
stack p [expr {$sx + $h + 1}] [expr {$sy - 2}] [expr {$sx + $h + 5}] [expr {$sy + 2}] 2 7
rect p metal7 [expr {$sx + $h + 1}] [expr {$sy - 2}] [expr {$cmx + 5}] [expr {$sy + 2}]
rect p metal7 [expr {$cmx - 5}] 15 [expr {$cmx + 5}] [expr {$sy + 2}]
lassign [at n -9.35 58] lx1 ly1
lassign [at n -5.35 [expr {$sy + 2}]] lx2 ly2
set ny [expr {2 * $yc - $sy}]
set nx [expr {$lx1 + 3.5 + $h}]
place p $cell $nx $ny 90
rect p metal7 $lx2 $ly2 $lx1 $ly1
stack p $lx2 [expr {$ny - 2}] $lx1 [expr {$ny + 2}] 2 7
rect p metal2 [expr {$lx1 - 2}] [expr {$ny - 0.9}] [expr {$nx - $h + 0.05}] [expr {$ny + 0.9}]
rect p metal2 [expr {$nx + $h - 0.05}] [expr {$ny - 0.9}] [expr {$nx + $h + 4}] [expr {$ny + 0.9}]
stack p [expr {$nx + $h + 1}] [expr {$ny - 2}] [expr {$nx + $h + 5}] [expr {$ny + 2}] 2 7
rect p metal7 [expr {$nx + $h + 1}] [expr {$ny - 2}] [expr {$nx + $h + 5}] 25
rect p metal7 [expr {$cmx - 5}] 15 [expr {$nx + $h + 5}] 25

# Common-mode feedback: CFP from the collector bus to fbp, then RFPP down
# the west side to the base bus and RFPN east along the top to the N base
# bus. Both arms leave one corner and end on topmetal2 straps of equal
# length, so the same-side and opposite-side paths are mirror images about
# the corner's diagonal and their differential feedback still cancels.
proc feedback {side} {
    global rfeed cfeed
    set reach 60.5
    set h [head [lindex $rfeed 1]]
    # strap ends: base bus edge at x = -9.35, N base bus edge at y = 69.1
    set ybase -12.43
    set xbase [expr {59.75 - $ybase}]
    set fx [expr {$xbase - 2 * $reach}]
    set fy [expr {$ybase + 2 * $reach}]
    set cell [rsil {*}$rfeed]

    # corner on fbp, arms to the near heads
    place $side $cell $fx [expr {$fy - $reach}]
    place $side $cell [expr {$fx + $reach}] $fy 90
    rect $side metal2 [expr {$fx - 0.9}] [expr {$fy - $reach + $h - 0.05}] [expr {$fx + 0.9}] $fy
    rect $side metal2 $fx [expr {$fy - 0.9}] [expr {$fx + $reach - $h + 0.05}] [expr {$fy + 0.9}]
    stack $side [expr {$fx - 1.3}] [expr {$fy - 1.3}] [expr {$fx + 1.3}] [expr {$fy + 1.3}] 2 5

    # same side: far head east to the base bus
    rect $side metal2 [expr {$fx - 0.9}] [expr {$ybase - 1.1}] [expr {$fx + 0.9}] [expr {$fy - $reach - $h + 0.05}]
    stack $side [expr {$fx - 1.1}] [expr {$ybase - 1.1}] [expr {$fx + 1.1}] [expr {$ybase + 1.1}] 2 7
    rect $side metal7 [expr {$fx - 1.1}] [expr {$ybase - 1.1}] -8.35 [expr {$ybase + 1.1}]
    # opposite side: far head down to the N base bus
    rect $side metal2 [expr {$fx + $reach + $h - 0.05}] [expr {$fy - 0.9}] [expr {$xbase + 1.1}] [expr {$fy + 0.9}]
    stack $side [expr {$xbase - 1.1}] [expr {$fy - 1.1}] [expr {$xbase + 1.1}] [expr {$fy + 1.1}] 2 7
    rect $side metal7 [expr {$xbase - 1.1}] 68.1 [expr {$xbase + 1.1}] [expr {$fy + 1.1}]

    # CFP above the collector bus, top plate down onto it
    set half [expr {$cfeed / 2}]
    set cx 20
    set cy [expr {(65.55 + $fy - 1) / 2}]
    place $side [cmim $cfeed] $cx $cy
    rect $side via6 [expr {$cx - 4.5}] [expr {$cy - 4.5}] [expr {$cx + 4.5}] [expr {$cy + 4.5}]
    rect $side metal7 [expr {$cx - 5}] 58 [expr {$cx + 5}] [expr {$cy + 5}]

    # fbp: bottom plate west on metal5, then along the diagonal to the corner
    set run 10
    rect $side metal5 [expr {$fx + $run - 1.3}] [expr {$fy - $run - 1.3}] [expr {$cx - $half + 1}] [expr {$fy - $run + 1.3}]
    for {set k 0} {$k <= 2 * $run} {incr k} {
        set d [expr {$k / 2.0}]
        rect $side metal5 [expr {$fx + $d - 1.3}] [expr {$fy - $d - 1.3}] [expr {$fx + $d + 1.3}] [expr {$fy - $d + 1.3}]
    }
}
feedback p
feedback n

gds write $out
quit -noprompt
