# ------------------------------------------------------------------------
# kalo_ring.tcl
# Drawn ring core with its injection devices
# ------------------------------------------------------------------------

# Every coordinate below is in um. The kit's generators draw each device
# centred on its own origin, with its gate contacts on top only.

file mkdir build/layout
cd build/layout
snap internal

# ---------------------------------------------------------------- geometry

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The cut gets 0.085 um of metal1 and metal2 along the stripe, so the pad
# is narrow across it to clear the next stripe at 0.44 um pitch.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via2 $x $y 0.16
}

proc via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

# ---------------------------------------------------------------- floor plan

# Stage cell, bottom to top: substrate tap strip, nfet row, routing
# channel, well tap strip, pfet row, well tap strip.
set tap_low      0.6
set nfet_bottom  2.0
set nfet_height  10.0
set pfet_height  15.0
set track_pitch  0.8
set riser_pitch  0.8

# Channel tracks from the bottom. The rails' two io tracks carry each
# stage's input on the left and its output on the right. They are kept two
# slots apart and from their neighbours, because p and n swing in
# opposition and their coupling counts twice.
set track_names {vss vbn sn2 sn1 dn dp down_n down_p - io_n - - io_p - up_n up_p un up sp2 sp1 vbp vdd}
set track_bottom [expr {$nfet_bottom + $nfet_height + 1.6}]
set index 0
foreach name $track_names {
    if {$name ne "-"} {
        set track($name) [expr {$track_bottom + $index * $track_pitch}]
    }
    incr index
}
set pfet_bottom [expr {$track(vdd) + 2.4}]
set tap_well    [expr {$pfet_bottom - 1.0}]
set well_bottom [expr {$tap_well - 0.6}]
set tap_high    [expr {$pfet_bottom + $pfet_height + 1.7}]
set cell_top    [expr {$tap_high + 0.7}]
set row_pitch   [expr {$cell_top + 4.0}]

# ---------------------------------------------------------------- devices

# Place one device with its gate riser at x, its drain riser gap um right
# of it, the fingers after that and the source riser 0.6 um past the last
# finger. Returns the x where the next device may start.
proc device {type w l nf x gate drain source {gap 0.8}} {
    global nfet_bottom pfet_bottom risers
    set pitch [expr {$l + 0.29}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf $nf guard 0 topc 1 botc 0 full_metal 1]

    if {$type eq "nfet"} {
        set bottom $nfet_bottom
        set offset 0.155
        set pad_gap 0.275
    } else {
        set bottom $pfet_bottom
        set offset 0.18
        set pad_gap 0.32
    }
    set x_gate $x
    set x_drain [expr {$x + $gap}]
    set x_first [expr {$x_drain + 0.7}]
    set x_centre [expr {$x_first + $nf * $pitch / 2.0}]
    set y_centre [expr {$bottom + $w / 2.0}]
    set y_pad [expr {$bottom + $w + $pad_gap}]
    box values [grid $x_centre]um [grid [expr {$y_centre + $offset}]]um [grid $x_centre]um [grid [expr {$y_centre + $offset}]]um
    getcell $cell child 0 0 parent [grid $x_centre]um [grid [expr {$y_centre + $offset}]]um

    if {$nf == 1} {
        set y_drain $y_centre
        set y_source $y_centre
    } else {
        set y_drain [expr {$y_centre + $w / 4.0}]
        set y_source [expr {$y_centre - $w / 4.0}]
    }

    # gate strap
    set x_last [expr {$x_first + $nf * $pitch}]
    rect metal1 [expr {$x_gate - 0.16}] [expr {$y_pad - 0.115}] [expr {$x_last - 0.2}] [expr {$y_pad + 0.115}]
    via1 $x_gate $y_pad

    # drain and source straps
    set drain_end $x_first
    set source_start $x_last
    for {set stripe 0} {$stripe <= $nf} {incr stripe} {
        set xs [expr {$x_first + $stripe * $pitch}]
        if {$stripe % 2 == 0} {
            via1 $xs $y_drain
            set drain_end $xs
        } else {
            via1 $xs $y_source
            if {$xs < $source_start} {set source_start $xs}
        }
    }
    set x_source [expr {$x_last + 0.6}]
    rect metal2 [expr {$x_drain - 0.2}] [expr {$y_drain - 0.16}] [expr {$drain_end + 0.13}] [expr {$y_drain + 0.16}]
    rect metal2 [expr {$source_start - 0.13}] [expr {$y_source - 0.16}] [expr {$x_source + 0.2}] [expr {$y_source + 0.16}]

    lappend risers [list $type $x_gate $y_pad $gate]
    lappend risers [list $type $x_drain $y_drain $drain]
    lappend risers [list $type $x_source $y_source $source]
    return [expr {$x_source + 0.8}]
}

# An nfet terminal rises on metal2 into the channel; a pfet terminal falls
# on metal4, so the two rows never meet on one layer.
proc draw_risers {} {
    global risers track
    set reach {}
    foreach riser $risers {
        lassign $riser type x y net
        set y_track $track([string map {in_ io_} $net])
        if {$type eq "nfet"} {
            rect metal2 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y_track + 0.2}]
            via2 $x $y_track
        } else {
            via2 $x $y
            via3 $x $y
            rect metal3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
            rect metal4 [expr {$x - 0.2}] [expr {$y_track - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            via3 $x $y_track
        }
        dict lappend reach $net $x
    }
    return $reach
}

proc track_wire {net x1 x2} {
    global track
    rect metal3 $x1 [expr {$track($net) - 0.2}] $x2 [expr {$track($net) + 0.2}]
}

# Tap strips, well and the rails that run through every cell of a row.
# The well has a tap on both sides of the pfet row to keep every pfet
# within the latch-up distance.
proc tap_strip {diffusion contact y width} {
    rect $diffusion 0.2 [expr {$y - 0.3}] [expr {$width - 0.2}] [expr {$y + 0.3}]
    rect locali 0.3 [expr {$y - 0.15}] [expr {$width - 0.3}] [expr {$y + 0.15}]
    rect $contact 0.35 [expr {$y - 0.085}] [expr {$width - 0.35}] [expr {$y + 0.085}]
    rect mcon 0.4 [expr {$y - 0.085}] [expr {$width - 0.4}] [expr {$y + 0.085}]
    rect metal1 0.3 [expr {$y - 0.16}] [expr {$width - 0.3}] [expr {$y + 0.16}]
}

proc row_frame {width} {
    global tap_low tap_high tap_well well_bottom cell_top
    tap_strip psd psc $tap_low $width
    rect nwell 0 $well_bottom $width $cell_top
    tap_strip nsd nsc $tap_well $width
    tap_strip nsd nsc $tap_high $width

    foreach net {vdd vss vbn vbp} {
        track_wire $net 0 $width
    }
}

# ---------------------------------------------------------------- stage cell

cellname create kalo_stage
load kalo_stage
set risers {}

# The input devices come first on both rows, so each io track can be cut
# once between the inputs on its left and the outputs on its right. The
# nfet row starts 0.4 um later so its gate risers stay off the pfet ones.
set x_pfet [device pfet 7 0.5 2 0.8 in_p io_p sp1 1.2]
set x_nfet [device nfet 4.6 0.5 1 1.2 in_p io_p sn1 1.2]
set in_p_end [expr {max(0.8, 1.2) + 0.2}]
set x_input_n [expr {max($x_pfet, $x_nfet - 0.4)}]
set x_pfet [device pfet 7 0.5 2 $x_input_n in_n io_n sp2 1.2]
set x_nfet [device nfet 4.6 0.5 1 [expr {$x_input_n + 0.4}] in_n io_n sn2 1.2]
set in_n_end [expr {$x_input_n + 0.4 + 0.2}]

# starving devices, common centroid
foreach net {sp1 sp2 sp2 sp1} {
    set x_pfet [device pfet 15 2 2 $x_pfet vbp $net vdd]
}
foreach net {sn1 sn2 sn2 sn1} {
    set x_nfet [device nfet 10 2 1 $x_nfet vbn $net vss]
}

# latch
set x_pfet [device pfet 1 1.5 1 $x_pfet io_n io_p vdd]
set x_pfet [device pfet 1 1.5 1 $x_pfet io_p io_n vdd]
set x_nfet [device nfet 0.42 1.5 1 $x_nfet io_n io_p vss]
set x_nfet [device nfet 0.42 1.5 1 $x_nfet io_p io_n vss]

# injection switches and limiters, limiters common centroid
set x_pfet [device pfet 2 0.15 1 $x_pfet up_p io_p up]
set x_pfet [device pfet 2 0.15 1 $x_pfet up_n io_n un]
foreach net {up un un up} {
    set x_pfet [device pfet 6 2 1 $x_pfet vbp $net vdd]
}
set x_nfet [device nfet 1 0.15 1 $x_nfet down_p io_p dp]
set x_nfet [device nfet 1 0.15 1 $x_nfet down_n io_n dn]
foreach net {dp dn dn dp} {
    set x_nfet [device nfet 2 2 1 $x_nfet vbn $net vss]
}

# Tap risers and two free columns for the injection gate straps
set x_tap [expr {max($x_pfet, $x_nfet)}]
set jumper_down [expr {$x_tap + $riser_pitch}]
set jumper_up [expr {$x_tap + 2 * $riser_pitch}]
set stage_width [grid [expr {$x_tap + 3 * $riser_pitch}]]
lappend risers [list nfet $x_tap $tap_low vss]
lappend risers [list pfet $x_tap $tap_high vdd]
via1 $x_tap $tap_low
via1 $x_tap $tap_high
foreach via {via1 via2 via3} {
    $via $x_tap $tap_well
}
rect metal3 [expr {$x_tap - 0.2}] [expr {$tap_well - 0.35}] [expr {$x_tap + 0.2}] [expr {$tap_well + 0.35}]

set reach [draw_risers]
row_frame $stage_width

# io tracks, each cut between its inputs and outputs. The output segment
# ends at its last riser. The top cell carries it on to the next stage's
# input, except where the ring folds, so the fold's return replaces that
# tail and the two fold nodes stay close to the others in load.
foreach {net in_end} [list io_p $in_p_end io_n $in_n_end] {
    set out_start 1e9
    set out_end 0
    foreach riser $risers {
        lassign $riser type x y riser_net
        if {$riser_net eq $net} {
            set out_start [expr {min($out_start, $x - 0.2)}]
            set out_end [expr {max($out_end, $x + 0.2)}]
        }
    }
    if {$out_start - $in_end < 0.3} {
        error "$net: input and output segments $in_end and $out_start too close"
    }
    track_wire $net 0 $in_end
    track_wire $net $out_start $out_end
    set tail($net) [expr {$out_end - 0.4}]
}

# Local tracks reach the strap columns where the top cell ties them
foreach net {sp1 sp2 up un sn1 sn2 dp dn} {
    set xs [dict get $reach $net]
    track_wire $net [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
}
foreach net {up_p up_n down_p down_n} {
    set xs [dict get $reach $net]
    track_wire $net [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$jumper_up + 0.2}]
}
save kalo_stage

# ---------------------------------------------------------------- end cell

# Shorted dummies of the input devices, dropped by LVS
cellname create kalo_end
load kalo_end
set risers {}
device pfet 7 0.5 1 0.8 vdd vdd vdd
set x_end [device nfet 4.6 0.5 1 0.8 vss vss vss]
set end_width [grid [expr {$x_end + 0.4}]]
draw_risers
row_frame $end_width
save kalo_end

# ---------------------------------------------------------------- top cell

cellname create kalo_ring
load kalo_ring

proc place {cell x y mirror} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    if {$mirror} {sideways}
}

# Row A holds stages 0 to 4 left to right; row B, mirrored, holds 8 to 5
# beside them, then a dummy slot under stage 4.
set row_a $row_pitch
set row_b 0

# Row B sits this far left of row A, which shares the fold's horizontal
# run equally between the two closures.
set row_shift 10.75
set stage_x {}
for {set column 0} {$column < 5} {incr column} {
    place kalo_stage [expr {$column * $stage_width}] $row_a 0
    dict set stage_x $column [list [expr {$column * $stage_width}] $row_a 0]
}
for {set column 0} {$column < 4} {incr column} {
    place kalo_stage [expr {$column * $stage_width - $row_shift}] $row_b 1
    dict set stage_x [expr {8 - $column}] [list [expr {$column * $stage_width - $row_shift}] $row_b 1]
}
place kalo_end [expr {-$end_width}] $row_a 0
place kalo_end [expr {5 * $stage_width}] $row_a 0
place kalo_end [expr {-$end_width - $row_shift}] $row_b 0
place kalo_end [expr {4 * $stage_width - $row_shift}] $row_b 0

# Stage-local x to top-cell x
proc stage_point {stage x} {
    global stage_x stage_width
    lassign [dict get $stage_x $stage] origin y mirror
    if {$mirror} {
        return [expr {$origin + $stage_width - $x}]
    }
    return [expr {$origin + $x}]
}

proc top_track {row net x1 x2} {
    global track
    set y [expr {$row + $track($net)}]
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# A metal4 column with a via on each listed track
proc column {x row1 net1 row2 net2 args} {
    global track
    set y1 [expr {$row1 + $track($net1)}]
    set y2 [expr {$row2 + $track($net2)}]
    via3 $x $y1
    via3 $x $y2
    foreach net $args {
        via3 $x [expr {$row1 + $track($net)}]
    }
    rect metal4 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# Port labels in subcircuit order, each on a top-cell shape
set port_order {vdd vss vbn vbp inj_p inj_n p0 p1 p2 p3 p4 p5 p6 p7 p8 n0 n1 n2 n3 n4 n5 n6 n7 n8}
proc pin {name layer x y} {
    global port_order
    square $layer $x $y 0.2
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make [expr {[lsearch $port_order $name] + 1}]
}

# Injection gate straps: stage 0 ties each rail's pair to its injection
# line, the others hold the nfet switches at vss and the pfet ones at vdd.
for {set stage 0} {$stage < 9} {incr stage} {
    set row [lindex [dict get $stage_x $stage] 1]
    set x_down [stage_point $stage $jumper_down]
    set x_up [stage_point $stage $jumper_up]
    if {$stage == 0} {
        column $x_down $row down_p $row up_p
        column $x_up $row down_n $row up_n
        pin inj_p metal4 $x_down [expr {$row + $track(io_p)}]
        pin inj_n metal4 $x_up [expr {$row + $track(io_p)}]
    } else {
        column $x_down $row vss $row down_p down_n
        column $x_up $row up_n $row vdd up_p
    }
}

# Ring closure through the gap between the rows: stage 4 drops to stage 5,
# and stage 8 rises to stage 0, each with a jog in metal3. A fold node has
# no output tail, and its drops start on an output riser and end on the via
# of an input gate riser. The p and n paths are kept apart, because side by
# side their coupling would count twice on these nodes.
proc drop {x1 y1 x2 y2} {
    via3 $x1 $y1
    via3 $x1 $y2
    rect metal4 [expr {$x1 - 0.15}] [expr {min($y1, $y2) - 0.2}] [expr {$x1 + 0.15}] [expr {max($y1, $y2) + 0.2}]
    rect metal3 [expr {min($x1, $x2) - 0.2}] [expr {$y2 - 0.15}] [expr {max($x1, $x2) + 0.2}] [expr {$y2 + 0.15}]
}

set gap_middle [expr {($row_b + $cell_top + $row_a) / 2.0}]
foreach {net x_out x_in y_gap} [list io_p 3.0 0.8 [expr {$gap_middle + 1.2}] io_n [expr {$x_input_n + 1.2}] $x_input_n [expr {$gap_middle - 1.2}]] {
    set x_four [stage_point 4 $x_out]
    set x_five [stage_point 5 $x_in]
    drop $x_four [expr {$row_a + $track($net)}] $x_five $y_gap
    drop $x_five [expr {$row_b + $track($net)}] $x_five $y_gap
    set x_eight [stage_point 8 [expr {$tail($net) + 0.2}]]
    set x_zero [stage_point 0 $x_in]
    drop $x_eight [expr {$row_b + $track($net)}] $x_zero $y_gap
    drop $x_zero [expr {$row_a + $track($net)}] $x_zero $y_gap
}

# Rails and bias lines joined between the rows, and labelled
set offset 0.8
foreach net {vdd vbp vbn vss} {
    set x [expr {-$end_width - $row_shift - $offset}]
    top_track $row_a $net [expr {$x - 0.2}] [expr {0.2 - $end_width}]
    top_track $row_b $net [expr {$x - 0.2}] [expr {0.2 - $end_width - $row_shift}]
    column $x $row_a $net $row_b $net
    set y [expr {($row_a + $row_b + 2 * $track($net)) / 2.0}]
    pin $net metal4 $x $y
    set offset [expr {$offset + $riser_pitch}]
}

# Output tails to the next stage, and the ring nodes labelled on them
for {set stage 0} {$stage < 9} {incr stage} {
    set row [lindex [dict get $stage_x $stage] 1]
    foreach {rail net} {p io_p n io_n} {
        set x1 [stage_point $stage $tail($net)]
        if {$stage != 4 && $stage != 8} {
            top_track $row $net {*}[lsort -real [list $x1 [stage_point $stage $stage_width]]]
        }
        pin $rail$stage metal3 $x1 [expr {$row + $track($net)}]
    }
}

select top cell
puts "kalo_ring: [grid [expr {[box width] * 0.005}]] x [grid [expr {[box height] * 0.005}]] um, stage pitch $stage_width um"
writeall force
quit -noprompt
