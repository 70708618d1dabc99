# DEVICE SIZES
# Each script keeps its own sizes dict: total width and length in um, and drawn fingers
proc size {name key} { return [dict get $::sizes $name $key] }
proc finger_w {name} { return [expr {double([size $name w])/[size $name nf]}] }

# GEOMETRY HELPERS
# Coordinates are in um. Via pads are 0.32 um square, wires 0.32 um (m2), 0.34 um (m3) and 0.38 um (m4).
proc um {value} { return [format "%.3fum" $value] }

proc paint_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y half} {
    paint_box $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

# Metal 1 takes the via's extra enclosure above and below only, to stay clear of stripes
proc via1 {x y} {
    paint_box metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.17
    square via2 $x $y 0.14
}

# m3 and m4 pads of a lone via3 are sized for the 0.24 um2 area rule
proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3 $x $y 0.16
}

# Straight wires of a layer, half a width either side of their centre line
proc hwire {layer half y x1 x2} {
    paint_box $layer [expr {min($x1,$x2)-$half}] [expr {$y-$half}] [expr {max($x1,$x2)+$half}] [expr {$y+$half}]
}

proc vwire {layer half x y1 y2} {
    paint_box $layer [expr {$x-$half}] [expr {min($y1,$y2)-$half}] [expr {$x+$half}] [expr {max($y1,$y2)+$half}]
}

proc m2h {y x1 x2} { hwire metal2 0.16 $y $x1 $x2 }

proc m2v {x y1 y2} { vwire metal2 0.16 $x $y1 $y2 }

proc m3v {x y1 y2} { vwire metal3 0.17 $x $y1 $y2 }

proc m4h {y x1 x2} { hwire metal4 0.19 $y $x1 $x2 }

proc m4v {x y1 y2} { vwire metal4 0.19 $x $y1 $y2 }

# m3 spine through a list of m2 points on one net, with a via2 at each
proc spine {x ys} {
    set ys [lsort -real $ys]
    m3v $x [lindex $ys 0] [lindex $ys end]
    foreach y $ys { via2 $x $y }
}

# m4 run between two m3 points, with a via3 at each end
proc bus {y x1 x2} {
    m4h $y $x1 $x2
    via3 $x1 $y
    via3 $x2 $y
}

# Stacked vias from metal 1 up to metal 3 or metal 4
proc stack3 {x y} {
    via1 $x $y
    via2 $x $y
}

proc stack4 {x y} {
    stack3 $x $y
    via3 $x $y
}

proc label_at {name layer x y} {
    paint_box $layer [expr {$x-0.05}] [expr {$y-0.05}] [expr {$x+0.05}] [expr {$y+0.05}]
    label $name c $layer
}

# Rectangles of one layer in a saved .mag file, in um, sorted by x
proc mag_rects {file layer} {
    set handle [open $file]
    set scale 0.01
    set current ""
    set found {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> up down]} { set scale [expr {0.01*$up/$down}] }
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [expr {$x1*$scale}] [expr {$y1*$scale}] [expr {$x2*$scale}] [expr {$y2*$scale}]]
        }
    }
    close $handle
    return [lsort -real -index 0 $found]
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# DEVICE CELLS
# Each device is drawn by the PDK generator into its own cell, centred on its origin.
# Its terminals are read back from the saved cell: diffusion contacts, poly contacts,
# resistor end contacts and the guard ring.
proc make_device {cell generator params} {
    load $cell -silent
    box values 0 0 0 0
    set full [dict merge [sky130::${generator}_defaults] $params]
    sky130::${generator}_draw $full
    save $cell
    set file $cell.mag
    set stripes {}
    foreach layer {ndiffc pdiffc} {
        foreach r [mag_rects $file $layer] { lappend stripes $r }
    }
    set ::cell($cell,stripes) [lsort -real -index 0 $stripes]
    set top {}; set bottom {}
    foreach r [mag_rects $file polycont] {
        if {[lindex $r 1] > 0} { lappend top $r } else { lappend bottom $r }
    }
    set ::cell($cell,top) $top
    set ::cell($cell,bottom) $bottom
    set ::cell($cell,ends) [mag_rects $file xpolycontact]
    set ::cell($cell,end_metal) [llength [mag_rects $file viali]]
    set ring {}
    foreach layer {psubdiff nsubdiff} {
        foreach r [mag_rects $file $layer] { lappend ring $r }
    }
    set ::cell($cell,ring) $ring
    set ::cell($cell,bounds) [bounds $ring]
}

proc mos {cell generator group fingers {extra {}}} {
    make_device $cell $generator [list w [finger_w $group] l [size $group l] nf $fingers {*}$extra]
    set ::cell($cell,bare) [expr {[dict exists $extra viadrn] && [dict get $extra viadrn] == 0}]
}

# Signal devices keep their stripes in local interconnect, with contacts only where a strap
# lands, because full metal 1 stripes add about a third to the folding and output nodes
set bare {viasrc 0 viadrn 0}

# Extracted length of a single resistor drawn in a scratch cell
proc extracted_length {cell} {
    load $cell
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
    set handle [open $cell.spice]
    regexp {l=([0-9.]+)} [read $handle] -> length
    close $handle
    file delete $cell.spice $cell.ext
    return $length
}

proc resistor {cell group {extra {}}} {
    set width [size $group w]
    set legs [size $group legs]
    set total [size $group l]
    set generator [format "sky130_fd_pr__res_high_po_%s" [string map {. p} [format "%.2f" $width]]]
    if {$legs == 1} {
        make_device $cell $generator [list w $width l $total nx 1 snake 0 {*}$extra]
        return
    }
    # A snake's extracted length is not legs x leg, because of its bends, so the leg is
    # trimmed from trial extractions until the extracted length is within 0.02 um. Legs are
    # kept to 0.01 um, because a leg on the half grid extracts about 0.18 um long.
    set leg [expr {$total/double($legs)}]
    for {set trial 0} {$trial < 4} {incr trial} {
        set name ${cell}_trial$trial
        make_device $name $generator [list w $width l [format "%.2f" $leg] nx $legs snake 1]
        set extracted [extracted_length $name]
        file delete $name.mag
        if {abs($total - $extracted) < 0.02} break
        set leg [expr {$leg + ($total - $extracted)/double($legs)}]
    }
    make_device $cell $generator [list w $width l [format "%.2f" $leg] nx $legs snake 1 {*}$extra]
}

# MIM CAPACITORS
# A MIM cell has no guard ring, so its bounds are those of its bottom plate. Its top plate is
# the extent of mimcap, or of another layer when one is named (mimcapcontact gives the contact).
proc mim {cell params {plate mimcap}} {
    make_device $cell sky130_fd_pr__cap_mim_m3_1 $params
    set ::cell($cell,bounds) [bounds [mag_rects $cell.mag metal3]]
    set ::cell($cell,plate) [bounds [mag_rects $cell.mag $plate]]
}

# Top plate of a placed MIM cell, as x1 y1 x2 y2
proc plate {cell} {
    lassign $::cell($cell,plate) x1 y1 x2 y2
    lassign $::at($cell) x y
    return [list [expr {$x+$x1}] [expr {$y+$y1}] [expr {$x+$x2}] [expr {$y+$y2}]]
}

proc plate_x {cell} {
    lassign [plate $cell] x1 y1 x2 y2
    return [expr {($x1+$x2)/2.0}]
}

# Bottom plate of a placed MIM cell at height y, by a via2 under the generator's via3 column,
# where the plate's metal 3 reaches furthest past the MIM; m3 may not come near the top plate
proc bottom_plate_via {cell y} {
    lassign $::cell($cell,bounds) x1 y1 x2 y2
    set x [expr {[centre_x $cell] + $x2 - 0.28}]
    via2 $x $y
    return $x
}

# INSTANCES
proc place {cell x y} {
    load $::top
    getcell $cell child 0 0 parent [um $x] [um $y]
    set ::at($cell) [list $x $y]
}

proc half_width {cell} {
    lassign $::cell($cell,bounds) x1 y1 x2 y2
    return [expr {($x2-$x1)/2.0}]
}

proc half_height {cell} {
    lassign $::cell($cell,bounds) x1 y1 x2 y2
    return [expr {($y2-$y1)/2.0}]
}

proc ring_edge {cell side} {
    lassign $::cell($cell,bounds) x1 y1 x2 y2
    lassign $::at($cell) x y
    switch $side {
        left   { return [expr {$x + $x1}] }
        right  { return [expr {$x + $x2}] }
        bottom { return [expr {$y + $y1}] }
        top    { return [expr {$y + $y2}] }
    }
}

proc centre_x {cell} { return [lindex $::at($cell) 0] }
proc centre_y {cell} { return [lindex $::at($cell) 1] }

# Neighbouring guard rings share one bar, so a group reads as one array. Contacts on a shared
# bar come from one of the two cells only, because contacts may not overlap between subcells.
proc right_of {cell neighbour {gap -0.17}} {
    place $cell [expr {[ring_edge $neighbour right] + $gap + [half_width $cell]}] [centre_y $neighbour]
}

proc below {cell neighbour x {gap -0.17}} {
    place $cell $x [expr {[ring_edge $neighbour bottom] - $gap - [half_height $cell]}]
}

proc left_of {cell neighbour {gap -0.17}} {
    place $cell [expr {[ring_edge $neighbour left] - $gap - [half_width $cell]}] [centre_y $neighbour]
}

proc above {cell neighbour x {gap -0.17}} {
    place $cell $x [expr {[ring_edge $neighbour top] + $gap + [half_height $cell]}]
}

# Place a cell by the top left corner of its bounds
proc place_corner {cell x y} {
    lassign $::cell($cell,bounds) x1 y1 x2 y2
    place $cell [expr {$x - $x1}] [expr {$y - $y2}]
}

# Place a cell with the bottom of its bounds at y
proc place_on {cell x y} {
    place $cell $x [expr {$y - [lindex $::cell($cell,bounds) 1]}]
}

# TERMINALS
proc stripe_x {cell index} {
    lassign [lindex $::cell($cell,stripes) $index] x1 y1 x2 y2
    return [expr {($x1+$x2)/2.0 + [centre_x $cell]}]
}

proc stripe_count {cell} { return [llength $::cell($cell,stripes)] }

# Tracks are measured from the middle of the diffusion contacts, which sit off centre
# when a device has poly contacts on one side only
proc track_y {cell offset} {
    lassign [lindex $::cell($cell,stripes) 0] x1 y1 x2 y2
    return [expr {[centre_y $cell] + ($y1+$y2)/2.0 + $offset}]
}

# Middle of a single-finger device's diffusion contacts
proc row_y {cell} { return [track_y $cell 0] }

proc pads {cell side} {
    if {$side eq "top"} { return $::cell($cell,top) }
    return $::cell($cell,bottom)
}

proc gate_x {cell side index} {
    lassign [lindex [pads $cell $side] $index] x1 y1 x2 y2
    return [expr {($x1+$x2)/2.0 + [centre_x $cell]}]
}

# Via pads on poly contacts sit flush with the contact's inner metal edge, clear of the stripes
proc gate_y {cell side} {
    lassign [lindex [pads $cell $side] 0] x1 y1 x2 y2
    if {$side eq "top"} { return [expr {$y1 + 0.13 + [centre_y $cell]}] }
    return [expr {$y2 - 0.13 + [centre_y $cell]}]
}

# Resistor end contact centre: index 0 is the lower end, 1 the upper, by y
proc end_xy {cell index} {
    set ends [lsort -real -index 1 $::cell($cell,ends)]
    lassign [lindex $ends $index] x1 y1 x2 y2
    lassign $::at($cell) x y
    return [list [expr {($x1+$x2)/2.0 + $x}] [expr {($y1+$y2)/2.0 + $y}] [expr {$y1 + $y}] [expr {$y2 + $y}]]
}

# Ends of a snake in the order the generator draws it, from its first leg to its last
proc snake_end {cell which} {
    set ends [lsort -real -index 0 $::cell($cell,ends)]
    if {$which eq "first"} { set r [lindex $ends 0] } else { set r [lindex $ends end] }
    lassign $r x1 y1 x2 y2
    lassign $::at($cell) x y
    return [list [expr {($x1+$x2)/2.0 + $x}] [expr {($y1+$y2)/2.0 + $y}]]
}

# ROUTING HELPERS
# A snake resistor's end contacts carry no metal from the generator, so each end gets its own mcon
proc contact_via {x y} {
    square mcon $x $y 0.085
    via1 $x $y
}

proc end_via {cell index} {
    lassign [end_xy $cell $index] x y
    if {!$::cell($cell,end_metal)} { square mcon $x $y 0.085 }
    via1 $x $y
    return [list $x $y]
}

# Strap the listed stripes on an m2 track, at an offset from the contacts' middle
proc strap {cell indices offset {from {}} {to {}}} {
    return [strap_at $cell $indices [track_y $cell $offset] $from $to]
}

proc strap_at {cell indices y {from {}} {to {}}} {
    set xs {}
    foreach i $indices {
        set x [stripe_x $cell $i]
        stripe_via $cell $x $y
        lappend xs $x
    }
    foreach x [list $from $to] { if {$x ne ""} { lappend xs $x } }
    set xs [lsort -real $xs]
    m2h $y [lindex $xs 0] [lindex $xs end]
    return $y
}

proc stripe_via {cell x y} {
    if {[info exists ::cell($cell,bare)] && $::cell($cell,bare)} {
        contact_via $x $y
    } else {
        via1 $x $y
    }
}

# Join the listed gates on an m2 bar over their top or bottom poly contacts
proc gates {cell indices side {from {}} {to {}}} {
    set y [gate_y $cell $side]
    set xs {}
    foreach i $indices {
        set x [gate_x $cell $side $i]
        via1 $x $y
        lappend xs $x
    }
    foreach x [list $from $to] { if {$x ne ""} { lappend xs $x } }
    set xs [lsort -real $xs]
    m2h $y [lindex $xs 0] [lindex $xs end]
    return $y
}

# Tie a poly contact to a diffusion stripe in metal 1 (diode loads and dummies)
proc tie_gate {cell side finger stripe} {
    lassign [lindex [pads $cell $side] $finger] px1 py1 px2 py2
    lassign [lindex $::cell($cell,stripes) $stripe] sx1 sy1 sx2 sy2
    lassign $::at($cell) x y
    set sx [expr {($sx1+$sx2)/2.0}]
    set my1 [expr {$py1 - 0.03}]
    set my2 [expr {$py2 + 0.03}]
    set bare [expr {[info exists ::cell($cell,bare)] && $::cell($cell,bare)}]
    if {$side eq "top"} {
        set from $sy2
        if {$bare} { set from [expr {$sy2 - 0.17}]; square mcon [expr {$x+$sx}] [expr {$y+$sy2-0.085}] 0.085 }
        paint_box metal1 [expr {$x+$sx-0.115}] [expr {$y+$from-0.06}] [expr {$x+$sx+0.115}] [expr {$y+$my2}]
    } else {
        set from $sy1
        if {$bare} { set from [expr {$sy1 + 0.17}]; square mcon [expr {$x+$sx}] [expr {$y+$sy1+0.085}] 0.085 }
        paint_box metal1 [expr {$x+$sx-0.115}] [expr {$y+$from+0.06}] [expr {$x+$sx+0.115}] [expr {$y+$my1}]
    }
    if {$sx < $px1} { set near [expr {$px1 - 0.06}] } else { set near [expr {$px2 + 0.06}] }
    paint_box metal1 [expr {$x+$sx}] [expr {$y+$my1}] [expr {$x+$near}] [expr {$y+$my2}]
}

# Tie a guard ring through an mcon on one of its bars: left and right at height at, top and bottom at x = at
proc ring_tap {cell side at} {
    lassign $::cell($cell,bounds) x1 y1 x2 y2
    lassign $::at($cell) x y
    switch $side {
        left   { set px [expr {$x + $x1 + 0.085}]; set py $at }
        right  { set px [expr {$x + $x2 - 0.085}]; set py $at }
        bottom { set px $at; set py [expr {$y + $y1 + 0.085}] }
        top    { set px $at; set py [expr {$y + $y2 - 0.085}] }
    }
    if {$side eq "left" || $side eq "right"} {
        paint_box locali [expr {$px-0.085}] [expr {$py-0.25}] [expr {$px+0.085}] [expr {$py+0.25}]
    } else {
        paint_box locali [expr {$px-0.25}] [expr {$py-0.085}] [expr {$px+0.25}] [expr {$py+0.085}]
    }
    square mcon $px $py 0.085
    via1 $px $py
    return [list $px $py]
}

# Tie a stripe to its own guard ring: in local interconnect through the top or bottom bar, or in
# metal 1 to an mcon on the left or right bar
proc stripe_to_ring {cell stripe side} {
    if {$side eq "left" || $side eq "right"} {
        set x [stripe_x $cell $stripe]
        set y [track_y $cell 0]
        if {$side eq "left"} { set bar [expr {[ring_edge $cell left] + 0.085}] } else { set bar [expr {[ring_edge $cell right] - 0.085}] }
        square mcon $bar $y 0.085
        paint_box metal1 [expr {$bar - 0.115*($side eq "left" ? 1 : -1)}] [expr {$y-0.145}] $x [expr {$y+0.145}]
        return
    }
    lassign [lindex $::cell($cell,stripes) $stripe] x1 y1 x2 y2
    lassign $::cell($cell,bounds) bx1 by1 bx2 by2
    lassign $::at($cell) x y
    if {$side eq "top"} { set y2 [expr {$by2 - 0.085}] } else { set y1 [expr {$by1 + 0.085}] }
    paint_box locali [expr {$x+$x1}] [expr {$y+$y1}] [expr {$x+$x2}] [expr {$y+$y2}]
}

# Tie a stripe in metal 1 to a ring tap on the left or right bar, which leaves a via1 on the bar
proc stripe_to_tap {cell stripe side} {
    set x [stripe_x $cell $stripe]
    set y [track_y $cell 0]
    lassign [ring_tap $cell $side $y] px py
    paint_box metal1 $x [expr {$y-0.115}] $px [expr {$y+0.115}]
}

# A single-finger dummy with its gate and both stripes on its guard ring
proc tie_dummy {cell} {
    tie_gate $cell top 0 0
    stripe_to_tap $cell 0 left
    stripe_to_tap $cell 1 right
}

# Stripe down or up to an m2 track in metal 3
proc stripe_drop {cell stripe track} {
    set x [stripe_x $cell $stripe]
    set y [track_y $cell 0]
    via1 $x $y
    spine $x [list $y $track]
    return $x
}

# Join two neighbouring guard rings by local interconnect across the gap, at height y
proc bridge {left right y} {
    paint_box locali [expr {[ring_edge $left right] - 0.17}] [expr {$y-0.15}] [expr {[ring_edge $right left] + 0.17}] [expr {$y+0.15}]
}

proc bridge_down {upper lower x} {
    paint_box locali [expr {$x-0.15}] [expr {[ring_edge $lower top] - 0.17}] [expr {$x+0.15}] [expr {[ring_edge $upper bottom] + 0.17}]
}

proc stripes_where {cell test} {
    set found {}
    for {set i 0} {$i < [stripe_count $cell]} {incr i} {
        if {[uplevel 1 [list expr [string map [list %i $i] $test]]]} { lappend found $i }
    }
    return $found
}

# Drain stripes of two interleaved devices, A B B A repeated; swap gives B A A B
proc interleave {count {swap 0}} {
    set order {}
    for {set j 0} {$j < $count} {incr j} {
        set a [expr {$j % 4 == 0 || $j % 4 == 3}]
        if {$swap} { set a [expr {!$a}] }
        lappend order [expr {$a ? "a" : "b"}]
    }
    return $order
}

# Fingers on either side of each listed drain stripe
proc fingers_of {drains} {
    set fingers {}
    foreach d $drains { lappend fingers [expr {$d-1}] $d }
    return [lsort -integer $fingers]
}


# One n-well over a group of placed cells, 0.18 um outside their guard rings
proc well_over {cells} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach cell $cells {
        set x1 [expr {min($x1, [ring_edge $cell left])}]
        set x2 [expr {max($x2, [ring_edge $cell right])}]
        set y1 [expr {min($y1, [ring_edge $cell bottom])}]
        set y2 [expr {max($y2, [ring_edge $cell top])}]
    }
    paint_box nwell [expr {$x1-0.18}] [expr {$y1-0.18}] [expr {$x2+0.18}] [expr {$y2+0.18}]
}

# UPPER METALS
# via4 is 1.18 um square in metal 4; metal 5 is at least 1.6 um wide
proc via4 {x y} {
    square metal4 $x $y 0.59
    square metal5 $x $y 0.8
    square via4 $x $y 0.59
}

proc m3h {y x1 x2} { hwire metal3 0.17 $y $x1 $x2 }

proc m5h {y x1 x2} { hwire metal5 0.8 $y $x1 $x2 }

proc m5v {x y1 y2} { vwire metal5 0.8 $x $y1 $y2 }

# via2 and via3 stacked on one m2 point, so an m4 route lands on a cell's pin
proc stack {x y} {
    via2 $x $y
    via3 $x $y
}

# Labels of a saved .mag file: name to the centre of its label box, in um
proc mag_labels {file} {
    set handle [open $file]
    set scale 0.01
    set found [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> up down]} { set scale [expr {0.01*$up/$down}] }
        if {[regexp {^[rf]label \S+ (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (?:.* )?(\S+)$} $line -> x1 y1 x2 y2 name]} {
            dict set found $name [list [expr {($x1+$x2)*$scale/2.0}] [expr {($y1+$y2)*$scale/2.0}]]
        }
    }
    close $handle
    return $found
}

# PORTS
# A port leaves on a metal 3 stub 0.4 um wide, from a via at x y straight out to the edge on one
# side, with its label at the outer end. The via is drawn here when one is named. The stub starts
# 0.2 um behind x y and is labelled 0.1 um inside the edge, or, when flush, starts at x y and is
# labelled against the edge.
proc port_stub {name x y side edge {via {}} {flush 0}} {
    if {$via ne ""} { $via $x $y }
    set out [expr {$side eq "right" || $side eq "top" ? 1 : -1}]
    set back [expr {$flush ? 0 : 0.2}]
    set inset [expr {$flush ? 0.05 : 0.1}]
    if {$side eq "left" || $side eq "right"} {
        paint_box metal3 [expr {$x-$back*$out}] [expr {$y-0.2}] $edge [expr {$y+0.2}]
        label_at $name metal3 [expr {$edge-$inset*$out}] $y
    } else {
        paint_box metal3 [expr {$x-0.2}] [expr {$y-$back*$out}] [expr {$x+0.2}] $edge
        label_at $name metal3 $x [expr {$edge-$inset*$out}]
    }
}
