source [file join [file dirname [info script]] common.tcl]
set top kadlim_rssi

# DEVICE SIZES
# Total width in um, length in um and drawn fingers, from spice/kadlim_rssi.spice. The summing
# diode and its quarter copy share one row of 7.5 um fingers, eight for Xmdio and two for Xmcopy.
set sizes {
    diode    {w 75   l 2   nf 10}
    mirror   {w 16   l 4   nf 4}
    follower {w 20   l 0.5 nf 4}
    sink     {w 2    l 2   nf 1}
    cascode  {w 2    l 1   nf 1}
    load     {w 0.35 l 60  legs 4}
    filter   {w 25   l 25}
}

# DEVICES
set nfet sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__pfet_01v8_lvt

# one dummy finger at each end of the diode row
mos rssi_diode $lvt diode [expr {[size diode nf] + 2}]
mos rssi_mirror $lvt mirror [size mirror nf] {glc 0}
mos rssi_follower $lvt follower [size follower nf]
mos rssi_sink $nfet sink 1
mos rssi_cascode $nfet cascode 1 {glc 0}
foreach leg {1 2 3 4} {
    if {$leg == 1} { set extra {} } else { set extra {glc 0} }
    resistor rssi_load$leg load $extra
}
mim rssi_filter [list w [size filter w] l [size filter l]]

# PLACEMENT
load kadlim_rssi
box values 0 0 0 0
set gap 0.4
set nwell_space 1.27

place rssi_diode 0 0
right_of rssi_mirror rssi_diode
place rssi_follower [expr {[ring_edge rssi_mirror right] + 0.36 + $nwell_space + [half_width rssi_follower]}] 0

set channel_top [expr {[ring_edge rssi_diode bottom] - 0.3}]
set load_track [expr {$channel_top - 0.5}]
set row_top [expr {$load_track - 0.85}]

lassign $::cell(rssi_filter,bounds) x1 y1 x2 y2
place rssi_filter [expr {[ring_edge rssi_diode left] - $x1}] [expr {$row_top - $y2}]
set filter_right [expr {[centre_x rssi_filter] + $x2}]
set filter_bottom [expr {[centre_y rssi_filter] + $y1}]

place rssi_load1 [expr {$filter_right + 0.9 + [half_width rssi_load1]}] [expr {$row_top - [half_height rssi_load1]}]
right_of rssi_load2 rssi_load1
right_of rssi_load3 rssi_load2
right_of rssi_load4 rssi_load3

place rssi_sink [expr {[ring_edge rssi_load4 right] + $gap + [half_width rssi_sink]}] \
    [expr {$row_top - [half_height rssi_sink]}]
right_of rssi_cascode rssi_sink

set left_edge [expr {[ring_edge rssi_diode left] - 1.0}]
set right_edge [expr {[ring_edge rssi_follower right] + 1.0}]
set vdd_rail [expr {[ring_edge rssi_diode top] + 0.6}]
set vss_rail [expr {$filter_bottom - 0.6}]

# WELLS
well_over {rssi_diode rssi_mirror}

# SUPPLY RAILS
m2h $vdd_rail $left_edge $right_edge
m2h $vss_rail $left_edge $right_edge
label_at vdd metal2 [expr {$left_edge + 1.0}] $vdd_rail
label_at vss metal2 [expr {$left_edge + 1.0}] $vss_rail

# SUMMING DIODE AND QUARTER COPY
# Drains run D D C D D, so the copy sits at the centroid of the diode. The dummy finger at
# each end has drain, source and gate on vdd.
set last [expr {[stripe_count rssi_diode] - 1}]
set diode_drains {2 4 8 10}
set copy_drain 6
set vdd_stripes [stripes_where rssi_diode {%i % 2 == 1 || %i == 0 || %i == $::last}]
tie_gate rssi_diode top 0 0
tie_gate rssi_diode top [expr {$last - 1}] $last
set isum_bar [gates rssi_diode [stripes_where rssi_diode {%i >= 1 && %i < $::last - 1}] top]
set isum_strap [strap rssi_diode $diode_drains 2.5 $left_edge]
m2v [stripe_x rssi_diode 2] $isum_strap $isum_bar
set vdd_d [strap rssi_diode $vdd_stripes 0]
set load_d [strap rssi_diode $copy_drain -2.5]
spine [stripe_x rssi_diode 0] [list $vdd_d $vdd_rail]
spine [stripe_x rssi_diode $last] [list $vdd_d $vdd_rail]

# FOLLOWER BIAS PAIR
# Stripes run pref, vdd, rssi, vdd, pref, so each device has its centroid in the middle
set pref_m [strap rssi_mirror {0 4} 1.2]
set vdd_m [strap rssi_mirror {1 3} 0]
set gate_m [gates rssi_mirror {0 1 2 3} top [stripe_x rssi_mirror 0]]
m2v [stripe_x rssi_mirror 0] $gate_m $pref_m
spine [stripe_x rssi_mirror 1] [list $vdd_m $vdd_rail]
spine [stripe_x rssi_mirror 3] [list $vdd_m $vdd_rail]
foreach x [list [expr {[ring_edge rssi_diode left] + 2.0}] [centre_x rssi_diode] [centre_x rssi_mirror]] {
    lassign [ring_tap rssi_diode top $x] px py
    m2v $px $py $vdd_rail
}

# FOLLOWER
# Its well and ring sit on rssi, so the source carries no body effect
set rssi_y [track_y rssi_mirror -1.2]
strap_at rssi_mirror 2 $rssi_y
strap_at rssi_follower {0 2 4} $rssi_y [stripe_x rssi_mirror 2] $right_edge
ring_tap rssi_follower left $rssi_y
set vss_f [strap rssi_follower {1 3} 1.2]
set load_f [gates rssi_follower {0 1 2 3} bottom]

# LOAD NODE
# Copy drain, filter top plate, first load leg and follower gate on one track below the top row
m2v [stripe_x rssi_diode $copy_drain] $load_d $load_track
m2h $load_track [stripe_x rssi_diode $copy_drain] [gate_x rssi_follower bottom 0]
m2v [gate_x rssi_follower bottom 0] $load_f $load_track
# The top plate is reached on m4 from the copy drain, because a via stack beside the
# capacitor must keep 1.34 um from it
set x [stripe_x rssi_diode $copy_drain]
via2 $x $load_d
via3 $x $load_d
lassign [plate rssi_filter] px1 py1 px2 py2
m4v $x $load_d [expr {$py2 - 1.0}]

# LOAD LEGS
# Four equal snakes in series, each ending at its foot; the chain steps from one to the next
lassign [snake_end rssi_load1 first] x y
contact_via $x $y
spine $x [list $y $load_track]
foreach {from to} {1 2 2 3 3 4} {
    lassign [snake_end rssi_load$from last] x1 y1
    lassign [snake_end rssi_load$to first] x2 y2
    contact_via $x1 $y1
    contact_via $x2 $y2
    m2h $y1 $x1 $x2
}
lassign [snake_end rssi_load4 last] x y
contact_via $x $y
m2v $x $y $vss_rail
lassign [ring_tap rssi_load1 bottom [centre_x rssi_load1]] px py
m2v $px $py $vss_rail

# FILTER BOTTOM PLATE
lassign $::cell(rssi_filter,bounds) x1 y1 x2 y2
foreach x [list [expr {[centre_x rssi_filter] - 8.0}] [centre_x rssi_filter] [expr {[centre_x rssi_filter] + 8.0}]] {
    m3v $x $filter_bottom $vss_rail
    via2 $x $vss_rail
}

# FOLLOWER BIAS SINK
set vss_s [strap rssi_sink 0 0]
set ncasc [strap rssi_sink 1 0.4 {} [stripe_x rssi_cascode 0]]
strap_at rssi_cascode 0 $ncasc
set pref_c [strap rssi_cascode 1 -0.4]
spine [stripe_x rssi_mirror 4] [list $pref_m $pref_c]
m2h $pref_c [stripe_x rssi_cascode 1] [stripe_x rssi_mirror 4]
lassign [ring_tap rssi_sink left $vss_s] px py
spine [stripe_x rssi_sink 0] [list $vss_s $vss_rail]
set vbn_bar [gates rssi_sink 0 bottom $right_edge]
set vbnc_bar [gates rssi_cascode 0 top $right_edge]

# FOLLOWER DRAIN
set x [expr {[stripe_x rssi_follower 3] + 0.6}]
m2h $vss_f [stripe_x rssi_follower 1] $x
spine $x [list $vss_f $vss_rail]

# PORTS
# The via2 pads on the supply rails set the top and bottom edges
set top_edge [expr {$vdd_rail + 0.185}]
set bottom_edge [expr {$vss_rail - 0.185}]
port_stub isum [stripe_x rssi_diode 5] $isum_bar top $top_edge via2

# vbnc and vbn rise over the follower, left of its drain spine
set x [expr {[gate_x rssi_cascode top 0] + 0.355}]
port_stub vbnc $x $vbnc_bar top $top_edge via2
port_stub vbn [expr {$x + 2.0}] $vbn_bar top $top_edge via2

# rssi runs down over the follower ring, clear of the drain spine
port_stub rssi [expr {[ring_edge rssi_follower right] - 0.045}] $rssi_y bottom $bottom_edge via2

# OUTPUT
load kadlim_rssi
save kadlim_rssi
gds write kadlim_rssi.gds
quit -noprompt
