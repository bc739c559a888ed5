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

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag *.gds *.ext] {file delete $old}
load bowvane_rf
catch {cellname delete (UNNAMED)}
units microns
snap internal
drc off

proc grid {value} {format %.3f [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc place {inst x y} {
    select cell $inst
    set b [box values]
    move e [grid [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]]um
    move n [grid [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]]um
    select clear
}

proc place_corner {inst x y} {
    select cell $inst
    set b [box values]
    move e [grid [expr {$x - [lindex $b 0]}]]um
    move n [grid [expr {$y - [lindex $b 1]}]]um
    select clear
}

# mim unit by its lower left corner; flipped puts the bottom-plate contact on the left
proc mim {inst x y flipped {w 20} {l 20}} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $w l $l
    if {$flipped} {
        select cell $inst
        sideways
    }
    place_corner $inst $x $y
}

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

# transistor row with one dummy finger at each end of the fingers counted; the
# generator gives the strips no metal1 unless vias is set, since plates draws it
proc mos {inst type l w fingers cx cy {guard_x 1.0} {vias 0}} {
    global guard_y
    if {$type eq "pfet"} {set polycont 0.32} else {set polycont 0.275}
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $inst w $w l $l nf $fingers \
        guard 1 set_x_to_guard $guard_x set_y_to_guard $guard_y \
        viagb 100 viagt 100 viagl 80 viagr 80 viadrn $vias viasrc $vias
    place $inst $cx $cy

    # the generator stretches the pitch of short fingers to 0.185 um of gate
    if {$fingers > 1 && $l < 0.185} {set half 0.0925} else {set half [expr {$l / 2.0}]}
    set half [expr {ceil($half * 200.0 - 1e-6) / 200.0}]
    set finger [expr {2.0 * $half + 0.58}]
    set pitch [expr {$finger - 0.29}]
    set core [expr {($fingers - 1) * $pitch + $finger}]
    set rows [expr {$w + 2.0 * ($polycont + 0.165)}]
    return [dict create cx $cx cy $cy w $w pitch $pitch fingers $fingers \
        left [expr {$cx - $core / 2.0}] right [expr {$cx + $core / 2.0}] \
        interleaved [expr {$fingers > 1 && $l < 0.26}] \
        top [expr {$cy + $w / 2.0 + $polycont}] bottom [expr {$cy - $w / 2.0 - $polycont}] \
        ringl [expr {$cx - $core / 2.0 - $guard_x}] ringr [expr {$cx + $core / 2.0 + $guard_x}] \
        ringb [expr {$cy - $rows / 2.0 - $guard_y}] ringt [expr {$cy + $rows / 2.0 + $guard_y}]]
}

proc strip {device j} {
    expr {[dict get $device left] + 0.145 + $j * [dict get $device pitch]}
}

proc finger {device k} {
    expr {[dict get $device left] + 0.145 + ($k + 0.5) * [dict get $device pitch]}
}

# gate bars, buses and straps, and the dummy gates tied to their outer strips; with
# rows 2, a fed end gets a second row of poly contacts along its bar, one mcon pitch
# further out; returns the poly contacts at each fed end
proc gates {device feed strap {rows 1}} {
    set n [expr {[dict get $device fingers] - 1}]
    set top [dict get $device top]
    set bottom [dict get $device bottom]
    set cy [dict get $device cy]
    set edge [expr {[dict get $device w] / 2.0}]
    set first [finger $device 1]
    set last [finger $device [expr {$n - 1}]]
    set reach [expr {0.165 + ($rows - 1) * 0.36}]

    # short fingers have one pad each, at alternate ends (even fingers at the bottom); a poly
    # bar at each fed end brings every finger end within a quarter pitch of a contact
    set right_on_top [expr {$n % 2}]
    if {[dict get $device interleaved]} {
        if {[lsearch $feed top] >= 0} {
            rect poly [expr {$first - 0.165}] [expr {$cy + $edge + 0.11}] [expr {$last + ($right_on_top ? 0.075 : 0.165)}] [expr {$top + $reach}]
        }
        if {[lsearch $feed bottom] >= 0} {
            rect poly [expr {$first - 0.075}] [expr {$bottom - $reach}] [expr {$last + ($right_on_top ? 0.165 : 0.075)}] [expr {$cy - $edge - 0.11}]
        }
        set top_last [finger $device [expr {$n - 1 - $right_on_top}]]
        set bottom_first [finger $device 2]
        set bottom_last [finger $device [expr {$n - 2 + $right_on_top}]]
        set step 2
    } else {
        set top_last $last
        set bottom_first $first
        set bottom_last $last
        set step 1
    }

    # a fed end gets a bus widened outward under the strap; at the other end each pad
    # only gets metal1 enough for its minimum area
    set counts {}
    foreach {side pad sign x1 x2} [list top $top 1 $first $top_last bottom $bottom -1 $bottom_first $bottom_last] {
        set inner [expr {$pad - $sign * 0.115}]
        set pads [expr {int(round(($x2 - $x1) / [dict get $device pitch] / $step)) + 1}]
        if {[lsearch $feed $side] < 0} {
            set outer [expr {$pad + $sign * 0.175}]
            for {set i 0} {$i < $pads} {incr i} {
                set x [expr {$x1 + $i * $step * [dict get $device pitch]}]
                rect m1 [expr {$x - 0.145}] [expr {min($inner, $outer)}] [expr {$x + 0.145}] [expr {max($inner, $outer)}]
            }
            continue
        }
        set outer [expr {$pad + $sign * (0.23 + $strap)}]
        rect m1 [expr {$x1 - 0.145}] [expr {min($inner, $outer)}] [expr {$x2 + 0.145}] [expr {max($inner, $outer)}]
        set a [expr {$pad + $sign * 0.17}]
        rect m2 [expr {$x1 - 0.145}] [expr {min($a, $outer)}] [expr {$x2 + 0.145}] [expr {max($a, $outer)}]
        set a [expr {$pad + $sign * 0.2}]
        set b [expr {$pad + $sign * (0.2 + $strap)}]
        rect via1 [expr {$x1 - 0.1}] [expr {min($a, $b)}] [expr {$x2 + 0.1}] [expr {max($a, $b)}]

        # second row: contacts at the contact pitch, li along the row, mcons at their own pitch
        if {$rows == 2} {
            set y [expr {$pad + $sign * 0.36}]
            set span [expr {$x2 - $x1 + 0.17}]
            set cuts [expr {int(floor(($span + 0.17) / 0.34 + 1e-6))}]
            set start [expr {($x1 + $x2) / 2.0 - (($cuts - 1) * 0.34) / 2.0}]
            for {set i 0} {$i < $cuts} {incr i} {
                set x [expr {$start + $i * 0.34}]
                rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            }
            rect li [expr {$start - 0.165}] [expr {$y - 0.085}] [expr {$start + ($cuts - 1) * 0.34 + 0.165}] [expr {$y + 0.085}]
            set vias [expr {int(floor(($span + 0.19) / 0.36 + 1e-6))}]
            set start [expr {($x1 + $x2) / 2.0 - (($vias - 1) * 0.36) / 2.0}]
            for {set i 0} {$i < $vias} {incr i} {
                set x [expr {$start + $i * 0.36}]
                rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            }
            incr pads $cuts
        }
        lappend counts $pads
    }

    # dummies
    set s0 [strip $device 0]
    set f0 [finger $device 0]
    set sn [strip $device [expr {$n + 1}]]
    set fn [finger $device $n]
    set ends [list bottom $bottom -1 top $top 1]
    foreach {side pad sign} $ends {
        if {![dict get $device interleaved] || $side eq "bottom"} {
            rect m1 [expr {$s0 - 0.115}] [expr {$pad - 0.115}] [expr {$f0 + 0.145}] [expr {$pad + 0.115}]
            rect m1 [expr {$s0 - 0.115}] [expr {min($pad, $cy + $sign * ($edge - 0.1))}] \
                [expr {$s0 + 0.115}] [expr {max($pad, $cy + $sign * ($edge - 0.1))}]
        }
        if {![dict get $device interleaved] || $side eq ($right_on_top ? "top" : "bottom")} {
            rect m1 [expr {$fn - 0.145}] [expr {$pad - 0.115}] [expr {$sn + 0.115}] [expr {$pad + 0.115}]
            rect m1 [expr {$sn - 0.115}] [expr {min($pad, $cy + $sign * ($edge - 0.1))}] \
                [expr {$sn + 0.115}] [expr {max($pad, $cy + $sign * ($edge - 0.1))}]
        }
    }
    return $counts
}

# gate straps carried to a metal3 bar beside the guard ring
proc gate_bar {device feed side strap} {
    set top [dict get $device top]
    set bottom [dict get $device bottom]
    if {$side eq "left"} {
        set x1 [expr {[dict get $device ringl] - 1.8}]
        set x2 [expr {[dict get $device ringl] - 0.6}]
        set reach [finger $device 2]
    } else {
        set x1 [expr {[dict get $device ringr] + 0.6}]
        set x2 [expr {[dict get $device ringr] + 1.8}]
        set reach [finger $device [expr {[dict get $device fingers] - 3}]]
    }
    set ys {}
    foreach end $feed {
        if {$end eq "top"} {
            set a [expr {$top + 0.17}]
            set b [expr {$top + 0.23 + $strap}]
        } else {
            set a [expr {$bottom - 0.23 - $strap}]
            set b [expr {$bottom - 0.17}]
        }
        rect m2 [expr {min($x1, $reach)}] $a [expr {max($x2, $reach)}] $b
        rect via2 [expr {$x1 + 0.05}] [expr {$a + 0.05}] [expr {$x2 - 0.05}] [expr {$b - 0.05}]
        lappend ys $a $b
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect m3 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# metal3 down to a metal2 plate that lies under the band given
proc drop {x1 y1 x2 y2} {
    rect via2 [expr {$x1 + 0.05}] [expr {$y1 + 0.025}] [expr {$x2 - 0.05}] [expr {$y2 - 0.025}]
}

proc via3_on {bar} {
    lassign $bar x1 y1 x2 y2
    rect via3 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# strip contacts and plates: the inner strips (drains) get metal1 only under their
# plates, and the outer strips (sources and dummies) everywhere else but 0.2 um clear
# of them, so that no metal1 of one net runs beside the other's; each plate is a
# band {y1 y2} about the row's centre line; returns each band inset for metal3
proc plates {device inner_bands outer_bands m3 sides} {
    set n [expr {[dict get $device fingers] - 1}]
    set cy [dict get $device cy]
    set column [expr {[dict get $device w] / 2.0 - 0.06}]

    # with an odd count of fingers the last strip and the right dummy go with the inner strips
    set odd [expr {$n % 2 == 0}]
    set outer_strips [list 0]
    if {!$odd} {lappend outer_strips [expr {$n + 1}]}
    for {set j 1} {$j <= $n} {incr j 2} {lappend outer_strips $j}
    set inner_strips {}
    for {set j 2} {$j <= $n} {incr j 2} {if {$j < $n || $odd} {lappend inner_strips $j}}

    # contact runs along each strip
    set inner_runs {}
    foreach band $inner_bands {
        lassign $band y1 y2
        lappend inner_runs [list [expr {max($y1, -$column)}] [expr {min($y2, $column)}]]
    }
    set outer_runs {}
    set from -$column
    foreach band [lsort -real -index 0 $inner_bands] {
        lassign $band y1 y2
        if {$y1 - 0.32 > $from} {lappend outer_runs [list $from [expr {$y1 - 0.32}]]}
        set from [expr {$y2 + 0.32}]
    }
    if {$from < $column} {lappend outer_runs [list $from $column]}
    # the end strips face only outer strips, and carry the dummies' gates from either end
    set ends [list 0 [expr {$n + 1}]]
    set full [list [list -$column $column]]
    foreach {strips runs} [list $inner_strips $inner_runs [lrange $outer_strips [expr {2 - $odd}] end] $outer_runs $ends $full] {
        foreach j $strips {
            set x [strip $device $j]
            foreach run $runs {
                lassign $run y1 y2
                rect viali [expr {$x - 0.085}] [expr {$cy + $y1}] [expr {$x + 0.085}] [expr {$cy + $y2}]
                rect m1 [expr {$x - 0.115}] [expr {$cy + $y1 - 0.06}] [expr {$x + 0.115}] [expr {$cy + $y2 + 0.06}]
            }
        }
    }

    # plates
    set bands {}
    foreach half {outer inner} {
        if {$half eq "outer"} {
            set strips $outer_strips
            set x1 [expr {[strip $device 0] - 0.16}]
            set x2 [expr {[strip $device [expr {$n + 1}]] + 0.16}]
        } else {
            set strips $inner_strips
            set x1 [expr {[strip $device 2] - 0.16}]
            set x2 [expr {[strip $device [expr {$n - 1}]] + 0.16}]
            if {$odd} {
                lappend strips [expr {$n + 1}]
                set x2 [expr {[strip $device [expr {$n + 1}]] + 0.16}]
            }
        }
        set found {}
        foreach band [set ${half}_bands] {
            lassign $band a b
            set a [expr {$cy + $a}]
            set b [expr {$cy + $b}]
            set px1 $x1
            set px2 $x2
            if {$half eq "outer"} {
                foreach side $sides {
                    set x [dict get $device ring$side]
                    if {$side eq "l"} {set px1 [expr {$x - 0.3}]} else {set px2 [expr {$x + 0.3}]}
                    rect m1 [expr {$x - 0.3}] [dict get $device ringb] [expr {$x + 0.3}] [dict get $device ringt]
                    rect via1 [expr {$x - 0.13}] [expr {$a + 0.05}] [expr {$x + 0.13}] [expr {$b - 0.05}]
                }
            }
            rect m2 $px1 $a $px2 $b
            foreach j $strips {
                set x [strip $device $j]
                rect m1 [expr {$x - 0.13}] $a [expr {$x + 0.13}] $b
                rect via1 [expr {$x - 0.13}] [expr {$a + 0.05}] [expr {$x + 0.13}] [expr {$b - 0.05}]
            }
            if {[lsearch $m3 $half] >= 0} {
                rect m3 $x1 [expr {$a + 0.075}] $x2 [expr {$b - 0.075}]
                rect via2 [expr {$x1 + 0.05}] [expr {$a + 0.1}] [expr {$x2 - 0.05}] [expr {$b - 0.1}]
            }
            lappend found [list [expr {$a + 0.075}] [expr {$b - 0.075}]]
        }
        dict set bands $half $found
    }
    return $bands
}

# plate bands of a row with its drain plate at one edge, clear of the gate bus, and its
# source plate at the other
proc edge_bands {device inner drain source clear} {
    set edge [expr {[dict get $device w] / 2.0}]
    set sign [expr {$inner eq "top" ? 1 : -1}]
    set a [expr {$sign * ($edge - $clear)}]
    set b [expr {$sign * ($edge - $clear - $drain)}]
    set c [expr {-$sign * $edge}]
    set d [expr {-$sign * ($edge - $source)}]
    return [list [list [list [expr {min($a, $b)}] [expr {max($a, $b)}]]] \
        [list [list [expr {min($c, $d)}] [expr {max($c, $d)}]]]]
}

# supply ring
foreach layer {m1 m2} {
    rect $layer 0 0 $width $ring
    rect $layer 0 [expr {$height - $ring}] $width $height
    rect $layer 0 0 $ring $height
    rect $layer [expr {$width - $ring}] 0 $width $height
}
rect via1 0.2 0.2 [expr {$width - 0.2}] [expr {$ring - 0.2}]
rect via1 0.2 [expr {$height - $ring + 0.2}] [expr {$width - 0.2}] [expr {$height - 0.2}]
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

# via with its two metals, centred
proc via {cut x y} {
    lassign [dict get {via1 {m1 m2 0.26 0.38 0.38} via2 {m2 m3 0.28 0.38 0.5} via3 {m3 m4 0.32 0.5 0.5}} $cut] \
        below above size pad_below pad_above
    foreach {layer side} [list $below $pad_below $above $pad_above $cut $size] {
        rect $layer [expr {$x - $side / 2.0}] [expr {$y - $side / 2.0}] [expr {$x + $side / 2.0}] [expr {$y + $side / 2.0}]
    }
}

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

# ring sides joined on metal1
proc bridge {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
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

writeall force
gds write bowvane_rf
quit -noprompt
