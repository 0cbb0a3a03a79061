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
# one row centred on y = 0, with the even taps' gates below it and the odd taps' above.
set pitch 6.21
set x0 166.0
set edge 4.61
set base_x 80.0
set base_pitch 1.89
set base_y0 -31.185
set last_bar 193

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
set vss_track 79.25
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

# Tie the base row's vss ends to a spine on metal3
set spine [expr {$base_x + $vss_track}]
foreach r [list 0 [signal_row 0] [reference_row 0] 33] {
    set y [row_y $r]
    via via1 $spine $y 0.26 1.0
    rect metal2 [expr {$spine - 0.25}] [expr {$y - 0.55}] [expr {$spine + 0.25}] [expr {$y + 0.55}]
    via via2 $spine $y 0.28 0.8
}
set y_vss_lower [side_y -1 $u_vss]
rect metal3 [expr {$spine - 0.25}] [expr {[row_y 0] - 0.6}] \
    [expr {$spine + 0.25}] [expr {[row_y 33] + 0.6}]
via via2 $spine $y_vss_lower 0.28 0.28

# Place the segments as triples of signal, reference, signal, with a dummy at each end
for {set b 0} {$b <= $last_bar} {incr b} {
    place $segment [bar_x $b] 0
}

# Strap the segments in two bands inside the heads, so that no wire crosses a working body
set signal_band 2.95
set reference_band 4.15

proc head_via {b side band} {
    via via1 [bar_x $b] [expr {$side * $band}] 1.5 0.26
}

proc head_strap {b1 b2 side band} {
    head_via $b1 $side $band
    head_via $b2 $side $band
    set y [expr {$side * $band}]
    rect metal2 [expr {[bar_x $b1] - 0.8}] [expr {$y - 0.2}] [expr {[bar_x $b2] + 0.8}] [expr {$y + 0.2}]
}

# Chain the signal segments, segment k at bar 1 + 3(k/2) for even k and 3 + 3((k-1)/2) for odd k
for {set m 0} {$m < 64} {incr m} {
    head_strap [expr {1 + 3 * $m}] [expr {3 + 3 * $m}] 1 $signal_band
    if {$m > 0} {
        head_strap [expr {3 * $m}] [expr {1 + 3 * $m}] -1 $signal_band
    }
}

# Chain the reference segments, segment j at bar 2 + 3j
for {set j 1} {$j < 64} {incr j} {
    set side [expr {$j % 2 ? 1 : -1}]
    head_strap [expr {3 * $j - 1}] [expr {3 * $j + 2}] $side $reference_band
}

# Short the row's dummies and tie them to the upper vss rail
foreach b [list 0 $last_bar] {
    set x [bar_x $b]
    rect metal1 [expr {$x - 0.5}] -4.3 [expr {$x + 0.5}] 4.3
    zone metal1 1 [expr {$x - 0.15}] -0.3 [expr {$x + 0.15}] [expr {$u_vss + 0.2}]
    via via1 $x [side_y 1 $u_vss] 0.26 0.26
}

# Join the base row to the segment row
set link_reference [expr {$base_x + 80.2}]
set link_signal [expr {$base_x + 80.9}]
set y_signal_end [row_y [signal_row 15]]
set y_reference_end [row_y [reference_row 15]]
base_via [signal_row 15] $signal_track
rect metal2 [expr {$base_x + $signal_track - 0.2}] [expr {$y_signal_end - 0.2}] \
    [expr {$link_signal + 0.2}] [expr {$y_signal_end + 0.2}]
rect metal2 [expr {$link_signal - 0.2}] [expr {-$signal_band - 0.2}] [expr {$link_signal + 0.2}] [expr {$y_signal_end + 0.2}]
rect metal2 [expr {$link_signal - 0.2}] [expr {-$signal_band - 0.2}] [expr {[bar_x 1] + 0.8}] [expr {-$signal_band + 0.2}]
head_via 1 -1 $signal_band
base_via [reference_row 15] $reference_track
rect metal2 [expr {$base_x + $reference_track - 0.2}] [expr {$y_reference_end - 0.2}] \
    [expr {$link_reference + 0.2}] [expr {$y_reference_end + 0.2}]
rect metal2 [expr {$link_reference - 0.2}] [expr {-$reference_band - 0.2}] [expr {$link_reference + 0.2}] [expr {$y_reference_end + 0.2}]
rect metal2 [expr {$link_reference - 0.2}] [expr {-$reference_band - 0.2}] [expr {[bar_x 2] + 0.8}] [expr {-$reference_band + 0.2}]
head_via 2 -1 $reference_band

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
zone metal2 -1 [expr {$spine - 0.25}] [expr {$u_vss - 0.2}] $x_start [expr {$u_vss + 0.2}]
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
        zone metal1 $side [expr {$x - 0.6}] -0.3 [expr {$x - 0.3}] [expr {$u_pfet + 0.5}]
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

# Join each group's two lines across the row on metal3, in the gap left of the group
for {set j 0} {$j < 16} {incr j} {
    set x_gap [expr {[bar_x [expr {12 * $j}]] + $pitch / 2.0}]
    set x_last [expr {[bar_x [expr {10 + 12 * $j}]] + 0.8}]
    foreach side {1 -1} {
        zone metal2 $side [expr {$x_gap - 0.3}] [expr {$u_group - 0.2}] $x_last [expr {$u_group + 0.2}]
        via via2 $x_gap [side_y $side $u_group] 0.28 0.28
    }
    rect metal3 [expr {$x_gap - 0.2}] [side_y -1 [expr {$u_group + 0.25}]] \
        [expr {$x_gap + 0.2}] [side_y 1 [expr {$u_group + 0.25}]]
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

# Bring the string tops out to the right end
set y [expr {-$signal_band}]
rect metal2 [expr {[bar_x 192] - 0.8}] [expr {$y - 0.2}] $x_end [expr {$y + 0.2}]
head_via 192 -1 $signal_band
set y [expr {-$reference_band}]
rect metal2 [expr {[bar_x 191] - 0.8}] [expr {$y - 0.2}] $x_end [expr {$y + 0.2}]
head_via 191 -1 $reference_band

# Join the upper and lower rails at the right end
foreach {u x} [list $u_vss [expr {$x_end - 2.5}] $u_vdd [expr {$x_end - 1.5}]] {
    rect metal3 [expr {$x - 0.2}] [side_y -1 [expr {$u + 0.25}]] [expr {$x + 0.2}] [side_y 1 [expr {$u + 0.25}]]
    via via2 $x [side_y 1 $u] 0.28 0.28
    via via2 $x [side_y -1 $u] 0.28 0.28
}

# Label the ports in the schematic's order
set x_pin [expr {$x_end - 0.2}]
pin vdd metal2 $x_pin [side_y -1 $u_vdd]
pin vss metal2 $x_pin [side_y -1 $u_vss]
pin sig_top metal2 $x_pin [expr {-$signal_band}]
pin sig_sense metal2 $x_pin [side_y -1 $u_sense]
pin ref_top metal2 $x_pin [expr {-$reference_band}]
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
