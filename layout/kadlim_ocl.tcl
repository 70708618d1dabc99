source [file join [file dirname [info script]] common.tcl]
set top kadlim_ocl

# DEVICE SIZES
# Total width in um, length in um and fingers, as in spice/kadlim_ocl.spice. The feedback pair
# and the return mirror are drawn in fingers of 1 um, so the pair can sit A B B A and the diode
# between its two copies. All resistors share one 5 um leg.
set sizes {
    pair       {w 2     l 1     nf 2}
    sink       {w 16    l 2     nf 8}
    return     {w 2     l 2     nf 2}
    r_degen    {w 0.35  l 149.7 legs 30}
    r_sink     {w 0.35  l 100   legs 20}
    integrator {w 29.12 l 29.12 columns 7 rows 6}
}

# HELPERS
# Guard ring tied to the vss rail from its bottom bar
proc ring_drop {cell x} {
    lassign [ring_tap $cell bottom $x] x y
    spine $x [list $y $::vss_rail]
}

# DEVICES
set nfet sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8

# A B B A, one finger a cell, with shared guard ring bars
foreach device {ocl_pair_a1 ocl_pair_b1 ocl_pair_b2} { mos $device $lvt pair 1 {grc 0} }
mos ocl_pair_a2 $lvt pair 1
# eight fingers: a dummy, Xm15, Xm15, Xm14, Xm14, Xm16, Xm16, a dummy
mos ocl_return $pfet return 8 {botc 0}
mos ocl_sink_p $nfet sink [size sink nf] {grc 0}
mos ocl_sink_r $nfet sink [size sink nf] {grc 0}
mos ocl_sink_n $nfet sink [size sink nf]
resistor ocl_res_degen r_degen
foreach device {ocl_res_p ocl_res_r ocl_res_n} { resistor $device r_sink }
mim ocl_integrator [list w [size integrator w] l [size integrator l] \
    nx [size integrator columns] ny [size integrator rows]]

# The array's plates leave it on metal 4 at its lower edge: a top plate bar in each column and the
# bottom plate strip beside it, which stands on via 3
set ::cell(ocl_integrator,bounds) [bounds [concat [mag_rects ocl_integrator.mag metal3] \
    [mag_rects ocl_integrator.mag metal4]]]
set low [lindex $::cell(ocl_integrator,bounds) 1]
set strips {}
foreach r [mag_rects ocl_integrator.mag via3] {
    set x [format %.3f [expr {([lindex $r 0] + [lindex $r 2])/2.0}]]
    if {[lsearch -real $strips $x] < 0} { lappend strips $x }
}
set bars {}
foreach r [mag_rects ocl_integrator.mag metal4] {
    lassign $r x1 y1 x2 y2
    set x [format %.3f [expr {($x1 + $x2)/2.0}]]
    if {abs($y1 - $low) < 0.001 && [lsearch -real $strips $x] < 0 && [lsearch -real $bars $x] < 0} { lappend bars $x }
}

# PLACEMENT
# One row along the lower edge, with every guard ring standing on y = 0, and the integrator above
load kadlim_ocl
box values 0 0 0 0
set gap 0.4
set well_gap 1.2
set riser_gap 1.6

set x_vdd 0
place_on ocl_return [expr {$x_vdd + 1.0 + [half_width ocl_return]}] 0
place_on ocl_pair_a1 [expr {[ring_edge ocl_return right] + $well_gap + [half_width ocl_pair_a1]}] 0
right_of ocl_pair_b1 ocl_pair_a1
right_of ocl_pair_b2 ocl_pair_b1
right_of ocl_pair_a2 ocl_pair_b2
place_on ocl_sink_p [expr {[ring_edge ocl_pair_a2 right] + $riser_gap + [half_width ocl_sink_p]}] 0
right_of ocl_sink_r ocl_sink_p
right_of ocl_sink_n ocl_sink_r
set x [ring_edge ocl_sink_n right]
foreach device {ocl_res_degen ocl_res_p ocl_res_r ocl_res_n} {
    place_on $device [expr {$x + $gap + [half_width $device]}] 0
    set x [ring_edge $device right]
}
set row_top 0
foreach device {ocl_return ocl_pair_a1 ocl_sink_p ocl_res_degen ocl_res_p} {
    set row_top [expr {max($row_top, [ring_edge $device top])}]
}

# tracks under the row, one for each net that runs along it
set pitch 0.7
set names {sourcep sourcen retgate sinkp sinkn retc}
for {set i 0} {$i < [llength $names]} {incr i} {
    set track([lindex $names $i]) [expr {-($i + 1)*$pitch}]
}
set vss_rail [expr {-([llength $names] + 1)*$pitch - 0.1}]

# folding node tracks over the return mirror and the pair, then the integrator's buses
set foldp_track [expr {[ring_edge ocl_pair_a1 top] + 0.6}]
set foldn_track [expr {$foldp_track + $pitch}]
set ctrl_bus [expr {max($row_top, $foldn_track) + 0.7}]
set vcm_bus [expr {$ctrl_bus + 0.8}]
# metal 3 keeps 1.34 um from the capacitor layer
lassign $::cell(ocl_integrator,bounds) x1 y1 x2 y2
place ocl_integrator [expr {$x_vdd + 0.8 - $x1}] [expr {$vcm_bus + 1.0 - $y1}]

set left_edge [expr {$x_vdd - 0.5}]
set right_edge [expr {max([ring_edge ocl_res_n right], [centre_x ocl_integrator] + $x2) + 0.5}]
set vdd_rail [expr {[centre_y ocl_integrator] + $y2 + 0.6}]

# SUPPLY RAILS
# vss runs along the lower edge, vdd along the upper and down the left edge to the return mirror
m2h $vss_rail $left_edge $right_edge
m2h $vdd_rail $left_edge $right_edge
lassign [ring_tap ocl_return left [centre_y ocl_return]] x y
m2h $y $x_vdd $x
m2v $x_vdd $y $vdd_rail
label_at vss metal2 [expr {$left_edge + 1.0}] $vss_rail
label_at vdd metal2 [expr {$left_edge + 1.0}] $vdd_rail

# INTEGRATOR
# Top plates (ctrl) join on metal 4 and bottom plates (vcm) on metal 3 under the array
set array_low [expr {[centre_y ocl_integrator] + $low}]
set ctrl_x {}
foreach x $bars {
    set x [expr {$x + [centre_x ocl_integrator]}]
    m4v $x $array_low $ctrl_bus
    lappend ctrl_x $x
}
set vcm_x {}
foreach x $strips {
    set x [expr {$x + [centre_x ocl_integrator]}]
    m4v $x $array_low $vcm_bus
    via3 $x $vcm_bus
    lappend vcm_x $x
}

# FEEDBACK PAIR
# Drains rise to the folding node tracks and sources drop to their own. A gates (ctrl) join
# over the top contacts and B gates (vcm) under the bottom ones, each carried out beside the pair.
foreach {side fold drains} {a p {0 1} b n {1 0}} {
    foreach device [list ocl_pair_${side}1 ocl_pair_${side}2] drain $drains {
        set x [stripe_x $device $drain]
        set fold_track [set fold${fold}_track]
        stack3 $x [track_y $device 0]
        m3v $x [track_y $device 0] $fold_track
        via2 $x $fold_track
        lappend fold${fold}_x $x
        lappend source${fold}_x [stripe_drop $device [expr {1 - $drain}] $track(source$fold)]
    }
}

set x_ctrl [expr {[ring_edge ocl_pair_a1 left] - $well_gap/2.0}]
set ctrl_bar [gates ocl_pair_a1 0 top $x_ctrl [gate_x ocl_pair_a2 top 0]]
gates ocl_pair_a2 0 top
via2 $x_ctrl $ctrl_bar
via3 $x_ctrl $ctrl_bar
m4v $x_ctrl $ctrl_bar $ctrl_bus
lappend ctrl_x $x_ctrl
m4h $ctrl_bus [tcl::mathfunc::min {*}$ctrl_x] [tcl::mathfunc::max {*}$ctrl_x]

set x_vcm [expr {[ring_edge ocl_pair_a2 right] + $riser_gap/2.0}]
set vcm_bar [gates ocl_pair_b1 0 bottom [gate_x ocl_pair_b2 bottom 0] $x_vcm]
gates ocl_pair_b2 0 bottom
via2 $x_vcm $vcm_bar
m3v $x_vcm $vcm_bar $vcm_bus
lappend vcm_x $x_vcm
m3h $vcm_bus [tcl::mathfunc::min {*}$vcm_x] [tcl::mathfunc::max {*}$vcm_x]

# the four rings share their bars, and vcm passes over the last one's tap position
ring_drop ocl_pair_a1 [centre_x ocl_pair_a1]

# RETURN MIRROR
# vdd stripes are tied to the ring under them, the dummies' gates to their outer stripes, and the
# diode's drain to the gate bar in metal 1
foreach stripe {0 1 3 5 7 8} { stripe_to_ring ocl_return $stripe bottom }
tie_gate ocl_return top 0 0
tie_gate ocl_return top 7 8
tie_gate ocl_return top 3 4
tie_gate ocl_return top 4 4
gates ocl_return {1 2 3 4 5 6} top
foreach stripe {2 6} level [list $foldp_track $foldn_track] name {foldp foldn} {
    set x [stripe_x ocl_return $stripe]
    stack3 $x [track_y ocl_return 0]
    m3v $x [track_y ocl_return 0] $level
    via2 $x $level
    lappend ${name}_x $x
}
lappend retgate_x [stripe_drop ocl_return 4 $track(retgate)]
m2h $foldp_track [tcl::mathfunc::min {*}$foldp_x] [tcl::mathfunc::max {*}$foldp_x]
m2h $foldn_track [tcl::mathfunc::min {*}$foldn_x] [tcl::mathfunc::max {*}$foldn_x]

# SINKS
# Each sink's drains and sources are strapped in metal 2 across the device and leave from the
# middle stripes. All three gates share one vbn bar.
set drains {1 3 5 7}
set sources {0 2 4 6 8}
foreach device {ocl_sink_p ocl_sink_r ocl_sink_n} drain_net {sourcep retgate sourcen} source_net {sinkp retc sinkn} {
    set y_drain [strap $device $drains -0.5]
    set y_source [strap $device $sources 0.5]
    set x [stripe_x $device 3]
    spine $x [list $y_drain $track($drain_net)]
    lappend ${drain_net}_x $x
    set x [stripe_x $device 4]
    spine $x [list $y_source $track($source_net)]
    lappend ${source_net}_x $x
}
set fingers {0 1 2 3 4 5 6 7}
set vbn_bar [gates ocl_sink_p $fingers top {} [gate_x ocl_sink_n top end]]
gates ocl_sink_r $fingers top
gates ocl_sink_n $fingers top
ring_drop ocl_sink_p [expr {([stripe_x ocl_sink_p 5] + [stripe_x ocl_sink_p 6])/2.0}]
ring_drop ocl_sink_n [expr {([stripe_x ocl_sink_n 2] + [stripe_x ocl_sink_n 3])/2.0}]

# RESISTORS
# Each end drops to its track, and the sink resistors' far ends to the vss rail
foreach device {ocl_res_degen ocl_res_p ocl_res_r ocl_res_n} first {sourcep sinkp retc vss} last {sourcen vss vss sinkn} {
    foreach which {first last} {
        set net [set $which]
        lassign [snake_end $device $which] x y
        if {$::cell($device,end_metal) == 0} { square mcon $x $y 0.085 }
        via1 $x $y
        if {$net eq "vss"} {
            spine $x [list $y $vss_rail]
        } else {
            spine $x [list $y $track($net)]
            lappend ${net}_x $x
        }
    }
    ring_drop $device [centre_x $device]
}

foreach name $names {
    set xs [set ${name}_x]
    m2h $track($name) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# PORTS
# Every signal leaves on a metal 3 stub to the lower edge, which the vss rail's via pads set, and
# the rail is widened to meet it. The folding nodes leave from the return mirror's drains, where
# metal 3 is clear down to the rail.
set bottom_edge [expr {$vss_rail - 0.185}]
paint_box metal2 [expr {$left_edge - 0.16}] $bottom_edge [expr {$right_edge + 0.16}] $vss_rail
foreach stripe {2 6} name {foldp foldn} {
    port_stub $name [stripe_x ocl_return $stripe] [track_y ocl_return 0] bottom $bottom_edge
}
port_stub vcm $x_vcm $vcm_bar bottom $bottom_edge

# vbn over the ring bar that sink_r and sink_n share
set x [expr {[ring_edge ocl_sink_r right] - 0.085}]
port_stub vbn $x $vbn_bar bottom $bottom_edge via2

# ctrl beyond the end of the row, far from the folding nodes
set x [expr {[ring_edge ocl_res_n right] + 2.0}]
port_stub ctrl $x $ctrl_bus bottom $bottom_edge via3

# OUTPUT
load kadlim_ocl
save kadlim_ocl
gds write kadlim_ocl.gds
quit -noprompt
