source [file join [file dirname [info script]] common.tcl]
set top kadlim_stage

# DEVICE SIZES
# Total width in um, length in um and drawn fingers. Widths and lengths mirror
# spice/kadlim_stage.spice and spice/kadlim_rect.spice. The input pair, folding sources and
# cascodes are drawn in fewer, wider fingers than the netlist's nf, to shorten the folding nodes.
set sizes {
    input       {w 40   l 0.5  nf 4}
    tail_cas    {w 18   l 1    nf 9}
    tail_sink   {w 54   l 2    nf 27 rows 3}
    fold        {w 24   l 2    nf 4}
    cascode     {w 24   l 0.5  nf 4}
    load        {w 6    l 1.5  nf 4}
    cmfb_tail   {w 2    l 4    nf 1}
    cmfb_pair   {w 4    l 1    nf 2}
    cmfb_mirror {w 1    l 2    nf 1}
    rect_in     {w 1    l 0.25 nf 1}
    rect_ref    {w 2    l 0.25 nf 1}
    rect_cas    {w 3    l 1    nf 1}
    rect_sink   {w 3    l 2    nf 1}
    r_tail      {w 0.69 l 9.49   legs 1}
    r_degen     {w 0.69 l 30.69}
    r_sense     {w 0.69 l 24.33}
}


# DEGENERATION ROW
# R1 and R2 (degeneration) and R3 (sense) are nested U shapes with their ends on top: R1 on
# legs 1 and 6, R2 on 2 and 5, R3 on 3 and 4, so all three share one centroid. Legs 0 and 7
# are straight dummies. Each U's bend sits one pitch above the one outside it.
set ::res_end 2.16
set ::res_space 0.48

proc u_shape {width pitch left right bend top} {
    set half [expr {$width/2.0}]
    foreach leg [list $left $right] {
        set x [expr {$leg*$pitch}]
        paint_box ppolyres [expr {$x-$half}] [expr {$bend-$half}] [expr {$x+$half}] $top
        paint_box xpolycontact [expr {$x-$half}] $top [expr {$x+$half}] [expr {$top+$::res_end}]
    }
    paint_box ppolyres [expr {$left*$pitch-$half}] [expr {$bend-$half}] [expr {$right*$pitch+$half}] [expr {$bend+$half}]
}

# Trim each U alone in a scratch cell; its extracted length moves by twice its top
proc u_top {width pitch depth target} {
    set left [expr {$depth + 1}]
    set right [expr {6 - $depth}]
    set bend [expr {$depth*$pitch}]
    set span [expr {($right - $left)*$pitch}]
    set top [expr {$bend + ($target - $span)/2.0 + 0.265}]
    for {set trial 0} {$trial < 6} {incr trial} {
        set top [expr {round($top/0.005)*0.005}]
        set name u_trial
        load $name -silent
        box values 0 0 0 0
        u_shape $width $pitch $left $right $bend $top
        save $name
        set extracted [extracted_length $name]
        cellname delete $name
        file delete $name.mag
        if {abs($target - $extracted) < 0.02} break
        set top [expr {$top + ($target - $extracted)/2.0}]
    }
    return $top
}

proc degeneration_row {cell} {
    set width [size r_degen w]
    set pitch [expr {$width + $::res_space}]
    set half [expr {$width/2.0}]
    set tops [list [u_top $width $pitch 0 [size r_degen l]] \
                   [u_top $width $pitch 1 [size r_degen l]] \
                   [u_top $width $pitch 2 [size r_sense l]]]
    load $cell -silent
    box values 0 0 0 0
    foreach depth {0 1 2} {
        u_shape $width $pitch [expr {$depth+1}] [expr {6-$depth}] [expr {$depth*$pitch}] [lindex $tops $depth]
    }
    set high [tcl::mathfunc::max {*}$tops]
    foreach leg {0 7} {
        set x [expr {$leg*$pitch}]
        paint_box ppolyres [expr {$x-$half}] [expr {-$half}] [expr {$x+$half}] $high
        paint_box xpolycontact [expr {$x-$half}] [expr {-$half-$::res_end}] [expr {$x+$half}] [expr {-$half}]
        paint_box xpolycontact [expr {$x-$half}] $high [expr {$x+$half}] [expr {$high+$::res_end}]
    }
    save $cell

    # end contact centres, by leg
    set ::cell($cell,pitch) $pitch
    foreach {leg depth} {1 0 6 0 2 1 5 1 3 2 4 2} {
        set ::cell($cell,end,$leg) [list [expr {$leg*$pitch}] [expr {[lindex $tops $depth] + $::res_end/2.0}]]
    }
    foreach leg {0 7} {
        set ::cell($cell,end,$leg) [list [expr {$leg*$pitch}] [expr {$high + $::res_end/2.0}]]
        set ::cell($cell,foot,$leg) [list [expr {$leg*$pitch}] [expr {-$half - $::res_end/2.0}]]
    }
    set ::cell($cell,bounds) [list [expr {-$half}] [expr {-$half-$::res_end}] \
        [expr {7*$pitch+$half}] [expr {$high+$::res_end}]]
    set ::cell($cell,ring) {}
}

# End of the degeneration row, as placed
proc row_end {cell key leg} {
    lassign $::cell($cell,$key,$leg) x y
    return [list [expr {$x + [centre_x $cell]}] [expr {$y + [centre_y $cell]}]]
}

proc row_via {cell key leg} {
    lassign [row_end $cell $key $leg] x y
    contact_via $x $y
    return [list $x $y]
}

# Neighbouring guard rings share one bar, so a group reads as one array
set bar 0.17

# DEVICES
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

mos pair $nfet input [expr {2*[size input nf] + 2}] $bare
mos fold $pfet fold [expr {2*[size fold nf] + 2}] $bare
mos cascode_n $pfet cascode [size cascode nf] [list gtc 0 grc 0 {*}$bare]
mos cascode_p $pfet cascode [size cascode nf] [list gtc 0 {*}$bare]
# Each load side is two islands of two fingers around a drain, placed A B A B
foreach island {1 2} {
    mos load_n$island $nfet load 2 [list botc 0 grc 0 {*}$bare]
    mos load_p$island $nfet load 2 [list topc 0 grc 0 {*}$bare]
}
mos tail_cas $nfet tail_cas [size tail_cas nf]
set rows [size tail_sink rows]
for {set row 1} {$row <= $rows} {incr row} {
    if {$row < $rows} { set extra {gbc 0} } else { set extra {} }
    mos tail_sink$row $nfet tail_sink [expr {[size tail_sink nf]/$rows}] $extra
}
# Below 0.26 um the generator alternates the poly contacts, one per finger, top then bottom
mos rect_pair $nfet rect_in 2 {grc 0}
mos rect_ref $nfet rect_ref 1 {topc 0}
mos rect_cas $nfet rect_cas 1 {grc 0}
mos rect_sink $nfet rect_sink 1
mos cmfb_top $pfet cmfb_tail 1
mos cmfb_pair $pfet cmfb_pair [expr {2*[size cmfb_pair nf]}]
mos cmfb_mirror $nfet cmfb_mirror 2
resistor tail_res r_tail
degeneration_row degen

# PLACEMENT
load kadlim_stage
box values 0 0 0 0
set gap 0.4
set well_gap 0.6

place fold 0 0
place pair [expr {[ring_edge fold left] + [half_width pair]}] \
    [expr {[ring_edge fold bottom] - $well_gap - [half_height pair]}]

# loads A B A B, the two cascodes side by side over the middle of the row
set y_cascode [expr {[ring_edge fold bottom] + $bar - [half_height cascode_n]}]
set y_load [expr {$y_cascode - [half_height cascode_n] - $well_gap - [half_height load_n1]}]
place load_n1 [expr {[ring_edge pair right] + $gap + [half_width load_n1]}] $y_load
right_of load_p1 load_n1
right_of load_n2 load_p1
right_of load_p2 load_n2
place cascode_n [centre_x load_p1] $y_cascode
right_of cascode_p cascode_n
right_of rect_pair load_p2
right_of rect_ref rect_pair

place tail_cas [expr {[ring_edge pair left] + [half_width tail_cas]}] \
    [expr {[ring_edge pair bottom] - $gap - [half_height tail_cas]}]
below tail_sink1 tail_cas [expr {[ring_edge pair left] + [half_width tail_sink1]}] $gap
below tail_sink2 tail_sink1 [centre_x tail_sink1]
below tail_sink3 tail_sink2 [centre_x tail_sink1]
place tail_res [expr {[ring_edge tail_sink1 left] - $well_gap - [half_width tail_res]}] [centre_y tail_sink2]

# degeneration row: its first resistor leg clears the cascode drop by one m3 pitch, and its
# dummy clears the tail sink by the resistor-to-diffusion space
set pitch $::cell(degen,pitch)
set degen_x [expr {max([centre_x cascode_p] + 0.86 - $pitch, [ring_edge tail_sink1 right] + 0.6 + [size r_degen w]/2.0)}]
set degen_top [expr {[ring_edge load_n1 bottom] - 1.2}]
lassign $::cell(degen,bounds) x1 y1 x2 y2
place degen $degen_x [expr {$degen_top - $y2}]

place rect_cas [expr {max([ring_edge degen right] + $well_gap, [ring_edge rect_pair left]) + [half_width rect_cas]}] \
    [expr {[ring_edge degen top] - $gap - [half_height rect_cas]}]
right_of rect_sink rect_cas

# CMFB beside the folding sources; its pair sits in a well of its own
set nwell_space 1.27
place cmfb_top [expr {[ring_edge fold right] + $gap + [half_width cmfb_top]}] [centre_y fold]
place cmfb_pair [expr {max([ring_edge fold right], [ring_edge cascode_p right]) + 0.18 + $nwell_space + 0.4 + [half_width cmfb_pair]}] \
    [expr {[ring_edge cmfb_top bottom] - 0.18 - $nwell_space - 0.4 - [half_height cmfb_pair]}]
place cmfb_mirror [expr {[ring_edge rect_ref right] + $gap + [half_width cmfb_mirror]}] $y_load

set strip_top [expr {min([ring_edge tail_sink3 bottom], [ring_edge degen bottom], [ring_edge tail_res bottom]) - $well_gap}]

set left_edge [expr {[ring_edge tail_res left] - 1.0}]
set right_edge [expr {max([ring_edge cmfb_mirror right], [ring_edge cmfb_pair right] + 0.35, [ring_edge cmfb_top right]) + 1.8}]
set vss_rail $strip_top
set vdd_rail [expr {[ring_edge fold top] + 0.6}]

# WELLS
# One n-well over both cascodes, and a strip between the folding sources and the CMFB tail
well_over {cascode_n cascode_p}
paint_box nwell [ring_edge fold right] [expr {[ring_edge cmfb_top bottom] - 0.18}] \
    [ring_edge cmfb_top left] [expr {[ring_edge cmfb_top top] + 0.18}]

# GUARD RINGS
bridge pair load_n1 $y_load
bridge rect_ref cmfb_mirror $y_load
bridge_down pair tail_cas [expr {[ring_edge pair left] + 1.0}]
bridge_down tail_cas tail_sink1 [expr {[ring_edge pair left] + 1.0}]
bridge fold cmfb_top [centre_y fold]

# SUPPLY RAILS
m2h $vss_rail $left_edge $right_edge
m2h $vdd_rail $left_edge $right_edge
foreach x [list [expr {[ring_edge fold left] + 2.0}] [centre_x fold] [expr {[ring_edge fold right] - 2.0}]] {
    lassign [ring_tap fold top $x] px py
    m2v $px $py $vdd_rail
}

# INPUT PAIR
# Stripes alternate tail and drain. Drains follow A B B A, so each side has its centroid in the
# middle. The outer finger at each end is a dummy with drain, source and gate on the tail.
set last [expr {[stripe_count pair] - 1}]
set order [interleave [expr {($last - 2)/2}]]
set pair_n {}; set pair_p {}
for {set j 0} {$j < [llength $order]} {incr j} {
    if {[lindex $order $j] eq "a"} { lappend pair_n [expr {2*$j + 2}] } else { lappend pair_p [expr {2*$j + 2}] }
}
set tail_stripes [stripes_where pair {%i % 2 == 1 || %i == 0 || %i == $::last}]
set tail_b [strap pair $tail_stripes -2.5]
set foldn_pair [strap pair $pair_n 1.0]
set foldp_pair [strap pair $pair_p 2.5]
tie_gate pair top 0 0
tie_gate pair top [expr {$last - 1}] $last
set inp_bar [gates pair [fingers_of $pair_n] top]
set inn_bar [gates pair [fingers_of $pair_p] bottom]
label_at inp metal2 [gate_x pair top [lindex [fingers_of $pair_n] 0]] $inp_bar
label_at inn metal2 [gate_x pair bottom [lindex [fingers_of $pair_p] 0]] $inn_bar

# FOLDING SOURCES
# Drains follow A B B A, so each side has its centroid in the middle of the row. The outer
# finger at each end is a dummy tied to vdd.
set last [expr {[stripe_count fold] - 1}]
set order [interleave [expr {($last - 2)/2}]]
set fold_n {}; set fold_p {}
for {set j 0} {$j < [llength $order]} {incr j} {
    if {[lindex $order $j] eq "a"} { lappend fold_n [expr {2*$j + 2}] } else { lappend fold_p [expr {2*$j + 2}] }
}
set fold_vdd [stripes_where fold {%i % 2 == 1 || %i == 0 || %i == $::last}]
set fold_active [fingers_of [concat $fold_n $fold_p]]
tie_gate fold bottom 0 0
tie_gate fold bottom [expr {$last - 1}] $last

# Drain straps reach over every spine that lands on them; vdd runs between them
set spine_fn [expr {[stripe_x pair [lindex $pair_n end]] - 0.6}]
set spine_fp [expr {[stripe_x pair [lindex $pair_p 0]] + 0.6}]
set spine_cn [stripe_x cascode_n 0]
set spine_cp [stripe_x cascode_p end]
set foldp_f [strap fold $fold_p 1.5 $spine_fp $spine_cp]
set vdd_f [strap fold $fold_vdd 0]
set foldn_f [strap fold $fold_n -1.5 $spine_fn $spine_cn]
foreach x [list [stripe_x fold 0] [stripe_x fold end]] {
    spine $x [list $vdd_f $vdd_rail]
}
label_at foldn metal2 [expr {[stripe_x fold [lindex $fold_n 0]] + 0.6}] $foldn_f
label_at foldp metal2 [expr {[stripe_x fold [lindex $fold_p 0]] + 0.6}] $foldp_f

# vgp on the top contacts, carried on to the CMFB
set vgp_x [gate_x fold top [lindex $fold_active end]]
set vgp_b [gates fold $fold_active top]

# CASCODES
spine $spine_fn [list $foldn_pair $foldn_f]
spine $spine_fp [list $foldp_pair $foldp_f]
set cascode_sources [stripes_where cascode_n {%i % 2 == 0}]
set cascode_drains [stripes_where cascode_n {%i % 2 == 1}]
set cascode_gates [stripes_where cascode_n {%i < [size cascode nf]}]
foreach side {n p} {
    set fold($side) [strap cascode_$side $cascode_sources 1.5]
    set drain($side) [strap cascode_$side $cascode_drains -1.5 [centre_x cascode_$side]]
}
spine $spine_cn [list $fold(n) $foldn_f]
spine $spine_cp [list $fold(p) $foldp_f]
set vbpc_bar [gates cascode_n $cascode_gates top [gate_x cascode_p top end]]
gates cascode_p $cascode_gates top
label_at vbpc metal2 [expr {[gate_x cascode_n top 0] + 1.0}] $vbpc_bar

# LOADS
# Each island is diode connected in metal 1; outn joins the A islands over their top contacts
# and outp the B islands under their bottom contacts.
foreach island {1 2} {
    foreach finger {0 1} {
        tie_gate load_n$island top $finger 1
        tie_gate load_p$island bottom $finger 1
    }
}
lassign [lindex [pads load_n1 top] 0] x1 y1 x2 y2
set outn_bar [expr {[centre_y load_n1] + ($y1+$y2)/2.0}]
lassign [lindex [pads load_p1 bottom] 0] x1 y1 x2 y2
set outp_bar [expr {[centre_y load_p1] + ($y1+$y2)/2.0}]
lassign [lindex $::cell(load_n1,stripes) 0] x1 y1 x2 y2
set load_track [expr {$y2 - 0.2}]
via1 [stripe_x load_n1 1] $outn_bar
via1 [stripe_x load_n2 1] $outn_bar
via1 [stripe_x load_p1 1] $outp_bar
via1 [stripe_x load_p2 1] $outp_bar

set loadn [strap_at load_n1 {0 2} [expr {$y_load + $load_track}]]
strap_at load_n2 {0 2} $loadn [stripe_x load_n1 2] [lindex [row_end degen end 1] 0]
set loadp [strap_at load_p1 {0 2} [expr {$y_load - $load_track}]]
strap_at load_p2 {0 2} $loadp [stripe_x load_p1 2] [lindex [row_end degen end 2] 0]

# outn drops in m2 from its cascode; outp drops in m3, because it crosses outn
m2v [centre_x cascode_n] $drain(n) $outn_bar
spine [centre_x cascode_p] [list $drain(p) $outp_bar]

# RECTIFIER INPUTS
# finger 1 has its contact on top and takes outn, finger 0 underneath takes outp
set outn_pad [expr {[gate_y rect_pair top] + 0.05}]
set outp_pad [expr {[gate_y rect_pair bottom] - 0.05}]
via1 [gate_x rect_pair top 0] $outn_pad
via1 [gate_x rect_pair bottom 0] $outp_pad
m2v [gate_x rect_pair top 0] $outn_pad $outn_bar
m2v [gate_x rect_pair bottom 0] $outp_pad $outp_bar
m2h $outn_bar [stripe_x load_n1 1] [gate_x rect_pair top 0]
m2h $outp_bar [stripe_x load_p1 1] [gate_x rect_pair bottom 0]
label_at outn metal2 [stripe_x load_p1 1] $outn_bar
label_at outp metal2 [stripe_x load_n2 1] $outp_bar

set isum [strap rect_pair {0 2} 0.25]
label_at isum metal2 [stripe_x rect_pair 1] $isum
set src [strap rect_pair 1 -0.25]
strap_at rect_ref 0 $src [stripe_x rect_pair 1] [stripe_x rect_cas 0]
set vdd_ref [strap rect_ref 1 0.9]
set vcm_ref [gates rect_ref 0 bottom]

# TAIL
set tail_c [strap tail_cas [stripes_where tail_cas {%i % 2 == 1}] 0.5]
set tailc_c [strap tail_cas [stripes_where tail_cas {%i % 2 == 0}] -0.5]
spine [expr {[stripe_x tail_cas 1] + 0.7}] [list $tail_b $tail_c]
set vbnc_bar [gates tail_cas [stripes_where tail_cas {%i < [size tail_cas nf]}] top]
label_at vbnc metal2 [expr {[gate_x tail_cas top 0] + 1.0}] $vbnc_bar

set tailc_list [list $tailc_c]
set tailr_list {}
set vbn_list {}
for {set row 1} {$row <= $rows} {incr row} {
    set device tail_sink$row
    lappend tailc_list [strap $device [stripes_where $device {%i % 2 == 1}] 0.5]
    if {$row == 1} { set reach [centre_x tail_res] } else { set reach {} }
    lappend tailr_list [strap $device [stripes_where $device {%i % 2 == 0}] -0.5 $reach]
    lappend vbn_list [gates $device [stripes_where $device {%i < [size tail_sink nf]/[size tail_sink rows]}] top]
}
spine [expr {[stripe_x tail_sink1 3] + 0.6}] $tailc_list
spine [expr {[stripe_x tail_sink1 0] + 1.0}] $tailr_list
set vbn_x [gate_x tail_sink1 top end]
spine $vbn_x $vbn_list
label_at vbn metal2 [expr {[gate_x tail_sink1 top 0] + 1.0}] [lindex $vbn_list 0]

lassign [end_via tail_res 1] x y
m2v $x $y [lindex $tailr_list 0]
lassign [end_via tail_res 0] x y
m2h $y $left_edge $x

# DEGENERATION AND SENSE
lassign [row_via degen end 1] x y
spine $x [list $loadn $y]
lassign [row_via degen end 2] x y
spine $x [list $loadp $y]
set sense_track [expr {[ring_edge degen top] + 0.5}]
foreach leg {4 5 6} {
    lassign [row_via degen end $leg] x y
    m2v $x $y $sense_track
}
lassign [row_end degen end 4] x_sense y
set vss_foot [lindex [row_end degen foot 0] 1]
foreach leg {0 7} {
    lassign [row_via degen end $leg] x y
    row_via degen foot $leg
    spine $x [list $y $vss_foot]
}
m2h $vss_foot [lindex [row_end degen foot 0] 0] [lindex [row_end degen foot 7] 0]
lassign [row_via degen end 3] x y
spine $x [list $y $vss_foot $vss_rail]

# RECTIFIER TAIL
set src_cas [strap rect_cas 0 -0.3]
spine [stripe_x rect_cas 0] [list $src $src_cas]
set rtail [strap rect_cas 1 0.3]
strap_at rect_sink 0 $rtail [stripe_x rect_cas 1]
set vss_sink [strap rect_sink 1 -0.3]
ring_tap rect_sink right $vss_sink

set vbnc_cas [gates rect_cas 0 top]
set vbn_sink [gates rect_sink 0 top]
set bus_y [expr {[ring_edge tail_cas bottom] - $gap/2.0}]
set x [gate_x tail_cas top end]
spine $x [list $vbnc_bar $bus_y]
bus $bus_y $x [gate_x rect_cas top 0]
spine [gate_x rect_cas top 0] [list $vbnc_cas $bus_y]
set bus_y [expr {[ring_edge tail_sink1 bottom] + 0.6}]
bus $bus_y $vbn_x [gate_x rect_sink top 0]
spine [gate_x rect_sink top 0] [list $vbn_sink $bus_y]

# CMFB PAIR
# M14 (sense) on the outer fingers and M15 (senseref) on the inner ones, so each has its
# centroid in the middle. The pair's well is tied to its common source.
set ctail_p [strap cmfb_pair {1 3} 0 [stripe_x cmfb_top 0]]
ring_tap cmfb_pair left $ctail_p
set cmdiode_p [strap cmfb_pair {0 4} 0.6]
set vgp_p [strap cmfb_pair 2 -0.6 [stripe_x cmfb_mirror 2]]
set sense_bar [gates cmfb_pair {0 3} top]
set senseref_bar [gates cmfb_pair {1 2} bottom]
# sense climbs on m4, over the rectifier and CMFB spines
set x [expr {[stripe_x rect_ref 0] - 0.6}]
set x_land [expr {[gate_x cmfb_pair top 0] + 0.7}]
m2h $sense_track $x_sense $x
via2 $x $sense_track
via3 $x $sense_track
m4v $x $sense_track $sense_bar
m4h $sense_bar $x $x_land
via3 $x_land $sense_bar
via2 $x_land $sense_bar
spine [stripe_x cmfb_pair 2] [list $vgp_p $vgp_b]
m2h $vgp_b $vgp_x [stripe_x cmfb_pair 2]

# CMFB MIRROR
tie_gate cmfb_mirror top 0 0
tie_gate cmfb_mirror top 1 0
paint_box metal1 [gate_x cmfb_mirror top 0] [expr {[gate_y cmfb_mirror top] - 0.1}] \
    [gate_x cmfb_mirror top 1] [expr {[gate_y cmfb_mirror top] + 0.1}]
set x [stripe_x cmfb_mirror 0]
set y [gate_y cmfb_mirror top]
via1 $x $y
m2h $cmdiode_p [stripe_x cmfb_pair 4] $x
spine $x [list $cmdiode_p $y]
set vgp_m [strap cmfb_mirror 2 0]
spine [stripe_x cmfb_mirror 2] [list $vgp_p $vgp_m]
set vss_m [strap cmfb_mirror 1 -0.2 {} [stripe_x rect_sink 1]]
spine [stripe_x rect_sink 1] [list $vss_m $vss_sink $vss_rail]

# CMFB TAIL
# The vgp spine passes over the long device's vdd stripe, so vdd climbs halfway between them
set x [expr {([stripe_x cmfb_top 0] + [stripe_x cmfb_pair 2])/2.0}]
set vdd_top [strap cmfb_top 1 0.6 $x]
spine $x [list $vdd_top $vdd_rail]
set ctail_t [strap cmfb_top 0 -0.6]
spine [stripe_x cmfb_top 0] [list $ctail_t $ctail_p]
set vbp_bar [gates cmfb_top 0 top]
label_at vbp metal2 [gate_x cmfb_top top 0] $vbp_bar

# COMMON-MODE REFERENCE PINS
set vcm_track [expr {[ring_edge cmfb_mirror bottom] - 0.5}]
m2v [gate_x rect_ref bottom 0] $vcm_ref $vcm_track
m2h $vcm_track [gate_x rect_ref bottom 0] [expr {[gate_x rect_ref bottom 0] + 1.2}]
label_at vcm metal2 [expr {[gate_x rect_ref bottom 0] + 1.0}] $vcm_track
label_at senseref metal2 [gate_x cmfb_pair bottom 1] $senseref_bar

# SUPPLY TIES
lassign [ring_tap pair left [centre_y pair]] x y_pair
m2h $y_pair $left_edge $x
lassign [ring_tap tail_res left [centre_y tail_res]] x y_res
m2h $y_res $left_edge $x
lassign [end_xy tail_res 0] x y_foot
spine $left_edge [list $vss_rail $y_foot $y_res $y_pair]
# rect_ref's drain climbs beside the CMFB pair to the vdd rail
set x [expr {[ring_edge cmfb_pair right] + 0.35}]
m2h $vdd_ref [stripe_x rect_ref 1] $x
spine $x [list $vdd_ref $vdd_rail]
label_at vdd metal2 [expr {$left_edge + 1.0}] $vdd_rail
label_at vss metal2 [expr {$left_edge + 1.0}] $vss_rail

# OUTPUT
load kadlim_stage
save kadlim_stage
gds write kadlim_stage.gds
quit -noprompt
