source [file join [file dirname [info script]] common.tcl]
set top kadlim_bias

# DEVICE SIZES
# Total width in um, length in um and drawn fingers, from spice/kadlim_bias.spice. Every mirror
# device is drawn as islands of one 2 um finger (unit), so the masters and their copies can be
# interleaved. The capacitors are arrays of equal MIM units.
set sizes {
    unit         {w 2     l 2      nf 1}
    pstack_top   {w 0.84  l 2.75   nf 1}
    pstack_diode {w 1     l 0.5    nf 1}
    vbnc_diode   {w 0.5   l 8      nf 1}
    vbpc_cascode {w 2     l 1      nf 1}
    replica      {w 2     l 3.25   nf 1}
    vbo_diode    {w 20    l 2      nf 10}
    tie          {w 1.41  l 1.86   legs 1}
    r_upper      {w 0.69  l 205.59 legs 14}
    r_lower      {w 0.69  l 329.61 legs 22}
    c_vcm        {w 25.9  l 25.9}
    c_senseref   {w 22.57 l 22.57}
    c_vbp        {w 22    l 22}
}

# DEVICES
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# PMOS master Xp1 in the middle pair, with its copies Xp6 (vbo), Xp5 (vcm) and Xp2 (vbnc)
set pmos_row {bias_p6 bias_p1a bias_p5 bias_p1b bias_p2}
# NMOS master Xn2 at the ends, with its copies Xn4 (vbp) and Xn7 (vbpc branch)
set nmos_row {bias_n2a bias_n4a bias_n7 bias_n4b bias_n2b}
foreach device $pmos_row {
    if {$device eq "bias_p6"} { set extra {} } else { set extra {glc 0} }
    mos $device $pfet unit 1 $extra
}
foreach device $nmos_row { mos $device $nfet unit 1 }
mos bias_p3 $pfet pstack_top 1 {glc 0}
mos bias_p4 $pfet pstack_diode 1 {glc 0}
mos bias_n6 $nfet vbpc_cascode 1 {glc 0}
mos bias_n8 $nfet replica 1 {grc 0}
mos bias_n9 $nfet vbo_diode [size vbo_diode nf]
mos bias_n5 $nfet vbnc_diode 1 {glc 0}
resistor bias_tie tie
resistor bias_r2 r_lower
resistor bias_r1 r_upper {glc 0}
foreach unit {1 2 3} { mim bias_vcm$unit [list w [size c_vcm w] l [size c_vcm l]] }
foreach unit {1 2} { mim bias_senseref$unit [list w [size c_senseref w] l [size c_senseref l]] }
mim bias_vbp [list w [size c_vbp w] l [size c_vbp l]]

# PLACEMENT
load kadlim_bias
box values 0 0 0 0
set gap 0.6
set cap_gap 2.0

# vcm units in the lower row, the senseref units and the vbp capacitor above them in the same columns
lassign $::cell(bias_vcm1,bounds) x1 y1 x2 y2
set column [expr {$x2 - $x1 + $cap_gap}]
set row_b [expr {$y2 - $y1}]
foreach unit {1 2 3} { place_corner bias_vcm$unit [expr {($unit-1)*$column}] 0 }
set row_a [expr {$cap_gap + [tcl::mathfunc::max \
    [expr {[lindex $::cell(bias_senseref1,bounds) 3] - [lindex $::cell(bias_senseref1,bounds) 1]}] \
    [expr {[lindex $::cell(bias_vbp,bounds) 3] - [lindex $::cell(bias_vbp,bounds) 1]}]]}]
foreach {device index} {bias_senseref1 0 bias_senseref2 1 bias_vbp 2} {
    lassign $::cell($device,bounds) x1 y1 x2 y2
    place $device [expr {$index*$column - $x1}] [expr {$cap_gap - $y1}]
}
set cap_right [expr {2*$column + [lindex $::cell(bias_vcm3,bounds) 2] - [lindex $::cell(bias_vcm3,bounds) 0]}]

set senseref_bus [expr {$row_a + 0.5}]
set vss_track [expr {$row_a + 1.4}]
set band [expr {$vss_track + $gap}]

# resistors over the senseref units, devices over the vbp capacitor
place bias_r2 [half_width bias_r2] [expr {$band + [half_height bias_r2]}]
right_of bias_r1 bias_r2
set band_top [ring_edge bias_r2 top]

place bias_tie [expr {[ring_edge bias_r1 right] + 1.0 + [half_width bias_tie]}] [expr {$band + [half_height bias_tie]}]
set y_p [expr {$band_top - [half_height bias_p6]}]
set y_n [expr {$y_p - [half_height bias_p6] - 2.6 - [half_height bias_n2a]}]
set x_row [expr {[ring_edge bias_tie right] + $gap + 2*[half_width bias_n8] - 0.17}]
place bias_n2a [expr {$x_row + [half_width bias_n2a]}] $y_n
foreach {device neighbour} {bias_n4a bias_n2a bias_n7 bias_n4a bias_n4b bias_n7 bias_n2b bias_n4b bias_n6 bias_n2b} {
    right_of $device $neighbour
}
left_of bias_n8 bias_n2a
place bias_p6 [centre_x bias_n2a] $y_p
foreach {device neighbour} {bias_p1a bias_p6 bias_p5 bias_p1a bias_p1b bias_p5 bias_p2 bias_p1b bias_p3 bias_p2 bias_p4 bias_p3} {
    right_of $device $neighbour
}
place bias_n9 [expr {[ring_edge bias_tie right] + $gap + [half_width bias_n9]}] [expr {$band + [half_height bias_n9]}]
right_of bias_n5 bias_n9

set left_edge -1.0
set right_edge [expr {$cap_right + 1.0}]
set vdd_rail [expr {$band_top + $gap}]
set vss_rail [expr {-$row_b - $gap}]

# WELLS
well_over [concat $pmos_row bias_p3 bias_p4]

# SUPPLY RAILS
m2h $vdd_rail $left_edge $right_edge
m2h $vss_rail $left_edge $right_edge
m2h $vss_track $left_edge $right_edge
label_at vdd metal2 [expr {$left_edge + 1.0}] $vdd_rail
label_at vss metal2 [expr {$left_edge + 1.0}] $vss_rail

# GUARD RINGS
# Sources sit on their own ring. The NMOS rows and the tie share the ring of the vbo diode.
foreach device [concat $pmos_row $nmos_row] { stripe_to_ring $device 0 left }
stripe_to_ring bias_p3 0 left
stripe_to_ring bias_n5 0 left
bridge_down bias_n2a bias_n9 [centre_x bias_n2a]
bridge bias_tie bias_n9 [centre_y bias_n9]
foreach {side position} [list top [expr {[ring_edge bias_p6 left] + 0.9}] left [centre_y bias_p6]] {
    lassign [ring_tap bias_p6 $side $position] x y
    m2v $x $y $vdd_rail
}
lassign [ring_tap bias_n9 bottom [centre_x bias_n9]] x y
m2v $x $y $vss_track
lassign [ring_tap bias_r2 bottom [centre_x bias_r2]] x y
m2v $x $y $vss_track

# CHANNEL TRACKS
# Between the PMOS and NMOS rows: vbnc from Xp2, vcm from Xp5 to the replica, nc from Xn7 to Xn6
set channel [expr {[ring_edge bias_p6 bottom]}]
set vbnc_track [expr {$channel - 0.55}]
set vcm_track [expr {$channel - 1.15}]
set nc_track [expr {$channel - 1.75}]

# NMOS MASTER AND COPIES
set vbn_y [gate_y bias_n2a bottom]
foreach device $nmos_row { via1 [gate_x $device bottom 0] $vbn_y }
tie_gate bias_n2a bottom 0 1
tie_gate bias_n2b bottom 0 1
lassign [end_via bias_tie 1] x_tie y_tie
m2v $x_tie $y_tie $vbn_y
m2h $vbn_y $x_tie [gate_x bias_n2b bottom 0]
lassign [end_via bias_tie 0] x y

# PMOS MASTER AND COPIES
set vbp_y [gate_y bias_p6 top]
foreach device $pmos_row { via1 [gate_x $device top 0] $vbp_y }
tie_gate bias_p1a top 0 1
tie_gate bias_p1b top 0 1
m2h $vbp_y [gate_x bias_p6 top 0] $right_edge
foreach {upper lower} {bias_p1a bias_n4a bias_p1b bias_n4b} {
    set y [strap $lower 1 0]
    spine [stripe_x $lower 1] [list $vbp_y $y]
}

# vbp capacitor, reached on m4 from the second vbp spine
set x [stripe_x bias_n4b 1]
via3 $x $vcm_track
lassign [plate bias_vbp] px1 py1 px2 py2
m4v $x $vcm_track [expr {$py2 - 1.0}]

# VBO
set y [strap bias_p6 1 -0.4]
set vbo_top [gates bias_n9 [stripes_where bias_n9 {%i < [size vbo_diode nf]}] top]
spine [stripe_x bias_p6 1] [list $y $vbo_top]
set vbo_drain [strap bias_n9 [stripes_where bias_n9 {%i % 2 == 1}] 0.4]
m2v [stripe_x bias_n9 1] $vbo_drain $vbo_top
set vss_n9 [strap bias_n9 [stripes_where bias_n9 {%i % 2 == 0}] -0.4]
lassign [ring_tap bias_n9 left $vss_n9] x y
m2h $vss_n9 $x [stripe_x bias_n9 0]
set vbo_bottom [gates bias_n9 [stripes_where bias_n9 {%i < [size vbo_diode nf]}] bottom {} $right_edge]

# COMMON-MODE REFERENCE
# Xp5 feeds the replica diode Xn8, whose source runs down to the upper resistor
set y [strap bias_p5 1 -0.4]
m2v [stripe_x bias_p5 1] $y $vcm_track
set vcm_gate [gates bias_n8 0 top]
tie_gate bias_n8 top 0 1
m2h $vcm_track [gate_x bias_n8 top 0] [stripe_x bias_p5 1]
m2v [gate_x bias_n8 top 0] $vcm_track $vcm_gate

set rsource [strap bias_n8 0 0.4]
lassign [snake_end bias_r1 last] x y
contact_via $x $y
spine $x [list $y $rsource]
m2h $rsource $x [stripe_x bias_n8 0]

# senseref tap between the two resistors
lassign [snake_end bias_r2 last] x1 y1
lassign [snake_end bias_r1 first] x2 y2
contact_via $x1 $y1
contact_via $x2 $y2
m2h $y1 $x1 $x2
set x_tap [expr {($x1 + $x2)/2.0}]
via2 $x_tap $y1
via3 $x_tap $y1
m4v $x_tap $y1 $senseref_bus
lassign [snake_end bias_r2 first] x y
contact_via $x $y
m2v $x $y $vss_track

# NMOS CASCODE GATE
set y [strap bias_p2 1 -0.4]
m2v [stripe_x bias_p2 1] $y $vbnc_track
m2h $vbnc_track [stripe_x bias_p2 1] $right_edge
set x_vbnc [expr {[ring_edge bias_n6 right] + 0.55}]
set vbnc_n6 [gates bias_n6 0 bottom {} $x_vbnc]
set vbnc_n5 [gates bias_n5 0 top $x_vbnc]
tie_gate bias_n5 top 0 1
spine $x_vbnc [list $vbnc_track $vbnc_n6 $vbnc_n5]

# PMOS CASCODE GATE
# Xn7 feeds the cascode Xn6; Xp3 and the diode Xp4 stack above it
set y [strap bias_n7 1 0.4]
m2v [stripe_x bias_n7 1] $y $nc_track
set y [strap bias_n6 1 0.4]
m2v [stripe_x bias_n6 1] $y $nc_track
m2h $nc_track [stripe_x bias_n7 1] [stripe_x bias_n6 1]

set vbpc_y [gate_y bias_p3 bottom]
via1 [gate_x bias_p3 bottom 0] $vbpc_y
via1 [gate_x bias_p4 bottom 0] [gate_y bias_p4 bottom]
tie_gate bias_p4 bottom 0 1
m2h $vbpc_y [stripe_x bias_n6 0] $right_edge
set y [strap bias_n6 0 -0.4]
spine [stripe_x bias_n6 0] [list $y $vbpc_y]
strap_at bias_p3 1 [track_y bias_p3 0] {} [stripe_x bias_p4 0]
strap_at bias_p4 0 [track_y bias_p3 0]

# CAPACITOR PLATES
# vcm: the three top plates on an m4 bus between the rows, reached past the senseref units
set vcm_bus [expr {$cap_gap/2.0}]
m4h $vcm_bus [plate_x bias_vcm1] [plate_x bias_vcm3]
foreach unit {1 2 3} {
    lassign [plate bias_vcm$unit] px1 py1 px2 py2
    m4v [plate_x bias_vcm$unit] $vcm_bus [expr {$py2 - 1.0}]
}
set x_vcm [expr {([stripe_x bias_n2a 1] + [stripe_x bias_n4a 1])/2.0}]
via2 $x_vcm $vcm_track
via3 $x_vcm $vcm_track
m4v $x_vcm $vcm_track $vcm_bus

# senseref: both top plates on an m4 bus over their row
m4h $senseref_bus [plate_x bias_senseref1] [plate_x bias_senseref2]
foreach unit {1 2} {
    lassign [plate bias_senseref$unit] px1 py1 px2 py2
    m4v [plate_x bias_senseref$unit] $senseref_bus [expr {$py2 - 1.0}]
}

# Bottom plates on vss: senseref units bridge down to the vcm units and up to the vss track
foreach {upper lower} {bias_senseref1 bias_vcm1 bias_senseref2 bias_vcm2} {
    set x [expr {[centre_x $upper] + [lindex $::cell($upper,bounds) 0]}]
    paint_box metal3 [expr {$x + 0.5}] -0.2 [expr {$x + 2.5}] [expr {$cap_gap + 0.2}]
    m3v [expr {$x + 2.0}] [expr {$row_a - 0.2}] $vss_track
    via2 [expr {$x + 2.0}] $vss_track
}
foreach unit {1 2 3} {
    set x [expr {[centre_x bias_vcm$unit] + [lindex $::cell(bias_vcm$unit,bounds) 0]}]
    foreach offset {3.0 13.0 23.0} {
        m3v [expr {$x + $offset}] [expr {-$row_b + 0.2}] $vss_rail
        via2 [expr {$x + $offset}] $vss_rail
    }
}

# vbp capacitor bottom plate on vdd, up the right edge
lassign $::cell(bias_vbp,bounds) x1 y1 x2 y2
set x_vdd [expr {[centre_x bias_vbp] + $x2 + 1.5}]
set y [centre_y bias_vbp]
paint_box metal3 [expr {[centre_x bias_vbp] + $x2 - 0.5}] [expr {$y - 1.0}] [expr {$x_vdd + 0.17}] [expr {$y + 1.0}]
m3v $x_vdd $y $vdd_rail
via2 $x_vdd $vdd_rail

# PORTS
# Each stub starts on the port's own via2 nearest the top. The via2 pads on the vdd rail set the top edge.
set top_edge [expr {$vdd_rail + 0.185}]
lassign [snake_end bias_r2 last] x y
port_stub senseref $x_tap $y top $top_edge via2
lassign [end_xy bias_tie 0] x y
port_stub iref $x $y top $top_edge via2
port_stub vbn [expr {$x + 2.1}] $vbn_y top $top_edge via2
port_stub vcm [gate_x bias_n8 top 0] $vcm_track top $top_edge via2
port_stub vbo [stripe_x bias_p6 1] [track_y bias_p6 -0.4] top $top_edge via2
port_stub vbp [stripe_x bias_n4a 1] $vbp_y top $top_edge via2
port_stub vbpc [expr {[ring_edge bias_p4 right] + 1.0}] $vbpc_y top $top_edge via2
port_stub vbnc [expr {[ring_edge bias_p4 right] + 3.0}] $vbnc_track top $top_edge via2

# OUTPUT
load kadlim_bias
save kadlim_bias
gds write kadlim_bias.gds
quit -noprompt
