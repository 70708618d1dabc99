# DEVICE SIZES
# Total width in um, length in um, fingers. Mirrors spice/kadlim_stage.spice and spice/kadlim_rect.spice.
set sizes {
    input       {w 40   l 0.5  nf 8}
    tail_cas    {w 18   l 1    nf 9}
    tail_sink   {w 18   l 2    nf 9}
    fold        {w 16   l 2    nf 8}
    cascode     {w 2    l 0.5  nf 1}
    load        {w 2    l 2    nf 2}
    replica     {w 2    l 7    nf 1}
    replica_top {w 2    l 2    nf 1}
    cmfb_tail   {w 4    l 2    nf 2}
    cmfb_pair   {w 4    l 1    nf 1}
    cmfb_mirror {w 2    l 2    nf 2}
    cmfb_out    {w 2    l 2    nf 1}
    rect_in     {w 1    l 0.25 nf 1}
    rect_ref    {w 2    l 0.25 nf 1}
    rect_cas    {w 3    l 1    nf 1}
    rect_sink   {w 3    l 2    nf 1}
    r_degen     {w 0.35 l 3.56  legs 1}
    r_sense     {w 0.35 l 19    legs 1}
    r_ref       {w 0.35 l 35    legs 2}
    r_refsense  {w 0.35 l 139.7 legs 7}
}

proc size {name key} { return [dict get $::sizes $name $key] }

# GEOMETRY HELPERS
# Coordinates are in um. Via pads are 0.32 um square, wires 0.32 um (m2) and 0.34 um (m3).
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

proc m2h {y x1 x2} {
    paint_box metal2 [expr {min($x1,$x2)-0.16}] [expr {$y-0.16}] [expr {max($x1,$x2)+0.16}] [expr {$y+0.16}]
}

proc m2v {x y1 y2} {
    paint_box metal2 [expr {$x-0.16}] [expr {min($y1,$y2)-0.16}] [expr {$x+0.16}] [expr {max($y1,$y2)+0.16}]
}

proc m3v {x y1 y2} {
    paint_box metal3 [expr {$x-0.17}] [expr {min($y1,$y2)-0.17}] [expr {$x+0.17}] [expr {max($y1,$y2)+0.17}]
}

# m3 spine through a list of m2 points on one net, with a via2 at each
proc spine {x ys} {
    set ys [lsort -real $ys]
    m3v $x [lindex $ys 0] [lindex $ys end]
    foreach y $ys { via2 $x $y }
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
    foreach layer {psubdiffcont nsubdiffcont} {
        foreach r [mag_rects $file $layer] { lappend ring $r }
    }
    set ::cell($cell,ring) $ring
    set ::cell($cell,bounds) [bounds $ring]
}

# devices: how many of the group share the diffusion; dummies: extra end fingers
# extra: further generator parameters
proc mos {cell generator group {devices 1} {dummies 0} {extra {}}} {
    set nf [size $group nf]
    set fingers [expr {$devices*$nf + $dummies}]
    set params [list w [expr {[size $group w]/double($nf)}] l [size $group l] nf $fingers {*}$extra]
    make_device $cell $generator $params
}

proc resistor {cell group} {
    set width [size $group w]
    set legs [size $group legs]
    set total [size $group l]
    set generator [format "sky130_fd_pr__res_high_po_%s" [string map {. p} [format "%.2f" $width]]]
    if {$legs == 1} {
        make_device $cell $generator [list w $width l $total nx 1 snake 0]
        return
    }
    # A snake's extracted length is not legs x leg, because of its bends, so the leg is
    # trimmed from trial extractions until the extracted length is within 0.02 um. Legs are
    # kept to 0.01 um, because a leg on the half grid extracts about 0.18 um long.
    set leg [expr {$total/double($legs)}]
    for {set trial 0} {$trial < 4} {incr trial} {
        set name ${cell}_trial$trial
        make_device $name $generator [list w $width l [format "%.2f" $leg] nx $legs snake 1]
        load $name
        extract all
        ext2spice lvs
        ext2spice -o $name.spice
        set handle [open $name.spice]
        regexp {l=([0-9.]+)} [read $handle] -> extracted
        close $handle
        file delete $name.spice $name.ext $name.mag
        if {abs($total - $extracted) < 0.02} break
        set leg [expr {$leg + ($total - $extracted)/double($legs)}]
    }
    make_device $cell $generator [list w $width l [format "%.2f" $leg] nx $legs snake 1]
}

# INSTANCES
proc place {cell x y} {
    load kadlim_stage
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

# Place cells left to right, centred on y, with gap um between guard rings
proc row {cells x y gap} {
    foreach cell $cells {
        set x [expr {$x + [half_width $cell]}]
        place $cell $x $y
        set x [expr {$x + [half_width $cell] + $gap}]
    }
    return $x
}

# Terminal positions in the top cell
proc stripe_x {cell index} {
    lassign [lindex $::cell($cell,stripes) $index] x1 y1 x2 y2
    return [expr {($x1+$x2)/2.0 + [lindex $::at($cell) 0]}]
}

proc stripe_count {cell} { return [llength $::cell($cell,stripes)] }

# Tracks are measured from the middle of the diffusion contacts, which sit off centre
# when a device has poly contacts on one side only
proc track_y {cell offset} {
    lassign [lindex $::cell($cell,stripes) 0] x1 y1 x2 y2
    return [expr {[lindex $::at($cell) 1] + ($y1+$y2)/2.0 + $offset}]
}

proc gate_x {cell index} {
    set pads $::cell($cell,top)
    if {$pads eq ""} { set pads $::cell($cell,bottom) }
    lassign [lindex $pads $index] x1 y1 x2 y2
    return [expr {($x1+$x2)/2.0 + [lindex $::at($cell) 0]}]
}

# Via pads on poly contacts sit flush with the contact's inner metal edge, clear of the stripes
proc gate_y {cell side} {
    if {$side eq "top"} {
        lassign [lindex $::cell($cell,top) 0] x1 y1 x2 y2
        return [expr {$y1 + 0.13 + [lindex $::at($cell) 1]}]
    }
    lassign [lindex $::cell($cell,bottom) 0] x1 y1 x2 y2
    return [expr {$y2 - 0.13 + [lindex $::at($cell) 1]}]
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

# Resistor end contact centre: index 0 is the lower end, 1 the upper, by y
proc end_xy {cell index} {
    set ends [lsort -real -index 1 $::cell($cell,ends)]
    lassign [lindex $ends $index] x1 y1 x2 y2
    lassign $::at($cell) x y
    return [list [expr {($x1+$x2)/2.0 + $x}] [expr {($y1+$y2)/2.0 + $y}] [expr {$y1 + $y}] [expr {$y2 + $y}]]
}

# ROUTING HELPERS
# A snake resistor's end contacts carry no metal from the generator, so each end gets its own mcon
proc end_via {cell index} {
    lassign [end_xy $cell $index] x y
    if {!$::cell($cell,end_metal)} { square mcon $x $y 0.085 }
    via1 $x $y
    return [list $x $y]
}

# Strap the listed stripes on an m2 track at offset from the cell centre
proc strap {cell indices offset} {
    return [strap_at $cell $indices [track_y $cell $offset]]
}

proc strap_at {cell indices y} {
    set xs {}
    foreach i $indices {
        set x [stripe_x $cell $i]
        via1 $x $y
        lappend xs $x
    }
    set xs [lsort -real $xs]
    m2h $y [lindex $xs 0] [lindex $xs end]
    return $y
}

# Join the listed gates on an m2 bar over their top or bottom poly contacts
proc gates {cell indices side} {
    set y [gate_y $cell $side]
    set xs {}
    foreach i $indices {
        set x [gate_x $cell $i]
        via1 $x $y
        lappend xs $x
    }
    set xs [lsort -real $xs]
    m2h $y [lindex $xs 0] [lindex $xs end]
    return $y
}

# Tie a guard ring through an mcon on its left or right bar, at height y
proc ring_tap {cell side y} {
    set bars [lsort -real -index 0 $::cell($cell,ring)]
    if {$side eq "left"} { set bar [lindex $bars 0] } else { set bar [lindex $bars end] }
    lassign $bar x1 y1 x2 y2
    set x [expr {($x1+$x2)/2.0 + [lindex $::at($cell) 0]}]
    paint_box locali [expr {$x-0.085}] [expr {$y-0.25}] [expr {$x+0.085}] [expr {$y+0.25}]
    square mcon $x $y 0.085
    via1 $x $y
    return $x
}

# DEVICES
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

mos tail_sink $nfet tail_sink
mos tail_cas $nfet tail_cas
mos rect_sink $nfet rect_sink
mos rect_cas $nfet rect_cas
mos pair $nfet input 2 2
# contacts on one side only, because an unused short-gate contact is under the metal 1 area rule
mos rect_inp $nfet rect_in 1 0 {topc 0}
mos rect_ref $nfet rect_ref 1 0 {topc 0}
mos rect_inn $nfet rect_in 1 0 {topc 0}
foreach name {load_a1 load_b1 load_b2 load_a2} {
    make_device $name $nfet [list w [expr {[size load w]/[size load nf]}] l [size load l] nf 1]
}
mos cmfb_mirror $nfet cmfb_mirror
mos replica $nfet replica
resistor degen_n r_degen
resistor degen_p r_degen
resistor sense r_sense
resistor ref r_ref
resistor refsense r_refsense
mos cascode_n $pfet cascode
mos cascode_p $pfet cascode
mos cmfb_pair_s $pfet cmfb_pair
mos cmfb_pair_r $pfet cmfb_pair
mos replica_top $pfet replica_top
mos cmfb_tail $pfet cmfb_tail
mos cmfb_out $pfet cmfb_out
mos fold $pfet fold 2 2

# Join two neighbouring guard rings by local interconnect across the gap, at height y
proc bridge {left right y} {
    set bars [lsort -real -index 0 $::cell($left,ring)]
    lassign [lindex $bars end] x1 y1 x2 y2
    set from [expr {($x1+$x2)/2.0 + [lindex $::at($left) 0]}]
    set bars [lsort -real -index 0 $::cell($right,ring)]
    lassign [lindex $bars 0] x1 y1 x2 y2
    set to [expr {($x1+$x2)/2.0 + [lindex $::at($right) 0]}]
    paint_box locali $from [expr {$y-0.15}] $to [expr {$y+0.15}]
}

proc bridge_row {cells y} {
    foreach left [lrange $cells 0 end-1] right [lrange $cells 1 end] {
        bridge $left $right $y
    }
}

proc stripes_where {cell test} {
    set found {}
    for {set i 0} {$i < [stripe_count $cell]} {incr i} {
        if {[uplevel 1 [list expr [string map [list %i $i] $test]]]} { lappend found $i }
    }
    return $found
}

proc centre_x {cell} { return [lindex $::at($cell) 0] }
proc centre_y {cell} { return [lindex $::at($cell) 1] }

# PLACEMENT
load kadlim_stage
box values 0 0 0 0
set gap 0.4
set channel 4.0

proc row_height {cells} {
    set height 0
    foreach cell $cells { set height [expr {max($height, 2*[half_height $cell])}] }
    return $height
}

set row_a {tail_sink tail_cas rect_sink rect_cas}
set row_b {pair rect_inp rect_ref rect_inn}
set row_c {cmfb_mirror replica refsense ref sense degen_n degen_p load_a1 load_b1 load_b2 load_a2}
set row_d {cmfb_pair_s cmfb_pair_r cascode_n cascode_p}
set row_e {replica_top cmfb_tail cmfb_out fold}

set y $channel
foreach name {a b c d e} {
    set cells [set row_$name]
    set height [row_height $cells]
    set row_y($name) [expr {$y + $height/2.0}]
    set row_top($name) [expr {$y + $height}]
    set y [expr {$y + $height + $channel}]
}

row $row_a 0 $row_y(a) $gap
row $row_b [expr {[ring_edge tail_cas left] - 2.3}] $row_y(b) $gap
row $row_c 0 $row_y(c) $gap
row {cmfb_pair_s cmfb_pair_r} 0 $row_y(d) $gap
row {cascode_n cascode_p} [expr {[ring_edge load_a1 left] + 0.5}] $row_y(d) $gap
row $row_e 0 $row_y(e) $gap

# Track heights in the channels between rows
proc track {below index} { return [expr {$::row_top($below) + 0.8 + 0.6*$index}] }
set left_edge -1.2
set right_edge [expr {max([ring_edge load_a2 right], [ring_edge fold right]) + 1.2}]
set vss_rail 1.0
set vdd_rail [expr {$row_top(e) + 1.0}]

# WELLS
# One n-well over each PMOS group, so the gaps between device wells are filled
proc well_over {cells} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach cell $cells {
        set x1 [expr {min($x1, [ring_edge $cell left])}]
        set x2 [expr {max($x2, [ring_edge $cell right])}]
        set y1 [expr {min($y1, [ring_edge $cell bottom])}]
        set y2 [expr {max($y2, [ring_edge $cell top])}]
    }
    paint_box nwell [expr {$x1-0.2}] [expr {$y1-0.2}] [expr {$x2+0.2}] [expr {$y2+0.2}]
}
well_over $row_e
well_over {cascode_n cascode_p}
well_over {cmfb_pair_s cmfb_pair_r}

# GUARD RINGS
bridge_row $row_a $row_y(a)
bridge_row $row_b $row_y(b)
bridge_row $row_c $row_y(c)
bridge_row {cmfb_pair_s cmfb_pair_r} $row_y(d)
bridge_row {cascode_n cascode_p} $row_y(d)
bridge_row $row_e $row_y(e)

# SUPPLY RAILS
m2h $vss_rail $left_edge $right_edge
m2h $vdd_rail $left_edge $right_edge

# TAIL AND RECTIFIER SINKS
set vss_a [strap tail_sink [stripes_where tail_sink {%i % 2 == 0}] -0.75]
strap rect_sink 0 -0.75
m2h $vss_a $left_edge [stripe_x rect_sink 0]
foreach device $row_a { ring_tap $device left $vss_a }
ring_tap rect_cas right $vss_a
set tailc [strap tail_sink [stripes_where tail_sink {%i % 2 == 1}] 0.25]
strap tail_cas [stripes_where tail_cas {%i % 2 == 0}] 0.25
m2h $tailc [stripe_x tail_sink 1] [stripe_x tail_cas 0]
set tail_a [strap tail_cas [stripes_where tail_cas {%i % 2 == 1}] 0.75]
set rtail [strap rect_sink 1 0.25]
strap rect_cas 0 0.25
m2h $rtail [stripe_x rect_sink 1] [stripe_x rect_cas 0]
set src_a [strap rect_cas 1 0.75]

set vbn_track [track a 0]
set vbnc_track [track a 1]
set bar [gates tail_sink [stripes_where tail_sink {%i < 9}] top]
spine [gate_x tail_sink 0] [list $bar $vbn_track]
set bar [gates rect_sink 0 top]
set stub [expr {[ring_edge rect_sink left] + 0.5}]
m2h $bar $stub [gate_x rect_sink 0]
spine $stub [list $bar $vbn_track]
m2h $vbn_track [gate_x tail_sink 0] $stub
label_at vbn metal2 [expr {[gate_x tail_sink 0] + 1.0}] $vbn_track
set bar [gates tail_cas [stripes_where tail_cas {%i < 9}] top]
spine [gate_x tail_cas 0] [list $bar $vbnc_track]
set bar [gates rect_cas 0 top]
spine [gate_x rect_cas 0] [list $bar $vbnc_track]
m2h $vbnc_track [gate_x tail_cas 0] [gate_x rect_cas 0]
label_at vbnc metal2 [expr {[gate_x tail_cas 0] + 1.0}] $vbnc_track

# INPUT PAIR
# Stripes alternate tail and drain. Drains follow A B B A, so each side has its centroid in the
# middle. The outer finger at each end is a dummy with drain, source and gate on the tail.
set last [expr {[stripe_count pair] - 1}]
set drains_n {}
set drains_p {}
for {set j 0} {2*$j + 2 < $last} {incr j} {
    if {$j % 4 == 0 || $j % 4 == 3} { lappend drains_n [expr {2*$j + 2}] } else { lappend drains_p [expr {2*$j + 2}] }
}
set tail_stripes [stripes_where pair {%i % 2 == 1 || %i == 0 || %i == $::last}]
set tail_b [strap pair $tail_stripes -1.25]
set foldn_b [strap pair $drains_n 0.25]
set foldp_b [strap pair $drains_p 1.25]
set fingers_n {}
set fingers_p {}
foreach d $drains_n { lappend fingers_n [expr {$d-1}] $d }
foreach d $drains_p { lappend fingers_p [expr {$d-1}] $d }
set inp_bar [gates pair $fingers_n top]
set inn_bar [gates pair $fingers_p bottom]
foreach dummy [list 0 [expr {$last - 1}]] {
    set x [gate_x pair $dummy]
    set y [gate_y pair top]
    via1 $x $y
    m2v $x $y $tail_b
}
set tail_x [stripe_x pair [expr {$last - 3}]]
spine $tail_x [list $tail_a $tail_b]
label_at inp metal2 [gate_x pair [lindex $fingers_n 0]] $inp_bar
label_at inn metal2 [gate_x pair [lindex $fingers_p 0]] $inn_bar
label_at foldn metal2 [stripe_x pair [lindex $drains_n 0]] $foldn_b
label_at foldp metal2 [stripe_x pair [lindex $drains_p 0]] $foldp_b
ring_tap pair left $row_y(b)
m2h $row_y(b) $left_edge [ring_edge pair left]

# RECTIFIER INPUTS
set isum [strap rect_inp 0 0.25]
strap_at rect_inn 0 $isum
m2h $isum [stripe_x rect_inp 0] [stripe_x rect_inn 0]
label_at isum metal2 [stripe_x rect_inp 0] $isum
set src_b [strap rect_inp 1 -0.25]
strap_at rect_ref 0 $src_b
strap_at rect_inn 1 $src_b
m2h $src_b [stripe_x rect_inp 1] [stripe_x rect_inn 1]
set src_x [expr {([ring_edge rect_inp right] + [ring_edge rect_ref left])/2.0}]
m2h $src_a [stripe_x rect_cas 1] $src_x
spine $src_x [list $src_a $src_b]
set vdd_b [strap_at rect_ref 1 [expr {$isum + 0.5}]]
m2h $vdd_b [stripe_x rect_ref 1] $right_edge
set outp_gate [gates rect_inp 0 bottom]
set vcm_gate [gates rect_ref 0 bottom]
set outn_gate [gates rect_inn 0 bottom]

# LOADS
# A (outn) and B (outp) in A B B A, each diode-connected through a shared gate bar
set outn_bar [gate_y load_a1 top]
foreach load {load_a1 load_a2} {
    via1 [gate_x $load 0] $outn_bar
    set drain [strap $load 0 0.25]
    m2v [stripe_x $load 0] $drain $outn_bar
}
m2h $outn_bar [stripe_x load_a1 0] [gate_x load_a2 0]
set outp_bar [gate_y load_b1 bottom]
foreach load {load_b1 load_b2} {
    via1 [gate_x $load 0] $outp_bar
    set drain [strap $load 0 -0.25]
    m2v [stripe_x $load 0] $drain $outp_bar
}
m2h $outp_bar [stripe_x load_b1 0] [gate_x load_b2 0]
label_at outn metal2 [gate_x load_a1 0] $outn_bar
label_at outp metal2 [gate_x load_b1 0] $outp_bar

# Load sources rise on m3 to their degeneration resistors
set loadn_track [expr {$row_y(c) + 3.5}]
set loadp_track [expr {$row_y(c) + 4.1}]
foreach load {load_a1 load_a2} {
    set y [strap $load 1 0.25]
    spine [stripe_x $load 1] [list $y $loadn_track]
}
foreach load {load_b1 load_b2} {
    set y [strap $load 1 0.25]
    spine [stripe_x $load 1] [list $y $loadp_track]
}
lassign [end_via degen_n 1] x y
m2v $x $y $loadn_track
m2h $loadn_track $x [stripe_x load_a2 1]
lassign [end_via degen_p 1] x y
spine $x [list $y $loadp_track]
m2h $loadp_track $x [stripe_x load_b2 1]

# Outputs to the rectifier gates
set outp_x [gate_x rect_inp 0]
spine $outp_x [list $outp_gate $outp_bar]
set outn_x [stripe_x load_a2 0]
m2h $outn_gate [gate_x rect_inn 0] $outn_x
spine $outn_x [list $outn_gate [track_y load_a2 0.25]]

# SENSE RESISTORS
# degeneration ends meet at sense, which rises past the sense resistor to the CMFB pair
set sense_track [track c 0]
set senseref_track [track c 1]
lassign [end_via degen_n 0] x_n y_n
lassign [end_via degen_p 0] x_p y_p
lassign [end_via sense 1] x_s y_s
m2h $y_n $x_s $x_p
spine $x_s [list $y_n $y_s $sense_track]

set vss_c [track b 0]
set vcm_track [track b 1]
lassign [end_via sense 0] x y
spine $x [list $y $vss_c]
lassign [end_via refsense 0] x y
spine $x [list $y $vss_c]
m2h $vss_c $left_edge $x_s

# Replica resistors: the two-leg snake has both ends at the bottom
set ref_ends [lsort -real -index 0 $::cell(ref,ends)]
lassign [lindex $ref_ends 0] x1 y1 x2 y2
set rsource_x [expr {($x1+$x2)/2.0 + [centre_x ref]}]
set ref_end_y [expr {($y1+$y2)/2.0 + [centre_y ref]}]
set ref_end_top [expr {$y2 + [centre_y ref]}]
lassign [lindex $ref_ends 1] x1 y1 x2 y2
set senseref_x [expr {($x1+$x2)/2.0 + [centre_x ref]}]
lassign [end_xy refsense 0] x y y1 y2
set rsource_track [expr {max($ref_end_top, $y2) + 0.4}]
square mcon $rsource_x $ref_end_y 0.085
via1 $rsource_x $ref_end_y
m2v $rsource_x $ref_end_y $rsource_track
set y [strap replica 1 0.25]
spine [stripe_x replica 1] [list $y $rsource_track]
m2h $rsource_track [stripe_x replica 1] $rsource_x
square mcon $senseref_x $ref_end_y 0.085
via1 $senseref_x $ref_end_y
spine $senseref_x [list $ref_end_y $senseref_track]
lassign [end_via refsense 1] x y
spine $x [list $y $senseref_track]
m2h $senseref_track [gate_x cmfb_pair_r 0] $senseref_x
m2h $sense_track [gate_x cmfb_pair_s 0] $x_s

# REPLICA AND CMFB MIRROR
set bar [gates replica 0 bottom]
spine [gate_x replica 0] [list $vcm_track $bar]
spine [gate_x rect_ref 0] [list $vcm_gate $vcm_track]
m2h $vcm_track [gate_x replica 0] [gate_x rect_ref 0]
label_at vcm metal2 [expr {[gate_x replica 0] + 1.0}] $vcm_track
set rdrain_c [strap replica 0 0.25]

set cmdiode_x [expr {[stripe_x cmfb_pair_s 0] - 0.95}]
set mirror_bar [gates cmfb_mirror {0 1} top]
m2h $mirror_bar $cmdiode_x [gate_x cmfb_mirror 1]
set y [strap cmfb_mirror 0 0.25]
m2v [stripe_x cmfb_mirror 0] $y $mirror_bar
set vss_mirror [strap cmfb_mirror 1 -0.25]
m2h $vss_mirror $left_edge [stripe_x cmfb_mirror 1]
ring_tap cmfb_mirror left $vss_mirror
set vgp_c [strap cmfb_mirror 2 0.25]

# CMFB PAIR
# M14 and M15 sit in their own well, tied to their common source
set bar [gates cmfb_pair_s 0 bottom]
spine [gate_x cmfb_pair_s 0] [list $sense_track $bar]
set bar [gates cmfb_pair_r 0 bottom]
spine [gate_x cmfb_pair_r 0] [list $senseref_track $bar]
set ctail_d [strap cmfb_pair_s 1 0.75]
strap_at cmfb_pair_r 1 $ctail_d
set ctail_x [expr {[ring_edge cmfb_tail left] - 0.3}]
ring_tap cmfb_pair_s left $ctail_d
m2h $ctail_d [ring_edge cmfb_pair_s left] [expr {max($ctail_x, [stripe_x cmfb_pair_r 1])}]
set y [strap cmfb_pair_s 0 -0.25]
m2h $y $cmdiode_x [stripe_x cmfb_pair_s 0]
spine $cmdiode_x [list $mirror_bar $y]
set vss_d [strap cmfb_pair_r 0 -1.25]
m2h $vss_d $left_edge [stripe_x cmfb_pair_r 0]

spine $left_edge [list $vss_rail $vss_a $row_y(b) $vss_c $vss_mirror $vss_d]

# CASCODES
set x_fn [expr {([centre_x sense] + [centre_x degen_n])/2.0}]
set x_fp [expr {([centre_x degen_n] + [centre_x degen_p])/2.0}]
set foldn_d [strap cascode_n 0 -0.25]
m2h $foldn_d $x_fn [stripe_x cascode_n 0]
set foldp_d [strap cascode_p 0 0.25]
m2h $foldp_d $x_fp [stripe_x cascode_p 0]
set load_x [centre_x load_a1]
set y [strap cascode_n 1 -0.75]
set x [expr {$load_x + 3.0}]
m2h $y [stripe_x cascode_n 1] $x
spine $x [list $y $outn_bar]
set y [strap cascode_p 1 0.75]
set x [expr {$load_x + 7.0}]
m2h $y [stripe_x cascode_p 1] $x
spine $x [list $y $outp_bar]
set bar [gates cascode_n 0 top]
gates cascode_p 0 top
m2h $bar [gate_x cascode_n 0] [gate_x cascode_p 0]
label_at vbpc metal2 [gate_x cascode_n 0] $bar
ring_tap cascode_p right $row_y(d)
m2h $row_y(d) [ring_edge cascode_p right] $right_edge

# FOLDING SOURCES AND CMFB OUTPUT
set last [expr {[stripe_count fold] - 1}]
set drains_n {}
set drains_p {}
for {set j 0} {2*$j + 2 < $last} {incr j} {
    if {$j % 4 == 0 || $j % 4 == 3} { lappend drains_n [expr {2*$j + 2}] } else { lappend drains_p [expr {2*$j + 2}] }
}
set vdd_stripes [stripes_where fold {%i % 2 == 1 || %i == 0 || %i == $::last}]
set vdd_e [strap fold $vdd_stripes -0.75]
set foldn_e [strap fold $drains_n -0.25]
set foldp_e [strap fold $drains_p 0.25]
set fingers {}
foreach d [concat $drains_n $drains_p] { lappend fingers [expr {$d-1}] $d }
set vgp_bar [gates fold [lsort -integer $fingers] top]
foreach dummy [list 0 [expr {$last - 1}]] {
    set x [gate_x fold $dummy]
    set y [gate_y fold top]
    via1 $x $y
    m2v $x $y $vdd_e
}
spine $x_fn [list $foldn_b $foldn_d $foldn_e]
spine $x_fp [list $foldp_b $foldp_d $foldp_e]

foreach device {replica_top cmfb_tail cmfb_out} { strap $device 1 -0.75 }
m2h $vdd_e [ring_edge replica_top left] $right_edge
ring_tap replica_top left $vdd_e

set rdrain_track [track d 0]
set vgp_track [track d 1]
set y [strap replica_top 0 0.25]
set bar [gates replica_top 0 top]
m2v [stripe_x replica_top 0] $y $bar
m2h $bar [stripe_x replica_top 0] [gate_x replica_top 0]
spine [stripe_x replica_top 0] [list $rdrain_track $y]
set bar [gates cmfb_tail {0 1} top]
spine [gate_x cmfb_tail 1] [list $rdrain_track $bar]
spine [stripe_x replica 0] [list $rdrain_c $rdrain_track]
m2h $rdrain_track [stripe_x replica_top 0] [expr {max([gate_x cmfb_tail 1], [stripe_x replica 0])}]

set ctail_e [strap cmfb_tail {0 2} 0.75]
m2h $ctail_e $ctail_x [stripe_x cmfb_tail 0]
spine $ctail_x [list $ctail_d $ctail_e]

set y [strap cmfb_out 0 0.25]
set bar [gates cmfb_out 0 top]
m2v [stripe_x cmfb_out 0] $y $bar
m2h $bar [stripe_x cmfb_out 0] [gate_x cmfb_out 0]
spine [stripe_x cmfb_out 0] [list $vgp_track $y]
set fold_gate [gate_x fold 1]
spine $fold_gate [list $vgp_track $vgp_bar]
spine [stripe_x cmfb_mirror 2] [list $vgp_c $vgp_track]
m2h $vgp_track [stripe_x cmfb_mirror 2] $fold_gate

# SUPPLY TIES
spine $right_edge [list $vdd_b $row_y(d) $vdd_e $vdd_rail]
spine [stripe_x replica_top 1] [list $vdd_e $vdd_rail]
label_at vdd metal2 [expr {$left_edge + 1.0}] $vdd_rail
label_at vss metal2 [expr {$left_edge + 1.0}] $vss_rail

# OUTPUT
load kadlim_stage
save kadlim_stage
gds write kadlim_stage.gds
quit -noprompt
