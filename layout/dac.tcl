# Reference current DAC

edit
cellname rename (UNNAMED) dac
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

# Give each via1 a metal1 pad past two of its edges
proc via1 {x y} {
    via metal1 $x $y 0.26 0.32
    via via1 $x $y 0.26 0.26
}

proc via2 {x y} { via via2 $x $y 0.28 0.28 }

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

proc place {cell x y} {
    getcell $cell 0 child 0 0 parent ${x}um ${y}um
}

# Draw the devices with a gate contact on one side only, so that the source and drain strips
# can run past the other side.
# The finger length makes each snake 2500 um in Magic's extraction, bends included.
set snake [device sky130_fd_pr__res_high_po_0p35 l 52.04 nx 48 snake 1 guard 0]
set sink [device sky130_fd_pr__nfet_01v8 w 4 l 20 guard 0 topc 0]
set cascode [device sky130_fd_pr__nfet_01v8 w 4 l 2 guard 0 botc 0]
set switch_n [device sky130_fd_pr__nfet_01v8 w 4 l 0.5 guard 0 topc 0]
set switch_p [device sky130_fd_pr__pfet_01v8 w 4 l 0.5 guard 0 botc 0]
set logic_n [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 guard 0 topc 0]
set logic_p [device sky130_fd_pr__pfet_01v8 w 1 l 0.15 guard 0 botc 0]
set alt_load [device sky130_fd_pr__pfet_01v8 w 4 l 1 guard 0 botc 0]
set mirror_p [device sky130_fd_pr__pfet_01v8 w 4 l 8 guard 0 botc 0]

# Unit cell, a 48-finger snake over its sink and cascode
# Finger k lies at 0.415 + 0.83 k, so the finger pitch runs on unbroken from cell to cell.
set cell_w 39.84
set cell_h 60.0
set snake_y 7.0
set snake_l 52.04
set diff_y 3.6
set sink_x 10.56
set cascode_x 23.16
set end_x 39.425
set contact_y [expr {$snake_y + 0.5}]
set gate_y [expr {$diff_y - 2.275}]
set bias_y [expr {$diff_y + 2.275}]

# Middle tracks of each row kind, from low to high
set tracks(array) {xd xf xs fixed steer}
set tracks(feed) {sx xx spare pb -}
set tracks(offset) {sx xx spare iunit -}

proc track_y {kind net y0} {
    set k [lsearch $::tracks($kind) $net]
    expr {$y0 + $::diff_y - 1.2 + 0.6 * $k}
}

# Tie a resistor end to metal1
proc resistor_end {x y} {
    rect locali [expr {$x - 0.175}] [expr {$y - 0.3}] [expr {$x + 0.175}] [expr {$y + 0.3}]
    via mcon $x $y 0.17 0.17
}

# Draw one unit at (x0, y0) as a group member, a dummy or a bias part
proc unit {x0 y0 role kind} {
    global cell_w diff_y end_x contact_y gate_y bias_y
    place $::snake [expr {$x0 + $cell_w / 2.0}] [expr {$y0 + $::snake_y + $::snake_l / 2.0}]
    resistor_end [expr {$x0 + 0.415}] [expr {$y0 + $contact_y}]
    resistor_end [expr {$x0 + $end_x}] [expr {$y0 + $contact_y}]
    set top [expr {$y0 + $contact_y + 0.3}]
    set sink_center [expr {$x0 + $::sink_x}]
    set cascode_center [expr {$x0 + $::cascode_x}]

    # Put the cascode bias diode in the cascode's place, fed from the resistor, and carry the
    # far end on to the next unit's resistor
    if {$role eq "bias_diode"} {
        place $::cascode $cascode_center [expr {$y0 + $diff_y + 0.155}]
        rect metal1 [expr {$x0 + 0.265}] [expr {$y0 + $diff_y - 0.15}] [expr {$x0 + 0.565}] $top
        rect metal1 [expr {$x0 + 0.265}] [expr {$y0 + $diff_y - 0.15}] \
            [expr {$cascode_center - 1.1}] [expr {$y0 + $diff_y + 0.15}]
        rect metal1 [expr {$cascode_center + 0.9}] [expr {$y0 + $diff_y + 1.9}] \
            [expr {$cascode_center + 1.26}] [expr {$y0 + $diff_y + 2.39}]
        via1 $cascode_center [expr {$y0 + $bias_y}]
        rect metal1 [expr {$x0 + $end_x - 0.15}] [expr {$top - 0.6}] \
            [expr {$x0 + $cell_w + 0.565}] $top
        return
    }

    # Drop the far end to the rail
    rect metal1 [expr {$x0 + $end_x - 0.15}] [expr {$y0 + 0.33}] [expr {$x0 + $end_x + 0.15}] $top
    if {$role eq "bias_tail"} {
        return
    }

    # Join the near end to the sink's source
    place $::sink $sink_center [expr {$y0 + $diff_y - 0.155}]
    rect metal1 [expr {$x0 + 0.265}] [expr {$y0 + $diff_y + 1.9}] [expr {$x0 + 0.565}] $top
    if {$role ne "dummy"} {
        via1 $sink_center [expr {$y0 + $gate_y}]
    }
    if {$role eq "bias"} {
        via1 [expr {$sink_center + 10.145}] [track_y $kind pb $y0]
        return
    }

    # Place the cascode and bridge the sink's drain to its source
    place $::cascode $cascode_center [expr {$y0 + $diff_y + 0.155}]
    set bridge_x [expr {$x0 + 21.36}]
    set drain_x [expr {$cascode_center + 1.145}]
    rect metal1 [expr {$sink_center + 10.03}] [expr {$y0 + $diff_y - 2.0}] \
        [expr {$cascode_center - 1.03}] [expr {$y0 + $diff_y + 2.0}]

    # Short a dummy's gates, sources and drains to the rail
    if {$role eq "dummy"} {
        foreach side {-1 1} {
            set x [expr {$sink_center + $side * 10.145}]
            rect metal1 [expr {$x + $side * 0.115}] [expr {$y0 + $diff_y - 2.39}] \
                [expr {$x - $side * 0.335}] [expr {$y0 + $diff_y - 1.9}]
        }
        rect metal1 [expr {$sink_center - 0.2}] [expr {$y0 + 0.4}] \
            [expr {$sink_center + 0.2}] [expr {$y0 + $gate_y}]
        rect metal1 [expr {$cascode_center - 1.26}] [expr {$y0 + $diff_y + 1.9}] \
            [expr {$cascode_center + 1.26}] [expr {$y0 + $diff_y + 2.39}]
        rect metal1 [expr {$drain_x - 0.115}] [expr {$y0 + 0.4}] \
            [expr {$drain_x + 0.115}] [expr {$y0 + $diff_y - 1.9}]
        return
    }
    via1 $cascode_center [expr {$y0 + $bias_y}]

    # Tie the unit to its group's tracks
    switch $role {
        diode {
            via1 $bridge_x [track_y $kind xd $y0]
            rect metal1 [expr {$drain_x - 0.115}] [expr {$y0 + $gate_y - 0.17}] \
                [expr {$drain_x + 0.115}] [expr {$y0 + $diff_y - 1.9}]
            via1 $drain_x [expr {$y0 + $gate_y}]
        }
        fixed {
            via1 $bridge_x [track_y $kind xf $y0]
            via1 $drain_x [track_y $kind fixed $y0]
        }
        steered {
            via1 $bridge_x [track_y $kind xs $y0]
            via1 $drain_x [track_y $kind steer $y0]
        }
        complement {
            via1 [expr {$x0 + 0.415}] [track_y $kind sx $y0]
            via1 $bridge_x [track_y $kind xx $y0]
            via1 $drain_x [track_y $kind spare $y0]
        }
        offset {
            via1 $drain_x [track_y $kind iunit $y0]
        }
    }
}

# Floorplan
# Rows 2 to 8 are the matched array, a 5 by 9 common-centroid core of diode, fixed and steered
# units in a ring of dummies. Each group of the core has the same first and second moments
# about the centre. Rows 0 and 1 hold the complement group, the offset feed and the bias parts.
# Each row's tracks join on metal3 spines beside the array, and the switches sit past them.
set core {
    DSSDSDFDS
    FDSDFSDSD
    SDSDSDSDS
    DSDSFDSDF
    SDFDSDSSD
}
set role_of(D) diode
set role_of(F) fixed
set role_of(S) steered
set columns 11
set spine_x0 [expr {$columns * $cell_w + 1.0}]
set spines {vss iref vcasc xd xf xs fixed steer sx xx spare iunit pb}
proc spine_x {net} { expr {$::spine_x0 + [lsearch $::spines $net]} }
set outer_x [expr {[spine_x pb] + 2.3}]

proc row_y {r} { expr {$r * $::cell_h} }

# Tie a metal1 rail to the vss spine, the two vias side by side
proc rail_tie {y} {
    set x [spine_x vss]
    via1 [expr {$x + 0.45}] $y
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.65}] [expr {$y + 0.2}]
    via2 $x $y
    lappend ::spine_ys(vss) $y
}

# Draw the substrate tap rail along a row
proc rail {y0 x1 x2} {
    rect psd $x1 [expr {$y0 + 0.25}] $x2 [expr {$y0 + 0.75}]
    rect psc [expr {$x1 + 0.2}] [expr {$y0 + 0.415}] [expr {$x2 - 0.2}] [expr {$y0 + 0.585}]
    rect locali [expr {$x1 + 0.1}] [expr {$y0 + 0.335}] [expr {$x2 - 0.1}] [expr {$y0 + 0.665}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y0 + 0.415}] [expr {$x2 - 0.2}] [expr {$y0 + 0.585}]
    rect metal1 $x1 [expr {$y0 + 0.33}] $x2 [expr {$y0 + 0.67}]
    rail_tie [expr {$y0 + 0.5}]
}

# Run a row's tracks out to the spines, each with a via at its own spine
proc row_tracks {kind y0 x2} {
    foreach net [concat iref vcasc $::tracks($kind)] {
        if {$net eq "-"} continue
        switch $net {
            iref { set y [expr {$y0 + $::gate_y}] }
            vcasc { set y [expr {$y0 + $::bias_y}] }
            default { set y [track_y $kind $net $y0] }
        }
        set x_end [expr {max($x2, [spine_x $net] + 0.3)}]
        rect metal2 0.2 [expr {$y - 0.15}] $x_end [expr {$y + 0.15}]
        via2 [spine_x $net] $y
        lappend ::spine_ys($net) $y
    }
}

# Place the complement group, the offset feed and the bias parts
for {set c 0} {$c < $columns} {incr c} {
    unit [expr {$c * $cell_w}] [row_y 0] complement feed
}
unit $outer_x [row_y 0] bias feed
for {set c 0} {$c < 8} {incr c} {
    unit [expr {$c * $cell_w}] [row_y 1] complement offset
}
unit [expr {8 * $cell_w}] [row_y 1] offset offset
unit [expr {9 * $cell_w}] [row_y 1] bias_diode offset
unit [expr {10 * $cell_w}] [row_y 1] bias_tail offset
rail [row_y 0] 0.0 [expr {$outer_x + $cell_w}]
rail [row_y 1] 0.0 [expr {[spine_x vss] + 0.75}]
row_tracks feed [row_y 0] [expr {$outer_x + $cell_w}]
row_tracks offset [row_y 1] 0.0

# Place the matched array with its dummy ring
for {set r 0} {$r < 7} {incr r} {
    set y0 [row_y [expr {$r + 2}]]
    for {set c 0} {$c < $columns} {incr c} {
        set role dummy
        if {$r > 0 && $r < 6 && $c > 0 && $c < 10} {
            set role $role_of([string index [lindex $core [expr {$r - 1}]] [expr {$c - 1}]])
        }
        unit [expr {$c * $cell_w}] $y0 $role array
    }
    rail $y0 0.0 [expr {[spine_x vss] + 0.75}]
    if {$r > 0 && $r < 6} {
        row_tracks array $y0 0.0
    }
}

# Switch block, past the spines above the bias unit
set block_x0 $outer_x
set block_y0 [expr {[row_y 1] + 8.0}]
set block_end 50.0
proc block_x {x} { expr {$::block_x0 + $x} }
proc block_y {y} { expr {$::block_y0 + $y} }
proc horizontal {layer x1 x2 y w} {
    rect $layer [block_x $x1] [block_y [expr {$y - $w / 2.0}]] [block_x $x2] [block_y [expr {$y + $w / 2.0}]]
}
proc vertical {layer x y1 y2 w} {
    rect $layer [block_x [expr {$x - $w / 2.0}]] [block_y $y1] [block_x [expr {$x + $w / 2.0}]] [block_y $y2]
}

# Levels of the block, the nfet row under the pfet row with gate lines outside both
set nfet_y 6.8
set pfet_y 12.3
set lower {rst 1.6 rst_b 2.2 sel 2.8 sel_b 3.4 d_b 4.0}
set upper {rst 15.4 rst_b 16.0 sel 16.6 sel_b 17.2 d_b 17.8}
set middle {fixed steer sig vss sel sel_b spare sum dump alt pb vcasc vdd}
proc middle_y {net} { expr {5.3 + 0.6 * [lsearch $::middle $net]} }
set joins {rst 0.5 rst_b 1.5 sel 2.5 sel_b 3.5 d_b 4.5}

# Draw the tap rails and the well
horizontal psd 0.0 49.8 0.5 0.5
horizontal psc 0.2 49.6 0.5 0.17
horizontal locali 0.1 49.7 0.5 0.33
horizontal mcon 0.2 49.6 0.5 0.17
rect metal1 [expr {[spine_x vss] + 0.3}] [block_y 0.33] [block_x 49.8] [block_y 0.67]
rail_tie [block_y 0.5]
horizontal nwell 5.0 49.8 15.0 10.4
horizontal nsd 5.5 49.5 19.2 0.5
horizontal nsc 5.7 49.3 19.2 0.17
horizontal locali 5.6 49.4 19.2 0.33
horizontal mcon 5.7 49.3 19.2 0.17
horizontal metal1 5.5 $block_end 19.2 0.34

# Draw the gate lines and join each pair on metal3 at the left
foreach {net y} $lower {
    horizontal metal2 0.3 25.0 $y 0.3
}
foreach {net y} $upper {
    horizontal metal2 0.3 $block_end $y 0.3
}
foreach {net x} $joins {
    set ys [list [dict get $lower $net] [dict get $upper $net]]
    if {$net in {sel sel_b}} {
        lappend ys [middle_y $net]
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    vertical metal3 $x $y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.4
    foreach y $ys {
        via2 [block_x $x] [block_y $y]
    }
}

# Run the middle tracks, out to the spines or the pins
foreach net $middle {
    set y [middle_y $net]
    set x1 0.3
    if {$net in {sel sel_b}} {
        set x1 [expr {[dict get $joins $net] - 0.2}]
    }
    if {$net in $spines} {
        set x1 [expr {[spine_x $net] - 0.3 - $block_x0}]
        via2 [spine_x $net] [block_y $y]
        lappend spine_ys($net) [block_y $y]
    }
    horizontal metal2 $x1 $block_end $y 0.3
}

# Tie a terminal strip to a track, lengthening the strip to reach it
proc tie {x y_strip y w} {
    vertical metal1 $x [expr {min($y_strip, $y - 0.2)}] [expr {max($y_strip, $y + 0.2)}] $w
    via1 [block_x $x] [block_y $y]
}

# Place the transmission gates, each given as input, output, nfet gate and pfet gate
set gates {
    fixed sum rst_b rst
    fixed dump rst rst_b
    steer sum sel sel_b
    steer dump sel_b sel
    sig sum rst_b rst
    sig dump rst rst_b
    spare dump sel sel_b
    spare alt sel_b sel
}
set x 6.0
foreach {in out n_gate p_gate} $gates {
    place $switch_n [block_x $x] [block_y [expr {$nfet_y - 0.155}]]
    place $switch_p [block_x $x] [block_y [expr {$pfet_y + 0.18}]]
    foreach side {-1 1} net [list $in $out] {
        set strip_x [expr {$x + $side * 0.395}]
        vertical metal1 $strip_x [expr {$nfet_y - 2.0}] [expr {$pfet_y + 2.0}] 0.23
        via1 [block_x $strip_x] [block_y [middle_y $net]]
    }
    tie $x [expr {$nfet_y - 2.2}] [dict get $lower $n_gate] 0.26
    tie $x [expr {$pfet_y + 2.4}] [dict get $upper $p_gate] 0.26
    set x [expr {$x + 1.6}]
}

# Place the select logic, a NOR of rst and d_b and an inverter
# Each device is given as x, kind, left strip, right strip and gate.
set logic {
    19.0 p vdd nor1 rst
    20.1 p nor1 sel d_b
    21.2 p vdd sel_b sel
    22.3 n sel vss rst
    23.4 n sel vss d_b
    24.5 n sel_b vss sel
}
foreach {x kind left right gate} $logic {
    if {$kind eq "p"} {
        place $logic_p [block_x $x] [block_y [expr {$pfet_y + 0.18}]]
        set strip_y [expr {$pfet_y - 0.3}]
        tie $x [expr {$pfet_y + 0.8}] [dict get $upper $gate] 0.26
    } else {
        place $logic_n [block_x $x] [block_y [expr {$nfet_y - 0.155}]]
        set strip_y [expr {$nfet_y + 0.1}]
        tie $x [expr {$nfet_y - 0.4}] [dict get $lower $gate] 0.26
    }
    foreach side {-1 1} net [list $left $right] {
        if {$net ne "nor1"} {
            tie [expr {$x + $side * 0.22}] $strip_y [middle_y $net] 0.23
        }
    }
}
horizontal metal1 19.105 19.995 $pfet_y 0.3

# Place the alt load as two W=4 halves, which fit the pfet row, and the cascode bias mirror,
# each diode with its gate bridged to its drain
foreach x {26.5 28.6} {
    place $alt_load [block_x $x] [block_y [expr {$pfet_y + 0.18}]]
    tie [expr {$x - 0.645}] $pfet_y [middle_y alt] 0.23
    tie [expr {$x + 0.645}] $pfet_y [middle_y vdd] 0.23
    vertical metal1 [expr {$x - 0.58}] [expr {$pfet_y + 1.9}] [expr {$pfet_y + 2.435}] 0.36
}
place $mirror_p [block_x 35.0] [block_y [expr {$pfet_y + 0.18}]]
place $mirror_p [block_x 44.5] [block_y [expr {$pfet_y + 0.18}]]
tie 30.855 $pfet_y [middle_y pb] 0.23
tie 39.145 $pfet_y [middle_y vdd] 0.23
tie 40.355 $pfet_y [middle_y vdd] 0.23
tie 48.645 $pfet_y [middle_y vcasc] 0.23
vertical metal1 30.92 [expr {$pfet_y + 1.9}] [expr {$pfet_y + 2.435}] 0.36
horizontal metal1 38.9 40.6 [expr {$pfet_y + 2.32}] 0.23

# Tie the well rail to the vdd track
tie 49.6 19.37 [middle_y vdd] 0.3

# Draw the spines
foreach net $spines {
    set ys $spine_ys($net)
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    if {$net in {vss iref iunit}} {
        set y1 -0.5
    }
    set x [spine_x $net]
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# Label the ports in the schematic's order
set pin_x [block_x [expr {$block_end - 0.2}]]
pin vdd metal1 $pin_x [block_y 19.2]
pin vss metal3 [spine_x vss] -0.3
pin iref metal3 [spine_x iref] -0.3
pin sum metal2 $pin_x [block_y [middle_y sum]]
pin dump metal2 $pin_x [block_y [middle_y dump]]
pin sig metal2 $pin_x [block_y [middle_y sig]]
horizontal metal2 45.0 $block_end 2.8 0.3
pin d metal2 $pin_x [block_y 2.8]
pin d_b metal2 $pin_x [block_y [dict get $upper d_b]]
pin rst metal2 $pin_x [block_y [dict get $upper rst]]
pin rst_b metal2 $pin_x [block_y [dict get $upper rst_b]]
pin iunit metal3 [spine_x iunit] -0.3

# Write the layout
select top cell
file mkdir build/layout
gds write build/layout/dac.gds
quit -noprompt
