# shared by the leaves' scripts: drawing helpers over the kit's device generators

# a leaf starts from its own files only, since the other leaves share build/layout
proc open_cell {name} {
    file mkdir build/layout
    cd build/layout
    foreach old [glob -nocomplain $name.mag $name.gds $name.ext ${name}_*.mag ${name}_*.ext] {file delete $old}
    load $name
    catch {cellname delete (UNNAMED)}
    units microns
    snap internal
    drc off
}

# the generators name their cells by a random suffix from the same seed in every run, so
# each leaf prefixes its own to keep them apart in the macro
proc save_cell {name} {
    foreach child [cellname list children $name] {
        if {[string match sky130_* $child]} {cellname rename $child ${name}_$child}
    }
    writeall force
    gds write $name
}

if {![info exists guard_y]} {set guard_y 1.8}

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

# via with its two metals, centred
proc via {cut x y} {
    lassign [dict get {via1 {m1 m2 0.26 0.38 0.38} via2 {m2 m3 0.28 0.38 0.5} via3 {m3 m4 0.32 0.5 0.5}} $cut] \
        below above size pad_below pad_above
    foreach {layer side} [list $below $pad_below $above $pad_above $cut $size] {
        rect $layer [expr {$x - $side / 2.0}] [expr {$y - $side / 2.0}] [expr {$x + $side / 2.0}] [expr {$y + $side / 2.0}]
    }
}

# ring sides joined on metal1
proc bridge {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# a matched row's order: each unit named must have its centroid within tolerance slots of the
# row's centre, so that a slip in an order string stops the build
proc centred {order units {tolerance 0.25}} {
    set centre [expr {([llength $order] - 1) / 2.0}]
    foreach unit $units {
        set places [lsearch -all -exact $order $unit]
        if {[llength $places] == 0} {error "no unit $unit in the row [join $order {}]"}
        set mean [expr {[tcl::mathop::+ {*}$places] / double([llength $places])}]
        if {abs($mean - $centre) > $tolerance} {
            error "unit $unit of the row [join $order {}] is centred at $mean, not $centre"
        }
    }
}

# a leaf's vss ring on metal1 and metal2 along its outline, joined by vias along the bottom and top
proc supply_ring {width height ring} {
    foreach layer {m1 m2} {
        rect $layer 0 0 $width $ring
        rect $layer 0 [expr {$height - $ring}] $width $height
        rect $layer 0 0 $ring $height
        rect $layer [expr {$width - $ring}] 0 $width $height
    }
    rect via1 0.2 0.2 [expr {$width - 0.2}] [expr {$ring - 0.2}]
    rect via1 0.2 [expr {$height - $ring + 0.2}] [expr {$width - 0.2}] [expr {$height - 0.2}]
}
