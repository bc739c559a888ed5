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

set guard_y 1.8
set strap 1.3
set ring 1.5
set width 206.0
set height 54.0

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
proc mim {inst x y flipped} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w 20 l 20
    if {$flipped} {
        select cell $inst
        sideways
    }
    place_corner $inst $x $y
}

# four units: top plates joined on metal4 through the gap between the contact strips, bottom plates on metal3
proc mim_quad {name x y} {
    mim ${name}a $x $y 0
    mim ${name}b [expr {$x + 23.06}] $y 1
    mim ${name}c $x [expr {$y + 21.6}] 0
    mim ${name}d [expr {$x + 23.06}] [expr {$y + 21.6}] 1
    set gap [expr {$y + 21.0}]
    foreach column {4.5 29.5} {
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

    # short fingers have one pad each, at alternate ends; a poly bar at each
    # fed end brings every finger end within a quarter pitch of a contact
    if {[dict get $device interleaved]} {
        if {[lsearch $feed top] >= 0} {
            rect poly [expr {$first - 0.165}] [expr {$cy + $edge + 0.11}] [expr {$last + 0.075}] [expr {$top + $reach}]
        }
        if {[lsearch $feed bottom] >= 0} {
            rect poly [expr {$first - 0.075}] [expr {$bottom - $reach}] [expr {$last + 0.165}] [expr {$cy - $edge - 0.11}]
        }
        set top_last [finger $device [expr {$n - 2}]]
        set bottom_first [finger $device 2]
        set step 2
    } else {
        set top_last $last
        set bottom_first $first
        set step 1
    }

    # a fed end gets a bus widened outward under the strap; at the other end each pad
    # only gets metal1 enough for its minimum area
    set counts {}
    foreach {side pad sign x1 x2} [list top $top 1 $first $top_last bottom $bottom -1 $bottom_first $last] {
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
        if {![dict get $device interleaved] || $side eq "top"} {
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

    set outer_strips [list 0 [expr {$n + 1}]]
    for {set j 1} {$j <= $n} {incr j 2} {lappend outer_strips $j}
    set inner_strips {}
    for {set j 2} {$j < $n} {incr j 2} {lappend inner_strips $j}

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
    foreach {strips runs} [list $inner_strips $inner_runs [lrange $outer_strips 2 end] $outer_runs $ends $full] {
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
set c1gap [mim_quad xc1 $c1x $c1y]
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

writeall force
gds write bowvane_rf
quit -noprompt
