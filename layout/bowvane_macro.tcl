# macro floorplan: the rf core on top, the bias under its left part and the reference to the
# bias's right, inside a ring band of vss on metal2 with vdd on metal5 over it
set ring 5.0
set side_gap 4.0
set leaf_gap 8.0
set bottom_channel 8.0
set track_pitch 1.4
set track_width 0.6
set clearance 1.2

source layout/common.tcl

# a leaf's outline and port shapes, read from its .mag in microns
proc leaf_view {cell} {
    set text [read [set handle [open $cell.mag]]]
    close $handle
    # without a magscale line the file is in the technology's own units
    if {![regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} {set numerator [set denominator 1]}
    set per_um [expr {100.0 * $denominator / $numerator}]
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^[rf]label (\S+) (?:s=\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            set shape [list $layer [expr {$x1 / $per_um}] [expr {$y1 / $per_um}] [expr {$x2 / $per_um}] [expr {$y2 / $per_um}]]
            dict lappend pins $name $shape
        }
    }
    return $pins
}

proc place_leaf {cell inst x y} {
    box values 0 0 0 0
    getcell $cell
    select cell ${cell}_0
    identify $inst
    select clear
    place_corner $inst $x $y
    select cell $inst
    set outline [box values]
    select clear
    return $outline
}

# a port's shape of one leaf in macro coordinates, on the given metal
proc port_shape {pins cell name origin layer} {
    foreach shape [dict get $pins $name] {
        lassign $shape found x1 y1 x2 y2
        if {$found eq $layer} {
            lassign $origin ox oy
            return [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
        }
    }
    error "$cell has no $name on $layer"
}

# a via3 with metal3 and metal4 pads centred on x, y
proc via34 {x y} {
    via via3 $x $y
}

# metal4 from a pin's edge to a track, a via and the track's metal3 end
proc riser {shape edge track} {
    global track_width
    lassign $shape x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set half [expr {max(0.25, min($x2 - $x1, 1.0) / 2.0)}]
    if {$edge eq "top"} {set from $y2} else {set from $y1}
    rect m4 [expr {$x - $half}] [expr {min($from, $track) - 0.25}] [expr {$x + $half}] [expr {max($from, $track) + 0.25}]
    via34 $x $track
    return $x
}

proc track {y xs} {
    global track_width
    set half [expr {$track_width / 2.0}]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - $half}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + $half}]
}

file mkdir build/layout
cd build/layout
set rf_pins [leaf_view bowvane_rf]
set bias_pins [leaf_view bowvane_bias]
set ref_pins [leaf_view bowvane_ref]
cd ../..
open_cell bowvane_macro

# leaf sizes from a first placement at the origin
foreach {cell inst} {bowvane_rf xrf bowvane_bias xbias bowvane_ref xref} {
    set outline [place_leaf $cell $inst 0 0]
    set size($inst) [list [expr {[lindex $outline 2] - [lindex $outline 0]}] [expr {[lindex $outline 3] - [lindex $outline 1]}]]
}
lassign $size(xrf) rf_w rf_h
lassign $size(xbias) bias_w bias_h
lassign $size(xref) ref_w ref_h

# middle channel: a metal3 track a net under the rf core
set middle_nets {G1 G2 VS4 VBP VBN PD GS}
set middle [expr {[llength $middle_nets] * $track_pitch + 2.0 * $clearance}]

set inner_x [expr {$ring + $side_gap}]
set width [expr {2.0 * $inner_x + max($rf_w, $bias_w + $leaf_gap + $ref_w)}]
set leaves_y [expr {$ring + $bottom_channel}]
set rf_y [expr {$leaves_y + max($bias_h, $ref_h) + $middle}]
set height [expr {$rf_y + $rf_h + $side_gap + $ring}]
set origin(xrf) [list $inner_x $rf_y]
set origin(xbias) [list $inner_x $leaves_y]
set origin(xref) [list [expr {$inner_x + $bias_w + $leaf_gap}] $leaves_y]
foreach inst {xrf xbias xref} {place_corner $inst {*}$origin($inst)}

# port shapes in macro coordinates
proc shape {inst name layer} {
    global origin pins
    port_shape $pins($inst) $inst $name $origin($inst) $layer
}
set pins(xrf) $rf_pins
set pins(xbias) $bias_pins
set pins(xref) $ref_pins

# ring band: vss on metal2, vdd on metal5 over it
foreach layer {m2 m5} {
    rect $layer 0 0 $width $ring
    rect $layer 0 [expr {$height - $ring}] $width $height
    rect $layer 0 0 $ring $height
    rect $layer [expr {$width - $ring}] 0 $width $height
}

# rf core's own ring joined to the band on metal2 on its three outer sides
lassign $origin(xrf) rx ry
set rf_top [expr {$ry + $rf_h}]
set rf_right [expr {$rx + $rf_w}]
rect m2 [expr {$ring - 0.1}] $ry [expr {$rx + 0.5}] $rf_top
rect m2 $rx [expr {$rf_top - 0.5}] $rf_right [expr {$height - $ring + 0.1}]
rect m2 [expr {$rf_right - 0.5}] $ry [expr {$width - $ring + 0.1}] $rf_top

# macro pins, labelled last in the port order
set port_order {VDD VSS PD GS RFIN TANK RFOUT}
set edge_pins {}
proc edge_pin {name layer x1 y1 x2 y2} {
    global edge_pins
    lappend edge_pins [list $name $layer $x1 $y1 $x2 $y2]
}

# rf ports out to the macro's edges on metal3, each with vss beside it
proc rf_port {name edge} {
    global width height ring
    lassign [shape xrf $name metal3] x1 y1 x2 y2
    switch $edge {
        left {rect m3 0 $y1 $x2 $y2; edge_pin $name m3 0 $y1 1.0 $y2}
        right {rect m3 $x1 $y1 $width $y2; edge_pin $name m3 [expr {$width - 1.0}] $y1 $width $y2}
        top {rect m3 $x1 $y1 $x2 $height; edge_pin $name m3 $x1 [expr {$height - 1.0}] $x2 $height}
    }
    foreach below {1 0} {
        if {$edge eq "top"} {
            set a [expr {$below ? $x1 - 5.0 : $x2 + 1.5}]
            set box [list $a [expr {$height - $ring + 0.4}] [expr {$a + 3.5}] $height]
        } else {
            set a [expr {$below ? $y1 - 5.0 : $y2 + 1.5}]
            set outer [expr {$edge eq "left" ? 0 : $width - $ring + 0.4}]
            set box [list $outer $a [expr {$outer + $ring - 0.4}] [expr {$a + 3.5}]]
        }
        lassign $box b1 b2 b3 b4
        rect m3 {*}$box
        rect via2 [expr {$b1 + 0.2}] [expr {$b2 + 0.2}] [expr {$b3 - 0.2}] [expr {$b4 - 0.2}]
        edge_pin VSS m3 {*}$box
    }
}
rf_port RFIN left
rf_port RFOUT right
rf_port TANK top

# supply straps: the rf core's vdd up to the band, the leaves' vdd and vss down to it
proc strap {inst name} {
    global ring
    lassign [shape $inst $name metal4] x1 y1 x2 y2
    if {$name eq "VDD" && $inst eq "xrf"} {
        rect m4 $x1 $y2 $x2 [expr {$::height - 0.4}]
        rect via4 [expr {$x1 + 0.2}] [expr {$::height - $ring + 0.4}] [expr {$x2 - 0.2}] [expr {$::height - 0.6}]
    } elseif {$name eq "VDD"} {
        rect m4 $x1 0.4 $x2 $y1
        rect via4 [expr {$x1 + 0.2}] 0.6 [expr {$x2 - 0.2}] [expr {$ring - 0.4}]
    } else {
        rect m4 $x1 2.6 $x2 $y1
        rect m3 $x1 0.4 $x2 [expr {$ring - 0.2}]
        rect via3 [expr {$x1 + 0.2}] 2.8 [expr {$x2 - 0.2}] [expr {$ring - 0.4}]
        rect via2 [expr {$x1 + 0.2}] 0.6 [expr {$x2 - 0.2}] 2.2
    }
}
strap xrf VDD
foreach inst {xbias xref} {
    strap $inst VDD
    strap $inst VSS
}

# pd and gs rise from the macro's bottom edge through the gap between the bias and the reference
set gap_x [expr {$inner_x + $bias_w}]
set leaves_top [expr {$leaves_y + max($bias_h, $ref_h)}]
set rise(PD) [expr {$gap_x + 3.0}]
set rise(GS) [expr {$gap_x + 5.0}]

# middle channel: risers from the rf core come down, risers from below come up, so a net whose
# riser from above shares a column with another's riser from below takes the higher track
set down {}
set up {}
foreach name {G2 VS4 VBP VBN PD GS} {dict lappend down $name [shape xrf $name metal4]}
foreach name {G1 G2 VS4 VBP VBN} {dict lappend up $name [shape xbias $name metal4]}
foreach name {PD GS} {dict lappend up $name [list [expr {$rise($name) - 0.4}] 0 [expr {$rise($name) + 0.4}] 0]}
set g1_x [expr {$ring + $side_gap / 2.0}]
dict lappend down G1 [list [expr {$g1_x - 0.5}] 0 [expr {$g1_x + 0.5}] 0]

proc beside {a b} {
    expr {[lindex $a 0] < [lindex $b 2] + 1.0 && [lindex $b 0] < [lindex $a 2] + 1.0}
}
proc above {upper lower} {
    global down up
    foreach a [dict get $down $upper] {
        foreach b [dict get $up $lower] {if {[beside $a $b]} {return 1}}
    }
    return 0
}
set left $middle_nets
set order {}
while {[llength $left] > 0} {
    set next ""
    foreach net $left {
        set free 1
        foreach other $left {if {$other ne $net && [above $net $other]} {set free 0}}
        if {$free} {set next $net; break}
    }
    if {$next eq ""} {error "no track order keeps the middle channel's risers apart: $left"}
    lappend order $next
    set left [lsearch -all -inline -not -exact $left $next]
}
set index 0
foreach net $order {
    set y($net) [expr {$leaves_top + $clearance + ($index + 0.5) * $track_pitch}]
    incr index
}

foreach net $middle_nets {
    set xs {}
    foreach pin [dict get $down $net] {
        if {$net ne "G1"} {lappend xs [riser $pin bottom $y($net)]}
    }
    foreach pin [dict get $up $net] {
        if {$net ni {PD GS}} {lappend xs [riser $pin top $y($net)]}
    }
    if {$net in {PD GS}} {lappend xs $rise($net)}
    if {$net eq "G1"} {lappend xs $g1_x}
    track $y($net) $xs
    if {$net ni {PD GS}} {
        set x [lindex $xs end]
        box values [grid [expr {$x - 0.25}]] [grid [expr {$y($net) - 0.25}]] [grid [expr {$x + 0.25}]] [grid [expr {$y($net) + 0.25}]]
        label $net c m3
    }
}

# g1 from the rf core's left edge down the side gap to its track
lassign [shape xrf G1 metal4] x1 y1 x2 y2
rect m4 [expr {$g1_x - 0.5}] [expr {$y1 - 0.0}] $x2 $y2
rect m4 [expr {$g1_x - 0.5}] [expr {$y(G1) - 0.25}] [expr {$g1_x + 0.5}] $y2
via34 $g1_x $y(G1)

# bottom channel: pd to the bias and the reference, gs to the bias, each joined to its riser
set bottom_track(PD) [expr {$ring + $clearance + 0.5 * $track_pitch}]
set bottom_track(GS) [expr {$ring + $clearance + 1.5 * $track_pitch}]
foreach {net insts} {PD {xbias xref} GS {xbias}} {
    set xs [list $rise($net)]
    foreach inst $insts {lappend xs [riser [shape $inst $net metal4] bottom $bottom_track($net)]}
    track $bottom_track($net) $xs
    via34 $rise($net) $bottom_track($net)
    via34 $rise($net) $y($net)
    rect m4 [expr {$rise($net) - 0.4}] 0 [expr {$rise($net) + 0.4}] [expr {$y($net) + 0.25}]
    edge_pin $net m4 [expr {$rise($net) - 0.4}] 0 [expr {$rise($net) + 0.4}] 1.0
}

# iref across the gap on metal3, each end a metal4 stub out of its pin
lassign [shape xbias IREF metal4] x1 y1 x2 y2
set from_y [expr {($y1 + $y2) / 2.0}]
rect m4 [expr {$x2 - 0.5}] [expr {$from_y - 0.4}] [expr {$gap_x + 1.2}] [expr {$from_y + 0.4}]
via34 [expr {$gap_x + 0.9}] $from_y
lassign [shape xref IREF metal4] x1 y1 x2 y2
set to_y [expr {($y1 + $y2) / 2.0}]
set ref_x [expr {$gap_x + $leaf_gap}]
rect m4 [expr {$ref_x - 1.2}] [expr {$to_y - 0.4}] [expr {$x1 + 0.5}] [expr {$to_y + 0.4}]
via34 [expr {$ref_x - 0.9}] $to_y
rect m3 [expr {$gap_x + 0.65}] [expr {$from_y - 0.3}] [expr {$gap_x + 4.0}] [expr {$from_y + 0.3}]
rect m3 [expr {$gap_x + 3.4}] [expr {min($from_y, $to_y) - 0.3}] [expr {$gap_x + 4.0}] [expr {max($from_y, $to_y) + 0.3}]
rect m3 [expr {$gap_x + 3.4}] [expr {$to_y - 0.3}] [expr {$ref_x - 0.65}] [expr {$to_y + 0.3}]
box values [grid [expr {$gap_x + 3.45}]] [grid [expr {$to_y - 0.25}]] [grid [expr {$gap_x + 3.95}]] [grid [expr {$to_y + 0.25}]]
label IREF c m3

# supplies at the edge, then every macro pin in port order
edge_pin VDD m5 0 [expr {$height / 2.0 - 2.0}] $ring [expr {$height / 2.0 + 2.0}]
edge_pin VSS m2 [expr {$width - $ring}] [expr {$height / 2.0 - 2.0}] $width [expr {$height / 2.0 + 2.0}]
foreach name $port_order {
    foreach edge $edge_pins {
        if {[lindex $edge 0] eq $name} {pin {*}$edge}
    }
}
foreach {name class use} {VDD inout power VSS inout ground PD input signal GS input signal RFIN input signal
                          TANK inout signal RFOUT output signal} {
    port $name class $class
    port $name use $use
}

puts "bowvane_macro: $width x $height um, [format %.0f [expr {$width * $height}]] um2"
save_cell bowvane_macro
lef write bowvane_macro -hide
quit -noprompt
