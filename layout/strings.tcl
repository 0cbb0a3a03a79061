# Strings and tap multiplexer

edit
cellname rename (UNNAMED) strings
snap internal

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc via {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Generate each device once and keep its cell for copies
proc device {type args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$type probe {*}$args
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    return $cell
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# Draw the devices without guard rings, because each gate band has shared tap strips.
set base [device sky130_fd_pr__res_high_po_1p41 l 155.125 guard 0]
set segment [device sky130_fd_pr__res_high_po_5p73 l 5.063 guard 0]
set nfet [device sky130_fd_pr__nfet_01v8_lvt w 1 l 0.15 guard 0]
set pfet [device sky130_fd_pr__pfet_01v8_lvt w 1 l 0.35 guard 0]

# Floorplan
# The base units lie along x, stacked in rows at the left. The segments stand side by side in
# one row centred on y = 0, with the even taps' gates below it and the odd taps' above. The
# straps run in a band between the heads and the gates, signal on metal2 and reference on metal3.
set pitch 6.21
set x0 166.0
set head 4.61
set band 6.0
set edge [expr {$head + 7.5}]
set base_x 80.0
set base_pitch 1.89
set base_y0 -31.185
set last_bar 194

proc bar_x {b} { expr {$::x0 + $b * $::pitch} }
proc row_y {r} { expr {$::base_y0 + $r * $::base_pitch} }
proc side_y {side u} { expr {$side * ($::edge + $u)} }
proc zone {layer side x1 u1 x2 u2} {
    rect $layer $x1 [side_y $side $u1] $x2 [side_y $side $u2]
}

set x_end [expr {[bar_x $last_bar] + 7.5}]
set x_start [expr {$x0 - 1.0}]

# Distances from the row edge in the multiplexer bands
set u_nselect {1.0 1.8 2.6 3.4}
set u_vss 4.2
set u_ptap 5.25
set u_nfet 6.6
set u_pfet 8.8
set u_ntap 10.25
set u_vdd 11.2
set u_pselect {12.0 12.8 13.6 14.4}
set u_group 15.2
set u_sense 16.0
set u_bottom 16.8

# Place the base units, signal and reference as S R R S, with a dummy at each end
for {set r 0} {$r <= 33} {incr r} {
    place $base $base_x [row_y $r] 90
}

proc base_via {r track} {
    set y [row_y $r]
    via via1 [expr {$::base_x + $track}] $y 0.26 1.0
}

proc base_strap {r1 r2 track} {
    base_via $r1 $track
    base_via $r2 $track
    set x [expr {$::base_x + $track}]
    rect metal2 [expr {$x - 0.2}] [expr {[row_y $r1] - 0.5}] \
        [expr {$x + 0.2}] [expr {[row_y $r2] + 0.5}]
}

# Find the rows of signal unit i and reference unit i
proc signal_row {i} { expr {2 * $i + ($i % 2) + 1} }
proc reference_row {i} { expr {2 * $i + (1 - $i % 2) + 1} }

# Strap the base units in series, signal and reference on tracks of their own inside the heads
set signal_track 77.82
set reference_track 78.5
for {set i 1} {$i < 16} {incr i} {
    if {$i % 2} {
        base_strap [signal_row [expr {$i - 1}]] [signal_row $i] -$signal_track
        base_strap [reference_row [expr {$i - 1}]] [reference_row $i] -$reference_track
    } else {
        base_strap [signal_row [expr {$i - 1}]] [signal_row $i] $signal_track
        base_strap [reference_row [expr {$i - 1}]] [reference_row $i] $reference_track
    }
}

# Short the dummies over their bodies
foreach r {0 33} {
    set y [row_y $r]
    rect metal1 [expr {$base_x - 79.0}] [expr {$y - 0.3}] [expr {$base_x + 79.0}] [expr {$y + 0.3}]
}

# Return both strings at their foot through one plate to the vss_foot pin at the lower edge
set x_head [expr {$base_x + 78.58}]
foreach r [list [signal_row 0] [reference_row 0]] {
    set y [row_y $r]
    via via1 $x_head $y 1.8 1.0
}
set y_foot_top [expr {[row_y [reference_row 0]] + 0.6}]
set y_foot_bottom [expr {[row_y 0] - 0.8}]
rect metal2 [expr {$x_head - 1.0}] [expr {[row_y [signal_row 0]] - 0.6}] [expr {$x_head + 1.0}] $y_foot_top
via via2 $x_head [expr {([row_y [signal_row 0]] + [row_y [reference_row 0]]) / 2.0}] 1.8 2.8
rect metal3 [expr {$x_head - 1.0}] $y_foot_bottom [expr {$x_head + 1.0}] $y_foot_top

# Tie the base row's dummies to the body rails beside the segment row
set x_dummy_tie 164.0
foreach r {0 33} side {-1 1} {
    set y [row_y $r]
    rect metal1 [expr {$base_x + 79.0}] [expr {$y - 0.3}] [expr {$x_dummy_tie + 0.2}] [expr {$y + 0.3}]
    via via1 $x_dummy_tie $y 0.26 0.26
    rect metal2 [expr {$x_dummy_tie - 0.2}] [expr {$y + $side * 0.2}] [expr {$x_dummy_tie + 0.2}] \
        [side_y $side [expr {$u_vss + 0.2}]]
}

# Place the segments as triples of signal, reference, signal, then the reference feed segment,
# with a dummy at each end
for {set b 0} {$b <= $last_bar} {incr b} {
    place $segment [bar_x $b] 0
}

# Strap the segments in the band beyond the heads, so that no wire crosses a working body
# Each head carries a via array over its whole metal1. The signal straps are metal2 and the
# reference straps metal3, so each may cross the other's heads. Metal3 has about a third of
# metal2's sheet resistance, so a reference segment, strapped over three pitches, carries about
# as much metal as a signal segment, strapped over one and two in turn.
set y_band_inner [expr {$head + 0.3}]
set y_band_outer [expr {$head + $band}]

proc head_land {b side layers} {
    set x [bar_x $b]
    set y [expr {$side * 3.525}]
    via via1 $x $y 5.1 1.55
    rect metal2 [expr {$x - 2.7}] [expr {$side * 2.6}] [expr {$x + 2.7}] [expr {$side * 4.45}]
    if {"metal3" in $layers} {
        via via2 $x $y 5.1 1.55
    }
}

proc signal_strap {b1 b2 side} {
    head_land $b1 $side metal2
    head_land $b2 $side metal2
    foreach b [list $b1 $b2] {
        rect metal2 [expr {[bar_x $b] - 2.7}] [expr {$side * 2.6}] [expr {[bar_x $b] + 2.7}] \
            [expr {$side * ($::y_band_inner + 0.5)}]
    }
    rect metal2 [expr {[bar_x $b1] - 2.7}] [expr {$side * $::y_band_inner}] [expr {[bar_x $b2] + 2.7}] \
        [expr {$side * $::y_band_outer}]
}

proc reference_strap {b1 b2 side} {
    head_land $b1 $side {metal2 metal3}
    head_land $b2 $side {metal2 metal3}
    rect metal3 [expr {[bar_x $b1] - 2.7}] [expr {$side * 2.6}] [expr {[bar_x $b2] + 2.7}] \
        [expr {$side * $::y_band_outer}]
}

# Chain the signal segments, segment k at bar 1 + 3(k/2) for even k and 3 + 3((k-1)/2) for odd k
for {set m 0} {$m < 64} {incr m} {
    signal_strap [expr {1 + 3 * $m}] [expr {3 + 3 * $m}] 1
    if {$m > 0} {
        signal_strap [expr {3 * $m}] [expr {1 + 3 * $m}] -1
    }
}

# Chain the reference segments, segment j at bar 2 + 3j, and the feed segment at bar 193 above
# the sensed head
for {set j 1} {$j < 64} {incr j} {
    set side [expr {$j % 2 ? 1 : -1}]
    reference_strap [expr {3 * $j - 1}] [expr {3 * $j + 2}] $side
}
reference_strap 191 193 -1

# Short the row's dummies and tie them to the upper body rail
foreach b [list 0 $last_bar] {
    set x [bar_x $b]
    rect metal1 [expr {$x - 0.5}] -4.3 [expr {$x + 0.5}] 4.3
    rect metal1 [expr {$x - 0.15}] 4.0 [expr {$x + 0.15}] [side_y 1 [expr {$u_vss + 0.2}]]
    via via1 $x [side_y 1 $u_vss] 0.26 0.26
}

# Join the base row to the segment row, signal on metal2 and reference on metal3 over one another
set link_left [expr {$base_x + 79.9}]
set link_right [expr {$base_x + 83.3}]
set y_signal_end [row_y [signal_row 15]]
set y_reference_end [row_y [reference_row 15]]
base_via [signal_row 15] $signal_track
rect metal2 [expr {$base_x + $signal_track - 0.2}] [expr {$y_signal_end - 0.75}] \
    $link_right [expr {$y_signal_end + 0.75}]
rect metal2 $link_left [expr {-$y_band_outer}] $link_right [expr {$y_signal_end + 0.75}]
rect metal2 $link_left [expr {-$y_band_outer}] [expr {[bar_x 1] + 2.7}] [expr {-$y_band_inner}]
head_land 1 -1 metal2
rect metal2 [expr {[bar_x 1] - 2.7}] -2.6 [expr {[bar_x 1] + 2.7}] [expr {-$y_band_inner - 0.5}]
set x [expr {$base_x + $reference_track}]
base_via [reference_row 15] $reference_track
rect metal2 [expr {$x - 0.25}] [expr {$y_reference_end - 0.55}] [expr {$x + 0.25}] [expr {$y_reference_end + 0.55}]
via via2 $x $y_reference_end 0.28 0.8
rect metal3 [expr {$x - 0.25}] [expr {$y_reference_end - 0.75}] $link_right [expr {$y_reference_end + 0.75}]
rect metal3 $link_left [expr {-$y_band_outer}] $link_right [expr {$y_reference_end + 0.75}]
rect metal3 $link_left [expr {-$y_band_outer}] [expr {[bar_x 2] + 2.7}] -2.6
head_land 2 -1 {metal2 metal3}

# Draw the rails, select lines and tap strips of both gate bands
foreach side {1 -1} {
    foreach u [concat $u_nselect $u_pselect [list $u_vdd]] {
        zone metal2 $side $x_start [expr {$u - 0.2}] $x_end [expr {$u + 0.2}]
    }
    zone metal2 $side $x_start [expr {$u_vss - 0.2}] $x_end [expr {$u_vss + 0.2}]
    set x1 [expr {[bar_x 1] - 2.0}]
    set x2 [expr {[bar_x 190] + 12.0}]
    zone psd $side $x1 [expr {$u_ptap - 0.25}] $x2 [expr {$u_ptap + 0.25}]
    zone psc $side $x1 [expr {$u_ptap - 0.085}] $x2 [expr {$u_ptap + 0.085}]
    zone li $side $x1 [expr {$u_ptap - 0.165}] $x2 [expr {$u_ptap + 0.165}]
    zone nwell $side [expr {$x1 - 0.5}] 7.5 [expr {$x2 + 0.5}] 10.8
    zone nsd $side $x1 [expr {$u_ntap - 0.25}] $x2 [expr {$u_ntap + 0.25}]
    zone nsc $side $x1 [expr {$u_ntap - 0.085}] $x2 [expr {$u_ntap + 0.085}]
    zone li $side $x1 [expr {$u_ntap - 0.165}] $x2 [expr {$u_ntap + 0.165}]
}
foreach side {1 -1} {
    zone metal2 $side [expr {$x_dummy_tie - 0.2}] [expr {$u_vss - 0.2}] $x_start [expr {$u_vss + 0.2}]
}
zone metal2 -1 $x_start [expr {$u_sense - 0.2}] $x_end [expr {$u_sense + 0.2}]

# Tie a tap strip to its rail between the gates
proc body_tie {side x u_strip u_rail} {
    zone mcon $side [expr {$x - 0.085}] [expr {$u_strip - 0.085}] [expr {$x + 0.085}] [expr {$u_strip + 0.085}]
    set lo [expr {min($u_strip, $u_rail) - 0.2}]
    set hi [expr {max($u_strip, $u_rail) + 0.2}]
    zone metal1 $side [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
    via via1 $x [side_y $side $u_rail] 0.26 0.26
}

# Place a transmission gate, tap side on the left, group side on the right
# Widen the two inner gate contacts, which carry no wire, to the least metal1 area.
proc gate_pair {side x} {
    place $::nfet $x [side_y $side $::u_nfet]
    place $::pfet $x [side_y $side $::u_pfet]
    zone metal1 $side [expr {$x - 0.15}] [expr {$::u_nfet + 0.66}] [expr {$x + 0.15}] [expr {$::u_nfet + 1.0}]
    zone metal1 $side [expr {$x - 0.15}] [expr {$::u_pfet - 1.05}] [expr {$x + 0.15}] [expr {$::u_pfet - 0.705}]
}

# Draw the first level, tap t[k] to group g[k/8], each tap a straight wire from its head
for {set m 0} {$m < 64} {incr m} {
    set x [bar_x [expr {1 + 3 * $m}]]
    foreach side {-1 1} {
        set k [expr {2 * $m + ($side > 0)}]
        set s [expr {($k % 8) / 2}]
        gate_pair $side $x
        rect metal1 [expr {$x - 0.6}] [expr {$side * 4.3}] [expr {$x - 0.3}] [side_y $side [expr {$u_pfet + 0.5}]]
        zone metal1 $side [expr {$x + 0.3}] [expr {$u_nfet - 0.5}] [expr {$x + 0.6}] [expr {$u_group + 0.2}]
        via via1 [expr {$x + 0.45}] [side_y $side $u_group] 0.26 0.26
        set u_n [lindex $u_nselect $s]
        zone metal1 $side [expr {$x - 0.15}] [expr {$u_n - 0.2}] [expr {$x + 0.15}] [expr {$u_nfet - 0.8}]
        via via1 $x [side_y $side $u_n] 0.26 0.26
        set u_p [lindex $u_pselect $s]
        zone metal1 $side [expr {$x - 0.15}] [expr {$u_pfet + 0.8}] [expr {$x + 0.15}] [expr {$u_p + 0.2}]
        via via1 $x [side_y $side $u_p] 0.26 0.26
        body_tie $side [expr {$x + 4.0}] $u_ptap $u_vss
        body_tie $side [expr {$x + 4.0}] $u_ntap $u_vdd
    }
}

# Join each group's two lines across the row on metal4, over the straps, in the gap left of the group
for {set j 0} {$j < 16} {incr j} {
    set x_gap [expr {[bar_x [expr {12 * $j}]] + $pitch / 2.0}]
    set x_last [expr {[bar_x [expr {10 + 12 * $j}]] + 0.8}]
    foreach side {1 -1} {
        zone metal2 $side [expr {$x_gap - 0.3}] [expr {$u_group - 0.2}] $x_last [expr {$u_group + 0.2}]
        via via2 $x_gap [side_y $side $u_group] 0.28 0.28
        via metal3 $x_gap [side_y $side $u_group] 0.5 0.5
        via via3 $x_gap [side_y $side $u_group] 0.32 0.32
    }
    rect metal4 [expr {$x_gap - 0.22}] [side_y -1 [expr {$u_group + 0.22}]] \
        [expr {$x_gap + 0.22}] [side_y 1 [expr {$u_group + 0.22}]]
}

# Draw the second level, group g[j] to the sense output, between the group's first two gates
set high_x {}
for {set j 0} {$j < 16} {incr j} {
    set x [expr {[bar_x [expr {1 + 12 * $j}]] + 1.5 * $pitch}]
    lappend high_x $x
    gate_pair -1 $x
    zone metal1 -1 [expr {$x - 0.6}] [expr {$u_nfet - 0.5}] [expr {$x - 0.3}] [expr {$u_group + 0.2}]
    via via1 [expr {$x - 0.45}] [side_y -1 $u_group] 0.26 0.26
    zone metal1 -1 [expr {$x + 0.3}] [expr {$u_nfet - 0.5}] [expr {$x + 0.6}] [expr {$u_sense + 0.2}]
    via via1 [expr {$x + 0.45}] [side_y -1 $u_sense] 0.26 0.26

    # Bring both selects down to the lower edge on metal3, over the rails
    set u_jog 5.1
    zone metal1 -1 [expr {$x - 0.15}] [expr {$u_jog - 0.2}] [expr {$x + 0.15}] [expr {$u_nfet - 0.8}]
    via via1 $x [side_y -1 $u_jog] 0.26 0.26
    zone metal2 -1 [expr {$x - 1.45}] [expr {$u_jog - 0.22}] [expr {$x + 0.2}] [expr {$u_jog + 0.22}]
    via via2 [expr {$x - 1.2}] [side_y -1 $u_jog] 0.28 0.28
    zone metal3 -1 [expr {$x - 1.4}] [expr {$u_jog - 0.25}] [expr {$x - 1.0}] $u_bottom
    set u_jog 10.35
    zone metal1 -1 [expr {$x - 0.15}] [expr {$u_pfet + 0.8}] [expr {$x + 0.15}] [expr {$u_jog + 0.2}]
    via via1 $x [side_y -1 $u_jog] 0.26 0.26
    zone metal2 -1 [expr {$x - 0.2}] [expr {$u_jog - 0.22}] [expr {$x + 1.45}] [expr {$u_jog + 0.22}]
    via via2 [expr {$x + 1.2}] [side_y -1 $u_jog] 0.28 0.28
    zone metal3 -1 [expr {$x + 1.0}] [expr {$u_jog - 0.25}] [expr {$x + 1.4}] $u_bottom
}

# Bring the string tops out to the right end in the band, signal below and reference above
foreach b {192 193} side {-1 1} {
    head_land $b $side metal2
    rect metal2 [expr {[bar_x $b] - 2.7}] [expr {$side * 2.6}] [expr {[bar_x $b] + 2.7}] \
        [expr {$side * ($y_band_inner + 0.5)}]
    rect metal2 [expr {[bar_x $b] - 2.7}] [expr {$side * $y_band_inner}] $x_end [expr {$side * $y_band_outer}]
}

# Sense the reference string's head as the multiplexer senses a tap, off the current's path
set x [bar_x 191]
set y_reference_sense [expr {-$y_band_outer - 0.9}]
rect metal1 [expr {$x - 0.6}] -4.3 [expr {$x - 0.3}] [expr {$y_reference_sense - 0.2}]
via via1 [expr {$x - 0.45}] $y_reference_sense 0.26 0.26
rect metal2 [expr {$x - 0.6}] [expr {$y_reference_sense - 0.2}] $x_end [expr {$y_reference_sense + 0.2}]

# Join the upper and lower rails at the right end
foreach {u x} [list $u_vss [expr {$x_end - 2.5}] $u_vdd [expr {$x_end - 1.5}]] {
    rect metal3 [expr {$x - 0.2}] [side_y -1 [expr {$u + 0.25}]] [expr {$x + 0.2}] [side_y 1 [expr {$u + 0.25}]]
    via via2 $x [side_y 1 $u] 0.28 0.28
    via via2 $x [side_y -1 $u] 0.28 0.28
}

# Label the ports in the schematic's order
set x_pin [expr {$x_end - 0.2}]
set y_band_middle [expr {($y_band_inner + $y_band_outer) / 2.0}]
pin vdd metal2 $x_pin [side_y -1 $u_vdd]
pin vss_body metal2 $x_pin [side_y -1 $u_vss]
pin vss_foot metal3 $x_head [expr {$y_foot_bottom + 0.3}]
pin sig_top metal2 $x_pin [expr {-$y_band_middle}]
pin sig_sense metal2 $x_pin [side_y -1 $u_sense]
pin ref_top metal2 $x_pin $y_band_middle
pin ref_sense metal2 $x_pin $y_reference_sense
for {set k 7} {$k >= 0} {incr k -1} {
    set side [expr {$k % 2 ? 1 : -1}]
    pin sel_lo\[$k\] metal2 $x_pin [side_y $side [lindex $u_nselect [expr {$k / 2}]]]
}
for {set k 7} {$k >= 0} {incr k -1} {
    set side [expr {$k % 2 ? 1 : -1}]
    pin sel_lo_b\[$k\] metal2 $x_pin [side_y $side [lindex $u_pselect [expr {$k / 2}]]]
}
for {set j 15} {$j >= 0} {incr j -1} {
    pin sel_hi\[$j\] metal3 [expr {[lindex $high_x $j] - 1.2}] [side_y -1 [expr {$u_bottom - 0.1}]]
}
for {set j 15} {$j >= 0} {incr j -1} {
    pin sel_hi_b\[$j\] metal3 [expr {[lindex $high_x $j] + 1.2}] [side_y -1 [expr {$u_bottom - 0.1}]]
}

# Write the layout
select top cell
file mkdir build/layout
gds write build/layout/strings.gds
quit -noprompt
