# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bosrin_core.tcl
# run from the project root; writes build/layout/bosrin_core.gds

# drawing helpers, all coordinates in um
proc grid {v} { return [format %.3f [expr {round($v * 200) / 200.0}]] }
proc at {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}
proc r {layer x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; paint $layer }
proc hwire {layer x1 x2 y {w 0.4}} {
    set h [expr {$w / 2.0}]
    r $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    r $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}
proc via1 {x y} { at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]; sky130::via1_draw }
proc via2 {x y} { at [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]; sky130::via2_draw }
proc via3 {x y} { at [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]; sky130::via3_draw }
proc mcon {x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; sky130::mcon_draw }

# a stack from met2 to met4; the met3 pad is widened to its minimum area
proc via23 {x y} {
    via2 $x $y
    r m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3 $x $y
}

proc device {name type params} {
    cellname create $name
    pushstack $name
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    popstack
}
proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
}
proc pin {name layer x y} {
    at $x $y $x $y
    label $name center $layer
}

# devices from the kit's generators; the offsets used below are theirs: source
# and drain contacts at l/2 + 0.145 from the gate's centre, and the diffusion
# 0.155 um (pfet 0.18 um) off the origin on the side away from a single gate contact
load bosrin_core
set nfet sky130_fd_pr__nfet_01v8
device bosrin_unit $nfet {w 0.42 l 4 nf 1 guard 0 topc 1 botc 0 viagate 0}
device bosrin_pair $nfet {w 8 l 0.5 nf 1 guard 0 topc 0 botc 1}
device bosrin_gatecap $nfet {w 13.1 l 8 nf 1 guard 0 topc 1 botc 0}
device bosrin_load sky130_fd_pr__pfet_01v8_lvt {w 3.6 l 0.5 nf 1 guard 0 topc 1 botc 0 viagate 0}
device bosrin_mim sky130_fd_pr__cap_mim_m3_1 {w 5.8 l 5.8}

# dac switches as width a finger and fingers
set switches {{0.5 1} {1 1} {2 1} {2 2} {2 4} {2 8}}
foreach bit {0 1 2 3 4 5} {
    lassign [lindex $switches $bit] width fingers
    if {$fingers == 1} {
        device bosrin_switch$bit $nfet [list w $width l 0.15 nf 1 guard 0 topc 1 botc 0]
    } else {
        device bosrin_switch$bit $nfet [list w $width l 0.15 nf $fingers guard 0]
    }
}

# one stage: delay cell and its dac, drawn with its inner corner at the origin
# so that the four copies meet around one central routing cross
cellname create bosrin_stage
pushstack bosrin_stage

# floorplan
set xpair -7.6
set ypair 8.0
set xtail -35.6
set xbit0 -40.4
set xswitch -43.4
set xjog -46.5
set xstrap0 -53.3
set xlast -56.8
set xedge -200.6
set rails {vss 38.8 vbn 39.8 d0 40.8 d1 41.8 d2 42.8 d3 43.8 d4 44.8 d5 45.8 vbp 46.8 vdd 47.8}
proc strapx {k} { return [expr {$::xstrap0 + 0.8 * $k}] }
proc bitx {j} { return [expr {$::xbit0 + 0.8 * $j}] }

# common-centroid map of the tail and dac units, 5 rows of 27
# point-symmetric pairs take the nets in proportion to their unit count, the
# centre unit is seg0, and the four corners are dummies
set rows 5
set columns 27
set slots [expr {$rows * $columns}]
set quota {tail 34 seg5 16 seg4 8 seg3 4 seg2 2 seg1 1}
set placed [dict create]
foreach {net count} $quota { dict set placed $net 0 }
set half [expr {($slots - 1) / 2}]
set free {}
for {set s 0} {$s < $half} {incr s} {
    if {$s != 0 && $s != $columns - 1} { lappend free $s }
}
set total [llength $free]
set position 0
foreach s $free {
    incr position
    set best ""
    set most -1e9
    foreach {net count} $quota {
        set lag [expr {$count * double($position) / $total - [dict get $placed $net]}]
        if {$lag > $most} { set most $lag; set best $net }
    }
    dict incr placed $best
    set unitnet($s) $best
    set unitnet([expr {$slots - 1 - $s}]) $best
}
set unitnet($half) seg0
foreach s [list 0 [expr {$columns - 1}] [expr {$slots - $columns}] [expr {$slots - 1}]] {
    set unitnet($s) dummy
}
set railindex {vbn 0 tail 1 seg0 2 seg1 3 seg2 4 seg3 5 seg4 6 seg5 7}

# unit array with a dummy at each end of every row
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {2.0 + 7.4 * $row}]
    set xleft [expr {$xlast - 5.0 * $columns}]
    set xright $xlast
    for {set k 0} {$k < 8} {incr k} {
        hwire m2 [expr {$xleft - 3.0}] [expr {[strapx $k] + 0.1}] [expr {$y + 1.35 + 0.6 * $k}] 0.3
    }
    r m1 -200.0 [expr {$y - 1.3}] [expr {$xright + 2.5}] [expr {$y - 0.9}]
    at -200.0 [expr {$y - 1.185}] [expr {$xright + 2.3}] [expr {$y - 1.015}]
    sky130::subconn_draw
    mcon -199.6 [expr {$y - 1.185}] [expr {$xright + 2.1}] [expr {$y - 1.015}]
    set first ""
    for {set column -1} {$column <= $columns} {incr column} {
        set x [expr {$xlast - 5.0 * ($columns - $column)}]
        place bosrin_unit $x $y
        if {$column < 0 || $column == $columns} {
            set net dummy
        } else {
            set net $unitnet([expr {$row * $columns + $column}])
        }
        if {$net eq "dummy"} {
            mcon [expr {$x - 1.0}] [expr {$y + 0.245}] [expr {$x + 1.0}] [expr {$y + 0.415}]
            r m1 [expr {$x - 2.26}] [expr {$y - 1.3}] [expr {$x + 2.26}] [expr {$y + 0.475}]
            continue
        }
        if {$first eq ""} { set first $x }
        set last $x
        set yrail [expr {$y + 1.35 + 0.6 * [dict get $railindex $net]}]
        vwire m1 [expr {$x - 2.145}] [expr {$y - 0.25}] $yrail 0.23
        via1 [expr {$x - 2.145}] $yrail
        r m1 [expr {$x + 2.03}] [expr {$y - 1.3}] [expr {$x + 2.26}] [expr {$y + 0.055}]
        mcon [expr {$x - 0.085}] [expr {$y + 0.245}] [expr {$x + 0.085}] [expr {$y + 0.415}]
        vwire m1 $x [expr {$y + 0.33}] [expr {$y + 1.35}] 0.3
        via1 $x [expr {$y + 1.35}]
    }
    r li [expr {$first - 2.0}] [expr {$y + 0.245}] [expr {$last + 2.0}] [expr {$y + 0.745}]
}

# straps joining the rows' rails
set bottomrail {}
set toprail {}
for {set k 0} {$k < 8} {incr k} {
    set x [strapx $k]
    for {set row 0} {$row < $rows} {incr row} {
        via2 $x [expr {2.0 + 7.4 * $row + 1.35 + 0.6 * $k}]
    }
    lappend bottomrail [expr {2.0 + 1.35 + 0.6 * $k}]
    lappend toprail [expr {2.0 + 7.4 * ($rows - 1) + 1.35 + 0.6 * $k}]
}

# dac switches, one above the other, each segment line in a gap between rows
set switchy {4.5 10.5 18.0 23.6 30.8 36.0}
foreach bit {0 1 2 3 4 5} {
    lassign [lindex $switches $bit] width fingers
    set y [lindex $switchy $bit]
    place bosrin_switch$bit $xswitch $y
    set strap [strapx [expr {$bit + 2}]]
    set xbit [bitx $bit]
    if {$fingers == 1} {
        set bottom [expr {$y - $width / 2.0 - 0.155}]
        set ytail [expr {$y - 1.4}]
        set yseg [expr {$y - 2.1}]
        vwire m1 [expr {$xswitch - 0.22}] $bottom $ytail 0.23
        via1 [expr {$xswitch - 0.22}] $ytail
        vwire m1 [expr {$xswitch + 0.22}] $bottom $yseg 0.23
        via1 [expr {$xswitch + 0.22}] $yseg
        hwire m2 [expr {$xswitch - 0.22}] $xtail $ytail 0.3
        hwire m2 $strap [expr {$xswitch + 0.22}] $yseg 0.3
        set ygate [expr {$y + $width / 2.0 - 0.155 + 0.16}]
        set ybit [expr {$y + 2.0}]
        r m1 [expr {$xswitch - 0.145}] $ygate [expr {$xswitch + 0.145}] [expr {$ybit + 0.13}]
        via1 $xswitch $ybit
        hwire m2 $xswitch $xbit $ybit 0.3
        via2 $xbit $ybit
        set bitlow $ybit
    } else {
        set ytail [expr {$y + 0.45}]
        set yseg [expr {$y - 0.45}]
        set xfirst [expr {$xswitch - $fingers * 0.24}]
        for {set i 0} {$i <= $fingers} {incr i} {
            set x [expr {$xfirst + 0.48 * $i}]
            if {$i % 2 == 0} { via1 $x $ytail } else { via1 $x $yseg }
        }
        hwire m2 $xfirst $xtail $ytail 0.3
        set xend [expr {$xfirst + 0.48 * $fingers}]
        if {$bit == 5} {
            hwire m2 $xjog $xend $yseg 0.3
            via2 $xjog $yseg
            vwire m3 $xjog $yseg 24.6
            via2 $xjog 24.6
            hwire m2 $strap $xjog 24.6 0.3
            set yseg 24.6
        } else {
            hwire m2 $strap $xend $yseg 0.3
        }
        foreach side {1 -1} {
            set ybit [expr {$y + 2.0 * $side}]
            for {set g 0} {$g < $fingers} {incr g} {
                if {($g % 2 == 1) == ($side == 1)} {
                    set x [expr {$xfirst + 0.24 + 0.48 * $g}]
                    set ypad [expr {$y + 1.16 * $side}]
                    r m1 [expr {$x - 0.145}] [expr {min($ypad, $ybit - 0.13)}] [expr {$x + 0.145}] [expr {max($ypad, $ybit + 0.13)}]
                    via1 $x $ybit
                }
            }
            hwire m2 [expr {$xfirst + 0.24}] $xbit $ybit 0.3
            via2 $xbit $ybit
        }
        set bitlow [expr {$y - 2.0}]
    }
    via2 $xtail $ytail
    via2 $strap $yseg
    set k [expr {$bit + 2}]
    vwire m3 $strap [expr {min($yseg, [lindex $bottomrail $k])}] [expr {max($yseg, [lindex $toprail $k])}]
    vwire m3 $xbit $bitlow [dict get $rails d$bit]
    via2 $xbit [dict get $rails d$bit]
}

# tail: strap, connection below the switches and the vertical to the pair
set x [strapx 1]
vwire m3 $x 1.4 [lindex $toprail 1]
via2 $x 1.4
hwire m2 $x $xtail 1.4 0.3
via2 $xtail 1.4
vwire m3 $xtail 1.4 36.45
via2 $xtail [expr {$ypair + 5.0}]

# vbn strap up to its rail
set x [strapx 0]
vwire m3 $x [lindex $bottomrail 0] [dict get $rails vbn]
via2 $x [dict get $rails vbn]

# substrate ring around the array and switches, with a tap column by the switches
at -200.0 0.3 -34.8 38.8
sky130::subconn_guard_draw
at -40.985 0.3 -40.815 38.8
sky130::subconn_draw
mcon -200.085 1.0 -199.915 38.1
mcon -199.3 38.715 -35.5 38.885

# pair, dummy A B B A dummy, fingers mirrored about the centre
set pairnets {dummy {outn tail inp} {outp tail inn} {outp tail inn} {outn tail inp} dummy}
set ypins {tail 13.0 outn 13.8 outp 14.6 inp 2.5 inn 1.7}
for {set j 0} {$j < 6} {incr j} {
    set x [expr {$xpair + ($j - 2.5) * 2.2}]
    if {$j < 3} { set orient 0; set sign 1 } else { set orient h; set sign -1 }
    place bosrin_pair $x [expr {$ypair - 0.155}] $orient
    set nets [lindex $pairnets $j]
    if {$nets eq "dummy"} {
        r m1 [expr {$x - 0.76}] 0.55 [expr {$x + 0.76}] [expr {$ypair + 4.0}]
        continue
    }
    lassign $nets drain source gate
    set xdrain [expr {$x - 0.395 * $sign}]
    set xsource [expr {$x + 0.395 * $sign}]
    foreach {xs net} [list $xdrain $drain $xsource $source] {
        set yb [dict get $ypins $net]
        vwire m1 $xs [expr {$ypair + 3.9}] $yb 0.23
        via1 $xs $yb
    }
    set yg [dict get $ypins $gate]
    r m1 [expr {$x - 0.15}] [expr {$yg - 0.13}] [expr {$x + 0.15}] [expr {$ypair - 4.16}]
    via1 $x $yg
}
hwire m2 [expr {$xpair - 3.3}] [expr {$xpair + 3.3}] 2.5
hwire m2 [expr {$xpair - 2.4}] [expr {$xpair + 1.1}] 1.7
vwire m3 $xpair 0 2.5
via2 $xpair 2.5
vwire m3 [expr {$xpair - 2.4}] 0 1.7
via2 [expr {$xpair - 2.4}] 1.7

# output and tail buses; the outputs leave the stage at its right edge
hwire m2 $xtail [expr {$xpair + 2.655}] 13.0
hwire m2 [expr {$xpair - 22.1}] 0 13.8
hwire m2 [expr {$xpair - 22.1}] 0 14.6

# nmos gate capacitors, outp at the left and outn at the right
set xmid [expr {$xpair - 16.5}]
foreach {x net} [list [expr {$xmid - 4.7}] outp [expr {$xmid + 4.7}] outn] {
    place bosrin_gatecap $x 8.25
    foreach side {-1 1} {
        r m1 [expr {$x + 4.145 * $side - 0.115}] 0.55 [expr {$x + 4.145 * $side + 0.115}] 2.0
    }
    set yb [dict get $ypins $net]
    r m1 [expr {$x - 0.5}] [expr {$yb - 0.13}] [expr {$x + 0.5}] 14.95
    via1 $x $yb
}

# substrate ring around the pair and gate capacitors, tied to vss at the top
at [expr {$xpair - 26.0}] 0.7 [expr {$xpair + 7.0}] 15.6
sky130::subconn_guard_draw
mcon [expr {$xpair - 25.3}] 0.615 [expr {$xpair + 6.3}] 0.785
mcon [expr {$xpair - 26.085}] 1.4 [expr {$xpair - 25.915}] 14.9
hwire m1 [expr {$xpair - 26.0}] [expr {$xpair - 26.8}] 8.0 0.3
via1 [expr {$xpair - 26.8}] 8.0
via2 [expr {$xpair - 26.8}] 8.0
vwire m3 [expr {$xpair - 26.8}] 8.0 [dict get $rails vss]
via2 [expr {$xpair - 26.8}] [dict get $rails vss]

# timing mim in two opposed halves, each output on one top plate
set ymim 20.5
place bosrin_mim [expr {$xmid - 4.6}] $ymim
place bosrin_mim [expr {$xmid + 4.6}] $ymim h
foreach {x net ytop} [list \
        [expr {$xmid - 5.33}] outp 18.1 [expr {$xmid - 1.03}] outn 17.76 \
        [expr {$xmid + 1.03}] outp 17.76 [expr {$xmid + 5.33}] outn 18.1] {
    set yb [dict get $ypins $net]
    via23 $x $yb
    vwire m4 $x $yb $ytop
}

# loads, dummy outp outn dummy, low-Vt in their own n-well ring
set yload 19.38
foreach {j x orient} [list 0 [expr {$xpair - 3.9}] 0 1 [expr {$xpair - 1.9}] 0 \
        2 [expr {$xpair + 1.9}] h 3 [expr {$xpair + 3.9}] h] {
    place bosrin_load $x $yload $orient
    if {$j == 0 || $j == 3} {
        mcon [expr {$x - 0.085}] 21.235 [expr {$x + 0.085}] 21.405
        r m1 [expr {$x - 0.51}] 17.4 [expr {$x + 0.51}] 23.6
        continue
    }
    set sign [expr {$orient eq "h" ? -1 : 1}]
    set xdrain [expr {$x - 0.395 * $sign}]
    set xsource [expr {$x + 0.395 * $sign}]
    set yb [dict get $ypins [expr {$j == 1 ? "outp" : "outn"}]]
    vwire m1 $xdrain 17.5 $yb 0.23
    via1 $xdrain $yb
    vwire m1 $xsource 20.9 23.6 0.23
}
r li [expr {$xpair - 2.15}] 21.235 [expr {$xpair + 2.15}] 21.405
mcon [expr {$xpair - 0.085}] 21.235 [expr {$xpair + 0.085}] 21.405
vwire m1 $xpair 21.32 22.2 0.3
via1 $xpair 22.2
hwire m2 [expr {$xpair - 3.0}] $xpair 22.2
via2 [expr {$xpair - 3.0}] 22.2
vwire m3 [expr {$xpair - 3.0}] 22.2 [dict get $rails vbp]
via2 [expr {$xpair - 3.0}] [dict get $rails vbp]
at [expr {$xpair - 5.0}] 16.6 [expr {$xpair + 5.0}] 23.6
sky130::nwell_draw
mcon [expr {$xpair - 4.3}] 23.515 [expr {$xpair + 4.3}] 23.685
r m1 [expr {$xpair - 4.48}] 23.47 [expr {$xpair + 4.48}] 23.73
hwire m2 [expr {$xpair - 5.0}] [expr {$xpair + 5.0}] 23.6
foreach dx {-4.3 -3.9 -1.505 1.505 3.9 4.3} { via1 [expr {$xpair + $dx}] 23.6 }
via2 [expr {$xpair + 3.0}] 23.6
vwire m3 [expr {$xpair + 3.0}] 23.6 [dict get $rails vdd]
via2 [expr {$xpair + 3.0}] [dict get $rails vdd]

# shared rails along the outer edge
foreach {net y} $rails {
    hwire m2 $xedge 0 $y 0.5
}
foreach x {-199.5 -150.0 -100.0 -60.0 -38.0} { via1 $x 38.8 }

popstack

# core: stage 1 top left, 2 top right, 3 bottom right, 4 bottom left, each a
# mirror image of its neighbour around a routing cross 8 um wide
load bosrin_core
set gap 4.0
place bosrin_stage -$gap $gap 0
place bosrin_stage $gap $gap h
place bosrin_stage $gap -$gap 180
place bosrin_stage -$gap -$gap v

# ring wiring, met2 across and met3 along; every wire is 34.2 um long, and the
# crossed pair from stage 4 swaps its tracks so that both of its wires are too
proc route {name points} {
    for {set i 0} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $points $i] x1 y1
        lassign [lindex $points [expr {$i + 1}]] x2 y2
        if {$y1 == $y2} { hwire m2 $x1 $x2 $y1 } else { vwire m3 $x1 $y1 $y2 }
        if {$i > 0} { via2 $x1 $y1 }
    }
    lassign [lindex $points 1] x1 y1
    lassign [lindex $points 2] x2 y2
    pin $name m3 $x1 [expr {($y1 + $y2) / 2.0}]
}
route out1p {{-4 18.6} {-1.2 18.6} {-1.2 2.0} {11.6 2.0} {11.6 4}}
route out1n {{-4 17.8} {-2.0 17.8} {-2.0 2.8} {14.0 2.8} {14.0 4}}
route out2p {{4 18.6} {2.0 18.6} {2.0 -0.4} {11.6 -0.4} {11.6 -4}}
route out2n {{4 17.8} {2.8 17.8} {2.8 0.4} {14.0 0.4} {14.0 -4}}
route out3p {{4 -18.6} {1.2 -18.6} {1.2 -2.0} {-11.6 -2.0} {-11.6 -4}}
route out3n {{4 -17.8} {2.0 -17.8} {2.0 -2.8} {-14.0 -2.8} {-14.0 -4}}
route outp {{-4 -18.6} {-3.2 -18.6} {-3.2 0.4} {-14.0 0.4} {-14.0 4}}
route outn {{-4 -17.8} {-1.6 -17.8} {-1.6 -0.4} {-11.6 -0.4} {-11.6 4}}

# shared rails: joined across the cross, and top to bottom by straps at both sides
set width [expr {-$xedge + $gap}]
set i 0
foreach {net y} $rails {
    set top [expr {$gap + $y}]
    hwire m2 -$gap $gap $top 0.5
    hwire m2 -$gap $gap -$top 0.5
    foreach side {-1 1} {
        set x [expr {$side * ($width + 1.0 + 0.8 * $i)}]
        hwire m2 [expr {$side * $width}] $x $top 0.5
        hwire m2 [expr {$side * $width}] $x -$top 0.5
        vwire m3 $x -$top $top
        via2 $x $top
        via2 $x -$top
    }
    pin $net m3 [expr {-($width + 1.0 + 0.8 * $i)}] 0
    incr i
}

select top cell
file mkdir build/layout
gds write build/layout/bosrin_core.gds
puts "bosrin_core: [llength [cellname list allcells]] cells"
quit -noprompt
