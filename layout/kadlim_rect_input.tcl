source [file join [file dirname [info script]] common.tcl]
set top kadlim_rect_input

# DEVICE SIZES
# Widths and lengths as in spice/kadlim_rect_input.spice; every finger keeps the netlist's width
set sizes {
    input {w 1   l 0.25 nf 1}
    ref   {w 2   l 0.25 nf 1}
    cas   {w 2.6 l 1    nf 1}
    sink  {w 2.6 l 2    nf 1}
}

# DEVICES
# The pair is one row of four fingers: dummy, Xinp, Xinn, dummy. Xinp and Xinn share the isum
# drain in the middle, mirrored about it. Each is a single 1 um finger, so it cannot be split for
# a common centroid without narrower fingers, and 0.5 um fingers carry 15 to 19% more current per
# um at this length, which would move the zero-input share against Xref. Below 0.26 um the
# generator alternates the poly contacts, bottom on the even fingers and top on the odd ones.
set nfet sky130_fd_pr__nfet_01v8
mos rin_pair $nfet input 4 {grc 0}
mos rin_ref $nfet ref 1 {topc 0}
mos rin_cas $nfet cas 1 {gtc 0 grc 0}
mos rin_sink $nfet sink 1 {gtc 0}

# PLACEMENT
load $top
box values 0 0 0 0
place rin_pair 0 0
# the reference is taller than the pair, so the two rings are aligned at the bottom
place rin_ref [expr {[ring_edge rin_pair right] - 0.17 + [half_width rin_ref]}] \
    [expr {[ring_edge rin_pair bottom] + [half_height rin_ref]}]
below rin_cas rin_pair [expr {[ring_edge rin_pair left] + [half_width rin_cas]}]
right_of rin_sink rin_cas

set left_edge [expr {[ring_edge rin_pair left] - 0.6}]
set right_edge [expr {max([ring_edge rin_ref right], [ring_edge rin_sink right]) + 0.6}]
# The rails stand off the rings so that the six port stubs on the right edge keep a 2 um pitch
set vdd_rail [expr {[ring_edge rin_ref top] + 1.05}]
set vss_rail [expr {min([ring_edge rin_cas bottom], [ring_edge rin_sink bottom]) - 3.1}]

# SUPPLY RAILS
m2h $vdd_rail $left_edge $right_edge
m2h $vss_rail $left_edge $right_edge
label_at vdd metal2 [expr {$left_edge + 0.5}] $vdd_rail
label_at vss metal2 [expr {$left_edge + 0.5}] $vss_rail

# INPUT PAIR
# stripes 0, 1, 3 and 4 are src, stripe 2 is isum
tie_gate rin_pair bottom 0 0
tie_gate rin_pair top 1 4
set src [strap rin_pair {0 1 3 4} -0.25 {} [stripe_x rin_ref 0]]
set isum [strap rin_pair 2 0.25]
set x [stripe_x rin_pair 2]
via2 $x $isum
m3v $x $isum $vdd_rail

set inp_bar [gates rin_pair 0 top]
set inn_bar [gates rin_pair 1 bottom]

# REFERENCE
strap_at rin_ref 0 $src [stripe_x rin_pair 4]
set vdd_ref [strap rin_ref 1 0.6]
m2v [stripe_x rin_ref 1] $vdd_ref $vdd_rail
set vref_bar [gates rin_ref 0 bottom]

# TAIL
set src_cas [strap rin_cas 0 0.6]
spine [stripe_x rin_cas 0] [list $src $src_cas]
set tail [strap rin_cas 1 -0.6]
strap_at rin_sink 0 $tail [stripe_x rin_cas 1]
set vss_sink [strap rin_sink 1 0.6]
m2v [stripe_x rin_sink 1] $vss_sink $vss_rail
set vbnc_bar [gates rin_cas 0 bottom]
set vbn_bar [gates rin_sink 0 bottom]

# GUARD RINGS
lassign [ring_tap rin_cas left [centre_y rin_cas]] x y
m2h $y $left_edge $x
m2v $left_edge $y $vss_rail

# PORTS
# Every signal port leaves on the right edge as a metal 3 stub, on a 2 um pitch from isum's stack.
# inp steps right of isum's spine on metal 2 before it turns up to its stack.
set edge [expr {$right_edge + 0.16}]

port_stub isum [stripe_x rin_pair 2] $isum right $edge via2 1

set x [expr {[stripe_x rin_pair 2] + 0.7}]
set y [expr {$isum + 2.0}]
m2h $inp_bar [gate_x rin_pair top 0] $x
m2v $x $inp_bar $y
port_stub inp $x $y right $edge via2 1

foreach {name x from step} [list \
        inn [gate_x rin_pair bottom 1] $inn_bar 1 \
        vref [gate_x rin_ref bottom 0] $vref_bar 2 \
        vbn [gate_x rin_sink bottom 0] $vbn_bar 3 \
        vbnc [gate_x rin_cas bottom 0] $vbnc_bar 4] {
    set y [expr {$isum - 2.0*$step}]
    m2v $x $from $y
    port_stub $name $x $y right $edge via2 1
}

# OUTPUT
load $top
save $top
gds write $top.gds
quit -noprompt
