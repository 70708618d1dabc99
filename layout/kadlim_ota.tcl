source [file join [file dirname [info script]] common.tcl]
set top kadlim_ota

# DEVICE SIZES
# Widths and lengths as in spice/kadlim_ota.spice, one finger a device
set sizes {
    pair     {w 0.42 l 20  nf 1}
    cascode  {w 1    l 2   nf 1}
    tail     {w 9.55 l 20  nf 1}
    mirror   {w 2    l 20  nf 1}
    follower {w 4    l 1   nf 1}
    fsink    {w 4    l 4   nf 1}
    r_low    {w 0.35 l 600 legs 20}
}

# DEVICES
set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8

# Input pair column, top to bottom: dummy, 2a, 1a, 1b, 2b, dummy. Each side's centroid is the
# middle of the column, and 1a and 2a, the devices under the cascodes, are neighbours.
set pair_rows {ota_pd1 ota_p2a ota_p1a ota_p1b ota_p2b ota_pd2}
foreach device $pair_rows {
    if {$device eq "ota_pd1"} { set extra {botc 0} } else { set extra {botc 0 gtc 0} }
    mos $device $nfet_lvt pair 1 $extra
}
mos ota_tail $nfet tail 1 {topc 0 gtc 0}

# Mirror column, top to bottom: dummy, 4c, 3c, 3b, dummy, 4b, 4a, 3a, dummy. The middle dummy
# lets three devices a side share one centroid; the vdd ends of both stacks sit by the rail.
set mirror_rows {ota_md1 ota_m4c ota_m3c ota_m3b ota_md2 ota_m4b ota_m4a ota_m3a ota_md3}
foreach device $mirror_rows {
    if {$device eq "ota_md1"} { set extra {botc 0} } else { set extra {botc 0 gtc 0} }
    mos $device $pfet mirror 1 $extra
}

# Cascodes and mirror follower, between the two columns
mos ota_cas1 $nfet_lvt cascode 1 {topc 0 gbc 0}
mos ota_cas2 $nfet_lvt cascode 1 {botc 0 gbc 0}
mos ota_fol $nfet_lvt follower 1 {botc 0 gbc 0}
mos ota_fsink $nfet fsink 1 {topc 0 gbc 0}

# Low-pass resistors, side by side
resistor ota_rp r_low
resistor ota_rn r_low {glc 0}

# CAPACITORS
# The 40 x 40 um top mirror capacitor is two 28.23 um units (the generator stops at 30 um);
# area and perimeter give the same 3.23 pF. The top plates are taken from their contacts.
mim ota_cp {w 3 l 3} mimcapcontact
mim ota_cn {w 3 l 3} mimcapcontact
mim ota_cmt {w 28.23 l 28.23 ny 2} mimcapcontact
mim ota_cmb {w 30 l 30} mimcapcontact

# PLACEMENT
# Column A holds the transistors, with the mirror column over the input pair and the tail.
# Column B holds the low-pass resistors over the bottom mirror capacitor, column C the top one.
load $top
box values 0 0 0 0
set well_gap 0.6

place ota_tail 0 0
set previous ota_tail
foreach device [lreverse $pair_rows] {
    above $device $previous 0
    set previous $device
}
# the cascodes stack at the right end of the band, so their outer stripes line up with the columns'
place ota_cas2 [expr {[ring_edge ota_pd1 right] - [half_width ota_cas2]}] \
    [expr {[ring_edge ota_pd1 top] - 0.17 + [half_height ota_cas2]}]
above ota_cas1 ota_cas2 [centre_x ota_cas2]
place ota_fsink [expr {[ring_edge ota_cas2 left] - 0.4 - [half_width ota_fsink]}] \
    [expr {[ring_edge ota_pd1 top] - 0.17 + [half_height ota_fsink]}]
place ota_fol [expr {[ring_edge ota_fsink left] - 0.4 - [half_width ota_fol]}] [centre_y ota_fsink]

set band_top [expr {max([ring_edge ota_cas1 top], [ring_edge ota_fol top])}]
set previous ""
foreach device [lreverse $mirror_rows] {
    if {$previous eq ""} {
        place $device 0 [expr {$band_top + $well_gap + [half_height $device]}]
    } else {
        above $device $previous 0
    }
    set previous $device
}

# low-pass capacitors under the tail, right-aligned with the column
set x_right [stripe_x ota_tail 1]
set x_left [stripe_x ota_tail 0]
set column_right [ring_edge ota_tail right]
place ota_cn [expr {$column_right - [half_width ota_cn]}] \
    [expr {[ring_edge ota_tail bottom] - 1.5 - [half_height ota_cn]}]
place ota_cp [expr {[ring_edge ota_cn left] - 1.2 - [half_width ota_cp]}] [centre_y ota_cn]

# four m3 tracks between column A and column B
set track_1 [expr {$column_right + 0.6}]
set track_2 [expr {$track_1 + 0.8}]
set track_3 [expr {$track_2 + 0.8}]
set track_4 [expr {$track_3 + 0.8}]

# m3 keeps 1.2 um from a bottom plate and 1.34 um from the MIM itself
set column_b [expr {$track_4 + 1.5}]
set floor [ring_edge ota_cn bottom]
place ota_cmb [expr {$column_b + [half_width ota_cmb]}] [expr {$floor + [half_height ota_cmb]}]
place ota_rp [expr {$column_b + [half_width ota_rp]}] [expr {[ring_edge ota_cmb top] + 1.6 + [half_height ota_rp]}]
right_of ota_rn ota_rp
set column_c [expr {max([ring_edge ota_cmb right], [ring_edge ota_rn right]) + 1.2}]
place ota_cmt [expr {$column_c + [half_width ota_cmt]}] [expr {$floor + [half_height ota_cmt]}]

set left_edge [expr {[ring_edge ota_md1 left] - 0.8}]
set right_edge [expr {[ring_edge ota_cmt right] + 0.6}]
set vdd_rail [expr {max([ring_edge ota_md1 top], [ring_edge ota_rp top], [ring_edge ota_cmt top]) + 0.8}]
set vss_rail [expr {$floor - 0.8}]

# SUPPLY RAILS
m2h $vdd_rail $left_edge $right_edge
m2h $vss_rail $left_edge $right_edge
label_at vdd metal2 [expr {$left_edge + 0.5}] $vdd_rail
label_at vss metal2 [expr {$left_edge + 0.5}] $vss_rail

# MIRROR COLUMN
foreach device {ota_md1 ota_md2 ota_md3} { tie_dummy $device }
set gate_rows {ota_m4c ota_m3c ota_m3b ota_m4b ota_m4a ota_m3a}

# vdd ends of both stacks, with the top dummy, straight up to the rail
foreach device {ota_md1 ota_m4c ota_m3c} { via1 $x_left [row_y $device] }
m2v $x_left [row_y ota_m3c] $vdd_rail
lassign [ring_tap ota_md1 top [expr {[centre_x ota_md1] - 5.0}]] x y
m2v $x $y $vdd_rail

# inner stack nodes: one pair of rows meets on m2, the other on an m3 spine over it
foreach device {ota_m3b ota_m3a ota_m4b ota_m4a} { via1 $x_left [row_y $device] }
spine $x_left [list [row_y ota_m3b] [row_y ota_m3a]]
m2v $x_left [row_y ota_m4b] [row_y ota_m4a]
foreach device {ota_m4c ota_m4b ota_m3c ota_m3b} { via1 $x_right [row_y $device] }
spine $x_right [list [row_y ota_m4c] [row_y ota_m4b]]
m2v $x_right [row_y ota_m3c] [row_y ota_m3b]

# mgate on every active gate
set x_gate 1.0
set mgate_ys {}
foreach device $gate_rows {
    set y [gate_y $device top]
    via1 $x_gate $y
    lappend mgate_ys $y
}

# PAIR COLUMN
foreach device {ota_pd1 ota_pd2} { tie_dummy $device }
foreach device {ota_p2a ota_p1a ota_p1b ota_p2b} {
    via1 $x_left [row_y $device]
    via1 $x_right [row_y $device]
}
spine $x_left [list [row_y ota_p2a] [row_y ota_p2b]]
m2v $x_left [row_y ota_p1a] [row_y ota_p1b]

# lowp on the inner rows, lown on the outer ones
set x_lowp 6.0
set x_lown 7.5
foreach device {ota_p1a ota_p1b} { via1 $x_lowp [gate_y $device top] }
m2v $x_lowp [gate_y ota_p1a top] [gate_y ota_p1b top]
foreach device {ota_p2a ota_p2b} { via1 $x_lown [gate_y $device top] }
spine $x_lown [list [gate_y ota_p2a top] [gate_y ota_p2b top]]
set lowp_bar [expr {([row_y ota_p1a] + [row_y ota_p1b])/2.0}]
set lown_bar [gate_y ota_p2b top]
m2h $lowp_bar $x_lowp $track_3
via2 $track_3 $lowp_bar
m2h $lown_bar $x_lown $track_4
via2 $track_4 $lown_bar

# TAIL
stripe_to_tap ota_tail 0 left
via1 $x_right [row_y ota_tail]
spine $x_right [list [row_y ota_p1b] [row_y ota_p2b] [row_y ota_tail]]
set vbo_y [gates ota_tail 0 bottom]
lassign [ring_tap ota_tail bottom [expr {[centre_x ota_tail] - 8.0}]] x y
m2v $x $y $vss_rail

# CASCODES
# X5 on top: drain1 on its inner stripe, the mirror node on its outer one; X6 under it:
# ctrl on its inner stripe, drain2 on its outer one
set upper_5 [track_y ota_cas1 0.25]
set lower_5 [track_y ota_cas1 -0.25]
set upper_6 [track_y ota_cas2 0.25]
set lower_6 [track_y ota_cas2 -0.25]

via1 [stripe_x ota_cas2 1] $lower_6
spine $x_right [list [row_y ota_p2a] $lower_6]

m2h [row_y ota_p1a] $x_right $track_1
via1 [stripe_x ota_cas1 0] $lower_5
m2h $lower_5 [stripe_x ota_cas1 0] $track_1
spine $track_1 [list [row_y ota_p1a] $lower_5]

via1 $x_right [row_y ota_m4a]
m2h [row_y ota_m4a] $x_right $track_2
via1 [stripe_x ota_cas2 0] $upper_6
m2h $upper_6 [stripe_x ota_cas2 0] $track_2
spine $track_2 [list $upper_6 [row_y ota_m4a]]

set vcm_top [gate_y ota_cas1 bottom]
set vcm_bottom [gate_y ota_cas2 top]
via1 [gate_x ota_cas1 bottom 0] $vcm_top
via1 [gate_x ota_cas2 top 0] $vcm_bottom
m2v [gate_x ota_cas1 bottom 0] $vcm_top $vcm_bottom

# FOLLOWER
set vdd_fol [strap ota_fol 0 1.2]
lassign [ring_tap ota_md3 bottom [stripe_x ota_fol 0]] x y
m2v $x $vdd_fol $y
set mgate [strap_at ota_fol 1 [track_y ota_fol -1.0] {} [stripe_x ota_fsink 0]]
stripe_via ota_fsink [stripe_x ota_fsink 0] $mgate
spine $x_gate [concat $mgate_ys [list $mgate]]
stripe_to_tap ota_fsink 1 right
set vbn_y [gates ota_fsink 0 bottom]

# MIRROR NODE
# from the bottom row of the mirror down to X5, with the follower's gate and both capacitors
set mirror_gate [gates ota_fol 0 top {} $x_right]
via1 $x_right [row_y ota_m3a]
via1 [stripe_x ota_cas1 1] $upper_5
set y_bus [expr {[ring_edge ota_cmb top] + 0.8}]
spine $x_right [list [row_y ota_m3a] $mirror_gate $upper_5 $y_bus]
via3 $x_right $y_bus
lassign [plate ota_cmt] px1 py1 px2 py2
m4h $y_bus $x_right [expr {$px1 + 1.0}]
m4v [expr {$px1 + 1.0}] $y_bus [expr {$y_bus + 2.0}]
lassign [plate ota_cmb] px1 py1 px2 py2
m4v [expr {$px1 + 1.0}] $y_bus [expr {$py2 - 1.0}]

# LOW-PASS
# senp and senn on the outer ends, lowp and lown on the inner ones, so the two sides mirror
lassign [snake_end ota_rp first] x y
contact_via $x $y
lassign [snake_end ota_rn last] x y
contact_via $x $y

set floor_b [ring_edge ota_cmb top]
set lowp_run [expr {$floor_b + 0.7}]
set lown_run [expr {$floor_b + 1.3}]
# lowp drops in metal 1 under lown's run, because no m3 may come near the capacitor below
lassign [snake_end ota_rp last] x y
square mcon $x $y 0.085
paint_box metal1 [expr {$x - 0.13}] [expr {$lowp_run - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
via1 $x $lowp_run
m2h $lowp_run $x $track_3
via2 $track_3 $lowp_run
lassign [snake_end ota_rn first] x y
contact_via $x $y
m2v $x $y $lown_run
m2h $lown_run $x $track_4
via2 $track_4 $lown_run

# lowp and lown drop past the tail to their capacitors, each on m4 into its top plate
set caps_top [ring_edge ota_cn top]
set lowp_cap [expr {$caps_top + 1.3}]
set lown_cap [expr {$caps_top + 0.5}]
spine $track_3 [list $lowp_run $lowp_bar $lowp_cap]
spine $track_4 [list $lown_run $lown_bar $lown_cap]
via3 $track_3 $lowp_cap
via3 $track_4 $lown_cap
foreach {device y x} [list ota_cp $lowp_cap $track_3 ota_cn $lown_cap $track_4] {
    lassign [plate $device] px1 py1 px2 py2
    set px [expr {($px1 + $px2)/2.0}]
    m4h $y $px $x
    m4v $px $y [expr {$py2 - 0.5}]
}

# GUARD RINGS AND PLATES
# The resistors' ring reaches vss on the plate of the capacitor under it
foreach device {ota_cp ota_cn ota_cmb} {
    set y [expr {[ring_edge $device bottom] + 0.6}]
    set x [bottom_plate_via $device $y]
    m2v $x $vss_rail $y
}
set y [expr {[ring_edge ota_cmb top] - 0.6}]
set x [bottom_plate_via ota_cmb $y]
lassign [ring_tap ota_rn bottom $x] px py
m2v $x $y $py
set y [expr {[ring_edge ota_cmt top] - 0.6}]
set x [bottom_plate_via ota_cmt $y]
m2v $x $y $vdd_rail

# PORTS
# Every signal port leaves on the left edge as a metal 3 stub. The mgate spine closes metal 3
# over the mirror column, so vcm crosses the band, and ctrl, senp and senn the foot of the mirror
# column, on metal 2 to stacks left of the spine.
set edge [expr {$left_edge - 0.16}]
set stack_x 0.2

lassign [lindex [pads ota_tail bottom] 0] x1
set x [expr {[centre_x ota_tail] + $x1 + 0.5}]
port_stub vbo $x $vbo_y left $edge stack3 1

lassign [lindex [pads ota_fsink bottom] 0] x1
set x [expr {[centre_x ota_fsink] + $x1 + 0.4}]
port_stub vbn $x $vbn_y left $edge stack3 1

set vcm_run [expr {($vcm_top + $vcm_bottom)/2.0}]
set vcm_y [expr {$vbn_y + 2.0}]
m2h $vcm_run [gate_x ota_cas1 bottom 0] $stack_x
m2v $stack_x $vcm_run $vcm_y
port_stub vcm $stack_x $vcm_y left $edge via2 1

# ctrl's stub passes 0.31 um under the x_left spine. senp and senn cross the bottom dummy row,
# which is all on vdd, and run 0.2 um above their stubs to clear lown's run and the resistor ends.
set ctrl_y [expr {[row_y ota_m3a] - 0.68}]
set senn_y [expr {$ctrl_y - 2.0}]
set senp_y [expr {$ctrl_y - 4.0}]
via2 $track_2 $ctrl_y
m2h $ctrl_y $track_2 $stack_x
port_stub ctrl $stack_x $ctrl_y left $edge via2 1

foreach {name contact y} [list senp [snake_end ota_rp first] $senp_y senn [snake_end ota_rn last] $senn_y] {
    lassign $contact x contact_y
    set run [expr {$y + 0.2}]
    m2v $x $contact_y $run
    m2h $run $x $stack_x
    m2v $stack_x $run $y
    port_stub $name $stack_x $y left $edge via2 1
}

# OUTPUT
load $top
save $top
gds write $top.gds
quit -noprompt
