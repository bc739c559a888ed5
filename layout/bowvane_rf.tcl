# m1 geometry; the gate and source resistance calculation reads these lines
set finger_width 5.0
set finger_count 60
set gate_length 0.15
set finger_pitch 0.48
set gate_contact_ends 2
set gate_contacts_per_end 112
set source_strap_width 2.8
set source_strap_length 1.0
set source_strap_count 2
set drain_plate_width 0.7

# c1 in three or four 20 um units
set c1_units 3

# gain-step bypass: cb's sides, and each switch's width and fingers
set cb_width 15.0
set cb_length 15.0
set sw1_width 40.0
set sw1_fingers 8
set sw2_width 40.0
set sw2_fingers 8
set shunt_width 40.0
set shunt_fingers 8

set guard_y 1.8
set strap 1.3
set ring 1.5
set width 206.0
set height 65.5

source layout/common.tcl
open_cell bowvane_rf


# four units, or three without the upper right one: top plates joined on metal4 through the gap
# between the contact strips, bottom plates on metal3
proc mim_quad {name x y {units 4}} {
    mim ${name}a $x $y 0
    mim ${name}b [expr {$x + 23.06}] $y 1
    mim ${name}c $x [expr {$y + 21.6}] 0
    set gap [expr {$y + 21.0}]
    set columns {4.5}
    if {$units == 4} {
        mim ${name}d [expr {$x + 23.06}] [expr {$y + 21.6}] 1
        lappend columns 29.5
    } else {
        rect m4 [expr {$x + 29.5}] [expr {$gap - 1.1}] [expr {$x + 40.5}] [expr {$gap + 0.25}]
    }
    foreach column $columns {
        rect m4 [expr {$x + $column}] [expr {$gap - 1.1}] [expr {$x + $column + 11.0}] [expr {$gap + 1.1}]
        rect m3 [expr {$x + $column}] [expr {$gap - 1.1}] [expr {$x + $column + 11.0}] [expr {$gap + 1.1}]
    }
    rect m4 [expr {$x + 10.0}] [expr {$gap - 0.25}] [expr {$x + 35.0}] [expr {$gap + 0.25}]
    rect m3 [expr {$x + 21.7}] [expr {$y + 4.0}] [expr {$x + 23.2}] [expr {$y + 16.0}]
    rect m3 [expr {$x + 21.7}] [expr {$y + 25.6}] [expr {$x + 23.2}] [expr {$y + 37.6}]
    return $gap
}

# supply ring
supply_ring $width $height $ring
pin VSS m2 0.2 0.2 1.2 1.2

# c1
set c1x 3.5
set c1y 6.0
set c1gap [mim_quad xc1 $c1x $c1y $c1_units]
rect m4 0 [expr {$c1gap - 0.25}] [expr {$c1x + 10.0}] [expr {$c1gap + 0.25}]
pin G1 m4 0 [expr {$c1gap - 0.25}] 1.0 [expr {$c1gap + 0.25}]
pin RFIN m3 0 12.0 [expr {$c1x + 1.0}] 20.0

# input device
if {$gate_contact_ends == 2} {set feed {top bottom}} else {set feed {bottom}}
if {$source_strap_count == 2} {set sides {l r}} else {set sides {l}}
set m1 [mos xm1 nfet $gate_length $finger_width [expr {$finger_count + 2}] 70.65 12.0 $source_strap_length]
if {abs([dict get $m1 pitch] - $finger_pitch) > 1e-6} {
    error "m1 finger pitch [dict get $m1 pitch] is not $finger_pitch"
}
set contacts [gates $m1 $feed $strap 2]
if {[tcl::mathfunc::min {*}$contacts] != $gate_contacts_per_end} {
    error "m1 has $contacts poly contacts at its fed ends, not $gate_contacts_per_end"
}

# drain plate along the middle of the fingers, source plates at both edges, so that
# the gate buses face source metal only
set half [expr {$drain_plate_width / 2.0}]
set edge [expr {$finger_width / 2.0}]
set inside [expr {$edge - $source_strap_width / 2.0}]
set m1bands [plates $m1 [list [list -$half $half]] [list [list -$edge -$inside] [list $inside $edge]] {inner} $sides]
lassign [lindex [dict get $m1bands inner] 0] d1y1 d1y2
set g1bar [gate_bar $m1 $feed left $strap]
via3_on $g1bar
lassign $g1bar x1 y1 x2 y2
rect m4 [expr {$c1x + 43.0}] $y1 $x2 $y2
rect m1 [expr {[dict get $m1 ringl] - 0.3}] [expr {$ring - 0.1}] \
    [expr {[dict get $m1 ringr] + 0.3}] [expr {[dict get $m1 ringb] + 0.115}]

# r1 above cc, two halves side by side
set ccx 89.0
set ccy 4.0
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 xr1 w 5.73 l 6.47 nx 2 \
    viagb 100 viagt 100 viagl 80 viagr 80
place_corner xr1 $ccx 27.0
select cell xr1
lassign [box values] rx ry
select clear

# heads, placed from the generator's corner: d1 below, tank above
foreach {c e} {0.89 2.935 9.355 11.4} {
    foreach {a b} {0.85 6.54 7.06 12.75} {
        rect via1 [expr {$rx + $a + 0.05}] [expr {$ry + $c + 0.05}] [expr {$rx + $b - 0.05}] [expr {$ry + $e - 0.05}]
    }
    rect m2 [expr {$rx + 0.85}] [expr {$ry + $c}] [expr {$rx + 12.75}] [expr {$ry + $e}]
    rect via2 [expr {$rx + 0.95}] [expr {$ry + $c + 0.1}] [expr {$rx + 12.65}] [expr {$ry + $e - 0.1}]
    rect m3 [expr {$rx + 0.85}] [expr {$ry + $c}] [expr {$rx + 12.75}] [expr {$ry + $e}]
}
rect m1 $rx [expr {$ry + 12.0}] [expr {$rx + 0.6}] [expr {$height - $ring + 0.1}]
rect m1 [expr {$rx + 13.0}] [expr {$ry + 12.0}] [expr {$rx + 13.6}] [expr {$height - $ring + 0.1}]
pin TANK m3 [expr {$rx + 3.5}] [expr {$ry + 10.0}] [expr {$rx + 10.1}] $height

# d1 to cc and on up its contact strip to r1
rect m3 [expr {[dict get $m1 right] - 1.5}] $d1y1 [expr {$ccx + 1.0}] $d1y2
rect m3 [expr {[dict get $m1 right] - 1.5}] [expr {[dict get $m1 cy] - 0.5}] [expr {$ccx + 1.0}] [expr {[dict get $m1 cy] + 0.5}]
rect m3 $ccx $d1y1 [expr {$ccx + 1.0}] [expr {$ry + 1.5}]
box values [grid [expr {[dict get $m1 right] + 1.0}]] [grid $d1y1] [grid [expr {[dict get $m1 right] + 1.5}]] [grid $d1y2]
label d1 c m3

# cc, its bottom-plate contact on the d1 side
mim xcc $ccx $ccy 1

# gain stage
set m2 [mos xm2 nfet 0.15 5.0 34 123.2 12.0]
gates $m2 {bottom} 0.5
set m2bands [plates $m2 {*}[edge_bands $m2 top 0.5 2.4 0.2] {} {l r}]
set g2bar [gate_bar $m2 {bottom} left 0.5]
via3_on $g2bar
lassign $g2bar x1 y1 x2 y2
rect m4 [expr {$ccx + 21.0}] $y1 $x2 $y2
pin G2 m4 [expr {$x1 - 1.2}] 0 [expr {$x1 + 0.1}] [expr {$y1 + 0.5}]
rect m1 [expr {[dict get $m2 ringl] - 0.3}] [expr {$ring - 0.1}] \
    [expr {[dict get $m2 ringr] + 0.3}] [expr {[dict get $m2 ringb] + 0.115}]

# load
set m3 [mos xm3 pfet 0.25 5.0 34 123.2 23.6]
gates $m3 {top} 0.4
set m3bands [plates $m3 {*}[edge_bands $m3 bottom 0.5 2.4 0.2] {outer} {l r}]
lassign [lindex [dict get $m3bands inner] 0] d2y1 d2y2
lassign [lindex [dict get $m3bands outer] 0] vddy1 vddy2
set vbpbar [gate_bar $m3 {top} right 0.4]
via3_on $vbpbar
lassign $vbpbar x1 y1 x2 y2
rect m4 $x1 1.0 $x2 $y2
pin VBP m4 $x1 0 $x2 1.0

# d2 between gain stage and load
lassign [lindex [dict get $m2bands inner] 0] y1 y2
rect m3 [expr {[dict get $m2 cx] - 0.5}] $y1 [expr {[dict get $m2 cx] + 0.5}] $d2y2
drop [expr {[dict get $m2 cx] - 0.5}] $y1 [expr {[dict get $m2 cx] + 0.5}] $y2
drop [expr {[dict get $m2 cx] - 0.5}] $d2y1 [expr {[dict get $m2 cx] + 0.5}] $d2y2
box values [grid [expr {[dict get $m2 cx] - 0.5}]] 17.5 [grid [expr {[dict get $m2 cx] + 0.5}]] 18.5
label d2 c m3

# follower, gate from d2 on the left
set m4 [mos xm4 nfet 0.15 5.0 50 127.5 36.0]
gates $m4 {bottom} 0.4
set m4bands [plates $m4 {*}[edge_bands $m4 top 1.0 2.4 0.0] {outer inner} {}]
set d2bar [gate_bar $m4 {bottom} left 0.4]
lassign $d2bar x1 y1 x2 y2
rect m3 112.05 $d2y1 112.55 $y2
rect m3 112.05 $y1 $x2 $y2
rect m3 112.05 $d2y1 [expr {[dict get $m3 left] + 2.0}] $d2y2
drop [expr {[dict get $m3 left] + 1.0}] $d2y1 [expr {[dict get $m3 left] + 2.0}] $d2y2
foreach x [list [dict get $m4 ringl] [dict get $m4 ringr]] {
    rect m1 [expr {$x - 0.5}] [expr {[dict get $m4 ringt] - 0.115}] [expr {$x + 0.5}] [expr {$height - $ring + 0.1}]
}

# sink
set m5 [mos xm5 nfet 0.3 5.0 18 143.3 12.0]
gates $m5 {top} 0.4
set m5bands [plates $m5 {*}[edge_bands $m5 top 1.0 2.4 0.0] {inner} {l r}]
set vbnbar [gate_bar $m5 {top} right 0.4]
via3_on $vbnbar
lassign $vbnbar x1 y1 x2 y2
rect m4 $x1 1.0 $x2 $y2
pin VBN m4 $x1 0 $x2 1.0
rect m1 [expr {[dict get $m5 ringl] - 0.3}] [expr {$ring - 0.1}] \
    [expr {[dict get $m5 ringr] + 0.3}] [expr {[dict get $m5 ringb] + 0.115}]

# power-down switch from d2 to the supply ring
set m2off_x 143.3
set m2off_y 24.0
set m2off [mos xm2off nfet 0.15 1.0 1 $m2off_x $m2off_y 1.0 100]
set source [strip $m2off 0]
set drain [strip $m2off 1]
rect m1 [expr {[dict get $m2off ringl] - 0.13}] [expr {$m2off_y - 0.5}] [expr {$source + 0.115}] [expr {$m2off_y + 0.5}]
rect m1 [expr {$m2off_x - 1.3}] [expr {[dict get $m5 ringt] - 0.115}] [expr {$m2off_x + 1.3}] [expr {[dict get $m2off ringb] + 0.115}]
rect m1 [expr {$drain - 0.13}] [expr {$m2off_y - 0.5}] [expr {$drain + 0.13}] [expr {$m2off_y + 0.5}]
rect via1 [expr {$drain - 0.13}] [expr {$m2off_y - 0.4}] [expr {$drain + 0.13}] [expr {$m2off_y + 0.4}]
rect m2 [expr {$drain - 0.16}] [expr {$m2off_y - 0.5}] [expr {$drain + 0.38}] [expr {$m2off_y + 0.5}]
rect via2 [expr {$drain - 0.07}] [expr {$m2off_y - 0.4}] [expr {$drain + 0.28}] [expr {$m2off_y + 0.4}]
rect m3 [expr {$drain - 0.17}] $d2y1 [expr {$drain + 0.38}] [expr {$m2off_y + 0.45}]
rect m3 [expr {[dict get $m3 right] - 2.0}] $d2y1 [expr {$drain + 0.38}] $d2y2
drop [expr {[dict get $m3 right] - 2.0}] $d2y1 [expr {[dict get $m3 right] - 1.0}] $d2y2
rect m1 [expr {$m2off_x - 0.145}] [expr {[dict get $m2off bottom] - 0.35}] \
    [expr {$m2off_x + 0.145}] [expr {[dict get $m2off bottom] + 0.115}]
set pad [dict get $m2off top]
rect m1 [expr {$m2off_x - 0.4}] [expr {$pad - 0.115}] [expr {$m2off_x + 0.4}] [expr {$pad + 1.3}]
foreach {cut metal} {via1 m2 via2 m3 via3 m4} {
    rect $cut [expr {$m2off_x - 0.35}] [expr {$pad + 0.3}] [expr {$m2off_x + 0.35}] [expr {$pad + 1.25}]
    rect $metal [expr {$m2off_x - 0.4}] [expr {$pad + 0.25}] [expr {$m2off_x + 0.4}] [expr {$pad + 1.3}]
}
rect m4 [expr {$m2off_x - 0.4}] [expr {$pad - 0.2}] [expr {$m2off_x + 0.4}] [expr {$pad + 1.3}]
pin PD m4 [expr {$m2off_x - 0.4}] 0 [expr {$m2off_x + 0.4}] [expr {$pad - 0.2}]

# low-gain pull-down beside it, mirrored, so that d2 reaches its drain on metal2
set m2low_x [expr {$m2off_x + 3.5}]
set m2low [mos xm2low nfet 0.15 1.0 1 $m2low_x $m2off_y 1.0 100]
set drain [strip $m2low 0]
set source [strip $m2low 1]
rect m1 [expr {$source - 0.115}] [expr {$m2off_y - 0.5}] [expr {[dict get $m2low ringr] + 0.13}] [expr {$m2off_y + 0.5}]
rect m1 [expr {$m2low_x - 1.3}] [expr {[dict get $m5 ringt] - 0.115}] [expr {$m2low_x + 1.3}] [expr {[dict get $m2low ringb] + 0.115}]
rect m1 [expr {$drain - 0.13}] [expr {$m2off_y - 0.5}] [expr {$drain + 0.13}] [expr {$m2off_y + 0.5}]
rect via1 [expr {$drain - 0.13}] [expr {$m2off_y - 0.4}] [expr {$drain + 0.13}] [expr {$m2off_y + 0.4}]
rect m2 [expr {[strip $m2off 1] - 0.16}] [expr {$m2off_y - 0.5}] [expr {$drain + 0.16}] [expr {$m2off_y + 0.5}]
rect m1 [expr {$m2low_x - 0.145}] [expr {[dict get $m2low bottom] - 0.35}] \
    [expr {$m2low_x + 0.145}] [expr {[dict get $m2low bottom] + 0.115}]
set pad [dict get $m2low top]
rect m1 [expr {$m2low_x - 0.4}] [expr {$pad - 0.115}] [expr {$m2low_x + 0.4}] [expr {$pad + 1.3}]
foreach {cut metal} {via1 m2 via2 m3} {
    rect $cut [expr {$m2low_x - 0.35}] [expr {$pad + 0.3}] [expr {$m2low_x + 0.35}] [expr {$pad + 1.25}]
    rect $metal [expr {$m2low_x - 0.4}] [expr {$pad + 0.25}] [expr {$m2low_x + 0.4}] [expr {$pad + 1.3}]
}

# gs beside pd, up to xm2low and on to the gates above
set gsx1 [expr {$m2off_x + 1.6}]
set gsx2 [expr {$m2off_x + 2.4}]
rect m3 $gsx1 [expr {$pad + 0.25}] [expr {$m2low_x + 0.4}] [expr {$pad + 1.3}]
rect via3 [expr {$gsx1 + 0.05}] [expr {$pad + 0.3}] [expr {$gsx2 - 0.05}] [expr {$pad + 1.25}]
pin GS m4 $gsx1 0 $gsx2 1.0

# co
set cox [expr {$width - 3.5 - 44.92}]
mim_quad xco $cox 6.0
pin RFOUT m3 [expr {$cox + 44.0}] 12.0 $width 20.0

# vs4 joins follower, sink and co
set vs4x1 146.5
set vs4x2 148.5
lassign [lindex [dict get $m4bands outer] 0] y1 y2
rect m3 [dict get $m4 right] $y1 $vs4x2 $y2
via3_on [list $vs4x1 $y1 $vs4x2 $y2]
rect m4 $vs4x1 1.0 $vs4x2 $y2
lassign [lindex [dict get $m5bands inner] 0] y1 y2
via3_on [list $vs4x1 $y1 $vs4x2 $y2]
rect m4 $vs4x1 30.0 [expr {$cox + 1.0}] 40.0
pin VS4 m4 $vs4x1 0 $vs4x2 1.0

# supply to the load and the follower drain
set vddx1 120.0
set vddx2 126.0
via3_on [list $vddx1 $vddy1 $vddx2 $vddy2]
lassign [lindex [dict get $m4bands inner] 0] y1 y2
via3_on [list $vddx1 $y1 $vddx2 $y2]
rect m4 $vddx1 $vddy1 $vddx2 [expr {$height - 1.0}]
pin VDD m4 $vddx1 [expr {$height - 1.0}] $vddx2 $height


# half the width of a bypass switch's ring, with its two dummies
proc switch_half {fingers} {
    expr {(($fingers + 1) * 0.48 + 0.77) / 2.0 + 1.0}
}

# bypass switch in the band, gates fed from below, its inner strips on a plate at one edge
proc bypass_switch {inst width fingers cx inner m3 sides} {
    global band guard_y height ring
    set w [expr {double($width) / $fingers}]
    if {$w < 3.5 || $w > 5.0 + 1e-6} {
        error "$inst has fingers of $w um, outside the 3.5 to 5 um that the band takes"
    }
    set device [mos $inst nfet 0.15 $w [expr {$fingers + 2}] $cx [expr {$band + $w / 2.0 + 0.44 + $guard_y}]]
    gates $device {bottom} 0.5
    dict set device bands [plates $device {*}[edge_bands $device $inner 0.7 1.5 0.2] $m3 $sides]
    foreach x [list [dict get $device ringl] [dict get $device ringr]] {
        rect m1 [expr {$x - 0.5}] [expr {[dict get $device ringt] - 0.115}] [expr {$x + 0.5}] [expr {$height - $ring + 0.1}]
    }
    return $device
}

# gate strap carried on metal2 to a resistor's lower head
proc strap_to {device x} {
    set pad [dict get $device bottom]
    set n [expr {[dict get $device fingers] - 1}]
    rect m2 [expr {min($x, [finger $device 2])}] [expr {$pad - 0.73}] [expr {max($x, [finger $device [expr {$n - 1}]])}] [expr {$pad - 0.17}]
    via via1 $x [expr {$pad - 0.45}]
}

# gate resistor beside a switch, upright, its heads widened for their vias
proc gate_resistor {inst x} {
    global band
    set y [expr {$band + 5.8}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $inst w 0.35 l 6 viagl 100 viagr 100
    place $inst $x $y
    rect m1 [expr {$x - 0.2}] [expr {$y - 5.05}] [expr {$x + 0.2}] [expr {$y - 2.945}]
    rect m1 [expr {$x - 0.2}] [expr {$y + 2.945}] [expr {$x + 0.2}] [expr {$y + 5.3}]
}


# bypass band along the top. cb sits in c1's fourth place, or beside c1, on c1's bottom plate so
# that rfin gains no wire, with sw1 over it and the shunt and sw2 over co
set band 48.7
set bus_y1 61.0
set bus_y2 63.3
set track 59.1
set high_track 59.8
set units_top [expr {$c1y + 42.0}]
if {$cb_width < 5.0 || $cb_width > 20.0 || $cb_length < 5.0 || $cb_length > 20.0} {
    error "cb's sides must lie between 5 and 20 um"
}
set cby [expr {$units_top - $cb_length - 0.4}]
if {$c1_units == 4} {
    set cbx [expr {$c1x + 46.12}]
    rect m3 [expr {$c1x + 44.8}] $cby [expr {$cbx + 0.2}] $units_top
} else {
    set cbx [expr {$c1x + 23.06}]
}
mim xcb $cbx $cby 1 $cb_width $cb_length
set cbcx [expr {$cbx + 1.66 + $cb_width / 2.0}]

set sw1 [bypass_switch xsw1 $sw1_width $sw1_fingers $cbcx bottom {outer inner} {}]
set rg1x [expr {[dict get $sw1 ringr] + 1.51}]
gate_resistor xrg1 $rg1x
bridge [dict get $sw1 ringr] [expr {$rg1x - 0.625}] 56.0
strap_to $sw1 $rg1x
lassign [lindex [dict get [dict get $sw1 bands] inner] 0] y1 y2
rect m4 [expr {$cbcx - 0.5}] [expr {$units_top - 1.0}] [expr {$cbcx + 0.5}] $y2
via3_on [list [expr {$cbcx - 0.5}] $y1 [expr {$cbcx + 0.5}] $y2]
box values [grid [expr {$cbcx - 0.5}]] [grid $units_top] [grid [expr {$cbcx + 0.5}]] [grid [expr {$units_top + 0.5}]]
label bpa c m4

set rgshx [expr {$cox + 1.2}]
gate_resistor xrgsh $rgshx
set shunt [bypass_switch xsh $shunt_width $shunt_fingers [expr {$rgshx + 1.51 + [switch_half [expr {$shunt_fingers + 2}]]}] top {inner} {l r}]
bridge [expr {$rgshx + 0.625}] [dict get $shunt ringl] 56.0
strap_to $shunt $rgshx
set rg2x [expr {[dict get $shunt ringr] + 1.51}]
gate_resistor xrg2 $rg2x
bridge [dict get $shunt ringr] [expr {$rg2x - 0.625}] 56.0
set sw2cx [expr {$rg2x + 1.51 + [switch_half [expr {$sw2_fingers + 2}]]}]
set sw2 [bypass_switch xsw2 $sw2_width $sw2_fingers $sw2cx bottom {outer inner} {}]
if {[dict get $sw2 ringr] > $width - $ring - 0.6} {error "the shunt and sw2 are wider than co"}
bridge [expr {$rg2x + 0.625}] [dict get $sw2 ringl] 56.0
strap_to $sw2 $rg2x

# sw2 down to co's bottom plate
lassign [lindex [dict get [dict get $sw2 bands] inner] 0] y1 y2
rect m3 [expr {$sw2cx - 1.5}] [expr {$units_top - 0.2}] [expr {$sw2cx + 1.5}] $y2

# bpm across on metal4, which the shunt grounds in high gain, and on metal3 under vdd's pin
foreach {device half} [list $sw1 outer $shunt inner $sw2 outer] {
    set x [dict get $device cx]
    lassign [lindex [dict get [dict get $device bands] $half] 0] y1 y2
    rect m3 [expr {$x - 0.75}] $y1 [expr {$x + 0.75}] $bus_y2
    via3_on [list [expr {$x - 0.75}] $bus_y1 [expr {$x + 0.75}] $bus_y2]
}
rect m4 [expr {$cbcx - 0.75}] $bus_y1 [expr {$vddx1 - 0.6}] $bus_y2
rect m3 [expr {$vddx1 - 1.6}] $bus_y1 [expr {$vddx2 + 1.6}] $bus_y2
via3_on [list [expr {$vddx1 - 1.6}] $bus_y1 [expr {$vddx1 - 0.6}] $bus_y2]
via3_on [list [expr {$vddx2 + 0.6}] $bus_y1 [expr {$vddx2 + 1.6}] $bus_y2]
rect m4 [expr {$vddx2 + 0.6}] $bus_y1 [expr {$sw2cx + 0.75}] $bus_y2
box values [grid [expr {$cbcx + 2.0}]] [grid $bus_y1] [grid [expr {$cbcx + 3.0}]] [grid $bus_y2]
label bpm c m4

# gain-step gates between the follower and co, next to pd and gs, in columns of pmos over nmos
# joined on metal3 in the gap between the rows
set logic_n 44.0
set logic_p 51.0
set gap_low 46.5
set gap_high 47.5

# gate cell, its ring tied on its sides only, so that gate wires leave over its ends
proc logic_cell {inst type w fingers cx cy {flip 0}} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $inst w $w l 0.15 nf $fingers \
        guard 1 set_x_to_guard 0.5 set_y_to_guard 1.0 \
        viagb 0 viagt 0 viagl 100 viagr 100 viadrn 100 viasrc 100
    if {$flip} {
        select cell $inst
        upsidedown
        select clear
    }
    place $inst $cx $cy
}

# drain strip to metal2
proc drain_via {x y half} {
    rect m1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# inverter with its sources on the rings' sides, drains joined on metal2 and gate on metal1
# across the gap, returning the output's x
proc inverter {name x} {
    global logic_n logic_p
    logic_cell xmn$name nfet 0.5 1 $x $logic_n
    logic_cell xmp$name pfet 1 1 $x $logic_p
    set out [expr {$x + 0.22}]
    foreach {y half} [list $logic_n 0.25 $logic_p 0.5] {
        rect m1 [expr {$x - 0.98}] [expr {$y - $half}] [expr {$x - 0.105}] [expr {$y + $half}]
        drain_via $out $y $half
    }
    rect m2 [expr {$out - 0.13}] [expr {$logic_n - 0.2}] [expr {$out + 0.13}] [expr {$logic_p + 0.2}]
    rect m1 [expr {$x - 0.145}] [expr {$logic_n + 0.41}] [expr {$x + 0.145}] [expr {$logic_p - 0.705}]
    rect m1 [expr {$x - 0.145}] [expr {$logic_n - 0.74}] [expr {$x + 0.145}] [expr {$logic_n - 0.41}]
    rect m1 [expr {$x - 0.145}] [expr {$logic_p + 0.705}] [expr {$x + 0.145}] [expr {$logic_p + 1.035}]
    return $out
}

# input from a gap track, beside the gate
proc gap_input {x y} {
    rect m1 [expr {$x - 0.74}] [expr {$y - 0.19}] [expr {$x + 0.145}] [expr {$y + 0.19}]
    via via1 [expr {$x - 0.55}] $y
    via via2 [expr {$x - 0.55}] $y
}

# nor, its nmos pair flipped so that gsb's gates face each other across the gap and pd's face out
set nor_x [expr {$m2off_x - 0.24}]
logic_cell xmplo pfet 2 2 $nor_x $logic_p
logic_cell xmnlo nfet 0.5 2 $nor_x $logic_n 1
rect m1 [expr {$nor_x + 0.365}] [expr {$logic_p - 1.0}] [expr {$nor_x + 1.24}] [expr {$logic_p + 1.0}]
rect m1 [expr {$nor_x - 1.24}] [expr {$logic_n - 0.25}] [expr {$nor_x - 0.365}] [expr {$logic_n + 0.25}]
rect m1 [expr {$nor_x + 0.365}] [expr {$logic_n - 0.25}] [expr {$nor_x + 1.24}] [expr {$logic_n + 0.25}]
drain_via [expr {$nor_x - 0.48}] $logic_p 1.0
drain_via $nor_x $logic_n 0.25
rect m2 [expr {$nor_x - 0.61}] [expr {$gap_low - 0.2}] [expr {$nor_x - 0.35}] [expr {$logic_p + 0.2}]
rect m2 [expr {$nor_x - 0.61}] [expr {$gap_low - 0.2}] [expr {$nor_x + 0.25}] [expr {$gap_low + 0.2}]
rect m2 [expr {$nor_x - 0.13}] [expr {$logic_n - 0.2}] [expr {$nor_x + 0.13}] [expr {$gap_low + 0.2}]
via via2 $nor_x $gap_low
rect m1 [expr {$nor_x - 0.385}] [expr {$logic_n + 0.41}] [expr {$nor_x - 0.095}] [expr {$logic_p - 1.205}]
rect m1 [expr {$nor_x - 0.385}] [expr {$gap_high - 0.19}] [expr {$nor_x + 0.49}] [expr {$gap_high + 0.19}]
via via1 [expr {$nor_x + 0.3}] $gap_high
via via2 [expr {$nor_x + 0.3}] $gap_high

set gsb_x [expr {$nor_x + 2.66}]
set high_x [expr {$gsb_x + 2.4}]
set low1_x [expr {$high_x + 2.4}]
set low2_x [expr {$low1_x + 2.4}]
set gsb_out [inverter gs $gsb_x]
set high_out [inverter hi $high_x]
set low1_out [inverter d1 $low1_x]
set low2_out [inverter d2 $low2_x]
foreach {x y} [list $high_x $gap_low $low1_x $gap_high $low2_x $gap_high] {gap_input $x $y}
foreach x [list $gsb_out $high_out] {via via2 $x $gap_high}
rect m3 [expr {$nor_x - 0.25}] [expr {$gap_low - 0.2}] [expr {$high_x - 0.3}] [expr {$gap_low + 0.2}]
rect m3 [expr {$nor_x + 0.05}] [expr {$gap_high - 0.2}] [expr {$gsb_out + 0.25}] [expr {$gap_high + 0.2}]
rect m3 [expr {$high_out - 0.25}] [expr {$gap_high - 0.2}] [expr {$low2_x - 0.3}] [expr {$gap_high + 0.2}]

# nmos rings to the follower's strap, pmos rings to vdd's pin on metal4
set sides [list [expr {$nor_x - 1.24}] [expr {$nor_x + 1.24}]]
foreach x [list $gsb_x $high_x $low1_x $low2_x] {lappend sides [expr {$x - 0.98}] [expr {$x + 0.98}]}
bridge [expr {[dict get $m4 ringr] - 0.5}] [expr {$nor_x - 1.01}] $logic_n
foreach y [list $logic_n $logic_p] {
    foreach {a b} [lrange $sides 1 end-1] {bridge [expr {$a - 0.23}] [expr {$b + 0.23}] $y}
}
rect nwell [expr {$nor_x - 1.39}] [expr {$logic_p - 2.75}] [expr {$low2_x + 1.13}] [expr {$logic_p + 2.75}]
set vdd_x [expr {($gsb_x + $high_x) / 2.0}]
foreach cut {via1 via2 via3} {via $cut $vdd_x $logic_p}
rect m4 [expr {$vdd_x - 0.25}] [expr {$logic_p - 0.25}] [expr {$vdd_x + 0.25}] [expr {$logic_p + 5.2}]
rect m4 $vddx2 [expr {$logic_p + 4.2}] [expr {$vdd_x + 0.25}] [expr {$logic_p + 5.2}]

# pd to the nor's two outer pads, gs to its inverter's lower pad
set pd_x [expr {$nor_x + 0.24}]
set inputs_y [expr {$logic_n - 2.4}]
rect m4 [expr {$m2off_x - 0.4}] 25.5 [expr {$m2off_x + 0.4}] [expr {$logic_p + 3.45}]
rect m1 [expr {$pd_x - 0.145}] [expr {$inputs_y - 0.19}] [expr {$pd_x + 0.145}] [expr {$logic_n - 0.41}]
rect m1 [expr {$pd_x - 0.145}] [expr {$logic_p + 1.205}] [expr {$pd_x + 0.145}] [expr {$logic_p + 3.39}]
rect m1 [expr {$gsb_x - 0.145}] [expr {$inputs_y - 0.19}] [expr {$gsb_x + 0.145}] [expr {$logic_n - 0.41}]
foreach cut {via1 via2 via3} {
    via $cut $pd_x $inputs_y
    via $cut $pd_x [expr {$logic_p + 3.2}]
    via $cut $gsb_x $inputs_y
}
rect m4 $gsx1 1.0 $gsx2 [expr {$inputs_y + 0.25}]
rect m4 $gsx1 [expr {$inputs_y - 0.25}] [expr {$gsb_x + 0.25}] [expr {$inputs_y + 0.25}]

# drivers to the gate resistors, low1 west on metal3 across high, high and low2 east
set west [expr {[dict get $m4 ringr] + 0.8}]
rect m2 [expr {$high_out - 0.13}] $logic_p [expr {$high_out + 0.13}] [expr {$high_track + 0.2}]
rect m2 [expr {$high_out - 0.13}] [expr {$high_track - 0.2}] [expr {$rgshx + 0.19}] [expr {$high_track + 0.2}]
via via1 $rgshx $high_track
rect m2 [expr {$low2_out - 0.13}] $logic_p [expr {$low2_out + 0.13}] [expr {$track + 0.2}]
rect m2 [expr {$low2_out - 0.13}] [expr {$track - 0.2}] [expr {$rg2x + 0.19}] [expr {$track + 0.2}]
via via1 $rg2x $track
rect m2 [expr {$low1_out - 0.13}] $logic_p [expr {$low1_out + 0.13}] $track
via via2 $low1_out $track
rect m3 $west [expr {$track - 0.25}] [expr {$low1_out + 0.25}] [expr {$track + 0.25}]
via via2 $west $track
rect m2 [expr {$rg1x - 0.19}] [expr {$track - 0.2}] $west [expr {$track + 0.2}]
via via1 $rg1x $track

save_cell bowvane_rf
quit -noprompt
