source [file join [file dirname [info script]] common.tcl]
set top kadlim_slice

# DEVICE SIZES
# Total width in um, length in um and fingers, as in spice/kadlim_slice.spice. Each input pair is
# drawn A B B A in fingers of half its width, so the two devices of a side share one centroid.
set sizes {
    pair     {w 1    l 1    nf 2}
    mirror   {w 0.5  l 1    nf 1}
    tail     {w 2    l 2    nf 1}
    pulldown {w 0.42 l 0.15 nf 1}
    pullup   {w 2    l 0.15 nf 1}
}

# DEVICES
# The p side sits left of the shared tail and the n side right, as its mirror image. Pair stripes
# run A S B S A, with the decision node on the middle drain.
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

mos slice_tail $nfet tail 2
mos slice_p_pair $nfet pair [expr {2*[size pair nf]}] {grc 0}
mos slice_n_pair $nfet pair [expr {2*[size pair nf]}] {glc 0}
foreach side {p n} {
    mos slice_${side}_mirror $pfet mirror 2
    # L=0.15 gates take one poly contact, towards the other row
    mos slice_${side}_pulldown $nfet pulldown 1 {botc 0}
    mos slice_${side}_pullup $pfet pullup 1 {topc 0}
}

# PLACEMENT
# Each mirror sits over its pair with its diode over the outer pair drain and its output over the
# middle one, so the mirror and decision nodes are each one metal 3 trunk.
load kadlim_slice
box values 0 0 0 0
set gap 0.4
set well_gap 1.0

place slice_tail 0 0
place slice_p_pair [expr {[ring_edge slice_tail left] + 0.17 - [half_width slice_p_pair]}] 0
right_of slice_n_pair slice_tail
place slice_p_pulldown [expr {[ring_edge slice_p_pair left] - $gap - [half_width slice_p_pulldown]}] 0
place slice_n_pulldown [expr {[ring_edge slice_n_pair right] + $gap + [half_width slice_n_pulldown]}] 0

set y_pmos [expr {[ring_edge slice_p_pair top] + $well_gap + 0.18 + [half_height slice_p_pullup]}]
set pitch [expr {[stripe_x slice_p_pair 1] - [stripe_x slice_p_pair 0]}]
place slice_p_mirror [expr {[centre_x slice_p_pair] - $pitch}] $y_pmos
place slice_n_mirror [expr {[centre_x slice_n_pair] + $pitch}] $y_pmos
place slice_p_pullup [centre_x slice_p_pulldown] $y_pmos
place slice_n_pullup [centre_x slice_n_pulldown] $y_pmos

set left_edge [expr {[ring_edge slice_p_pulldown left] - 1.4}]
set right_edge [expr {[ring_edge slice_n_pulldown right] + 1.4}]
set vss_rail [expr {[ring_edge slice_tail bottom] - 0.6}]
set vlogic_rail [expr {[ring_edge slice_p_pullup top] + 0.6}]

# WELLS
foreach side {p n} { well_over [list slice_${side}_pullup slice_${side}_mirror] }

# SUPPLY RAILS
m2h $vss_rail $left_edge $right_edge
m2h $vlogic_rail $left_edge $right_edge
label_at vss metal2 [expr {$left_edge + 1.0}] $vss_rail
label_at vlogic metal2 [expr {$left_edge + 1.0}] $vlogic_rail

# GUARD RINGS
# every ring is tapped to its own rail through its outer bar
foreach device {slice_p_pulldown slice_n_pulldown} {
    lassign [ring_tap $device bottom [centre_x $device]] x y
    m2v $x $y $vss_rail
}
foreach device {slice_p_pair slice_n_pair} sense {-1 1} {
    lassign [ring_tap $device bottom [expr {[centre_x $device] + $sense*2.6}]] x y
    m2v $x $y $vss_rail
}
foreach x [list [expr {[centre_x slice_tail] - 1.2}] [expr {[centre_x slice_tail] + 1.2}]] {
    lassign [ring_tap slice_tail bottom $x] x y
    m2v $x $y $vss_rail
}
foreach device {slice_p_pullup slice_p_mirror slice_n_mirror slice_n_pullup} {
    lassign [ring_tap $device top [centre_x $device]] x y
    m2v $x $y $vlogic_rail
}

# TAILS
# stripe 0 is tailp, 1 vss and 2 tailn; vss drops in metal 3 under the input lines
set y_row [track_y slice_tail 0]
stack3 [stripe_x slice_tail 1] $y_row
m3v [stripe_x slice_tail 1] $y_row $vss_rail
via2 [stripe_x slice_tail 1] $vss_rail
set vbn_bar [gates slice_tail {0 1} top]

# INPUT PAIRS
# Sources join their tail on metal 4. outn runs over the top contacts, which are the A fingers'
# on the p side and the B fingers' on the n side, and outp under the bottom ones.
foreach side {p n} {
    set pair slice_${side}_pair
    if {$side eq "p"} { set near 0; set first 1 } else { set near 2; set first 3 }
    stack4 [stripe_x slice_tail $near] $y_row
    foreach stripe {1 3} { stack4 [stripe_x $pair $stripe] $y_row }
    m4h $y_row [stripe_x slice_tail $near] [stripe_x $pair $first]
    foreach stripe {0 2 4} { stack3 [stripe_x $pair $stripe] $y_row }
}
set outn_bar [gates slice_p_pair {0 3} top [gate_x slice_n_pair top 2]]
gates slice_n_pair {1 2} top
set outp_bar [gates slice_n_pair {0 3} bottom [gate_x slice_p_pair bottom 1]]
gates slice_p_pair {1 2} bottom

# MIRRORS
# Both gates are tied to the diode stripe in metal 1 over the bottom contacts. The far outer
# pair drain reaches the mirror node on metal 4 under the pair.
set y_link [expr {[ring_edge slice_p_pair bottom] + 0.22}]
foreach side {p n} {
    set mirror slice_${side}_mirror
    set pair slice_${side}_pair
    if {$side eq "p"} {
        set diode 0; set out 2; set finger 0; set outer 0; set far 4
    } else {
        set diode 2; set out 0; set finger 1; set outer 4; set far 0
    }
    tie_gate $mirror bottom $finger $diode
    lassign [lindex [pads $mirror bottom] 0] x1 y1 x2 y2
    lassign [lindex [pads $mirror bottom] 1] x3 y3 x4 y4
    paint_box metal1 [expr {[centre_x $mirror] + $x2 - 0.05}] [expr {[centre_y $mirror] + $y1 - 0.03}] \
        [expr {[centre_x $mirror] + $x3 + 0.05}] [expr {[centre_y $mirror] + $y2 + 0.03}]
    set y_mirror [track_y $mirror 0]
    foreach stripe {0 2} { stack3 [stripe_x $mirror $stripe] $y_mirror }
    via1 [stripe_x $mirror 1] $y_mirror
    m2v [stripe_x $mirror 1] $y_mirror $vlogic_rail

    # mirror node
    m3v [stripe_x $pair $outer] $y_link $y_mirror
    m3v [stripe_x $pair $far] $y_link $y_row
    bus $y_link [stripe_x $pair $outer] [stripe_x $pair $far]

    # decision node
    m3v [stripe_x $pair 2] $y_row $y_mirror
}

# DRIVERS
# The gates meet the decision node on metal 2 at the pull-up's gate contact. The drains join in
# metal 3 outside the gate column, to keep the driver's gate-drain coupling off the decision
# node. The sources are tied to their guard rings, because two via pads do not fit side by side
# on an L=0.15 device.
foreach side {p n} sense {-1 1} {
    set down slice_${side}_pulldown
    set up slice_${side}_pullup
    set pair slice_${side}_pair
    if {$side eq "p"} { set outer 0; set inner 1 } else { set outer 1; set inner 0 }

    set x_gate [gate_x $down top 0]
    set y_low [gate_y $down top]
    set y_high [gate_y $up bottom]
    stack3 $x_gate $y_low
    via1 [gate_x $up bottom 0] $y_high
    via2 $x_gate $y_high
    m3v $x_gate $y_low $y_high
    m2h $y_high $x_gate [stripe_x $pair 2]
    via2 [stripe_x $pair 2] $y_high

    set x_drain [expr {[centre_x $down] + $sense*1.0}]
    set y_down [track_y $down 0]
    set y_up [track_y $up 0]
    via1 [stripe_x $down $outer] $y_down
    via1 [stripe_x $up $outer] $y_up
    m2h $y_down [stripe_x $down $outer] $x_drain
    m2h $y_up [stripe_x $up $outer] $x_drain
    spine $x_drain [list $y_down $y_up]

    stripe_to_ring $down $inner bottom
    stripe_to_ring $up $inner top
}

# PORTS
# The p decision node and the dinp spine fill metal 3 from the pair out to the old left edge, and
# a fraction of a femtofarad on either moves the edge difference. outp, outn and vbn therefore run
# on metal 4 below both, and climb to their stubs in a column added beyond that edge.
set x_spine [expr {[centre_x slice_p_pulldown] - 1.0}]
set x_port [expr {$x_spine - 0.73}]
set x_bias [expr {$x_port - 0.75}]
set left_bound [expr {$x_bias - 0.26}]
set right_bound [expr {$right_edge + 0.16}]
foreach rail [list $vss_rail $vlogic_rail] { m2h $rail [expr {$left_bound + 0.16}] $left_edge }
set x_trunk [stripe_x slice_p_pair 0]    ;# mirror node, the last metal 3 before the driver column

set y_outp [expr {$outp_bar - 0.83}]
set x [expr {$x_trunk - 0.86}]
m2h $outp_bar [gate_x slice_p_pair bottom 1] $x
m2v $x $outp_bar $y_outp
via2 $x $y_outp
bus $y_outp $x $x_port
port_stub outp $x_port $y_outp left $left_bound

set y_outn [expr {$y_outp + 2.0}]
set y_run [expr {$y_outp + 0.77}]
set x [expr {$x_trunk - 1.01}]
m2h $outn_bar [gate_x slice_p_pair top 0] $x
via2 $x $outn_bar
via3 $x $outn_bar
m4v $x $outn_bar $y_run
m4h $y_run $x $x_port
m4v $x_port $y_run $y_outn
port_stub outn $x_port $y_outn left $left_bound via3

# vbn leaves from the tail's lower gate contact, clear of the tail's ring tap
set y_vbn [expr {$y_outp + 4.0}]
set y_run [expr {$y_outp - 0.9}]
set x [expr {[centre_x slice_tail] - 1.8}]
set y [gate_y slice_tail bottom]
stack4 $x $y
m4v $x $y $y_run
m4h $y_run $x $x_bias
m4v $x_bias $y_run $y_vbn
port_stub vbn $x_bias $y_vbn left $left_bound via3

# dinp crosses the cell above every trunk, from a via over the p pull-up's drain
set x [stripe_x slice_p_pullup 0]
set y_up [track_y slice_p_pullup 0]
set y_dinp [expr {$y_up + 0.73}]
m2v $x $y_up $y_dinp
port_stub dinp $x $y_dinp right $right_bound via2
port_stub dinn [expr {[centre_x slice_n_pulldown] + 1.0}] [track_y slice_n_pulldown 0] right $right_bound

# OUTPUT
load kadlim_slice
save kadlim_slice
gds write kadlim_slice.gds
quit -noprompt
