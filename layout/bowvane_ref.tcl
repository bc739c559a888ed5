# pmos mirror: 4.25 um fingers, drains in this order (a xmpa, b xmpb, l xlift, o xmpo)
set mirror_finger 4.25
set mirror_order abablababoaabalbabalaabablabaaobabalbaba

# pair row: 1x units (a), k units (b) and dummies (d), one finger of m1 each
set pair_order dbbabbbbabbd

# rb row: rb units (r), xdrop units (x) and dummies (d)
set resistor_order drrrrrrrrrrxxd

set width 113.0
set height 28.5
set ring 1.5
set band_y 20.6
set low_y 12.4

source layout/common.tcl
centred [split $mirror_order ""] {a b l o} 0.15
centred [split $pair_order ""] {a b d}
centred [split $resistor_order ""] {r} 1.0
open_cell bowvane_ref


# via1 on a strip, or on a gate pad (wide)
proc via1_at {x y {wide 0}} {
    if {$wide} {set dx 0.16; set dy 0.13} else {set dx 0.13; set dy 0.16}
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# up to metal3
proc up {x y} {
    via1_at $x $y
    via via2 $x $y
}

# strip contact onto a plate band
proc on_band {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

# metal3 and metal4 down to a metal2 plate
proc stack {x1 y1 x2 y2} {
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m3 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m4 $x1 $y1 $x2 $y2
}

# wires about a centre line
proc hline {layer x1 x2 y {half 0.13}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.13}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# small device with a full ring; returns its strips and ring
proc small {inst type w l nf cx cy} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $inst w $w l $l nf $nf \
        guard 1 viagb 100 viagt 100 viagl 60 viagr 60
    place $inst $cx $cy
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    select clear
    if {$nf == 1} {set pitch [expr {$l + 0.29}]} else {set pitch [expr {max($l, 0.19) + 0.29}]}
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [expr {$cx + ($j - $nf / 2.0) * $pitch}]
    }
    if {$type eq "pfet"} {set polycont 0.32} else {set polycont 0.275}
    return [dict create strips $strips pad [expr {$w / 2.0 + $polycont}] cx $cx cy $cy \
        ringl [expr {$x1 + 0.265}] ringr [expr {$x2 - 0.265}] ringb [expr {$y1 + 0.265}] ringt [expr {$y2 - 0.265}]]
}

proc pick {device j} {lindex [dict get $device strips] $j}

# via1 on a gate pad, nudged outward clear of the strips; returns its height
proc gate_via {device x side} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set y [expr {[dict get $device cy] + $sign * ([dict get $device pad] + 0.05)}]
    via1_at $x $y 1
    return $y
}

# metal1 for the minimum area of a pad left unused
proc pad_fill {device x side} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set pad [expr {[dict get $device cy] + $sign * [dict get $device pad]}]
    set a [expr {$pad - $sign * 0.115}]
    set b [expr {$pad + $sign * 0.175}]
    rect m1 [expr {$x - 0.145}] [expr {min($a, $b)}] [expr {$x + 0.145}] [expr {max($a, $b)}]
}

# a strip tied to the ring beside it
proc to_ring {device j side} {
    set x [pick $device $j]
    set y [dict get $device cy]
    hline m1 $x [dict get $device ring$side] $y 0.1
}


# supply ring
supply_ring $width $height $ring
set vssx 20.0
stack $vssx 0.1 [expr {$vssx + 4.0}] 1.4
pin VSS m4 $vssx 0 [expr {$vssx + 4.0}] 1.4


# pmos mirror along the bottom, one row
set guard_y 1.2
set mirror [mos xmir pfet 1.0 $mirror_finger [expr {[string length $mirror_order] * 2 + 2}] \
    [expr {$width / 2.0}] 6.7]
gates $mirror {top} 0.5
set cy [dict get $mirror cy]
set edge [expr {$mirror_finger / 2.0}]
set column [expr {$edge - 0.06}]
set last [dict get $mirror fingers]

# drains and sources on five plates, pg on top next to the gate strap
set bands {b {1.35 1.85} l {0.55 1.05} s {-0.25 0.25} a {-1.05 -0.55} o {-1.85 -1.35}}
dict for {net band} $bands {
    lassign $band y1 y2
    dict set mirror_y $net [expr {$cy + ($y1 + $y2) / 2.0}]
}
for {set j 0} {$j <= $last} {incr j} {
    set x [strip $mirror $j]
    rect viali [expr {$x - 0.085}] [expr {$cy - $column}] [expr {$x + 0.085}] [expr {$cy + $column}]
    rect m1 [expr {$x - 0.115}] [expr {$cy - $edge}] [expr {$x + 0.115}] [expr {$cy + $edge}]
    if {$j % 2 == 1 || $j == 0 || $j == $last} {
        set net s
    } else {
        set net [string index $mirror_order [expr {$j / 2 - 1}]]
    }
    lassign [dict get $bands $net] y1 y2
    on_band $x [expr {$cy + $y1}] [expr {$cy + $y2}]
}
set left [expr {[strip $mirror 0] - 0.16}]
set right [expr {[strip $mirror $last] + 0.16}]
foreach net {b l a o} {
    lassign [dict get $bands $net] y1 y2
    rect m2 $left [expr {$cy + $y1}] $right [expr {$cy + $y2}]
}

# sources to the ring's sides
lassign [dict get $bands s] y1 y2
rect m2 [expr {[dict get $mirror ringl] - 0.3}] [expr {$cy + $y1}] [expr {[dict get $mirror ringr] + 0.3}] [expr {$cy + $y2}]
foreach x [list [dict get $mirror ringl] [dict get $mirror ringr]] {
    rect m1 [expr {$x - 0.3}] [dict get $mirror ringb] [expr {$x + 0.3}] [dict get $mirror ringt]
    on_band $x [expr {$cy + $y1}] [expr {$cy + $y2}]
}

# gate strap down to pg
set x [expr {[dict get $mirror ringr] - 4.0}]
rect m3 [expr {$x - 0.25}] [expr {$cy + 1.35}] [expr {$x + 0.25}] [expr {[dict get $mirror top] + 0.71}]
drop [expr {$x - 0.25}] [expr {$cy + 1.35}] [expr {$x + 0.25}] [expr {$cy + 1.85}]
drop [expr {$x - 0.25}] [expr {[dict get $mirror top] + 0.19}] [expr {$x + 0.25}] [expr {[dict get $mirror top] + 0.71}]

# iref out on the left edge
lassign [dict get $bands o] y1 y2
rect m2 1.9 [expr {$cy + $y1}] $left [expr {$cy + $y2}]
rect via2 2.0 [expr {$cy + $y1 + 0.1}] 2.9 [expr {$cy + $y2 - 0.1}]
rect m3 1.9 [expr {$cy + $y1}] 3.0 [expr {$cy + $y2}]
rect via3 2.0 [expr {$cy + $y1 + 0.09}] 2.9 [expr {$cy + $y2 - 0.09}]
rect m4 1.9 [expr {$cy + $y1}] 3.0 [expr {$cy + $y2}]
pin IREF m4 0 [expr {$cy + $y1 - 0.25}] 3.0 [expr {$cy + $y2 + 0.25}]

# vdd rail on the ring's lower side
set ringb [dict get $mirror ringb]
foreach layer {m1 m2} {
    rect $layer [dict get $mirror ringl] [expr {$ringb - 0.6}] [dict get $mirror ringr] [expr {$ringb + 0.3}]
}
rect via1 [expr {[dict get $mirror ringl] + 0.1}] [expr {$ringb - 0.5}] [expr {[dict get $mirror ringr] - 0.1}] [expr {$ringb + 0.2}]
set vddx 30.0
stack $vddx [expr {$ringb - 0.6}] [expr {$vddx + 4.0}] [expr {$ringb + 0.3}]
rect m4 $vddx 1.0 [expr {$vddx + 4.0}] [expr {$ringb + 0.3}]
pin VDD m4 $vddx 0 [expr {$vddx + 4.0}] 1.0


# start-up pull-up, four series fingers from su on the left to vdd on the right
set chain [small xmsp pfet 0.42 20 4 68.1 $low_y]
to_ring $chain 4 r
set chain_gate [expr {$low_y + [dict get $chain pad]}]
hline m1 [expr {[pick $chain 0] + 0.2}] [expr {[pick $chain 4] - 0.2}] $chain_gate 0.115

# power-down pmos beside it, sources on the left
set xmpi [small xmpi pfet 1 0.15 1 4.0 $low_y]
set xmpd1 [small xmpd1 pfet 0.5 0.15 1 8.0 $low_y]
set xmsr [small xmsr pfet 0.42 0.15 1 12.0 $low_y]
foreach device [list $xmpi $xmpd1 $xmsr $chain] {
    if {$device ne $chain} {to_ring $device 0 l}
    set x [expr {[dict get $device ringl] + 1.0}]
    rect m1 [expr {$x - 0.3}] [expr {[dict get $mirror ringt] - 0.1}] [expr {$x + 0.3}] [expr {[dict get $device ringb] + 0.1}]
}
rect nwell [dict get $mirror ringl] [expr {[dict get $mirror ringt] - 0.5}] [dict get $mirror ringr] 13.9


# nmos row
set xmsw [mos xmsw nfet 0.15 4.0 22 27.8 $band_y]
gates $xmsw {top} 0.4
set swbands [plates $xmsw {*}[edge_bands $xmsw bottom 0.6 1.2 0.2] {} {l r}]

set xmca [mos xmca nfet 0.15 5.0 6 66.3 $band_y]
gates $xmca {bottom} 0.4
plates $xmca {{1.6 2.3}} {{-1.0 -0.4}} {inner} {}
set xmcb [mos xmcb nfet 0.15 5.0 34 79.6 $band_y]
gates $xmcb {bottom} 0.4
plates $xmcb {{1.6 2.3}} {{-2.2 -1.6}} {inner} {}
set xlevel [mos xlevel nfet 0.15 5.0 10 93.85 $band_y]
gates $xlevel {top} 0.4
plates $xlevel {{-2.2 -1.6}} {{1.6 2.3}} {} {}

foreach device [list $xmsw $xmca $xmcb $xlevel] {
    set x [dict get $device cx]
    rect m1 [expr {$x - 1.0}] [expr {[dict get $device ringt] - 0.1}] [expr {$x + 1.0}] [expr {$height - $ring + 0.1}]
}

# rb row; the generator spaces its units 0.83 um apart
set resx 41.7
set pitch 0.83
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xres w 0.35 l 6 nx [string length $resistor_order] \
    viagb 100 viagt 100 viagl 80 viagr 80
place xres $resx $band_y
set count [string length $resistor_order]
set top [expr {$band_y + 5.645}]
rect m1 [expr {$resx - 1.0}] [expr {$top - 0.1}] [expr {$resx + 1.0}] [expr {$height - $ring + 0.1}]
set heads {}
for {set i 0} {$i < $count} {incr i} {
    set x [expr {$resx + ($i - ($count - 1) / 2.0) * $pitch}]
    set unit [string index $resistor_order $i]
    dict lappend heads $unit $x
    if {$unit eq "d"} {
        rect m1 [expr {$x - 0.125}] [expr {$band_y - 5.645}] [expr {$x + 0.125}] [expr {$band_y + 5.645}]
    } elseif {$unit eq "r"} {
        foreach y [list [expr {$band_y + 4.8}] [expr {$band_y - 4.8}]] {
            rect m1 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
        }
    }
}
set r1 [lindex [dict get $heads r] 0]
set r2 [lindex [dict get $heads r] end]
set x1 [lindex [dict get $heads x] 0]
set x2 [lindex [dict get $heads x] end]
set xm [expr {($x1 + $x2) / 2.0}]

# nrb along the upper heads and on to the pair, beside the row's ring
set nrbx 48.4
hline m2 [expr {$r1 - 0.16}] $nrbx [expr {$band_y + 4.8}] 0.25

# nrbs along the lower heads and on to xmsw, between their rings
set nrbsx 35.0
set y [expr {$band_y - 4.8}]
hline m2 $nrbsx [expr {$r2 + 0.16}] $y 0.25
lassign [lindex [dict get $swbands inner] 0] a b
rect m2 [expr {[strip $xmsw 2] - 0.16}] [expr {$a - 0.075}] [expr {$nrbsx + 0.2}] [expr {$b + 0.075}]
vline m2 $nrbsx $y [expr {$b - 0.125}] 0.2

# xdrop: lift on the upper heads, vc on the lower
foreach y [list [expr {$band_y + 3.2}] [expr {$band_y - 3.2}]] {
    hline m1 $x1 $x2 $y 0.2
    via1_at $xm $y
}

# pair row, each unit its own diffusion at one pitch; drains on the left of even units
set pairx 55.7
set step 1.05
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xpair w 5 l 0.15 nf [string length $pair_order] doverlap 0 \
    guard 1 set_x_to_guard 0.6 set_y_to_guard 1.2 viagb 100 viagt 100 viagl 80 viagr 80
place xpair $pairx $band_y
set count [string length $pair_order]
set ringy [expr {$band_y + 4.14}]
rect m1 [expr {$pairx - 1.0}] [expr {$ringy - 0.1}] [expr {$pairx + 1.0}] [expr {$height - $ring + 0.1}]
set pair_bands {r {0.6 1.2} a {-1.0 -0.4} b {-2.2 -1.6}}
set pads {top {} bottom {}}
for {set k 0} {$k < $count} {incr k} {
    set x [expr {$pairx + ($k - ($count - 1) / 2.0) * $step}]
    set unit [string index $pair_order $k]
    set sign [expr {$k % 2 ? 1 : -1}]
    set drain [expr {$x + $sign * 0.24}]
    set source [expr {$x - $sign * 0.24}]
    set pad [expr {$band_y + $sign * 2.775}]
    if {$unit eq "d"} {
        rect m1 [expr {$x - 0.355}] [expr {min($band_y - $sign * 2.5, $band_y + $sign * 4.14)}] \
            [expr {$x + 0.355}] [expr {max($band_y - $sign * 2.5, $band_y + $sign * 4.14)}]
        continue
    }
    via1_at $x $pad 1
    dict lappend pads [expr {$sign > 0 ? "top" : "bottom"}] $x
    lassign [dict get $pair_bands $unit] y1 y2
    on_band $drain [expr {$band_y + $y1}] [expr {$band_y + $y2}]
    if {$unit eq "b"} {
        lassign [dict get $pair_bands r] y1 y2
        on_band $source [expr {$band_y + $y1}] [expr {$band_y + $y2}]
    } else {
        vline m1 $source [expr {$band_y - $sign * 2.4}] [expr {$band_y - $sign * 4.14}] 0.115
    }
}

# ng column beside the pair: gate bars, xmca's drains, the mirror's xmpa drains
set ngx [expr {$pairx + 7.4}]
foreach side {top bottom} sign {1 -1} {
    set y [expr {$band_y + $sign * 2.775}]
    hline m2 [lindex [dict get $pads $side] 0] $ngx $y 0.2
    via via2 $ngx $y
}
vline m3 $ngx [dict get $mirror_y a] [expr {$band_y + 2.775}] 0.25
via via2 $ngx [dict get $mirror_y a]
rect m3 $ngx [expr {$band_y + 1.675}] [dict get $xmca cx] [expr {$band_y + 2.225}]

# xa and xb straight on to the cascodes' sources, nrb up to the rb heads
dict for {net band} $pair_bands {
    lassign $band y1 y2
    set y1 [expr {$band_y + $y1}]
    set y2 [expr {$band_y + $y2}]
    switch $net {
        r {rect m2 [expr {$nrbx - 0.2}] $y1 [expr {$pairx + 5.2}] $y2}
        a {rect m2 [expr {$pairx - 2.9}] $y1 [dict get $xmca cx] $y2}
        b {rect m2 [expr {$pairx - 5.0}] $y1 [dict get $xmcb cx] $y2}
    }
}
rect m2 [expr {$nrbx - 0.2}] [expr {$band_y + 0.6}] [expr {$nrbx + 0.2}] [expr {$band_y + 5.05}]
foreach {net x y} [list nrb [expr {$pairx - 4.5}] 0.9 xa [expr {$pairx - 2.5}] -0.7 xb [expr {$pairx - 4.5}] -1.9] {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$band_y + $y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$band_y + $y + 0.1}]]
    label $net c m2
}

# pg column from the mirror's xmpb drains to xmcb's drains, and on to xlevel's sources
set pgx [dict get $xmcb cx]
vline m3 $pgx [dict get $mirror_y b] [expr {$band_y + 2.0}] 0.25
via via2 $pgx [dict get $mirror_y b]
rect m2 [strip $xmcb 32] [expr {$band_y + 1.6}] [dict get $xlevel left] [expr {$band_y + 2.3}]

# vc along the channel under the row: xdrop, the cascode gates, xlevel's drains
set vcy 14.2
hline m2 $xm [dict get $xlevel cx] $vcy 0.2
vline m2 $xm $vcy [expr {$band_y - 3.2}]
foreach device [list $xmca $xmcb] {
    vline m2 [dict get $device cx] $vcy [expr {[dict get $device bottom] - 0.4}]
}
vline m2 [dict get $xlevel cx] $vcy [expr {$band_y - 1.9}]

# lift from the mirror's xlift drains to xdrop and to xlevel's gates
vline m3 $xm [dict get $mirror_y l] [expr {$band_y + 3.2}] 0.25
via via2 $xm [dict get $mirror_y l]
via via2 $xm [expr {$band_y + 3.2}]
set bar [gate_bar $xlevel {top} right 0.4]
lassign $bar a b c d
rect m3 $a [expr {[dict get $mirror_y l] - 0.25}] $c $d
drop $a [expr {[dict get $mirror_y l] - 0.25}] $c [expr {[dict get $mirror_y l] + 0.25}]

# start-up and power-down nmos
set row_y 17.6
set xmni [small xmni nfet 0.5 0.15 1 4.0 $row_y]
set xmpd2 [small xmpd2 nfet 0.5 0.15 1 7.0 $row_y]
set xmsn [small xmsn nfet 0.42 0.15 1 10.0 $row_y]
set xmsu [small xmsu nfet 1 0.15 2 14.0 $row_y]
set xmsh [small xmsh nfet 0.42 10 1 11.0 22.0]
rect m1 1.4 [expr {$row_y - 0.3}] [dict get $xmni ringl] [expr {$row_y + 0.3}]
foreach a [list $xmni $xmpd2 $xmsn] b [list $xmpd2 $xmsn $xmsu] {
    to_ring $a 0 l
    rect m1 [dict get $a ringr] [expr {$row_y - 0.3}] [dict get $b ringl] [expr {$row_y + 0.3}]
}
to_ring $xmsu 0 l
to_ring $xmsh 1 r
rect m1 1.4 21.7 [dict get $xmsh ringl] 22.3
foreach {device x side} [list $xmpi 4.0 bottom $xmpd1 8.0 top $xmsr 12.0 top $xmni 4.0 top $xmpd2 7.0 top \
        $xmsn 10.0 top $xmsh 11.0 top] {
    pad_fill $device $x $side
}

# chain gates to vss at xmsw's ring
set x [expr {[dict get $xmsw cx] + 2.2}]
via1_at $x $chain_gate
via1_at $x [dict get $xmsw ringb]
vline m2 $x $chain_gate [dict get $xmsw ringb]

# pd from its pin to xmpi, xmni and xmpd2
set pdx 4.7
rect m4 [expr {$pdx - 0.25}] 1.0 [expr {$pdx + 0.25}] 15.05
pin PD m4 [expr {$pdx - 0.5}] 0 [expr {$pdx + 0.5}] 1.0
via via3 $pdx 14.8
hline m3 4.0 $pdx 14.8 0.25
set y1 [gate_via $xmpi 4.0 top]
set y2 [gate_via $xmni 4.0 bottom]
gate_via $xmpd2 7.0 bottom
via via2 4.0 $y1
via via2 4.0 $y2
vline m3 4.0 $y1 $y2 0.25
hline m2 4.0 7.0 $y2

# pdb from xmpi to the pmos gates, xmni, xmsue and xmsw's gates
set pdbx 5.6
set pdby 19.3
via1_at [pick $xmpi 1] 12.2
hline m2 [pick $xmpi 1] $pdbx 12.2
set y1 [gate_via $xmpd1 8.0 bottom]
set y2 [gate_via $xmsr 12.0 bottom]
hline m2 $pdbx 12.0 [expr {($y1 + $y2) / 2.0}] 0.15
via1_at [pick $xmni 1] $row_y
hline m2 [pick $xmni 1] $pdbx $row_y
foreach y [list 12.2 [expr {($y1 + $y2) / 2.0}] $row_y $pdby] {via via2 $pdbx $y}
vline m2 $pdbx 12.2 [expr {($y1 + $y2) / 2.0}] 0.19
vline m3 $pdbx [expr {($y1 + $y2) / 2.0}] $pdby 0.25
set x [expr {[dict get $xmsw ringl] - 0.9}]
set y [expr {[dict get $xmsw top] + 0.4}]
hline m2 $pdbx $x $pdby 0.2
vline m2 $x $pdby $y
rect m2 [expr {$x - 0.13}] [expr {$y - 0.23}] [expr {[finger $xmsw 1] + 0.145}] [expr {$y + 0.23}]
set x [expr {[dict get $xmsu ringr] + 0.45}]
set y [gate_via $xmsu 13.76 bottom]
hline m2 13.76 $x $y
vline m2 $x $y $pdby

# su from xmsr and the chain to xmsn, xmsu and xmsh
set sux 12.6
via1_at [pick $xmsr 1] $low_y
via1_at [pick $chain 0] $low_y
hline m2 [pick $xmsr 1] [pick $chain 0] $low_y
via1_at [pick $xmsn 1] $row_y
hline m2 [pick $xmsn 1] $sux $row_y
set y [gate_via $xmsu 14.24 top]
hline m2 $sux 14.24 $y
set y2 [expr {[dict get $xmsh cy] - [dict get $xmsh pad]}]
up $sux $y2
foreach y [list $low_y $row_y $y] {via via2 $sux $y}
vline m3 $sux $low_y $y2 0.25

# ng to xmpd2, xmsn's gate and xmsh
set ngx2 8.6
via1_at [pick $xmpd2 1] $row_y
hline m2 [pick $xmpd2 1] $ngx2 $row_y
set y [gate_via $xmsn 10.0 bottom]
hline m2 $ngx2 10.0 $y
via1_at [pick $xmsh 0] [dict get $xmsh cy]
hline m2 [pick $xmsh 0] $ngx2 [dict get $xmsh cy]
foreach y [list [dict get $mirror_y a] $row_y $y [dict get $xmsh cy]] {via via2 $ngx2 $y}
vline m3 $ngx2 [dict get $mirror_y a] [dict get $xmsh cy] 0.25

# pg to xmpd1 and xmsu
via1_at [pick $xmpd1 1] $low_y
hline m2 [pick $xmpd1 1] 9.6 $low_y
via via2 9.6 $low_y
via via2 9.6 [dict get $mirror_y b]
vline m3 9.6 [dict get $mirror_y b] $low_y 0.25
up [pick $xmsu 2] $row_y
via via2 [pick $xmsu 2] [dict get $mirror_y b]
vline m3 [pick $xmsu 2] [dict get $mirror_y b] $row_y 0.25

save_cell bowvane_ref
quit -noprompt
