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

# Stage cell, bottom to top: the switching cluster (substrate taps, nfet
# switches, main channel, well taps, pfet switches), then the upper channel,
# the two starving pfet rows, and past the well the top channel with the two
# starving nfet rows. Row B is turned by 180 degrees, so the clusters of the
# two rows face each other across the gap.
set track_pitch 0.8
set riser_pitch 0.8

# The io tracks lie lowest, next to the gap, and two slots apart, because p
# and n swing in opposition and their coupling counts twice.
set channels {
    main  8.2  {io_p - - io_n - down_p down_n vss sn1 sn2 dp dn up_n up_p}
    upper 30.0 {sp1 sp2 up un vdd vbp}
    top   65.0 {tvss vbn tsn1 tsn2 tdp tdn}
}
foreach {channel bottom names} $channels {
    set index 0
    foreach name $names {
        if {$name ne "-"} {
            set track($name) [expr {$bottom + $index * $track_pitch}]
        }
        incr index
    }
}

# Row bottoms, and the tap strips with their nets. A well tap on both
# sides of the starving pfet row keeps it within the latch-up distance.
array set row_bottom {nswitch 2.0 pswitch 21.0 pstarve 36.8 plimit 54.6 nstarve 70.4 nlimit 81.8}
set taps {0.6 psd vss 20.0 nsd vdd 35.4 nsd vdd 53.4 nsd vdd 63.4 psd tvss 85.3 psd tvss}
set well_bottom 19.4
set well_top    62.0

# ---------------------------------------------------------------- devices

# Place one device with its gate riser at x, its drain riser gap um right
# of it, the fingers after that and the source riser 0.6 um past the last
# finger. Returns the x where the next device may start. Given x_gate, the
# drain riser is at x and the gate riser at x_gate, or with "none" the gate
# strap joins the one of the device on the left.
proc device {type row w l nf x gate drain source {gap 0.8} {x_gate ""}} {
    global row_bottom risers strap_end
    set pitch [expr {$l + 0.29}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf $nf guard 0 topc 1 botc 0 full_metal 1]

    set bottom $row_bottom($row)
    if {$type eq "nfet"} {
        set offset 0.155
        set pad_gap 0.275
    } else {
        set offset 0.18
        set pad_gap 0.32
    }
    if {$x_gate eq ""} {
        set x_gate $x
        set x_drain [expr {$x + $gap}]
    } else {
        set x_drain $x
    }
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
    if {$x_gate eq "none"} {
        set strap_start [expr {$strap_end - 0.3}]
    } else {
        set strap_start [expr {$x_gate - 0.16}]
        via1 $x_gate $y_pad
        lappend risers [list $x_gate $y_pad $gate]
    }
    set strap_end [expr {$x_last - 0.2}]
    rect metal1 $strap_start [expr {$y_pad - 0.115}] $strap_end [expr {$y_pad + 0.115}]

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

    lappend risers [list $x_drain $y_drain $drain]
    lappend risers [list $x_source $y_source $source]
    return [expr {$x_source + 0.8}]
}

# A terminal rises to its track on metal2 and falls to it on metal4. The
# switching rows rise and fall on metal2 and metal4 alike, the starving
# rows only fall, and each limiter row sits 2.5 um along from its starving
# row so that its metal4 passes between the starving row's risers.
proc draw_risers {} {
    global risers track
    set reach {}
    foreach riser $risers {
        lassign $riser x y net
        set y_track $track([string map {in_ io_} $net])
        if {$y_track > $y} {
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

proc lane {x net1 net2} {
    global track
    via3 $x $track($net1)
    via3 $x $track($net2)
    rect metal4 [expr {$x - 0.2}] [expr {$track($net1) - 0.2}] [expr {$x + 0.2}] [expr {$track($net2) + 0.2}]
}

# Tap strips, well and the rails that run through every cell of a row
proc tap_strip {diffusion y width} {
    set contact [string map {sd sc} $diffusion]
    rect $diffusion 0.2 [expr {$y - 0.3}] [expr {$width - 0.2}] [expr {$y + 0.3}]
    rect locali 0.3 [expr {$y - 0.15}] [expr {$width - 0.3}] [expr {$y + 0.15}]
    rect $contact 0.35 [expr {$y - 0.085}] [expr {$width - 0.35}] [expr {$y + 0.085}]
    rect mcon 0.4 [expr {$y - 0.085}] [expr {$width - 0.4}] [expr {$y + 0.085}]
    rect metal1 0.3 [expr {$y - 0.16}] [expr {$width - 0.3}] [expr {$y + 0.16}]
}

proc row_frame {width} {
    global taps well_bottom well_top
    foreach {y diffusion net} $taps {
        tap_strip $diffusion $y $width
    }
    rect nwell 0 $well_bottom $width $well_top
    foreach net {vdd vss vbn vbp tvss} {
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
set x_pfet [device pfet pswitch 7 0.5 2 0.8 in_p io_p sp1 1.2]
set x_nfet [device nfet nswitch 4.6 0.5 1 1.2 in_p io_p sn1 1.2]
set in_p_end [expr {max(0.8, 1.2) + 0.2}]
set x_input_n [expr {max($x_pfet, $x_nfet - 0.4)}]
set x_pfet [device pfet pswitch 7 0.5 2 $x_input_n in_n io_n sp2 1.2]
set x_nfet [device nfet nswitch 4.6 0.5 1 [expr {$x_input_n + 0.4}] in_n io_n sn2 1.2]
set in_n_end [expr {$x_input_n + 0.4 + 0.2}]

# latch
set x_pfet [device pfet pswitch 1 1.5 1 $x_pfet io_n io_p vdd]
set x_pfet [device pfet pswitch 1 1.5 1 $x_pfet io_p io_n vdd]
set x_nfet [device nfet nswitch 0.42 1.5 1 $x_nfet io_n io_p vss]
set x_nfet [device nfet nswitch 0.42 1.5 1 $x_nfet io_p io_n vss]

# injection switches
set x_pfet [device pfet pswitch 2 0.15 1 $x_pfet up_p io_p up]
set x_pfet [device pfet pswitch 2 0.15 1 $x_pfet up_n io_n un]
set x_nfet [device nfet nswitch 1 0.15 1 $x_nfet down_p io_p dp]
set x_nfet [device nfet nswitch 1 0.15 1 $x_nfet down_n io_n dn]

# Starving devices and limiters, common centroid. The pfet rows share one
# gate riser each. Every limiter sits 1.15 um along from the starving
# device below it, so its metal4 passes between the risers of that row,
# and its gate riser joins the starving row's on the same vbp column.
set x_big [device pfet pstarve 15 2 2 0.8 vbp sp1 vdd]
foreach net {sp2 sp2 sp1} {
    set x_big [device pfet pstarve 15 2 2 $x_big vbp $net vdd 0.8 none]
}
set x_pstarve $x_big
set x_gate 0.8
set x_limit [expr {1.6 + 1.15}]
foreach net {up un un up} {
    device pfet plimit 6 2 1 $x_limit vbp $net vdd 0.8 $x_gate
    set x_gate none
    set x_limit [expr {$x_limit + 6.68}]
}
set x_big 0.8
foreach net {tsn1 tsn2 tsn2 tsn1} {
    set x_big [device nfet nstarve 10 2 1 $x_big vbn $net tvss]
}
set x_big 3.3
foreach net {tdp tdn tdn tdp} {
    set x_big [device nfet nlimit 2 2 1 $x_big vbn $net tvss]
}

# Tap risers, two columns for the injection gate straps, and the lanes
# that carry the nfet sources past the pfet rows to the top channel
set x_tap [expr {max($x_pfet, $x_nfet, $x_big, $x_pstarve)}]
set jumper_down [expr {$x_tap + $riser_pitch}]
set jumper_up [expr {$x_tap + 2 * $riser_pitch}]
set lanes {vss tvss sn1 tsn1 sn2 tsn2 dp tdp dn tdn}
set stage_width [grid [expr {$x_tap + (3 + [llength $lanes] / 2) * $riser_pitch}]]
foreach {y diffusion net} $taps {
    via1 $x_tap $y
    lappend risers [list $x_tap $y $net]
}

set reach [draw_risers]
row_frame $stage_width

set x_lane [expr {$jumper_up + $riser_pitch}]
foreach {net top_net} $lanes {
    lane $x_lane $net $top_net
    dict lappend reach $net $x_lane
    dict lappend reach $top_net $x_lane
    set x_lane [expr {$x_lane + $riser_pitch}]
}

# io tracks, each cut between its inputs and outputs. The output segment
# ends at its last riser. The top cell carries it on to the next stage's
# input, except where the ring folds, where the closure replaces that tail.
foreach {net in_end} [list io_p $in_p_end io_n $in_n_end] {
    set out_start 1e9
    set out_end 0
    foreach riser $risers {
        lassign $riser x y riser_net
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
    set first($net) [expr {$out_start + 0.2}]
    set tail($net) [expr {$out_end - 0.4}]
}

# Local tracks reach the strap and lane columns where they are tied
foreach net {sp1 sp2 up un sn1 sn2 dp dn tsn1 tsn2 tdp tdn} {
    set xs [dict get $reach $net]
    track_wire $net [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
}
foreach net {up_p up_n down_p down_n} {
    set xs [dict get $reach $net]
    track_wire $net [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$jumper_up + 0.2}]
}
save kalo_stage
select top cell
set stage_box [box values]

# ---------------------------------------------------------------- end cell

# Shorted dummies of the input devices, dropped by LVS
cellname create kalo_end
load kalo_end
set risers {}
device pfet pswitch 7 0.5 1 0.8 vdd vdd vdd
set x_end [device nfet nswitch 4.6 0.5 1 0.8 vss vss vss]
set end_width [grid [expr {$x_end + 0.4}]]
draw_risers
row_frame $end_width
save kalo_end
select top cell
set end_box [box values]

# ---------------------------------------------------------------- top cell

cellname create kalo_ring
load kalo_ring

# Row B is turned in place, so a point at y in a cell maps to the sum of
# the cell's lower and upper bounds less y. The end cell is shifted so that
# its tracks line up with those of the stages.
set stage_low  [expr {[lindex $stage_box 1] * 0.005}]
set stage_high [expr {[lindex $stage_box 3] * 0.005}]
set end_shift  [expr {$stage_low + $stage_high - ([lindex $end_box 1] + [lindex $end_box 3]) * 0.005}]
set flip_sum   [expr {$stage_low + $stage_high}]

proc place {cell x y turned} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    if {$turned} {
        sideways
        upsidedown
    }
}

# Closure columns: stage 4 drops from its first output riser and stage 8
# from its last. Row B is shifted to share the horizontal run of the fold
# equally between the two closures.
set gap 1.0
set row_b 0
set row_a [expr {$stage_high - $stage_low + $gap}]
set row_shift [expr {($stage_width - $tail(io_p) - 0.2 - $first(io_p) - 1.6) / 2.0}]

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
place kalo_end [expr {-$end_width - $row_shift}] [expr {$row_b + $end_shift}] 1
place kalo_end [expr {4 * $stage_width - $row_shift}] [expr {$row_b + $end_shift}] 1

# Stage-local point to top-cell point
proc stage_point {stage x} {
    global stage_x stage_width
    lassign [dict get $stage_x $stage] origin y turned
    if {$turned} {
        return [expr {$origin + $stage_width - $x}]
    }
    return [expr {$origin + $x}]
}

proc row_y {row net} {
    global track row_a flip_sum
    if {$row == $row_a} {
        return [expr {$row + $track($net)}]
    }
    return [expr {$row + $flip_sum - $track($net)}]
}

proc top_track {row net x1 x2} {
    set y [row_y $row $net]
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# A metal4 column with a via on each listed track
proc column {x row1 net1 row2 net2 args} {
    set y1 [row_y $row1 $net1]
    set y2 [row_y $row2 $net2]
    via3 $x $y1
    via3 $x $y2
    foreach net $args {
        via3 $x [row_y $row1 $net]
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
        pin inj_p metal4 $x_down [row_y $row vss]
        pin inj_n metal4 $x_up [row_y $row vss]
    } else {
        column $x_down $row vss $row down_p down_n
        column $x_up $row up_n $row vdd up_p
    }
}

# Ring closure through the gap between the rows: stage 4 drops to stage 5,
# and stage 8 rises to stage 0, each with a jog in metal3. A closure
# carries on an output riser of the pfet row and ends on the column of an
# input gate riser. The p and n jogs are kept apart, because side by side
# their coupling would count twice on these nodes.
proc drop {x1 y1 x2 y2} {
    via3 $x1 $y1
    via3 $x1 $y2
    rect metal4 [expr {$x1 - 0.15}] [expr {min($y1, $y2) - 0.2}] [expr {$x1 + 0.15}] [expr {max($y1, $y2) + 0.2}]
    rect metal3 [expr {min($x1, $x2) - 0.2}] [expr {$y2 - 0.15}] [expr {max($x1, $x2) + 0.2}] [expr {$y2 + 0.15}]
}

set gap_middle [expr {$row_a + $stage_low - $gap / 2.0}]
foreach {net x_in y_gap} [list io_p 0.8 [expr {$gap_middle - 1.0}] io_n $x_input_n [expr {$gap_middle + 1.0}]] {
    set x_four [stage_point 4 $first($net)]
    set x_five [stage_point 5 $x_in]
    drop $x_four [row_y $row_a $net] $x_five $y_gap
    drop $x_five [row_y $row_b $net] $x_five $y_gap
    set x_eight [stage_point 8 [expr {$tail($net) + 0.2}]]
    set x_zero [stage_point 0 $x_in]
    drop $x_eight [row_y $row_b $net] $x_zero $y_gap
    drop $x_zero [row_y $row_a $net] $x_zero $y_gap
}

# Rails and bias lines joined left of the rows, and labelled
set offset 0.8
set x_left [expr {-$end_width - max($row_shift, 0)}]
foreach net {vdd vbp vbn vss} {
    set x [expr {$x_left - $offset}]
    top_track $row_a $net [expr {$x - 0.2}] [expr {0.2 - $end_width}]
    top_track $row_b $net [expr {$x - 0.2}] [expr {0.2 - $end_width - $row_shift}]
    column $x $row_a $net $row_b $net
    pin $net metal4 $x [expr {([row_y $row_a $net] + [row_y $row_b $net]) / 2.0}]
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
        pin $rail$stage metal3 $x1 [row_y $row $net]
    }
}

select top cell
puts "kalo_ring: [grid [expr {[box width] * 0.005}]] x [grid [expr {[box height] * 0.005}]] um, stage pitch $stage_width um"
writeall force
quit -noprompt
