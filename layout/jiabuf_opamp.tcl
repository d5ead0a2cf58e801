# device groups: type, finger width (um), length (um), fingers
# input quad: one unit a finger, two rows D A B B A D over D B A A B D (A = M1 on g1, B = M2 on g2)
set quad_dev  sky130_fd_pr__pfet_01v8_lvt
set quad_w    34
set quad_l    2
# tail M5, two halves on either side of the quad's vertical axis
set tail_dev  sky130_fd_pr__pfet_01v8
set tail_w    13
set tail_l    1
set tail_nf   5
# mirror load M3 (B) and M4 (A), one row D A B B A A B B A A B B A D
set mir_dev   sky130_fd_pr__nfet_01v8_lvt
set mir_w     8.33
set mir_l     4
set mir_nf    6
# mirror cascodes MC3 and MC4, side by side about the axis in one row
set cas_dev   sky130_fd_pr__nfet_01v8_lvt
set cas_w     1
set cas_l     0.55
set cas_nf    22
# folding sources MB3 (A) and MB4 (B), one row B A A B B A A B
set fold_dev  sky130_fd_pr__pfet_01v8
set fold_w    12
set fold_l    8
set fold_nf   4
# slew boosters MSB3 (n0 to ng) and MSB4 (n2 to n1), gates on rzen, wells on their sources
set sb_dev    sky130_fd_pr__pfet_01v8
set sb_w      4
set sb_l      0.5
set sb_nf     6
set sb_h      [expr {$sb_w + 0.32 + 2 * (0.9 + 1.765)}]
# second stage
set m6_dev    sky130_fd_pr__nfet_01v8_lvt
set m6_w      20
set m6_l      1
set m6_nf     17
set m7_dev    sky130_fd_pr__pfet_01v8
set m7_w      13
set m7_l      1
set m7_nf     65
# nulling resistor segments MZ0 (finger 0, gate vrz) and MZ1..MZ8 (gate rzg)
set rz_dev    sky130_fd_pr__nfet_01v8
set rz_w      25
set rz_l      0.5
set rz_nf     9
# segment gate switches MG1 and MG3 (nfet_01v8) and MG2 (pfet_01v8)
set mg_l      0.15
set mg2_l     0.18
set mg1_w     1
set mg2_w     2
set mg3_w     1
# Miller capacitor: cap_mim_m3_1 units, side in um; top row C1 C2 on cz, bottom row C3 on cz3 and C4
# (cc4_side) on cz4
set cc_side   17
set cc4_side  17
# Cc switches under the bottom row: MS3/MS4 in series (cz to cz3/cz4), channel-charge dummies MD3/MD4
# on cz, park gates MK3/MKP3 and MK4/MKP4 from cz3/cz4 to out
set ms_dev    sky130_fd_pr__nfet_01v8
set ms_w      10
set ms_l      0.15
set ms_nf     20
set md_w      10
set md_nf     10
set mk_w      1
set mkp_w     2
# choppers: input MIA1/MIA2 (cha) and MIB1/MIB2 (chb) with inn or inp on the drains, output MOA3/MOA4
# (cha) and MOB3/MOB4 (chb) with d3 or d4 on the drains; even finger counts only. At this length the
# generator alternates the gate contacts top and bottom.
set ch_dev    sky130_fd_pr__nfet_01v8
set ch_l      0.15
set ich_w     5
set ich_nf    4
set och_w     5
set och_nf    4

set out_dir build/layout

# helpers
proc g {v} { return [expr {int(round($v * 200.0))}] }
proc bx {x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [g $x1] [g $y1] [g $x2] [g $y2]
}
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
# horizontal and vertical wires by centre line and width
# (each end runs on by half the width, unless ext says otherwise, so that corners join square)
proc hw {layer y x1 x2 w {ext -1}} {
    if {$ext < 0} { set ext [expr {$w / 2.0}] }
    set a [expr {min($x1, $x2) - $ext}]
    set b [expr {max($x1, $x2) + $ext}]
    rect $layer $a [expr {$y - $w/2.0}] $b [expr {$y + $w/2.0}]
}
proc vw {layer x y1 y2 w {ext -1}} {
    if {$ext < 0} { set ext [expr {$w / 2.0}] }
    set a [expr {min($y1, $y2) - $ext}]
    set b [expr {max($y1, $y2) + $ext}]
    rect $layer [expr {$x - $w/2.0}] $a [expr {$x + $w/2.0}] $b
}
# one via centred at x y: 0 li-m1, 1 m1-m2, 2 m2-m3, 3 m3-m4. The size is laid off from the rounded
# centre, because a centre off the grid could round the via below its minimum size.
proc via {n x y} {
    set h [lindex {17 26 28 32} $n]
    box values [expr {[g $x] - $h}] [expr {[g $y] - $h}] [expr {[g $x] + $h}] [expr {[g $y] + $h}]
    switch $n {
        0 { sky130::mcon_draw }
        1 { sky130::via1_draw }
        2 { sky130::via2_draw }
        3 { sky130::via3_draw }
    }
}
# a via stack from metal a to metal b (1..4), with landing pads big enough for the area rules
proc stack {x y a b} {
    for {set n $a} {$n < $b} {incr n} {
        via $n $x $y
        if {$n > $a} {
            set m [lindex {li m1 m2 m3 m4} $n]
            rect $m [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
}
# a generated device with its origin at x y; returns the instance's bounding box in um
proc place {name dev x y args} {
    set top [cellname list self]
    box values 0 0 0 0
    magic::gencell sky130::$dev $name {*}$args
    set def [instance list celldef $name]
    load $def
    select top cell
    set cb [box values]
    load $top
    select cell $name
    set ib [box values]
    set ox [expr {[lindex $ib 0] - [lindex $cb 0]}]
    set oy [expr {[lindex $ib 1] - [lindex $cb 1]}]
    move e [expr {[g $x] - $ox}]
    move n [expr {[g $y] - $oy}]
    select cell $name
    set b [box values]
    select clear
    return [list [expr {[lindex $b 0] / 200.0}] [expr {[lindex $b 1] / 200.0}] \
                 [expr {[lindex $b 2] / 200.0}] [expr {[lindex $b 3] / 200.0}]]
}
# centre of column j (diffusion contact) and finger i (gate) of a device at x0 with nf fingers
proc col {x0 nf l j} { return [expr {$x0 + ($j - $nf / 2.0) * ($l + 0.29)}] }
proc fin {x0 nf l i} { return [expr {$x0 + ($i + 0.5 - $nf / 2.0) * ($l + 0.29)}] }
# gate contact centre above (+1) or below (-1) the device centre y0
proc pad {y0 w side p} {
    set d [expr {$p ? 0.32 : 0.275}]
    return [expr {$y0 + $side * ($w / 2.0 + $d)}]
}
# half width of a gate contact's metal 1
proc padhw {l} { return [expr {max(($l - 0.16) / 2.0, 0.085) + 0.06}] }
# metal 1 and contacts over the centre line of a drawn guard ring side (the metal runs through the corners)
proc ring_m1 {x1 y1 x2 y2} {
    if {$x1 == $x2} {
        rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y2 + 0.115}]
        bx [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x1 + 0.085}] [expr {$y2 - 0.4}]
    } else {
        rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y1 + 0.115}]
        bx [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y1 + 0.085}]
    }
    paint mcon
}
proc ring_box {x1 y1 x2 y2} {
    ring_m1 $x1 $y1 $x1 $y2
    ring_m1 $x2 $y1 $x2 $y2
    ring_m1 $x1 $y2 $x2 $y2
    ring_m1 $x1 $y1 $x2 $y1
}
# an n+ tap line on vdd inside an n-well, from y1 to y2 at x (local interconnect only)
proc ntap_line {x y1 y2} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect nsd [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect nsc [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
}
proc label_at {text layer x y {port 0}} {
    bx $x $y $x $y
    label $text c $layer
    if {$port > 0} {
        port make $port
    }
}
# net of each column of a row of fingers: drain between fingers of one device, source between
# different devices, vdd or vss (dummy) at the ends; devs is the finger pattern (D = dummy)
proc colnets {devs drains source dummy} {
    set nets {}
    set n [llength $devs]
    for {set j 0} {$j <= $n} {incr j} {
        set left  [expr {$j > 0 ? [lindex $devs [expr {$j - 1}]] : "D"}]
        set right [expr {$j < $n ? [lindex $devs $j] : "D"}]
        if {$left eq "D" && $right eq "D"} {
            lappend nets $dummy
        } elseif {$left eq "D"} {
            lappend nets [dict get $drains $right]
        } elseif {$right eq "D"} {
            lappend nets [dict get $drains $left]
        } elseif {$left eq $right} {
            lappend nets [dict get $drains $left]
        } else {
            lappend nets $source
        }
    }
    return $nets
}

# start
drc off
snap internal
file mkdir $out_dir
cd $out_dir
cellname rename (UNNAMED) jiabuf_opamp

# input quad and tail (one n-well on vdd)
set qy    [expr {$quad_w / 2.0 + 1.5}]
set qnf   6
set qp    [expr {$quad_l + 0.29}]
set rows  [list [list 1 {D A B B A D}] [list -1 {D B A A B D}]]
set qdrn  [dict create A n0 B n2]
set qgate [dict create A g1 B g2]
set t5x   [expr {[col 0 $qnf $quad_l $qnf] + 2.0 + ($tail_nf / 2.0 + 0.5) * ($tail_l + 0.29)}]
set ringx [expr {$t5x + ($tail_nf / 2.0 + 0.5) * ($tail_l + 0.29) + 2.5}]
set ringy [expr {$qy + $quad_w / 2.0 + 1.5}]

proc quad_row {name sign pattern} {
    global quad_dev quad_w quad_l qy qnf qdrn qgate ringy
    set y0 [expr {$sign * $qy}]
    place $name $quad_dev 0 $y0 w $quad_w l $quad_l nf $qnf guard 0
    set nets [colnets $pattern $qdrn tail vdd]
    set track [dict create n0 [expr {$y0 + $sign * 4}] tail $y0 n2 [expr {$y0 - $sign * 4}]]
    set x0 [col 0 $qnf $quad_l 0]
    set x6 [col 0 $qnf $quad_l $qnf]
    hw m2 [dict get $track n0] [expr {$x0 - 0.3}] [expr {$x6 + 0.3}] 0.5
    hw m2 [dict get $track n2] [expr {$x0 - 0.3}] [expr {$x6 + 0.3}] 0.5
    for {set j 0} {$j <= $qnf} {incr j} {
        set net [lindex $nets $j]
        set x [col 0 $qnf $quad_l $j]
        if {$net eq "vdd"} { continue }
        via 1 $x [dict get $track $net]
    }
    # gates: inner contacts (towards the channel) carry the inputs, outer ones tie the dummies
    set inner [pad $y0 $quad_w [expr {-$sign}] 1]
    set outer [pad $y0 $quad_w $sign 1]
    set hp [padhw $quad_l]
    for {set i 0} {$i < $qnf} {incr i} {
        set d [lindex $pattern $i]
        set x [fin 0 $qnf $quad_l $i]
        if {$d eq "D"} {
            # dummy: gate and outer diffusion to vdd through the ring
            set xc [col 0 $qnf $quad_l [expr {$i == 0 ? 0 : $qnf}]]
            set xe [expr {$i == 0 ? $x - 0.6 : $x + 0.6}]
            set xs [expr {$i == 0 ? $xc - 0.115 : $xc + 0.115}]
            rect m1 $xs [expr {$outer - $sign * 0.5}] $xe [expr {$outer + $sign * 0.115}]
            vw m1 $x $outer [expr {$sign * $ringy}] 0.5
        } elseif {[dict get $qgate $d] eq "g1"} {
            stack $x $inner 1 4
        } else {
            vw m1 $x $inner 0 0.3
            via 1 $x 0
        }
    }
}
quad_row XQ1 1  {D A B B A D}
quad_row XQ2 -1 {D B A A B D}

# g2 on metal 2 along the channel's centre, g1 on metal 4 over both rows' gate contacts, both entering
# from the input chopper on the left
set qx0 [col 0 $qnf $quad_l 0]
# the vcn port enters left of both the quad's ring and the cascode row's ring
set cas_half [expr {($cas_nf * ($cas_l + 0.29) + 0.29) / 2.0}]
set cas_ringx [expr {2 * $cas_half + 2.4}]
set xin [expr {-max($ringx, $cas_ringx) - 1.5}]
set xge [expr {-$ringx - 0.265 - 1.5}]
set gi  [pad $qy $quad_w -1 1]
hw m2 0 $xge [expr {[fin 0 $qnf $quad_l 4] + 0.3}] 0.4
hw m4 $gi  [expr {$qx0 - 1.2}] [expr {[fin 0 $qnf $quad_l 4] + 0.3}] 0.4
hw m4 [expr {-$gi}] [expr {$qx0 - 1.2}] [expr {[fin 0 $qnf $quad_l 3] + 0.3}] 0.4
vw m4 [expr {$qx0 - 1.0}] [expr {-$gi - 0.2}] [expr {$gi + 0.2}] 0.4
hw m4 0 $xge [expr {$qx0 - 0.8}] 0.4
label_at g1 metal4 [expr {$xge + 1.0}] 0
label_at g2 metal2 [expr {$xge + 1.6}] 0

# n0 and n2 leave on metal 3 at equal distance from the axis, with equal length
set n0x [expr {-$qp}]
set n2x $qp
foreach s {1 -1} {
    stack $n0x [expr {$s * ($qy + 4)}] 2 3
    stack $n2x [expr {$s * ($qy - 4)}] 2 3
}

# tail halves
proc tail_half {name side} {
    global tail_dev tail_w tail_l tail_nf t5x qy ringx
    set x0 [expr {$side * $t5x}]
    place $name $tail_dev $x0 0 w $tail_w l $tail_l nf $tail_nf guard 0
    hw m2 3.5 [col $x0 $tail_nf $tail_l 0] [col $x0 $tail_nf $tail_l $tail_nf] 0.8
    hw m2 -3.5 [col $x0 $tail_nf $tail_l 0] [col $x0 $tail_nf $tail_l $tail_nf] 0.8
    hw m2 -3.5 $x0 [expr {$side * ($ringx + 0.2)}] 0.8
    for {set j 0} {$j <= $tail_nf} {incr j} {
        # drains (tail) on even columns of the left half and the mirrored columns of the right one
        set k [expr {$side > 0 ? $j : $tail_nf - $j}]
        set y [expr {$k % 2 == 0 ? 3.5 : -3.5}]
        via 1 [col $x0 $tail_nf $tail_l $j] $y
    }
    via 1 [expr {$side * $ringx}] -3.5
    # tail joins both quad rows
    vw m3 $x0 [expr {-$qy - 0.4}] [expr {$qy + 0.4}] 0.6
    foreach y [list $qy [expr {-$qy}] 3.5] { via 2 $x0 $y }
    hw m2 $qy 0 $x0 0.8
    hw m2 [expr {-$qy}] 0 $x0 0.8
    # gates to vbp
    set yg [pad 0 $tail_w 1 1]
    set xv [expr {$side * ($ringx - 2.0)}]
    set hp [padhw $tail_l]
    hw m1 $yg [expr {[fin $x0 $tail_nf $tail_l 0] - $hp}] [expr {[fin $x0 $tail_nf $tail_l [expr {$tail_nf - 1}]] + $hp}] 0.23
    hw m1 $yg [expr {$x0 - $side * 0.5}] $xv 0.3
    stack $xv $yg 1 3
    return $xv
}
set vbpx [tail_half XT1 -1]
tail_half XT2 1

# n-well and n+ ring on vdd around the quad and the tail
bx [expr {-$ringx}] [expr {-$ringy}] $ringx $ringy
sky130::nwell_draw
ring_box [expr {-$ringx}] [expr {-$ringy}] $ringx $ringy
label_at tail metal3 $t5x 0
# n+ tap lines beside the quad keep its inner diffusion within the latch-up distance of a tap
foreach s {-1 1} {
    ntap_line [expr {$s * ($qx0 * -1 + 1.1)}] [expr {-$ringy}] $ringy
}

# half height of a generated device with its guard ring, and its ring's centre line inside the box
proc hh {w p} { return [expr {$w / 2.0 + 1.05 + ($p ? 0.045 : 0)}] }
proc ringof {b} {
    return [list [expr {[lindex $b 0] + 0.265}] [expr {[lindex $b 1] + 0.265}] \
                 [expr {[lindex $b 2] - 0.265}] [expr {[lindex $b 3] - 0.265}]]
}
proc moveinst {name dx dy} {
    select cell $name
    if {[g $dx] != 0} { move e [g $dx] }
    if {[g $dy] != 0} { move n [g $dy] }
    select cell $name
    set b [box values]
    select clear
    return [list [expr {[lindex $b 0] / 200.0}] [expr {[lindex $b 1] / 200.0}] \
                 [expr {[lindex $b 2] / 200.0}] [expr {[lindex $b 3] / 200.0}]]
}
set vias [list guard 1 viagl 80 viagr 80 viagt 100 viagb 100]

# alternating gate contacts of a chopper switch at x y joined on metal 1 outside its ring, on the
# side given by out (-1 left, 1 right); returns the join's x
proc chop_gate {x y w nf out} {
    global ch_l
    set p [expr {$ch_l + 0.33}]
    set h [expr {$nf / 2.0}]
    set xj [expr {$x + $out * ($h * $p + 1.1)}]
    foreach s {-1 1} {
        hw m1 [pad $y $w $s 0] $xj [expr {$x + (-$out * ($h - 1) + $s * 0.5) * $p}] 0.23
    }
    vw m1 $xj [pad $y $w -1 0] [pad $y $w 1 0] 0.23
    return $xj
}
# a chopper switch at x y with its even columns (sources) on a metal 2 track at ys and its odd ones
# (drains) on a track at yd. The ring's sides keep their metal 1 to the middle half, clear of the gate
# lines that leave through the corners.
proc chop_switch {name x y w nf ys yd} {
    global ch_dev ch_l
    place $name $ch_dev $x $y w $w l $ch_l nf $nf guard 1 viagl 50 viagr 50 viagt 100 viagb 100
    set p [expr {$ch_l + 0.33}]
    for {set j 0} {$j <= $nf} {incr j} {
        via 1 [expr {$x + ($j - $nf / 2.0) * $p}] [expr {$j % 2 ? $yd : $ys}]
    }
    hw m2 $ys [expr {$x - $nf / 2.0 * $p}] [expr {$x + $nf / 2.0 * $p}] 0.5
    hw m2 $yd [expr {$x - ($nf / 2.0 - 1) * $p}] [expr {$x + ($nf / 2.0 - 1) * $p}] 0.5
}

# input chopper left of the quad's ring, g1 on the top row and g2 on the bottom one, inn on the left
# column and inp on the right one: MIA1 MIB1 over MIB2 MIA2. A half turn about the group's centre
# swaps inn with inp and g1 with g2 and keeps cha and chb, so the two inputs see the same wiring in
# either state. The drains face the gap between the rows, where inn and inp join their two switches.
proc input_chopper {xe} {
    global ich_w ich_nf ch_l
    set p  [expr {$ch_l + 0.33}]
    set hx [expr {$ich_nf / 2.0 * $p + 0.835}]
    set hy [hh $ich_w 0]
    set jo [expr {$ich_nf / 2.0 * $p + 1.1}]
    set t  [expr {$ich_w / 4.0}]
    set dx [expr {$hx + 0.5}]
    set dy [expr {$hy + 0.35}]
    set xr [expr {$xe - 1.0}]
    set xc [expr {$xr - $dx - $jo}]
    set xl [expr {$xc - $dx - $jo}]
    foreach {name sx sy} {XMIA1 -1 1 XMIB1 1 1 XMIB2 -1 -1 XMIA2 1 -1} {
        set x [expr {$xc + $sx * $dx}]
        set y [expr {$sy * $dy}]
        chop_switch $name $x $y $ich_w $ich_nf [expr {$y + $sy * $t}] [expr {$y - $sy * $t}]
        chop_gate $x $y $ich_w $ich_nf $sx
    }
    # gate joins: cha (MIA1, MIA2) up to metal 3, chb (MIB1, MIB2) up to metal 4
    stack $xl $dy 1 3
    stack $xr [expr {-$dy}] 1 3
    stack $xl [expr {-$dy}] 1 4
    stack $xr $dy 1 4
    # cha and chb cross the gap through the centre, each a half-turn image of itself
    set e 0.5
    foreach {m s} {m3 1 m4 -1} {
        vw $m $xl [expr {$s * $dy}] [expr {$s * $e}] 0.4
        hw $m [expr {$s * $e}] $xl $xc 0.4
        vw $m $xc [expr {$s * $e}] [expr {-$s * $e}] 0.4
        hw $m [expr {-$s * $e}] $xc $xr 0.4
        vw $m $xr [expr {-$s * $e}] [expr {-$s * $dy}] 0.4
    }
    # inn and inp across the gap
    foreach sx {-1 1} {
        vw m2 [expr {$xc + $sx * $dx}] [expr {$dy - $t}] [expr {-$dy + $t}] 0.3
    }
    label_at inn metal2 [expr {$xc - $dx}] 0 4
    label_at inp metal2 [expr {$xc + $dx}] 0 3
    # g1 and g2: the rows' source tracks out to the quad's lines at the exit column
    hw m2 [expr {$dy + $t}] [expr {$xc - $dx}] $xe 0.5
    hw m2 [expr {-$dy - $t}] [expr {$xc - $dx}] $xe 0.5
    stack $xe [expr {$dy + $t}] 2 4
    vw m4 $xe [expr {$dy + $t}] 0 0.4
    vw m2 $xe [expr {-$dy - $t}] 0 0.5
    # rings joined across both gaps
    foreach sy {-1 1} {
        hw m1 [expr {$sy * $dy}] [expr {$xc - $dx + $hx - 0.265}] [expr {$xc + $dx - $hx + 0.265}] 0.4 0
    }
    foreach sx {-1 1} {
        vw m1 [expr {$xc + $sx * ($dx - $hx + 0.5)}] [expr {$dy - $hy + 0.265}] [expr {-$dy + $hy - 0.265}] 0.4 0
    }
    return [list $xc $dx $dy $hy $xl]
}
lassign [input_chopper $xge] xic dxic dyic hyic xjic

# second stage source M7, its own n-well row above
proc m7_row {} {
    global m7_dev m7_w m7_l m7_nf ringy vias vbpx
    set y7 [expr {$ringy + 0.265 + 1.6 + [hh $m7_w 1]}]
    set b [place XM7 $m7_dev 0 $y7 w $m7_w l $m7_l nf $m7_nf {*}$vias]
    set r [ringof $b]
    set yo [expr {$y7 + 2.5}]
    set yv [expr {$y7 - 2.5}]
    hw m2 $yo [col 0 $m7_nf $m7_l 0] [col 0 $m7_nf $m7_l $m7_nf] 1.0
    hw m2 $yv [lindex $r 0] [lindex $r 2] 1.0
    for {set j 0} {$j <= $m7_nf} {incr j} {
        via 1 [col 0 $m7_nf $m7_l $j] [expr {$j % 2 == 0 ? $yo : $yv}]
    }
    via 1 [lindex $r 0] $yv
    via 1 [lindex $r 2] $yv
    # gates on vbp, from both tail halves
    set yg [pad $y7 $m7_w -1 1]
    set hp [padhw $m7_l]
    hw m1 $yg [expr {[fin 0 $m7_nf $m7_l 0] - $hp}] [expr {[fin 0 $m7_nf $m7_l [expr {$m7_nf - 1}]] + $hp}] 0.23
    foreach x [list $vbpx [expr {-$vbpx}]] {
        vw m3 $x [pad 0 13 1 1] $yg 0.4
        stack $x $yg 1 3
    }
    # vdd straps to the input group's ring
    foreach x {-8 8} { vw m1 $x $ringy [lindex $r 1] 1.0 0 }
    return [list $y7 $r]
}
lassign [m7_row] y7 r7
label_at vbp metal3 $vbpx 15 6
label_at vdd metal1 8 [expr {($ringy + [lindex $r7 1]) / 2.0}] 1

# mirror cascodes in a p+ ring of their own between the quad and the mirror
proc cascode_row {} {
    global cas_dev cas_w cas_l cas_nf cas_half ringy n0x n2x xin
    set yk [expr {-($ringy + 0.265 + 3.1)}]
    set half $cas_half
    set xk [expr {1.2 + $half}]
    set xe [expr {$xk + $half}]
    set yd [expr {$yk - 1.0}]
    set yg [pad $yk $cas_w 1 0]
    set hp [padhw $cas_l]
    # sources on metal 2 over the fingers, drains led down to a metal 1 track. The gates are
    # contacted on top only, so that nothing lies in the drains' way below.
    foreach {name side} {XMC3 -1 XMC4 1} {
        set x0 [expr {$side * $xk}]
        place $name $cas_dev $x0 $yk w $cas_w l $cas_l nf $cas_nf guard 0 botc 0
        hw m2 $yk [col $x0 $cas_nf $cas_l 0] [col $x0 $cas_nf $cas_l $cas_nf] 0.36
        for {set j 0} {$j <= $cas_nf} {incr j} {
            set x [col $x0 $cas_nf $cas_l $j]
            if {$j % 2 == 0} {
                via 1 $x $yk
            } else {
                vw m1 $x [expr {$yk - 0.5}] $yd 0.23 0
            }
        }
    }
    # drains: MC3 on d3 and MC4 on d4, each track over its own drain columns
    foreach x0 [list [expr {-$xk}] $xk] {
        hw m1 $yd [col $x0 $cas_nf $cas_l 1] [col $x0 $cas_nf $cas_l [expr {$cas_nf - 1}]] 0.3
    }
    # gates on vcn, out to the left on metal 3
    set xv [expr {-$xe - 0.5}]
    hw m1 $yg $xv [expr {[fin $xk $cas_nf $cas_l [expr {$cas_nf - 1}]] + $hp}] 0.23 0
    stack $xv $yg 1 3
    hw m3 $yg $xin $xv 0.4
    # n0 and n2 pass on metal 3 from the quad to the mirror
    via 2 $n0x $yk
    via 2 $n2x $yk
    # p+ ring on vss
    set r [list [expr {-$xe - 1.2}] [expr {$yk - 1.8}] [expr {$xe + 1.2}] [expr {$yk + 1.6}]]
    bx {*}$r
    sky130::subconn_guard_draw
    ring_box {*}$r
    return [list $yk $yd $yg $r]
}
lassign [cascode_row] yk ydk ygk rk
label_at vcn metal3 [expr {$xin + 0.2}] $ygk 10

# slew boosters below the cascodes, MSB3 left and MSB4 right of the axis, each in an n-well on its
# source net with the well's ring on its inner side over the n0 or n2 line, in one p+ ring on vss
proc booster_row {ytop} {
    global sb_dev sb_w sb_l sb_nf sb_h n0x n2x
    set half [expr {($sb_nf * ($sb_l + 0.29) + 0.29) / 2.0}]
    set nh [expr {$half + 1.2}]
    set xb [expr {$n2x + $nh}]
    set xdr [expr {$xb + $nh + 1.765 + 1.4}]
    set yf [expr {$ytop - 1.765 - 0.9 - $sb_w / 2.0}]
    set yb [pad $yf $sb_w -1 1]
    set ys [expr {$yf + 1.0}]
    set yd [expr {$yf - 1.0}]
    set yt [expr {$yf + $sb_w / 2.0 + 0.9}]
    set hp [padhw $sb_l]
    foreach {name side inner} [list XMSB3 -1 $n0x XMSB4 1 $n2x] {
        set x0 [expr {$side * $xb}]
        place $name $sb_dev $x0 $yf w $sb_w l $sb_l nf $sb_nf guard 0 topc 0
        set r [list [expr {$x0 - $nh}] [expr {$yb - 0.9}] [expr {$x0 + $nh}] $yt]
        # sources on the outer columns, joined to the well's ring on both sides
        hw m2 $ys [lindex $r 0] [lindex $r 2] 0.6
        for {set j 0} {$j <= $sb_nf} {incr j} {
            set x [col $x0 $sb_nf $sb_l $j]
            via 1 $x [expr {$j % 2 == 0 ? $ys : $yd}]
        }
        via 1 [expr {$x0 - $side * $nh}] $ys
        stack $inner $ys 1 3
        # drain: out to the d3 or d4 riser beside the ring
        set jd [expr {$side > 0 ? 1 : $sb_nf - 1}]
        hw m2 $yd [col $x0 $sb_nf $sb_l $jd] [expr {$side * $xdr}] 0.4
        via 2 [expr {$side * $xdr}] $yd
        # gates along the bottom contacts, out past the outer column
        set xv [expr {$x0 + $side * ($half + 0.5)}]
        hw m1 $yb [expr {[fin $x0 $sb_nf $sb_l 0] - $hp}] [expr {[fin $x0 $sb_nf $sb_l [expr {$sb_nf - 1}]] + $hp}] 0.23
        hw m1 $yb $x0 $xv 0.23
        via 1 $xv $yb
        # n+ ring and n-well on the source net
        bx {*}$r
        sky130::nwell_draw
        ring_box {*}$r
    }
    # rzen joins both gate lines under the wells' drain tracks and leaves on metal 4
    set xv [expr {$xb + $half + 0.5}]
    hw m2 $yb [expr {-$xv}] $xv 0.3
    stack $xv $yb 2 4
    # p+ ring on vss around both wells
    set r [list [expr {-$xb - $nh - 1.765}] [expr {$ytop - $sb_h}] [expr {$xb + $nh + 1.765}] $ytop]
    bx {*}$r
    sky130::subconn_guard_draw
    ring_box {*}$r
    return [list $r $xv $yb $xdr]
}
# mirror load M3/M4 in one interdigitated row below the cascodes
proc mirror_row {ytop} {
    global mir_dev mir_w mir_l mir_nf vias n0x n2x qy
    set nf [expr {2 * $mir_nf + 2}]
    # A B B A repeated gives A B B A A B B A ...: one dummy at each end
    set pattern [concat D [lrange [string repeat "A B B A " [expr {$mir_nf / 2}]] 0 end] D]
    set ym [expr {$ytop - [hh $mir_w 0]}]
    set b [place XMIR $mir_dev 0 $ym w $mir_w l $mir_l nf $nf {*}$vias]
    set r [ringof $b]
    set nets [colnets $pattern [dict create A n2 B n0] vss vss]
    set track [dict create n0 [expr {$ym + 2.5}] n2 $ym vss [expr {$ym - 2.5}]]
    set xa [col 0 $nf $mir_l 0]
    set xb [col 0 $nf $mir_l $nf]
    hw m2 [dict get $track n0] [expr {$xa - 0.3}] [expr {$xb + 0.3}] 0.6
    hw m2 [dict get $track n2] [expr {$xa - 0.3}] [expr {$xb + 0.3}] 0.6
    hw m2 [dict get $track vss] [lindex $r 0] [lindex $r 2] 0.6
    for {set j 0} {$j <= $nf} {incr j} {
        via 1 [col 0 $nf $mir_l $j] [dict get $track [lindex $nets $j]]
    }
    via 1 [lindex $r 0] [dict get $track vss]
    via 1 [lindex $r 2] [dict get $track vss]
    # gates: the active fingers on ng, the dummies on vss
    set yg [pad $ym $mir_w 1 0]
    set hp [padhw $mir_l]
    hw m1 $yg [expr {[fin 0 $nf $mir_l 1] - $hp}] [expr {[fin 0 $nf $mir_l [expr {$nf - 2}]] + $hp}] 0.23
    foreach i [list 0 [expr {$nf - 1}]] {
        vw m1 [fin 0 $nf $mir_l $i] $yg [lindex $r 3] 0.4
    }
    # n0 and n2 from the quad
    vw m3 $n0x [expr {$qy + 4.3}] [expr {[dict get $track n0] - 0.3}] 0.6
    vw m3 $n2x [expr {$qy + 4.3}] [expr {[dict get $track n2] - 0.3}] 0.6
    stack $n0x [dict get $track n0] 2 3
    stack $n2x [dict get $track n2] 2 3
    return [list $ym $b $r $yg]
}
set ysb [expr {[lindex $rk 1] - 1.5 - 2 * 0.265}]
lassign [mirror_row [expr {$ysb - $sb_h - 1.5 - 0.265}]] ym bm rm ygm
foreach x {-12 12} { vw m1 $x [lindex $rk 1] [lindex $rm 3] 0.5 0 }
set ylab [expr {([lindex $rk 1] + [lindex $rm 3]) / 2.0}]
label_at n0 metal3 $n0x $ylab
label_at n2 metal3 $n2x $ylab

# M6 beside the mirror, same orientation, tops aligned
proc m6_group {bm rm ym ygm} {
    global m6_dev m6_w m6_l m6_nf mir_w vias
    set y6 [expr {$ym + [hh $mir_w 0] - [hh $m6_w 0]}]
    set b [place XM6 $m6_dev 0 $y6 w $m6_w l $m6_l nf $m6_nf {*}$vias]
    set half [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
    set x6 [expr {[lindex $bm 2] + 1.0 + $half}]
    set b [moveinst XM6 $x6 0]
    set r [ringof $b]
    set yo [expr {$y6 + 3}]
    set ys [expr {$y6 - 3}]
    hw m2 $yo [expr {[col $x6 $m6_nf $m6_l 0] - 0.3}] [expr {[col $x6 $m6_nf $m6_l $m6_nf] + 0.3}] 1.0
    hw m2 $ys [lindex $r 0] [lindex $r 2] 1.0
    for {set j 0} {$j <= $m6_nf} {incr j} {
        via 1 [col $x6 $m6_nf $m6_l $j] [expr {$j % 2 == 0 ? $yo : $ys}]
    }
    via 1 [lindex $r 0] $ys
    via 1 [lindex $r 2] $ys
    # vss rings joined
    hw m1 [expr {$ym - 3.5}] [lindex $rm 2] [lindex $r 0] 0.5
    # gate on n1, which arrives from the output chopper at xl beside the mirror's corner
    set yg [pad $y6 $m6_w 1 0]
    set hp [padhw $m6_l]
    hw m1 $yg [expr {[fin $x6 $m6_nf $m6_l 0] - $hp}] [expr {[fin $x6 $m6_nf $m6_l [expr {$m6_nf - 1}]] + $hp}] 0.23
    set xl [expr {[lindex $rm 2] + 0.8}]
    foreach i [list 0 [expr {$m6_nf / 2}] [expr {$m6_nf - 1}]] {
        via 1 [fin $x6 $m6_nf $m6_l $i] $yg
    }
    return [list $x6 $y6 $yo $yg $r $xl]
}
lassign [m6_group $bm $rm $ym $ygm] x6 y6 yo6 yg6 r6 xl
lassign [booster_row $ysb] rsb xsbg ysbg xdr
foreach x {-6 6} {
    vw m1 $x [lindex $rk 1] [lindex $rsb 3] 0.5 0
    vw m1 $x [lindex $rsb 1] [lindex $rm 3] 0.5 0
}
label_at vss metal1 [expr {([lindex $rm 2] + [lindex $r6 0]) / 2.0}] [expr {$ym - 3.5}] 2

# folding sources MB3/MB4 in an n-well of their own below the mirror, clear of M6
proc fold_row {bm r6} {
    global fold_dev fold_w fold_l fold_nf
    set nf [expr {2 * $fold_nf}]
    set half [expr {($nf * ($fold_l + 0.29) + 0.29) / 2.0}]
    set xf [expr {[lindex $r6 0] - 0.265 - 1.5 - 0.265 - 1.2 - $half}]
    set yf [expr {[lindex $bm 1] - 1.6 - 0.265 - 0.9 - $fold_w / 2.0}]
    place XMB $fold_dev $xf $yf w $fold_w l $fold_l nf $nf guard 0 topc 0
    set yb [pad $yf $fold_w -1 1]
    set r [list [expr {$xf - $half - 1.2}] [expr {$yb - 0.9}] [expr {$xf + $half + 1.2}] [expr {$yf + $fold_w / 2.0 + 0.9}]]
    # A A B B B B A A with the sources on the even columns, so that d3 (MB3) and d4 (MB4) have two
    # drain columns each and load the two sides of the chopper alike
    set nets {vdd d3 vdd d4 vdd d4 vdd d3 vdd}
    set track [dict create d3 [expr {$yf + 3.5}] vdd $yf d4 [expr {$yf - 3.5}]]
    set xa [col $xf $nf $fold_l 0]
    set xb [col $xf $nf $fold_l $nf]
    hw m2 [dict get $track d3] [expr {$xa - 0.3}] [expr {$xb + 0.3}] 0.6
    hw m2 [dict get $track vdd] [lindex $r 0] [lindex $r 2] 0.6
    hw m2 [dict get $track d4] [expr {$xa - 0.3}] [expr {$xb + 0.3}] 0.6
    for {set j 0} {$j <= $nf} {incr j} {
        via 1 [col $xf $nf $fold_l $j] [dict get $track [lindex $nets $j]]
    }
    via 1 [lindex $r 0] [dict get $track vdd]
    via 1 [lindex $r 2] [dict get $track vdd]
    # gates on vbb along the bottom contacts
    set hp [padhw $fold_l]
    set xv [expr {$xf - $half - 0.5}]
    hw m1 $yb $xv [expr {[fin $xf $nf $fold_l [expr {$nf - 1}]] + $hp}] 0.23 0
    stack $xv $yb 1 3
    hw m3 $yb [expr {$xv - 2.5}] $xv 0.4
    # n+ ring and n-well on vdd
    bx {*}$r
    sky130::nwell_draw
    ring_box {*}$r
    return [list $r [dict get $track d3] [dict get $track d4] $xv $yb]
}
lassign [fold_row $bm $r6] rf yd3f yd4f xvbb yvbb
label_at vbb metal3 [expr {$xvbb - 2.3}] $yvbb 11

# output chopper in the boosters' row, d3's switches left of the boosters' ring and d4's right, with
# the ng switches (MOA3, MOB4) inner and the n1 switches (MOB3, MOA4) outer. The two sides are mirror
# images, so d3 and d4 see equal loads and ng and n1 take one switch from either side.
set op  [expr {$ch_l + 0.33}]
set ohx [expr {$och_nf / 2.0 * $op + 0.835}]
set ohy [hh $och_w 0]
set ojo [expr {$och_nf / 2.0 * $op + 1.1}]
set ot  [expr {$och_w / 4.0}]
set yoc [expr {$ysb - $sb_h / 2.0}]
set xoi [expr {$xdr + 0.6 + $ohx}]
set xoo [expr {$xoi + $ojo + $ohx + 0.6}]
# cha and chb run on metal 4 above the row, n1 below it
set ycha [expr {[lindex $rk 1] - 1.9}]
set ychb [expr {[lindex $rk 1] - 1.0}]
set yn1c [expr {($yoc - $ohy + [lindex $rm 3]) / 2.0}]
foreach {name sx inner clock} {XMOA3 -1 1 cha XMOB3 -1 0 chb XMOB4 1 1 chb XMOA4 1 0 cha} {
    set x [expr {$sx * ($inner ? $xoi : $xoo)}]
    chop_switch $name $x $yoc $och_w $och_nf [expr {$yoc - $ot}] [expr {$yoc + $ot}]
    set xj [chop_gate $x $yoc $och_w $och_nf $sx]
    set yt [pad $yoc $och_w 1 0]
    stack $xj $yt 1 3
    set yc [expr {$clock eq "cha" ? $ycha : $ychb}]
    vw m3 $xj $yt $yc 0.4
    via 3 $xj $yc
    if {$inner} {
        # ng: down to the mirror's gate line
        vw m2 $x [expr {$yoc - $ot}] $ygm 0.4
        via 1 $x $ygm
    } else {
        vw m3 $x [expr {$yoc - $ot}] $yn1c 0.4
        via 2 $x [expr {$yoc - $ot}]
        via 3 $x $yn1c
    }
    # ring to the mirror's ring
    vw m1 [expr {$x + $sx * 0.8}] [expr {$yoc - $ohy + 0.265}] [lindex $rm 3] 0.4 0
}
# d3 and d4: risers beside the boosters' ring from the cascodes' drains past the chopper and the
# mirror to the folding sources, both as far as the lower track so that each crosses the other's
foreach {sx net yf} [list -1 d3 $yd3f 1 d4 $yd4f] {
    set x [expr {$sx * $xdr}]
    hw m2 [expr {$yoc + $ot}] $x [expr {$sx * ($xoo + ($och_nf / 2.0 - 1) * $op)}] 0.5
    via 2 $x [expr {$yoc + $ot}]
    stack $x $ydk 1 3
    vw m3 $x $ydk $yd4f 0.4
    via 2 $x $yf
    label_at $net metal3 $x $yoc
}
label_at ng metal2 [expr {-$xoi}] [expr {$yn1c + 0.8}]
# n1 across to M6's gate line
hw m4 $yn1c [expr {-$xoo}] $xl 0.4
via 3 $xl $yn1c
vw m3 $xl $yn1c $yg6 0.4
stack $xl $yg6 2 3
label_at n1 metal3 $xl [expr {($yn1c + $yg6) / 2.0}]
# cha and chb from the input chopper's left joins, down the left side to the lines above the row
set xcha [expr {$xjic - 2.4}]
set xchb [expr {$xjic - 1.2}]
hw m3 $dyic $xcha $xjic 0.4
via 3 $xcha $dyic
vw m4 $xcha $dyic $ycha 0.4
hw m4 $ycha $xcha [expr {$xoo + $ojo}] 0.4
hw m4 [expr {-$dyic}] $xchb $xjic 0.4
vw m4 $xchb [expr {-$dyic}] $ychb 0.4
hw m4 $ychb $xchb [expr {$xoi + $ojo}] 0.4
label_at cha metal4 $xcha -20 16
label_at chb metal4 $xchb -20 17
# the input chopper's rings to the cascodes' ring
set xvs [expr {$xic - $dxic}]
vw m1 $xvs [expr {-$dyic - $hyic + 0.265}] [lindex $rk 3] 0.4 0
hw m1 [lindex $rk 3] $xvs [lindex $rk 0] 0.4 0
# vdd: the quad's ring to the folding sources' ring
set xvd [expr {[lindex $rf 0] + 3.0}]
set yvd [expr {-$ringy + 0.8}]
hw m2 $yvd [expr {-$ringx}] $xvd 0.6
via 1 [expr {-$ringx}] $yvd
vw m2 $xvd $yvd [lindex $rf 3] 0.6
via 1 $xvd [lindex $rf 3]

# Miller capacitor: MIM units with metal 3 bottom plates on out, 1.2 um apart. C1 and C2 are one
# generated row on cz. C3 and C4 are generated on their own, because C4 is larger, with their tops
# level and C4 reaching further right and down.
proc cc_unit {name side nx x y} {
    set b [place $name sky130_fd_pr__cap_mim_m3_1 0 0 w $side l $side nx $nx ny 1]
    return [moveinst $name [expr {$x - [lindex $b 0]}] [expr {$y - [lindex $b 1]}]]
}
# centre of a lone unit's MIM layer, which its bottom plate overhangs by 0.2 um on the left and by
# 1.66 um on the right, under the plate's contact column
proc cc_centre {b} { return [expr {([lindex $b 0] + [lindex $b 2] - 1.46) / 2.0}] }
set bc12 [cc_unit XC12 $cc_side 2 [expr {$ringx + 1.5}] 0.6]
set bc3  [cc_unit XC3 $cc_side 1 [expr {$ringx + 1.5}] [expr {-0.6 - $cc_side - 0.4}]]
set bc4  [cc_unit XC4 $cc4_side 1 [expr {[lindex $bc3 2] + 1.2}] [expr {-0.6 - $cc4_side - 0.4}]]
set bcc  [list [lindex $bc3 0] [lindex $bc4 1] [lindex $bc4 2] [lindex $bc12 3]]
set ccx  [expr {[lindex $bc3 2] + 0.6}]
set cc_px [expr {([lindex $bc12 2] - [lindex $bc12 0] + 1.2) / 2.0}]
# the bottom plates joined across the gaps on out (metal 3 painted over a unit would replace its
# capacitor)
rect m3 [expr {$ccx - 0.6}] [lindex $bc4 1] [expr {$ccx + 0.6}] [lindex $bc12 3]
rect m3 [lindex $bc12 0] -0.6 [lindex $bc12 2] 0.6

# out: M7's drains, the capacitor's bottom plates and M6's drains on one metal 3 line
hw m2 [expr {$y7 + 2.5}] [col 0 $m7_nf $m7_l $m7_nf] [expr {$ccx + 0.5}] 1.0
vw m3 $ccx [expr {$y7 + 2.2}] [expr {$yo6 - 0.4}] 0.6
stack $ccx [expr {$y7 + 2.5}] 2 3
stack $ccx $yo6 2 3
label_at out metal3 $ccx [expr {$y7 - 8}] 5

# nulling resistor segments in a deep n-well, p-well on n1
set xvrz [expr {[lindex $bcc 2] + 2.0}]
set xn1  [expr {[lindex $bcc 2] + 0.8}]
proc rz_group {} {
    global rz_dev rz_w rz_l rz_nf bcc xvrz xn1 vias
    set hx [expr {($rz_nf + 1) * ($rz_l + 0.29) / 2.0 + 0.6}]
    set xr [expr {$xvrz + 1.0 + 0.4 + 2.6 + $hx}]
    set yr -5.0
    set b [place XRZ $rz_dev $xr $yr w $rz_w l $rz_l nf $rz_nf {*}$vias]
    set r [ringof $b]
    set yc [expr {$yr + 5}]
    set yn [expr {$yr - 5}]
    hw m2 $yc [expr {[col $xr $rz_nf $rz_l 0] - 0.3}] [expr {[col $xr $rz_nf $rz_l $rz_nf] + 0.3}] 1.0
    hw m2 $yn [expr {$xn1 - 0.3}] [lindex $r 2] 1.0
    for {set j 0} {$j <= $rz_nf} {incr j} {
        via 1 [col $xr $rz_nf $rz_l $j] [expr {$j % 2 == 0 ? $yc : $yn}]
    }
    # the isolated p-well's ring on n1
    via 1 [lindex $r 0] $yn
    via 1 [lindex $r 2] $yn
    # deep n-well with its n+ ring on vdd
    set d [list [expr {[lindex $b 0] - 2.6}] [expr {[lindex $b 1] - 2.6}] \
                [expr {[lindex $b 2] + 2.6}] [expr {[lindex $b 3] + 2.6}]]
    bx {*}$d
    sky130::deep_nwell_draw
    set d [list [expr {[lindex $d 0] - 0.03}] [expr {[lindex $d 1] - 0.03}] \
                [expr {[lindex $d 2] + 0.03}] [expr {[lindex $d 3] + 0.03}]]
    ring_box {*}$d
    # gates: MZ0 from its top contact on vrz, MZ1..MZ8 joined at their bottom contacts on rzg
    set hp [padhw $rz_l]
    set yt [pad $yr $rz_w 1 0]
    set yb [pad $yr $rz_w -1 0]
    hw m1 $yb [expr {[fin $xr $rz_nf $rz_l 1] - $hp}] [expr {[fin $xr $rz_nf $rz_l [expr {$rz_nf - 1}]] + $hp}] 0.23
    set x0 [fin $xr $rz_nf $rz_l 0]
    stack $x0 $yt 1 3
    hw m3 $yt $xvrz $x0 0.4
    set xg [fin $xr $rz_nf $rz_l 4]
    stack $xg $yb 1 3
    return [list $xr $yr $yc $yn $yb $xg $d]
}
lassign [rz_group] xr yr ycz yn1 ybz xrzg dnw
# cz: the bottom-plate risers run between the columns, so the top row's plates are joined above the
# array and led to the segments' drains
set ycz_top [expr {[lindex $bc12 3] + 1.15}]
for {set k 0} {$k < 2} {incr k} {
    set x [expr {[lindex $bc12 0] + $k * $cc_px + 0.2 + $cc_side / 2.0}]
    vw m4 $x [expr {[lindex $bc12 3] - 0.8}] $ycz_top 0.52 0
    if {$k == 0} { set xcz0 $x }
}
hw m4 $ycz_top $xcz0 $xr 0.4
vw m4 $xr $ycz_top $ycz 0.4
stack $xr $ycz 2 4
label_at cz metal4 $xr [expr {$ycz_top - 1.0}]
# n1 from M6's gate line up to the segments' sources and their p-well
vw m2 $xn1 [expr {$yg6 - 0.15}] [expr {$yn1 + 0.5}] 0.6
hw m2 $yg6 [expr {[lindex $rm 2] + 0.5}] [expr {$xn1 + 0.3}] 0.3

# segment gate switches below the deep n-well
set ymg [expr {[lindex $dnw 1] - 0.4 - 7.0}]
proc switch_dev {name dev w l x y} {
    set b [place $name $dev $x $y w $w l $l nf 1 guard 1 viagl 80 viagr 80 viagt 100]
    # the unused top gate contact is below the metal 1 area rule on its own
    hw m1 [pad $y $w 1 [string match *pfet* $dev]] [expr {$x - 0.2}] [expr {$x + 0.2}] 0.23 0
    return [ringof $b]
}
set xg1 [expr {$xrzg - 2.4}]
set xg3 [expr {$xrzg + 2.4}]
set xg2 [expr {$xrzg + 9.0}]
set rg1 [switch_dev XMG1 sky130_fd_pr__nfet_01v8 $mg1_w $mg_l $xg1 $ymg]
set rg3 [switch_dev XMG3 sky130_fd_pr__nfet_01v8 $mg3_w $mg_l $xg3 $ymg]
set rg2 [switch_dev XMG2 sky130_fd_pr__pfet_01v8 $mg2_w $mg2_l $xg2 $ymg]
set sd 0.22
# MG1: vrz (left) to rzg (right); MG3: rzg (left) to vss (right); MG2: rzg (left) to vrz (right).
# The two contacts of a short device sit 0.44 um apart, so the left one is taken 0.2 um up and
# the right one 0.2 um down.
set yl [expr {$ymg + 0.2}]
set yr_ [expr {$ymg - 0.2}]
foreach x [list $xg1 $xg3 $xg2] {
    via 1 [expr {$x - $sd}] $yl
    via 1 [expr {$x + $sd}] $yr_
}
hw m2 $yl $xvrz [expr {$xg1 - $sd}] 0.3 0
hw m2 $yr_ [expr {$xg1 + $sd}] $xrzg 0.3 0
hw m2 $yl $xrzg [expr {$xg3 - $sd}] 0.3 0
hw m2 $yr_ [expr {$xg3 + $sd}] [lindex $rg3 2] 0.3 0
via 1 [lindex $rg3 2] $ymg
hw m2 $yl [expr {$xg2 - 1.5}] [expr {$xg2 - $sd}] 0.3 0
hw m2 $yr_ [expr {$xg2 + $sd}] [expr {$xg2 + 1.5}] 0.3 0
# rzg up to the segments' gate line
stack $xrzg $ymg 2 3
vw m3 $xrzg $ymg $ybz 0.4
stack [expr {$xg2 - 1.5}] $ymg 2 3
vw m3 [expr {$xg2 - 1.5}] $ymg [expr {$ymg + 2.5}] 0.4
hw m3 [expr {$ymg + 2.5}] $xrzg [expr {$xg2 - 1.5}] 0.4
label_at rzg metal3 $xrzg [expr {$ymg + 1.5}]
# vrz: port line beside the capacitor, to MZ0, MG1 and MG2
stack $xvrz $ymg 2 3
vw m3 $xvrz [expr {$ymg - 5.2}] [pad $yr $rz_w 1 0] 0.4
stack [expr {$xg2 + 1.5}] $ymg 2 3
vw m3 [expr {$xg2 + 1.5}] [expr {$ymg - 5.2}] $ymg 0.4
hw m3 [expr {$ymg - 5.0}] $xvrz [expr {$xg2 + 1.5}] 0.4
label_at vrz metal3 $xvrz [expr {$ymg - 2}] 7
# gates from the bottom contacts: rzen to MG1, rzen_b to MG3 and MG2
foreach {x w p} [list $xg1 $mg1_w 0 $xg3 $mg3_w 0 $xg2 $mg2_w 1] {
    set yp [pad $ymg $w -1 $p]
    via 1 $x $yp
    vw m2 $x [expr {$yp + 0.1}] [expr {$ymg - 3.0}] 0.3
    stack $x [expr {$ymg - 3.0}] 2 3
}
vw m3 $xg1 [expr {$ymg - 3.0}] [expr {$ymg - 4.0}] 0.4
hw m3 [expr {$ymg - 3.0}] $xg3 $xg2 0.4
label_at rzen metal3 $xg1 [expr {$ymg - 3.8}] 8
label_at rzen_b metal3 [expr {($xg3 + $xg2) / 2.0}] [expr {$ymg - 3.0}] 9
# rzen on to the slew boosters' gates, on metal 4 over M6 and out
set yzb [expr {$ymg - 4.0}]
rect m3 [expr {$xg1 - 0.3}] [expr {$yzb - 0.3}] [expr {$xg1 + 0.3}] [expr {$yzb + 0.3}]
via 3 $xg1 $yzb
vw m4 $xg1 $ysbg $yzb 0.4
hw m4 $ysbg $xsbg $xg1 0.4
# vss: M6's ring to MG1's and on to MG3's
# M6's ring moves down with the quad's width, so the link drops onto the ring's side where it ends above
set yvs [expr {$ymg - 0.6}]
hw m1 $yvs [lindex $r6 2] [lindex $rg1 0] 0.4
vw m1 [lindex $r6 2] $yvs [expr {min(max($yvs, [lindex $r6 1]), [lindex $r6 3])}] 0.4
hw m1 $yvs [lindex $rg1 2] [lindex $rg3 0] 0.4
# vdd: M7's ring to the deep n-well's ring, and down to MG2's ring
set xdv [expr {([lindex $dnw 0] + [lindex $dnw 2]) / 2.0 + 3.0}]
hw m2 $y7 [lindex $r7 2] [expr {$xdv + 0.3}] 0.6
via 1 [lindex $r7 2] $y7
vw m2 $xdv $y7 [lindex $dnw 3] 0.6
via 1 $xdv [lindex $dnw 3]
set xdb [expr {[lindex $dnw 2] - 1.0}]
set ydb [expr {$ymg + 3.5}]
vw m2 $xdb [lindex $dnw 1] $ydb 0.6
hw m2 $ydb $xdb $xg2 0.6
vw m2 $xg2 $ydb [lindex $rg2 3] 0.6
via 1 $xdb [lindex $dnw 1]
via 1 $xg2 [lindex $rg2 3]

# Cc switches in two rows under the array, MS3 left and MS4 right of out's riser (side: towards the
# riser). MS3 and MS4 have cz on their odd columns (top track, which runs on as the cz line to the
# segments' drains, and a short bottom track over the inner half for the dummy below) and cz3 or cz4
# on their even ones (middle track, reached from the unit above on metal 4). Their gate contacts
# alternate top and bottom at a pitch of l + 0.33, and the two lines join outside the ring through
# its open corners.
set ysw  [expr {[lindex $bc3 1] - 2.1 - [hh $ms_w 0]}]
set yszt [expr {$ysw + 2.5}]
set yszb [expr {$ysw - 2.5}]
set yszl [expr {$ysw - 4.2}]
# second row: MD3 and MD4 on either side of the riser under the switches' inner halves, the park
# gates under their outer halves (MK on top, MKP below with its ring's top side level with the
# quad's ring bottom side, so that a straight line brings vdd)
set yr2  [expr {$ysw - [hh $ms_w 0] - 0.7}]
set ymd  [expr {$yr2 - [hh $md_w 0]}]
set ymk  [expr {$yr2 - [hh $mk_w 0]}]
set ykp  [expr {-$ringy + 0.265 - [hh $mkp_w 1]}]
set yo2  [expr {$yr2 + 0.35}]
# MS4's gate join keeps 0.3 um off the vss drop on M6's ring side, and MS3 mirrors it about the riser
set xs4  [expr {[lindex $r6 2] - 6.6}]
set xs3  [expr {2 * $ccx - $xs4}]
set xcz  [expr {[lindex $bcc 2] - 1.7}]
set mp   [expr {$ms_l + 0.33}]
# alternating gate contacts of a row at x y joined on the side away from the riser, with a metal 3
# tail under the join; returns the join's x and the tail's end
proc split_gate {x y w nf side} {
    global mp
    set h [expr {$nf / 2.0}]
    set xj [expr {$x - $side * ($h * $mp + 1.1)}]
    foreach s {-1 1} {
        hw m1 [pad $y $w $s 0] $xj [expr {$x + ($side * ($h - 1) + $s * 0.5) * $mp}] 0.23
    }
    vw m1 $xj [pad $y $w -1 0] [pad $y $w 1 0] 0.23
    stack $xj [pad $y $w -1 0] 1 3
    vw m3 $xj [pad $y $w -1 0] [expr {[pad $y $w -1 0] - 1.0}] 0.4
    return [list $xj [expr {[pad $y $w -1 0] - 0.8}]]
}
proc cc_switch {n side x unit} {
    global ms_dev ms_w ms_l ms_nf md_w md_nf mk_w mkp_w mp vias ccx ringx ringy r6
    global ysw yszt yszb yszl yr2 ymd ymk ykp yo2
    place XMS$n $ms_dev $x $ysw w $ms_w l $ms_l nf $ms_nf {*}$vias
    set h [expr {$ms_nf / 2.0}]
    hw m2 $yszb [expr {$x - $h * $mp}] [expr {$x + $h * $mp}] 0.5
    for {set j 0} {$j <= $ms_nf} {incr j} {
        via 1 [expr {$x + ($j - $h) * $mp}] [expr {$j % 2 ? $yszt : $yszb}]
        if {$j % 2 && $side * ($j - $h) > 0} { via 1 [expr {$x + ($j - $h) * $mp}] $yszl }
    }
    hw m2 $yszl [expr {$x + $side * $mp}] [expr {$x + $side * ($h - 1) * $mp}] 0.5
    lassign [split_gate $x $ysw $ms_w $ms_nf $side] xj yj
    # cz3 or cz4: from the unit above on metal 4
    set xu [cc_centre $unit]
    vw m4 $xu [expr {[lindex $unit 1] + 0.8}] $yszb 0.52 0
    stack $xu $yszb 2 4

    # channel-charge dummy, all columns on cz, joined to the switch's bottom cz track. Its vias
    # alternate between two tracks, because side by side their landings break the metal 1 spacing.
    set hd [expr {$md_nf / 2.0}]
    set xd [expr {$ccx - $side * (0.35 + $hd * $mp + 0.835)}]
    place XMD$n $ms_dev $xd $ymd w $md_w l $ms_l nf $md_nf {*}$vias
    set ydt [expr {$ymd + 4.2}]
    set ydb [expr {$ymd + 3.0}]
    foreach y [list $ydt $ydb] { hw m2 $y [expr {$xd - $hd * $mp}] [expr {$xd + $hd * $mp}] 0.4 }
    for {set j 0} {$j <= $md_nf} {incr j} {
        via 1 [expr {$xd + ($j - $hd) * $mp}] [expr {$j % 2 ? $ydb : $ydt}]
    }
    foreach j {1 3} { vw m2 [expr {$xd - $side * ($hd - $j) * $mp}] $ydb $yszl 0.3 0 }
    lassign [split_gate $xd $ymd $md_w $md_nf $side] xjd yjd

    # park gate: MK (cc_b) over MKP (cc), cz3 or cz4 on the outer contacts, out on the inner ones
    set xk [expr {$xjd - $side * 3.7}]
    set xo [expr {$xk + $side * 1.3}]
    set xc [expr {$x - $side * ($h - 2) * $mp}]
    switch_dev XMK$n $ms_dev $mk_w $ms_l $xk $ymk
    switch_dev XMKP$n sky130_fd_pr__pfet_01v8 $mkp_w $ms_l $xk $ykp
    vw m2 $xc $yszb [expr {$ykp + $side * 0.2}] 0.3
    foreach y [list $ymk $ykp] {
        via 1 [expr {$xk - $side * 0.22}] [expr {$y + $side * 0.2}]
        via 1 [expr {$xk + $side * 0.22}] [expr {$y - $side * 0.2}]
        hw m2 [expr {$y + $side * 0.2}] $xc [expr {$xk - $side * 0.22}] 0.3 0
        hw m2 [expr {$y - $side * 0.2}] [expr {$xk + $side * 0.22}] $xo 0.3 0
        stack $xo [expr {$y - $side * 0.2}] 2 3
    }
    vw m3 $xo $yo2 [expr {$ykp - $side * 0.2}] 0.4
    hw m3 $yo2 $xo $ccx 0.4
    # gates: MK's top contact to the dummy's join, MKP's bottom one to the switch's join
    set yg [pad $ymk $mk_w 1 0]
    via 1 $xk $yg
    hw m1 [pad $ymk $mk_w -1 0] [expr {$xk - 0.2}] [expr {$xk + 0.2}] 0.23 0
    via 1 $xjd $yg
    hw m2 $yg $xk $xjd 0.3
    set yg [pad $ykp $mkp_w -1 1]
    via 1 $xk $yg
    vw m2 $xj [pad $ysw $ms_w -1 0] $yg 0.3
    hw m2 $yg $xj $xk 0.3

    # rings: MK and MD up to MS, MD down to M6, MKP to the quad's ring (vdd)
    set ymsb [expr {$ysw - [hh $ms_w 0] + 0.265}]
    vw m1 $xk [expr {$yr2 - 0.265}] $ymsb 0.4 0
    vw m1 $xd [expr {$yr2 - 0.265}] $ymsb 0.4 0
    vw m1 $xd [expr {$ymd - [hh $md_w 0] + 0.265}] [lindex $r6 3] 0.4 0
    if {$side > 0} {
        hw m1 [expr {-$ringy}] $ringx $xk 0.23 0
    } else {
        hw m4 [expr {-$ringy}] $ringx $xk 0.4
        stack $xk [expr {-$ringy}] 1 4
    }
    return [list $xj $yj $xjd $yjd $xu]
}
lassign [cc_switch 3 1 $xs3 $bc3] xj3 yj3 xb3 yb3 xu3
lassign [cc_switch 4 -1 $xs4 $bc4] xj4 yj4 xb4 yb4 xu4
# vdd for MKP4 leaves the quad's ring on metal 4
stack $ringx [expr {-$ringy}] 1 4
# cz: the switches' top tracks to the first of the segments' drain columns, on metal 4 past n1 and vrz
set xczr [col $xr $rz_nf $rz_l 0]
hw m2 $yszt [expr {$xs3 - $ms_nf / 2.0 * $mp - 0.3}] $xcz 0.5
stack $xcz $yszt 2 4
hw m4 $yszt $xcz $xczr 0.4
vw m4 $xczr $yszt $ycz 0.4
stack $xczr $ycz 2 4
label_at cc3 metal3 $xj3 $yj3 12
label_at cc3_b metal3 $xb3 $yb3 13
label_at cc4 metal3 $xj4 $yj4 14
label_at cc4_b metal3 $xb4 $yb4 15
label_at cz3 metal4 $xu3 [expr {[lindex $bc3 1] - 1.6}]
label_at cz4 metal4 $xu4 [expr {[lindex $bc4 1] - 1.6}]

# write
select top cell
writeall force
gds write jiabuf_opamp
puts "jiabuf_opamp: written to $out_dir"
quit -noprompt
