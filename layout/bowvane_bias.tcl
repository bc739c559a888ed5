set width 106.0
set height 70.0
set ring 1.5

# row centres
set logic_n 5.0
set logic_p 14.8
lassign {7.9 8.7 9.5 10.3} t0 t1 t2 t3
set amp_y 23.5
set loads_y 34.0
set nmirror_y 44.0
set pmirror_y 51.5
set rb_y 61.6
set g1r_x 57.0

source layout/common.tcl
open_cell bowvane_bias


# row of resistor units
proc units {inst kind w count x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_$kind $inst w $w l 6 nx $count viagl 100 viagr 100
    place $inst $x $y
    set pitch [expr {$w + 0.48}]
    return [dict create x0 [expr {$x - ($count - 1) * $pitch / 2.0}] pitch $pitch cy $y \
        half [expr {$w / 2.0 - 0.05}] count $count]
}

proc head_x {row i} {
    expr {[dict get $row x0] + $i * [dict get $row pitch]}
}

# heads span 2.945 to 5.05 um off the centre line, depth counted from their outer end
proc head_y {row side depth} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    expr {[dict get $row cy] + $sign * (5.05 - $depth)}
}

proc join_heads {row i j side} {
    set half [dict get $row half]
    set a [head_y $row $side 0]
    set b [head_y $row $side 0.6]
    rect m1 [expr {[head_x $row $i] - $half}] [expr {min($a, $b)}] [expr {[head_x $row $j] + $half}] [expr {max($a, $b)}]
}

proc tap {row i side depth} {
    set x [head_x $row $i]
    set y [head_y $row $side $depth]
    via via1 $x $y
    return [list $x $y]
}

# units in series
proc chain {row first last side} {
    for {set i $first} {$i < $last} {incr i} {
        set side [expr {$side eq "top" ? "bottom" : "top"}]
        join_heads $row $i [expr {$i + 1}] $side
    }
}

# heads joined on metal2
proc hop {row i j side depth} {
    lassign [tap $row $i $side $depth] x1 y
    lassign [tap $row $j $side $depth] x2 y
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# dummy units on the ring
proc tie_dummies {row} {
    set half [dict get $row half]
    foreach {i sign} [list 0 -1 [expr {[dict get $row count] - 1}] 1] {
        set x [head_x $row $i]
        set side [expr {$x + $sign * ($half + 0.715)}]
        foreach end {top bottom} {
            set a [head_y $row $end 0]
            set b [head_y $row $end 0.6]
            rect m1 [expr {min($x - $half, $side)}] [expr {min($a, $b)}] [expr {max($x + $half, $side)}] [expr {max($a, $b)}]
        }
    }
}

# strips of a row by net. A band {y1 y2} inside the diffusion becomes a metal2 plate and one
# above it a metal3 track, while "bus" takes a strip down to its gate bus. The source rises to
# the ring from near the top of its strips, so plates must lie lower.
proc drains {device nets bands source} {
    set cy [dict get $device cy]
    set column [expr {[dict get $device w] / 2.0 - 0.06}]
    set upper [expr {$cy + $column - 0.2}]
    set spans {}
    set j 0
    foreach net $nets {
        set x [strip $device $j]
        incr j
        rect viali [expr {$x - 0.085}] [expr {$cy - $column}] [expr {$x + 0.085}] [expr {$cy + $column}]
        rect m1 [expr {$x - 0.115}] [expr {$cy - $column - 0.06}] [expr {$x + 0.115}] [expr {$cy + $column + 0.06}]
        if {$net eq $source} {
            via via1 $x $upper
            wire m2 [list $x $upper $x [dict get $device ringt]]
            via via1 $x [dict get $device ringt]
            continue
        }
        set band [dict get $bands $net]
        if {$band eq "bus"} {
            rect m1 [expr {$x - 0.115}] [dict get $device bottom] [expr {$x + 0.115}] $cy
            continue
        }
        lassign $band y1 y2
        set y [expr {($y1 + $y2) / 2.0}]
        if {$y2 < $cy + $column} {
            rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            dict lappend spans $net [list $x m2 0.2]
        } else {
            via via1 $x $upper
            wire m2 [list $x $upper $x $y]
            via via2 $x $y
            dict lappend spans $net [list $x m3 0.25]
        }
    }
    dict for {net list} $spans {
        lassign [dict get $bands $net] y1 y2
        lassign [lindex $list 0] x layer pad
        set xs [lmap item $list {lindex $item 0}]
        rect $layer [expr {[tcl::mathfunc::min {*}$xs] - $pad}] $y1 [expr {[tcl::mathfunc::max {*}$xs] + $pad}] $y2
    }
}

# metal3 tracks above a row's diffusion
proc track_y {device k} {
    expr {[dict get $device cy] + [dict get $device w] / 2.0 + 0.55 + 0.8 * $k}
}

proc track {device k} {
    set y [track_y $device $k]
    list [expr {$y - 0.25}] [expr {$y + 0.25}]
}

# strip nets of a mirror row, two fingers a slot, a lone last finger's dummy shorted to its drain
proc slots {order names source {lone ""}} {
    set nets [list $source $source]
    foreach slot $order {lappend nets [dict get $names $slot] $source}
    if {$lone ne ""} {
        lappend nets [dict get $names $lone] [dict get $names $lone]
    } else {
        lappend nets $source
    }
    return $nets
}

# small device in its own tap ring, tied on its sides so that wires cross its ends
proc cell {inst type w l x y {fingers 1} {flip 0}} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $inst w $w l $l nf $fingers guard 1 \
        set_x_to_guard 0.5 set_y_to_guard 1.0 viagb 0 viagt 0 viagl 100 viagr 100 viadrn 100 viasrc 100
    if {$flip} {
        select cell $inst
        upsidedown
        select clear
    }
    place $inst $x $y
    lassign [box_of $inst] x1 y1 x2 y2
    set device [dict create x $x y $y w $w fingers $fingers flip $flip \
        pitch [expr {$fingers == 1 ? $l + 0.29 : 0.48}] pad [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}] \
        left [expr {$x1 + 0.265}] right [expr {$x2 - 0.265}] bottom [expr {$y1 + 0.265}] top [expr {$y2 - 0.265}]]
    if {$fingers == 1} {
        pad_metal $device 0 top
        pad_metal $device 0 bottom
    } else {
        pad_metal $device 0
        pad_metal $device 1
    }
    return $device
}

proc cell_strip {device j} {
    expr {[dict get $device x] + ($j - [dict get $device fingers] / 2.0) * [dict get $device pitch]}
}

proc cell_finger {device k} {
    expr {[dict get $device x] + ($k + 0.5 - [dict get $device fingers] / 2.0) * [dict get $device pitch]}
}

# two short fingers have one pad each, the first at the bottom unless flipped
proc cell_pad {device k {side ""}} {
    if {$side eq ""} {
        set side [expr {($k == 0) != [dict get $device flip] ? "bottom" : "top"}]
    }
    expr {[dict get $device y] + ($side eq "top" ? 1 : -1) * [dict get $device pad]}
}

# strip to the ring's side
proc tie {device j side} {
    set x [cell_strip $device $j]
    set edge [dict get $device $side]
    set half [expr {min(0.25, [dict get $device w] / 2.0)}]
    set y [dict get $device y]
    rect m1 [expr {min($x, $edge) - 0.115}] [expr {$y - $half}] [expr {max($x, $edge) + 0.115}] [expr {$y + $half}]
}

proc strip_via {device j} {
    set x [cell_strip $device $j]
    set y [dict get $device y]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    return $x
}

# pad metal, long enough for a via
proc pad_metal {device k {side ""} {reach 0.175}} {
    set x [cell_finger $device $k]
    set y [cell_pad $device $k $side]
    set sign [expr {$y > [dict get $device y] ? 1 : -1}]
    rect m1 [expr {$x - 0.145}] [expr {min($y - $sign * 0.115, $y + $sign * $reach)}] \
        [expr {$x + 0.145}] [expr {max($y - $sign * 0.115, $y + $sign * $reach)}]
    return [list $x [expr {$y + $sign * ($reach - 0.19)}]]
}

proc pad_stack {device k {side ""}} {
    lassign [pad_metal $device $k $side 0.5] x y
    stack $x $y 1 4
    return [list $x $y]
}

proc segment {y x1 x2} {
    rect m3 [expr {min($x1, $x2) - 0.25}] [expr {$y - 0.25}] [expr {max($x1, $x2) + 0.25}] [expr {$y + 0.25}]
}

# input from a gap track
proc input {x y} {
    rect m1 [expr {$x - 0.75}] [expr {$y - 0.19}] [expr {$x + 0.145}] [expr {$y + 0.19}]
    stack [expr {$x - 0.55}] $y 1 3
    return [expr {$x - 0.55}]
}

# inverter, pmos over nmos
proc inverter {name x pw nw {l 0.15}} {
    global logic_n logic_p
    set n [cell xmn$name nfet $nw $l $x $logic_n]
    set p [cell xmp$name pfet $pw $l $x $logic_p]
    foreach device [list $n $p] {
        tie $device 0 left
        set out [strip_via $device 1]
    }
    wire m2 [list $out $logic_n $out $logic_p] 0.26
    rect m1 [expr {$x - 0.145}] [expr {[cell_pad $n 0 top] - 0.115}] [expr {$x + 0.145}] [expr {[cell_pad $p 0 bottom] + 0.115}]
    return [list $x $out $n $p]
}

# nor, series pmos over parallel nmos. The nmos is flipped so that the first input's pads face
# each other across the gap, and the second input's pads, facing out, are joined on metal4.
proc nor {name x pw nw joint} {
    global logic_n logic_p
    set n [cell xmn$name nfet $nw 0.15 $x $logic_n 2 1]
    set p [cell xmp$name pfet $pw 0.15 $x $logic_p 2]
    tie $p 0 left
    tie $n 0 left
    tie $n 2 right
    set out [strip_via $p 2]
    strip_via $n 1
    wire m2 [list $out $logic_p $out $joint $x $joint $x $logic_n] 0.26
    set a [cell_finger $p 0]
    rect m1 [expr {$a - 0.145}] [expr {[cell_pad $n 0] - 0.115}] [expr {$a + 0.145}] [expr {[cell_pad $p 0] + 0.115}]
    lassign [pad_stack $p 1] b high
    lassign [pad_stack $n 1] b low
    riser $b $low $high
    return [list $a $out $n $p $b $low]
}

proc box_of {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

# manhattan path
proc wire {layer points {width 0.3}} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {via via$level $x $y}
}

# metal4 riser
proc riser {x y1 y2} {
    rect m4 [expr {$x - 0.25}] [expr {min($y1, $y2)}] [expr {$x + 0.25}] [expr {max($y1, $y2)}]
}


# supply ring
supply_ring $width $height $ring

# gate rows
lassign [inverter i 9.6 1 0.5] pd_in pdb_out n1 p1
lassign [nor o 12.8 4 1 $t1] pd_nor offb_out n2 p2 gs_x gs_low
lassign [inverter o3 15.7 2 1] offb_in off_out n3 p3
set reset [cell xmrst nfet 2 0.15 18.3 $logic_n]
lassign [inverter 6 21.0 0.42 0.42 1.0] vt_in x1_out n4 p4
lassign [inverter 7 23.9 1 0.5] x1_in x2_out n5 p5
lassign [nor 8 26.6 2 0.5 $t0] off_nor en_out n6 p6 x2_x
lassign [inverter 10 29.4 1 0.5] en_in enb_out n7 p7
set mlow [cell xmlow nfet 1 0.15 32.0 $logic_n]
rect nwell 8.2 [expr {$logic_p - 3.75}] 30.8 [expr {$amp_y - 3.7}]

# gap tracks
segment $t0 8.4 [input $pd_nor $t0]
input $pd_in $t0
foreach {out in y} [list $x1_out $x1_in $t0 $en_out $en_in $t0 $offb_out $offb_in $t1 $off_out $off_nor $t2] {
    via via2 $out $y
    segment $y $out [input $in $y]
}
via via2 $x2_out $t1
segment $t1 $x2_out $x2_x
via via3 $x2_x $t1
set gate [cell_finger $reset 0]
rect m1 [expr {$gate - 0.145}] [cell_pad $reset 0 top] [expr {$gate + 0.145}] $t2
input $gate $t2
tie $reset 0 left
set drain [strip_via $reset 1]
wire m2 [list $drain $logic_n $drain $t3]
via via2 $drain $t3
segment $t3 $drain [input $vt_in $t3]

# gate rows' supplies
foreach device [list $n1 $n2 $n3 $reset $n4 $n5 $n6 $n7 $mlow] {
    set x [dict get $device left]
    rect m1 [expr {$x - 0.115}] [expr {$ring - 0.1}] [expr {$x + 0.115}] [expr {[dict get $device bottom] + 0.3}]
}
set previous 4.0
foreach device [list $p1 $p2 $p3 $p4 $p5 $p6 $p7] {
    bridge $previous [dict get $device left] $logic_p
    set previous [dict get $device right]
}
stack 4.0 $logic_p 1 4

# low-gain switch
tie $mlow 0 left
set drain [strip_via $mlow 1]
wire m2 [list $drain $logic_n $drain 19.0 $g1r_x 19.0]
lassign [pad_stack $mlow 0 bottom] x y
wire m4 [list $gs_x 2.0 $x 2.0 $x $y] 0.5

# bottom pins
pin VDD m4 0.5 0 4.5 1.0
rect m4 1.0 0 4.5 [expr {$pmirror_y + 0.5}]
pin PD m4 7.9 0 8.9 1.0
riser 8.4 0 $t0
via via3 8.4 $t0
pin GS m4 [expr {$gs_x - 0.5}] 0 [expr {$gs_x + 0.5}] 1.0
riser $gs_x 0 $gs_low
pin VSS m4 33.5 0 37.5 1.5
rect m3 33.5 0 37.5 1.5
rect via2 33.6 0.2 37.4 1.3
rect via3 33.6 0.2 37.4 1.3

# amplifier loads, interleaved by pairs
set guard_y 1.0
set band [list [expr {$amp_y - 0.4}] $amp_y]
set loads_p [mos xloadp pfet 0.5 4.0 34 16.9 $amp_y]
gates $loads_p {bottom} 0.5
set load_order {a b b a a b b a a b b a a b b a}
centred $load_order {a b}
drains $loads_p [slots $load_order {a mirror b trim} VDD] [dict create mirror bus trim $band] VDD

# trim device
set trimmer [mos xtrim pfet 0.5 4.0 26 44.5 $amp_y]
gates $trimmer {bottom} 0.5
drains $trimmer [slots [lrepeat 12 g] {g g1r} VDD] [dict create g1r $band] VDD
rect nwell [dict get $loads_p ringr] [expr {$amp_y - 3.75}] [dict get $trimmer ringl] [expr {$amp_y + 3.75}]

# sense and target loads, interleaved target, sense, target
set loads [units xload 1p41 1.41 26 27.0 $loads_y]
tie_dummies $loads
join_heads $loads 1 2 top

# target's jumps below, sense's above and below
for {set first 1} {$first < 24} {incr first 3} {
    hop $loads $first [expr {$first + 2}] bottom 0.5
    if {$first < 22} {join_heads $loads [expr {$first + 2}] [expr {$first + 3}] top}
}
foreach {first side depth} {2 bottom 1.5 5 top 1.3 8 bottom 1.5 11 top 1.3 14 bottom 1.5 17 top 1.3 20 bottom 1.5} {
    hop $loads $first [expr {$first + 3}] $side $depth
}
lassign [tap $loads 1 top 1.3] x y
wire m2 [list $x $y 3.5 $y]
stack 3.5 $y 2 4
lassign [tap $loads 23 top 1.3] sense_x sense_y
lassign [tap $loads 24 top 0.3] target_x target_y

# input pair as sense, target, target, sense, dummies on trim
set guard_y 1.2
set pair [mos xpair nfet 1.0 2.5 6 59.0 $loads_y]
set bands {}
foreach net {trim tail mirror} offset {-0.7 -0.1 0.5} {
    dict set bands $net [list [expr {$loads_y + $offset - 0.2}] [expr {$loads_y + $offset + 0.2}]]
}
drains $pair {trim trim tail mirror tail trim trim} $bands ""
set bottom [dict get $pair bottom]
set top [dict get $pair top]
rect m1 [expr {[finger $pair 2] - 0.145}] [expr {$bottom - 0.115}] [expr {[finger $pair 3] + 0.145}] [expr {$bottom + 0.115}]
foreach k {1 4} {via via1 [finger $pair $k] [expr {$top + 0.1}]}
rect m2 [expr {[finger $pair 1] - 0.19}] [expr {$top - 0.09}] [expr {[finger $pair 4] + 0.19}] [expr {$top + 0.29}]
foreach {k j} {0 0 5 6} {
    set x [strip $pair $j]
    set f [finger $pair $k]
    rect m1 [expr {min($x, $f) - 0.145}] [expr {$bottom - 0.115}] [expr {max($x, $f) + 0.145}] [expr {$bottom + 0.115}]
    rect m1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] $loads_y
}

# replica and sense fingers, dummies on their drains. The bus has one pad, so it gets a full
# via and a bar to the replica's drains.
set guard_y 1.0
set fingers [mos xfingers nfet 0.15 5.0 4 67.0 $loads_y]
gates $fingers {bottom} 0.5
set pad [dict get $fingers bottom]
rect via1 [expr {[finger $fingers 2] - 0.13}] [expr {$pad - 0.7}] [expr {[finger $fingers 2] + 0.13}] [expr {$pad - 0.2}]
rect m1 [expr {[strip $fingers 0] - 0.115}] [expr {$pad - 0.115}] [expr {[finger $fingers 2] + 0.145}] [expr {$pad + 0.115}]
drains $fingers {g1r g1r VSS sense sense} [dict create g1r bus sense [list [expr {$loads_y - 1.0}] [expr {$loads_y - 0.6}]]] VSS

# nmos mirror centred on xmnin, xtarget's odd finger last
set guard_y 1.8
set nmirror [mos xnmirror nfet 2.0 1.0 35 44.0 $nmirror_y]
gates $nmirror {bottom} 0.5
set nmirror_order {p t n p l t n i i t n t n p p l}
centred $nmirror_order {i n p}
centred [concat $nmirror_order t] {t} 0.5
drains $nmirror [slots $nmirror_order {i IREF p pb n VBP t target l tail} VSS t] \
    [dict create IREF bus target [track $nmirror 0] tail [track $nmirror 1] VBP [track $nmirror 2] pb [track $nmirror 3]] VSS

# pmos mirror, symmetric
set pmirror [mos xpmirror pfet 1.0 1.0 58 44.0 $pmirror_y]
gates $pmirror {bottom} 0.5
set half {5 b x 1 5 b x 1 5 b x 1 5 b}
centred [concat $half [lreverse $half]] {b 1 5 x}
drains $pmirror [slots [concat $half [lreverse $half]] {b pb 1 g1r 5 VBN x G2} VDD] \
    [dict create pb bus VBN [track $pmirror 0] G2 [track $pmirror 1] g1r [track $pmirror 2]] VDD

# r2, rbyp, rt and rb2 as rb units
set rb [units xrb 0p35 0.35 81 50.0 $rb_y]
tie_dummies $rb
chain $rb 1 4 bottom
chain $rb 5 76 bottom
chain $rb 77 79 top

# mims
mim xct 57.2 2.3 0 22 22
mim xtrimcap 82.5 2.3 0 20 20


# target to the pair and mirror
set target_up 53.0
set a_y [expr {[dict get $pair bottom] - 0.1}]
via via1 59.0 $a_y
wire m2 [list $target_x $target_y $target_up $target_y]
wire m2 [list 59.0 $a_y $target_up $a_y]
foreach y [list $target_y $a_y [track_y $nmirror 0]] {via via2 $target_up $y}
wire m3 [list $target_up $a_y $target_up [track_y $nmirror 0]]

# sense to the pair and finger
set b_y [expr {[dict get $pair top] + 0.1}]
wire m2 [list $sense_x $sense_y [finger $pair 1] $sense_y [finger $pair 1] $b_y]
wire m2 [list 61.1 $b_y 66.3 $b_y 66.3 [expr {$loads_y - 0.8}] 67.4 [expr {$loads_y - 0.8}]]

# tail down to the pair
set tail_x 62.6
set tail_y [expr {$loads_y - 0.1}]
via via3 $tail_x [track_y $nmirror 1]
wire m4 [list $tail_x $tail_y $tail_x [track_y $nmirror 1]] 0.5
stack $tail_x $tail_y 2 4
wire m2 [list [strip $pair 4] $tail_y $tail_x $tail_y] 0.4

# mirror over the loads
set mirror_x 30.5
set mirror_y [expr {$loads_y + 0.5}]
set strap_y [expr {[dict get $loads_p bottom] - 0.45}]
wire m2 [list [strip $pair 3] $mirror_y $mirror_x $mirror_y]
wire m2 [list [finger $loads_p 32] $strap_y $mirror_x $strap_y] 0.56
stack $mirror_x $mirror_y 2 4
stack $mirror_x $strap_y 2 4
riser $mirror_x $strap_y $mirror_y

# trim to loads, trim device and capacitor
set trim_x 32.2
set trim_y [expr {$loads_y - 0.7}]
set band_y [expr {$amp_y - 0.2}]
wire m2 [list [strip $pair 0] $trim_y $trim_x $trim_y] 0.4
wire m2 [list [strip $loads_p 30] $band_y $trim_x $band_y] 0.4
wire m2 [list $trim_x $strap_y [finger $trimmer 1] $strap_y] 0.56
foreach y [list $trim_y $band_y $strap_y] {stack $trim_x $y 2 4}
riser $trim_x $strap_y $trim_y
stack 55.2 $trim_y 2 4
wire m4 [list 55.2 $trim_y 55.2 26.2 96.5 26.2] 0.5
riser 92.75 26.2 22.0

# g1r to the fingers
set g1r_y 30.0
set pad [dict get $fingers bottom]
wire m2 [list [strip $trimmer 24] $band_y $g1r_x $band_y $g1r_x $g1r_y 68.6 $g1r_y 68.6 32.3] 0.4
wire m2 [list $g1r_x 19.0 $g1r_x $band_y] 0.4
rect m2 [finger $fingers 2] [expr {$pad - 0.73}] 68.6 [expr {$pad - 0.17}]
stack 68.6 32.3 2 4
via via3 68.6 [track_y $pmirror 2]
wire m4 [list 68.6 32.3 68.6 [track_y $pmirror 2]] 0.5

# pb up to the pmos mirror
set y [expr {[dict get $pmirror bottom] - 0.45}]
wire m3 [list 44.0 [track_y $nmirror 3] 44.0 $y]
via via2 44.0 $y

# rows' supplies
bridge 1.4 [dict get $nmirror ringl] $nmirror_y
bridge 1.4 [expr {[lindex [box_of xload] 0] + 0.265}] $loads_y
bridge [expr {[lindex [box_of xload] 2] - 0.265}] [dict get $pair ringl] $loads_y
bridge [dict get $pair ringr] [dict get $fingers ringl] $loads_y
bridge [dict get $loads_p ringr] [dict get $trimmer ringl] $amp_y
stack [dict get $loads_p ringl] $amp_y 1 4
stack [dict get $pmirror ringl] $pmirror_y 1 4
wire m4 [list 4.25 $pmirror_y [dict get $pmirror ringl] $pmirror_y] 0.5
foreach x [list [expr {[lindex [box_of xrb] 0] + 0.265}] [expr {[lindex [box_of xrb] 2] - 0.265}]] {
    rect m1 [expr {$x - 0.115}] [expr {$rb_y + 5.5}] [expr {$x + 0.115}] [expr {$height - $ring + 0.1}]
}

# rb row's left end: g1r, g1 and vt
set low [expr {$rb_y - 4.7}]
set x [expr {[head_x $rb 0] + 0.1}]
via via1 [head_x $rb 1] $low
wire m3 [list $x [track_y $pmirror 2] $x $low]
via via2 $x $low
lassign [tap $rb 4 top 0.3] x y
stack $x $y 2 4
riser $x $y $height
pin G1 m4 [expr {$x - 0.5}] [expr {$height - 1.0}] [expr {$x + 0.5}] $height
lassign [tap $rb 5 bottom 0.3] x y
stack $x $y 2 4
riser $x $t3 $y
via via3 $x $t3
segment $t3 [cell_strip $reset 1] $x


# bypass switch by g1, between its dummies
set switch_y 59.5
set md1b [cell xmd1b nfet 2 0.15 9.4 $switch_y]
set ms1 [cell xms1 nfet 4 0.15 11.8 $switch_y]
set md1a [cell xmd1a nfet 2 0.15 14.2 $switch_y]
set mpd5 [cell xmpd5 nfet 0.5 0.15 8.4 66.3]
bridge 1.4 [dict get $md1b left] $switch_y
bridge [dict get $md1b right] [dict get $ms1 left] $switch_y
bridge [dict get $ms1 right] [dict get $md1a left] $switch_y
bridge 1.4 [dict get $mpd5 left] [dict get $mpd5 y]
tie $mpd5 0 left

# g1r to the switch
foreach j {0 1} {strip_via $md1b $j}
set x [cell_strip $md1b 0]
wire m2 [list [strip_via $ms1 0] $switch_y $x $switch_y $x $low [head_x $rb 1] $low]

# byp1 to the bypass unit
set x [strip_via $ms1 1]
set y [lindex [tap $rb 4 bottom 1.9] 1]
wire m2 [list $x $switch_y $x 60.2] 0.26
via via2 $x 60.2
via via2 [head_x $rb 4] $y
wire m3 [list $x 60.2 [head_x $rb 4] 60.2 [head_x $rb 4] $y]

# g1 to dummy and pull-down
set g1_y 65.9
tap $rb 3 top [expr {5.05 - ($g1_y - $rb_y)}]
set drain [strip_via $mpd5 1]
wire m2 [list [head_x $rb 3] $g1_y $drain $g1_y $drain [dict get $mpd5 y]]
set x [strip_via $md1a 1]
wire m2 [list [strip_via $md1a 0] $switch_y $x $switch_y $x $g1_y]

# pd to the pull-down
lassign [pad_stack $mpd5 0 top] x y
riser 8.4 $t0 $y

# en and enb over the rb row
set en_x 27.7
set enb_x 29.62
set enb_y 63.3
lassign [pad_metal $ms1 0 top 0.5] x en_y
stack $x $en_y 1 3
segment $en_y $x $en_x
via via3 $en_x $en_y
lassign [pad_metal $md1b 0 top 0.5] x y
stack $x $y 1 3
wire m3 [list $x $y $x $enb_y]
lassign [pad_stack $md1a 0 bottom] x y
riser $x $y $enb_y
via via3 $x $enb_y
segment $enb_y [cell_finger $md1b 0] $enb_x
via via3 $enb_x $enb_y


# gate outputs to the right side. The leftmost riser takes the highest track, so that no riser
# crosses a track.
set columns {}
foreach {net x track column} {pdb 9.82 31.1 87.0 pd 10.6 30.3 88.6 offb 14.2 29.5 90.2 off 15.92 28.7 91.8 en 27.7 27.9 93.4 enb 29.62 27.1 95.0} {
    dict set columns $net $track
    segment $track $x $column
    via via3 $column $track
}
foreach x [list $pdb_out $enb_out] {via via2 $x 11.2}
foreach {x y1 y2} [list $pdb_out 11.2 31.1 10.6 $t0 30.3 14.2 $t1 29.5 $off_out $t2 28.7 $en_x $t0 27.9 $enb_out 11.2 27.1] {
    wire m3 [list $x $y1 $x $y2]
}
foreach {x y1 y2} [list $en_x 27.9 $en_y $enb_x 27.1 $enb_y] {
    via via3 $x $y1
    riser $x $y1 $y2
}

# iref's pull-down and pin
set mpd1 [cell xmpd1 nfet 0.5 0.15 88.6 38.0]
bridge [dict get $mpd1 right] [expr {$width - $ring + 0.1}] 38.0
tie $mpd1 0 left
lassign [pad_stack $mpd1 0 bottom] x y
riser $x 30.3 $y
set strap [expr {[dict get $nmirror bottom] - 0.45}]
wire m2 [list [strip_via $mpd1 1] 38.0 [cell_strip $mpd1 1] $strap]
wire m2 [list 80.28 $strap 103.42 $strap] 0.56
via via2 103.5 $strap
rect m3 103.25 [expr {$strap - 0.25}] $width [expr {$strap + 0.25}]
via via3 105.5 $strap
pin IREF m4 105.0 [expr {$strap - 0.5}] $width [expr {$strap + 0.5}]

# pull-ups and vbp's replica
set pullup_y 50.5
set mpd2 [cell xmpd2 pfet 0.5 0.15 87.0 $pullup_y]
set mpd3 [cell xmpd3 pfet 1 0.15 90.2 $pullup_y]
set trimoff [cell xtrimoff pfet 0.5 0.15 96.5 $pullup_y]
set m3r [cell xm3r pfet 2.16 0.25 100.0 $pullup_y]
rect nwell 85.9 47.7 101.2 53.3
set previous [dict get $pmirror ringr]
foreach device [list $mpd2 $mpd3 $trimoff $m3r] {
    tie $device 0 left
    bridge $previous [dict get $device left] 51.4
    set previous [dict get $device right]
}

# pb and pdb to their pull-up
set bus [expr {[dict get $pmirror bottom] - 0.45}]
wire m2 [list 79.28 $bus [expr {[strip_via $mpd2 1] - 0.15}] $bus] 0.56
lassign [pad_stack $mpd2 0 top] x y
riser $x 31.1 $y

# offb to pull-ups and rt
lassign [pad_stack $mpd3 0 bottom] x y
riser $x 29.5 $y
lassign [pad_metal $trimoff 0 bottom 0.5] x1 y1
via via1 $x1 $y1
wire m2 [list $x $y $x $y1 $x1 $y1]
lassign [tap $rb 76 bottom 0.3] x y
stack $x $y 2 4
riser $x 29.5 $y
via via3 $x 29.5

# trim to its pull-up
set drain [strip_via $trimoff 1]
stack $drain $pullup_y 2 4
riser $drain 26.2 $pullup_y

# vbp to replica, pull-up and pin
set vbp_x 103.0
set vbp_y 51.5
wire m3 [list 58.25 [track_y $nmirror 2] $vbp_x [track_y $nmirror 2] $vbp_x $vbp_y]
stack $vbp_x $vbp_y 2 4
riser $vbp_x $vbp_y $height
pin VBP m4 [expr {$vbp_x - 0.5}] [expr {$height - 1.0}] [expr {$vbp_x + 0.5}] $height
set drain [strip_via $mpd3 1]
wire m2 [list $drain $pullup_y $drain $vbp_y $vbp_x $vbp_y]
set drain [strip_via $m3r 1]
wire m2 [list $drain $pullup_y $drain $vbp_y] 0.26
set pad [cell_pad $m3r 0 bottom]
rect m1 [expr {[cell_finger $m3r 0] - 0.145}] [expr {$pad - 0.115}] [expr {$drain + 0.115}] [expr {$pad + 0.115}]
rect m1 [expr {$drain - 0.115}] $pad [expr {$drain + 0.115}] $pullup_y

# trim capacitor's plate to vdd
riser 104.1 3.25 49.0
stack 104.1 49.0 2 4
wire m2 [list 104.1 49.0 [dict get $m3r right] 49.0]
via via1 [dict get $m3r right] 49.0

# pull-downs and m5's replica
set pulldown_y 58.5
set mpd6 [cell xmpd6 nfet 0.5 0.15 91.8 $pulldown_y]
set mpd4 [cell xmpd4 nfet 1 0.15 94.4 $pulldown_y]
set m5r [cell xm5r nfet 1 0.3 97.3 $pulldown_y]
set previous [dict get $mpd6 left]
foreach device [list $mpd6 $mpd4 $m5r] {
    tie $device 0 left
    bridge $previous [dict get $device left] $pulldown_y
    set previous [dict get $device right]
}
bridge $previous [expr {$width - $ring + 0.1}] $pulldown_y
lassign [pad_stack $mpd6 0 bottom] x y
riser $x 28.7 $y
lassign [pad_metal $mpd4 0 bottom 0.5] x1 y1
via via1 $x1 $y1
wire m2 [list $x $y $x $y1 $x1 $y1]

# vbn to replica, pull-down and pin
set vbn_x 98.5
wire m3 [list 78.15 [track_y $pmirror 0] $vbn_x [track_y $pmirror 0] $vbn_x 60.0]
via via2 $vbn_x $pulldown_y
via via3 $vbn_x 60.0
riser $vbn_x 60.0 $height
pin VBN m4 [expr {$vbn_x - 0.5}] [expr {$height - 1.0}] [expr {$vbn_x + 0.5}] $height
wire m2 [list [strip_via $mpd4 1] $pulldown_y $vbn_x $pulldown_y]
set drain [strip_via $m5r 1]
set pad [cell_pad $m5r 0 top]
rect m1 [expr {[cell_finger $m5r 0] - 0.145}] [expr {$pad - 0.115}] [expr {$drain + 0.115}] [expr {$pad + 0.115}]
rect m1 [expr {$drain - 0.115}] $pulldown_y [expr {$drain + 0.115}] $pad

# second bypass switch between its dummies
set switch_y 64.9
set md2b [cell xmd2b nfet 2 0.15 86.8 $switch_y]
set ms2 [cell xms2 nfet 4 0.15 89.2 $switch_y]
set md2a [cell xmd2a nfet 2 0.15 91.6 $switch_y]
foreach device [list $md2b $ms2 $md2a] {
    set x [dict get $device left]
    rect m1 [expr {$x - 0.115}] [expr {[dict get $device top] - 0.3}] [expr {$x + 0.115}] [expr {$height - $ring + 0.1}]
}

# vs4 to the switch
set vs4_y 66.0
tap $rb 77 top [expr {5.05 - ($vs4_y - $rb_y)}]
rect m2 [head_x $rb 77] [expr {$vs4_y - 0.15}] [cell_strip $ms2 0] [expr {$vs4_y + 0.15}]
foreach x [list [strip_via $md2b 0] [strip_via $md2b 1] [strip_via $ms2 0]] {
    wire m2 [list $x $switch_y $x $vs4_y] 0.26
}
stack 86.3 $vs4_y 2 4
riser 86.3 $vs4_y $height
pin VS4 m4 85.8 [expr {$height - 1.0}] 86.8 $height

# g2 to switch and pull-down
set g2_x 84.5
set g2_y 63.9
wire m3 [list 70.15 [track_y $pmirror 1] $g2_x [track_y $pmirror 1] $g2_x $g2_y]
lassign [tap $rb 79 bottom 1.0] x y
wire m2 [list $x $y $g2_x $y]
via via2 $g2_x $y
via via2 $g2_x $g2_y
wire m2 [list $g2_x $g2_y 92.6 $g2_y]
set drain [strip_via $mpd6 1]
wire m2 [list $drain $pulldown_y $drain 62.0 92.6 62.0 92.6 $g2_y]
foreach x [list [strip_via $ms2 1] [strip_via $md2a 0] [strip_via $md2a 1]] {
    wire m2 [list $x $g2_y $x $switch_y] 0.26
}
wire m2 [list 90.5 $g2_y 90.5 64.6]
stack 90.5 64.6 2 4
riser 90.5 64.6 $height
pin G2 m4 90.0 [expr {$height - 1.0}] 91.0 $height

# en and enb to the switch
set en_y 62.3
set enb_y 63.3
foreach {x y1 y2} [list 93.4 [dict get $columns en] $en_y 95.0 [dict get $columns enb] $enb_y] {
    riser $x $y1 $y2
    via via3 $x $y2
}
lassign [pad_metal $ms2 0 bottom 0.5] x y
stack $x $y 1 3
segment $en_y $x 93.4
foreach device [list $md2b $md2a] {
    lassign [pad_metal $device 0 bottom 0.5] x y
    stack $x $y 1 3
}
segment $enb_y [cell_finger $md2b 0] 95.0

# vt to ct, ct to the ring
wire m4 [list [head_x $rb 5] 19.0 57.65 19.0] 0.5
rect m3 60.0 0.3 62.0 2.5
rect via2 60.1 0.4 61.9 1.3

# inner nets named for the benches
foreach {name layer x y} [list trim m4 55.2 26.75 g1r m2 60.0 $g1r_y sense m2 52.0 $sense_y \
        target m2 51.0 $target_y mirror m2 40.0 $mirror_y byp1 m2 16.0 60.4 tail m4 $tail_x 40.0 \
        pb m3 44.0 48.6 vt m4 40.0 19.0 en m3 50.0 27.9 enb m3 50.0 27.1 off m3 50.0 28.7 \
        offb m3 50.0 29.5 pdb m3 50.0 31.1] {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
}

save_cell bowvane_bias
quit -noprompt
