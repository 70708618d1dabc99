source [file join [file dirname [info script]] common.tcl]
set top kadlim_top

# LEAF CELLS
# Each leaf is read from its own GDS, and its pins from the labels of its saved cell
set leaves {kadlim_stage kadlim_rect_input kadlim_ota kadlim_ocl kadlim_bias kadlim_rssi kadlim_slice}
foreach leaf $leaves {
    gds read ../$leaf.gds
    set ::ports($leaf) [mag_labels ../$leaf/$leaf.mag]
}

load $top
box values 0 0 0 0

# INSTANCES
# orientation n keeps the cell as drawn, v turns it upside down and h mirrors it left to right
proc place_cell {name cell x y {orientation n}} {
    load $::top
    if {$orientation eq "n"} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    }
    identify $name
    set ::placed($name) [list $cell $x $y $orientation]
}

# a point of an instance, from the cell's own coordinates
proc at {name x y} {
    lassign $::placed($name) cell ox oy orientation
    switch $orientation {
        v { return [list [expr {$ox + $x}] [expr {$oy - $y}]] }
        h { return [list [expr {$ox - $x}] [expr {$oy + $y}]] }
        default { return [list [expr {$ox + $x}] [expr {$oy + $y}]] }
    }
}

# a labelled pin of an instance
proc terminal {name pin} {
    set cell [lindex $::placed($name) 0]
    return [at $name {*}[dict get $::ports($cell) $pin]]
}

# ROUTING
# Between cells, metal 3 runs vertically and metal 4 horizontally, so two nets cross only on
# different layers. Metal 5 carries the supplies and the lines shared along the row.
proc riser {x y1 y2} {
    m3v $x $y1 $y2
    via3 $x $y1
    via3 $x $y2
}

# a metal 3 stub end of a cell, carried on in metal 3 to y and turned onto metal 4 there
proc from_stub {name pin y} {
    lassign [terminal $name $pin] x y0
    m3v $x $y0 $y
    via3 $x $y
    return [list $x $y]
}

# a metal 3 stub of a cell carried straight out by dx or dy, with a via 3 at its end
proc stub_out {name pin dx dy} {
    lassign [terminal $name $pin] x y
    set x2 [expr {$x + $dx}]
    set y2 [expr {$y + $dy}]
    # as wide as the via's pad, so no notch is left between pad and stub
    paint_box metal3 [expr {min($x,$x2)-0.25}] [expr {min($y,$y2)-0.25}] [expr {max($x,$x2)+0.25}] [expr {max($y,$y2)+0.25}]
    via3 $x2 $y2
    return [list $x2 $y2]
}

# metal 3 column from y1 to y2 at x, onto metal 5 at y2
proc to_track {x y1 y2} {
    riser $x $y1 $y2
    via4 $x $y2
}

# STAGE ROW
# Stage pins are reached from above at points of their m2 that are clear of the cell's m3 and
# m4. The cell's own m4 is the vbn and vbnc buses and the sense climb near x = 18.6, so the
# outputs leave downwards to y = -18 and -19 before they turn right.
set stage_left -15.88
set stage_right 28.705
set stage_bottom -36.78
set stage_gap 2.6
# the outn jog (m4) and the outp climb (m3) in the gap, clear of the next stage's vss spine
set stage_g1 0.8
set stage_g2 1.8
set stage_pitch [expr {$stage_right - $stage_left + $stage_gap}]
set access {
    inp      {-10.2 -5.065}
    inn      {-8.5 -15.705}
    outp     {15.3 -14.51}
    outn     {16.2 -12.77}
    foldp    {-1.69 1.5}
    foldn    {-3.0 -1.5}
    vbpc     {4.485 -4.295}
    senseref {16.545 -7.045}
    isum     {17.4 -13.39}
    vcm      {19.5 -15.51}
    vbp      {13.0 1.365}
}
proc pin {stage name} { return [at $stage {*}[dict get $::access $name]] }

for {set k 1} {$k <= 7} {incr k} {
    place_cell xs$k kadlim_stage [expr {($k - 1)*$stage_pitch}] 0
}
set row_left $stage_left
set row_right [expr {6*$stage_pitch + $stage_right}]

# TRACKS
# one metal 5 track a net, each over its pins in every stage
set tracks {
    vdd 4.7  vbp 1.4  vbpc -4.3  senseref -8.5  isum -13.39  vcm -16.65
    vbnc -20.595  vbn -23.935  vss -36.6
}
proc track {net} { return [dict get $::tracks $net] }

# STAGE PINS
for {set k 1} {$k <= 7} {incr k} {
    set s xs$k
    lassign [at $s 0 0] ox oy

    # outputs leave downwards, clear of the sense climb, 1.6 um apart where they run side by side
    lassign [pin $s outp] x y
    stack $x $y
    m4v $x $y [expr {$oy - 19.6}]
    m4h [expr {$oy - 19.6}] $x [expr {$ox + $stage_right + $stage_g2}]
    lassign [pin $s outn] x y
    stack $x $y
    m4v $x $y [expr {$oy - 18.0}]
    m4h [expr {$oy - 18.0}] $x [expr {$ox + $stage_right + $stage_g1}]

    # inputs from the gap on the left
    lassign [pin $s inp] x y
    stack $x $y
    m4h $y $x [expr {$ox + $stage_left - $stage_gap + $stage_g2}]
    lassign [pin $s inn] x y
    stack $x $y
    m4h $y $x [expr {$ox + $stage_left - $stage_gap + $stage_g1}]

    # shared lines, straight up where the track lies over the pin
    foreach net {vbpc isum} {
        lassign [pin $s $net] x y
        stack $x $y
        via4 $x $y
    }
    lassign [pin $s senseref] x y
    stack $x $y
    m4v $x $y [track senseref]
    via4 $x [track senseref]
    lassign [pin $s vcm] x y
    stack $x $y
    m4v $x $y [track vcm]
    m4h [track vcm] $x [expr {$x + 1.3}]
    via4 [expr {$x + 1.3}] [track vcm]
    # vbp's pin is a lone pad under a vdd spine, so an m2 stub takes it left first
    lassign [at $s 15.305 1.365] x0 y
    lassign [pin $s vbp] x y
    m2h $y $x0 $x
    stack $x $y
    m4v $x $y [track vbp]
    via4 $x [track vbp]
    # vbn and vbnc come off the cell's own m4 buses
    lassign [at $s 10.0 -20.595] x y
    via4 $x $y
    lassign [at $s 12.0 -23.935] x y
    via4 $x $y

    # supply rails onto the tracks at three points
    foreach {net y} {vdd 4.515 vss -36.595} {
        foreach x {-10.0 5.0 24.0} {
            lassign [at $s $x $y] px py
            stack $px $py
            m4v $px $py [track $net]
            via4 $px [track $net]
        }
    }
}

# CHAIN
# outn jogs on m4 in the gap between stages; outp climbs on m3, under the inn run
for {set k 1} {$k < 7} {incr k} {
    set s xs$k
    set n xs[expr {$k + 1}]
    lassign [at $s 0 0] ox oy
    set g1 [expr {$ox + $stage_right + $stage_g1}]
    set g2 [expr {$ox + $stage_right + $stage_g2}]
    lassign [pin $n inn] x y
    m4v $g1 [expr {$oy - 18.0}] $y
    lassign [pin $n inp] x y
    riser $g2 [expr {$oy - 19.6}] $y
}

# INPUT RECTIFIER
# Beside stage 1, its pins on its right edge. Each pin turns onto metal 4 and runs right to a
# column of its own, which climbs or falls to its line: the two inputs, or a track.
place_cell xrect0 kadlim_rect_input -31.055 -8.0
set columns {vbnc -24.0 vbn -23.0 vref -22.0 isum -21.0 inn -20.0 inp -19.0}
proc column {net} { return [dict get $::columns $net] }
foreach net {vbnc vbn vref isum inn inp} {
    lassign [stub_out xrect0 $net 0.5 0] x y
    m4h $y $x [column $net]
    via3 [column $net] $y
    set stub($net) $y
}
to_track [column vbnc] $stub(vbnc) [track vbnc]
to_track [column vbn] $stub(vbn) [track vbn]
to_track [column vref] $stub(vref) [track vcm]
to_track [column isum] $stub(isum) [track isum]

# the chain inputs reach stage 1 on metal 4 and the macro's top edge on metal 3
lassign [pin xs1 inp] x y_inp
m4h $y_inp [column inp] $x
paint_box metal4 [expr {[column inp] - 0.25}] [expr {$stub(inp) - 0.25}] [expr {[column inp] + 0.25}] [expr {$y_inp + 0.19}]
lassign [pin xs1 inn] x y_inn
m4h $y_inn [column inn] $x
via3 [column inn] $y_inn

# RIGHT OF THE ROW
# The slice sits at the level of stage 7's outputs, and the offset-loop OTA right after it, so
# the sense lines are short. They fall beside the slice and pass under it.
set r $row_right
place_cell xslice kadlim_slice [expr {$r + 6.0 + 13.26}] -18.2
place_cell xota kadlim_ota [expr {$r + 43.8 + 11.76}] -49.1
set ctrl_x [expr {$r + 40.0}]
set vdd_x [expr {$r + 41.2}]
set vbo_x [expr {$r + 42.4}]

# stage 7's outputs onto the slice
set outn_x [expr {$r + $stage_g1}]
set outp_x [expr {$r + 3.9}]
m4h -19.6 [expr {$r + $stage_g2}] $outp_x
lassign [stub_out xslice outp -0.8 0] x y
m4h $y $outp_x $x
lassign [stub_out xslice outn -0.8 0] x y
m4v $outn_x -18.0 $y
m4h $y $outn_x $x

# and on to the OTA, under the slice
lassign [stub_out xota senp -0.5 0] x y
riser $outp_x -19.6 $y
m4h $y $outp_x $x
lassign [stub_out xota senn -0.5 0] x y
riser $outn_x $y [lindex [terminal xslice outn] 1]
m4h $y $outn_x $x

# slice bias and supplies
lassign [terminal xslice vbn] x y
set x [lindex [stub_out xslice vbn -0.8 0] 0]
m4h $y $x [expr {$r + 2.4}]
via3 [expr {$r + 2.4}] $y
to_track [expr {$r + 2.4}] $y [track vbn]
lassign [terminal xslice vss] x y
set x [lindex [at xslice 12.955 0] 0]
m2h $y $x [expr {$r + 36.6}]
via2 [expr {$r + 36.6}] $y
to_track [expr {$r + 36.6}] $y [track vss]
set slice_rail [lindex [terminal xslice vlogic] 1]
m2h $slice_rail $x [expr {$r + 33.6}]
via2 [expr {$r + 33.6}] $slice_rail

# OTA bias from the tracks, and ctrl
foreach {pin net column} {vcm vcm 37.6 vbn vbn 38.8} {
    lassign [stub_out xota $pin -0.5 0] x y
    m4h $y [expr {$r + $column}] $x
    via3 [expr {$r + $column}] $y
    to_track [expr {$r + $column}] $y [track $net]
}
lassign [stub_out xota ctrl -0.5 0] x y
m4h $y $ctrl_x $x
set ctrl_top $y
lassign [stub_out xota vbo -0.5 0] x y
m4h $y $vbo_x $x
set vbo_bottom $y

# BLOCKS BELOW THE ROW
# The integrator is turned upside down, so its pins face the row. Bias and RSSI have theirs
# on their top edges.
set block_top -53.0
place_cell xocl kadlim_ocl -44.34 [expr {$block_top - 5.185}] v
place_cell xbias kadlim_bias 187.36 [expr {$block_top - 46.865}]
place_cell xrssi kadlim_rssi 294.555 [expr {$block_top - 5.45}]

# CHANNEL
# Metal 4 lines under the row, one a net; ctrl runs between two vss shields
set lines {
    vbp -40.0  vbpc -41.0  senseref -42.0  vcm -43.0  isum -44.0  vbnc -45.0  vbn -46.0
    vbo -47.0  iref -48.0  shield_upper -49.2  ctrl -50.2  shield_lower -51.2
}
proc line {net} { return [dict get $::lines $net] }

# each pin on the blocks' top edges climbs to its line
proc to_line {name pin net} {
    lassign [from_stub $name $pin [line $net]] x y
    return $x
}
foreach pin {senseref iref vbn vcm vbo vbp vbpc vbnc} {
    set reach(xbias,$pin) [to_line xbias $pin $pin]
}
foreach pin {isum vbn vbnc} {
    set reach(xrssi,$pin) [to_line xrssi $pin $pin]
}
foreach pin {vcm vbn ctrl} {
    set reach(xocl,$pin) [to_line xocl $pin $pin]
}

# The shared lines fall from their tracks to the channel in a band of columns left of the row,
# beside the input rectifier, and run right to their farthest block
set left_edge -53.0
set drops {vbp -46.0 vbpc -44.9 senseref -43.8 vcm -42.7 isum -41.6 vbnc -40.5 vbn -39.4}
dict for {net x} $drops {
    set far [tcl::mathfunc::max {*}[lmap key [array names reach *,$net] {set reach($key)}]]
    m4h [line $net] $x $far
    riser $x [track $net] [line $net]
    via4 $x [track $net]
}
m4h [line vcm] $left_edge [dict get $drops vcm]
m4h [line iref] $reach(xbias,iref) $left_edge
m4h [line vbo] $reach(xbias,vbo) $vbo_x
riser $vbo_x $vbo_bottom [line vbo]
m4h [line ctrl] $reach(xocl,ctrl) $ctrl_x
riser $ctrl_x $ctrl_top [line ctrl]

# shields, tied to the integrator's vss rail at their left end
set shield_x [expr {$reach(xocl,ctrl) - 2.0}]
foreach net {shield_upper shield_lower} {
    m4h [line $net] $shield_x [expr {$ctrl_x - 1.0}]
}
set ocl_vss [lindex [terminal xocl vss] 1]
m3v $shield_x [line shield_upper] $ocl_vss
via3 $shield_x [line shield_upper]
via3 $shield_x [line shield_lower]
via2 $shield_x $ocl_vss

# FOLDING NODES
# stage 1's folding nodes fall over stage 1 on metal 4, clear of its buses, and run left to
# the integrator under the row
lassign [from_stub xocl foldp -38.8] x y
lassign [pin xs1 foldp] xf yf
stack $xf $yf
m4h -38.8 $x $xf
m4v $xf -38.8 $yf
lassign [from_stub xocl foldn -38.0] x y
lassign [pin xs1 foldn] xf yf
stack $xf $yf
m4h -38.0 $x $xf
m4v $xf -38.0 $yf

# SUPPLIES
# vdd is strapped on metal 5 at the left edge and vss at the right, so every vdd line reaches
# left and every vss line right, and the two straps never cross a line of the other supply
set right_edge [expr {$r + 139.9}]
set vdd_strap [expr {$left_edge + 0.8}]
set vss_strap [expr {$right_edge - 0.8}]
set ota_right [lindex [at xota 82.02 0] 0]

# row tracks
dict for {net y} $tracks {
    switch $net {
        vdd { m5h $y $vdd_strap [expr {$ota_right - 4.0}] }
        vss { m5h $y -47.8 $vss_strap }
        default { m5h $y -46.8 [expr {$r + 39.6}] }
    }
}

# input rectifier rails, beside it
lassign [terminal xrect0 vdd] x y
set x [lindex [at xrect0 -2.495 0] 0]
m2h $y $x -35.0
via2 -35.0 $y
to_track -35.0 $y [track vdd]
lassign [terminal xrect0 vss] x y
m2h $y [lindex [at xrect0 -2.495 0] 0] -36.0
via2 -36.0 $y
to_track -36.0 $y [track vss]

# OTA rails
foreach {pin taps} {vdd {10.0 30.0 60.0 88.0} vss {10.0 60.0}} {
    lassign [terminal xota $pin] x y
    foreach dx $taps {
        set px [expr {[lindex [at xota -11.76 0] 0] + $dx}]
        stack $px $y
        via4 $px $y
    }
    if {$pin eq "vss"} { m5h $y [lindex [at xota -11.76 0] 0] $vss_strap }
}

# bias and RSSI share a vdd line on their top rails, which climbs to the vdd track in the band
set block_rail [lindex [terminal xbias vdd] 1]
m5h $block_rail [lindex [at xbias -2.66 0] 0] $vdd_x
# their rails are tapped just outside the cells, clear of the capacitors' metal 3
foreach {cell edge} {xbias -1.16 xrssi 39.955} {
    set outside [lindex [at $cell [expr {$edge < 0 ? $edge - 1.5 : $edge + 1.5}] 0] 0]
    foreach pin {vdd vss} {
        set y [lindex [terminal $cell $pin] 1]
        m2h $y [lindex [at $cell $edge 0] 0] $outside
        stack $outside $y
        via4 $outside $y
    }
    m5h [lindex [terminal $cell vss] 1] $outside $vss_strap
}
riser $vdd_x $block_rail [track vdd]
via4 $vdd_x $block_rail
via4 $vdd_x [track vdd]

# integrator: vss on its rail, now on top, up to the vss track; vdd on its rail, now at the bottom
lassign [terminal xocl vss] x y
m5h $y -47.8 [lindex [at xocl 225.52 0] 0]
foreach dx {20.0 100.0 200.0} {
    set px [lindex [at xocl $dx 0] 0]
    stack $px $y
    via4 $px $y
}
riser -47.0 $y [track vss]
via4 -47.0 $y
via4 -47.0 [track vss]
lassign [terminal xocl vdd] x y
set outside [lindex [at xocl -2.0 0] 0]
m2h $y [lindex [at xocl -0.66 0] 0] $outside
stack $outside $y
m5h $y $vdd_strap $outside
via4 $outside $y

set bottom_edge [expr {[lindex [terminal xocl vdd] 1] - 1.5}]
set top_edge 11.0
m5v $vdd_strap $bottom_edge [track vdd]
m5v $vss_strap [lindex [terminal xbias vss] 1] [track vss]

# PINS
# every pin is labelled at the macro's edge, on the metal that reaches it
proc pin_label {name layer x y} {
    label_at $name $layer $x $y
    port make
}

# top edge: the chain's input and the last stage's output, on metal 3
m3v [column inp] $stub(inp) $top_edge
m3v [column inn] $y_inn $top_edge
pin_label inp metal3 [column inp] [expr {$top_edge - 0.1}]
pin_label inn metal3 [column inn] [expr {$top_edge - 0.1}]
m3v $outp_x -19.6 $top_edge
m3v $outn_x -17.6 $top_edge
pin_label outp metal3 $outp_x [expr {$top_edge - 0.1}]
pin_label outn metal3 $outn_x [expr {$top_edge - 0.1}]

# right edge: the demodulator's lines and its supply, on metal 4
foreach {pin column y} {dinp 34.7 8.0 dinn 35.8 9.0} {
    set x [expr {$r + $column}]
    lassign [terminal xslice $pin] px py
    m3h $py $px $x
    riser $x $py $y
    m4h $y $x $right_edge
    pin_label $pin metal4 [expr {$right_edge - 0.1}] $y
}
riser [expr {$r + 33.6}] $slice_rail 10.0
m4h 10.0 [expr {$r + 33.6}] $right_edge
pin_label vlogic metal4 [expr {$right_edge - 0.1}] 10.0

# left edge: vcm and iref on metal 4, vdd on its strap
pin_label vcm metal4 [expr {$left_edge + 0.1}] [line vcm]
pin_label iref metal4 [expr {$left_edge + 0.1}] [line iref]
pin_label vdd metal5 $vdd_strap [expr {[track vdd] - 0.5}]

# bottom edge: rssi, and vss on its strap
lassign [terminal xrssi rssi] x y
m3v $x $y $bottom_edge
pin_label rssi metal3 $x [expr {$bottom_edge + 0.1}]
pin_label vss metal5 $vss_strap [lindex [terminal xbias vss] 1]

# OUTPUT
load $top
save $top
gds write $top.gds
lef write $top.lef -hide
quit -noprompt
