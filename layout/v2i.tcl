# Voltage-to-current converter

edit
cellname rename (UNNAMED) v2i
snap internal

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Make each device once and place copies of it
array set cells {}
proc device {type w l} {
    global cells
    set key $type/$w/$l
    if {![info exists cells($key)]} {
        box 0um 0um 0um 0um
        if {[string match *res* $type]} {
            magic::gencell sky130::$type probe l $l nx $w snake 1 guard 0
        } else {
            # Contact each gate at the bottom only, so that the strips can rise past the top
            magic::gencell sky130::$type probe w $w l $l guard 0 topc 0 botc 1
        }
        set cells($key) [lindex [lindex [lindex [what -list] 2] 0] 1]
        delete
    }
    return $cells($key)
}

# Offsets of the generators' drawing, from the cell origin and the diffusion's lower edge
array set diff_offset {pfet 0.18 nfet 0.155}
array set bar_offset {pfet 0.32 nfet 0.275}
array set half_margin {pfet 0.47 nfet 0.415}
array set model {
    pfet sky130_fd_pr__pfet_01v8 nfet sky130_fd_pr__nfet_01v8 lvt sky130_fd_pr__nfet_01v8_lvt
}

# Place a row of devices side by side, diffusion lower edges on y0
# Each device is {kind w l left right gate}, with the nets of its left and right strips.
proc row {name x_left y0 devices {gap 0.1}} {
    global row_devices row_end diff_offset bar_offset half_margin model
    set row_devices($name) {}
    set x $x_left
    foreach device $devices {
        lassign $device kind w l left right gate
        set family [expr {$kind eq "pfet" ? "pfet" : "nfet"}]
        set half [expr {$l / 2.0 + $half_margin($family)}]
        set x [expr {$x + $half}]
        set cell [device $model($kind) $w $l]
        set y_origin [expr {$y0 + $w / 2.0 - $diff_offset($family)}]
        getcell $cell child 0 0 parent ${x}um ${y_origin}um
        set y_bar [expr {$y0 - $bar_offset($family)}]
        lappend row_devices($name) [list $x $y0 $w $l $left $right $gate $y_bar]
        set x [expr {$x + $half + $gap}]
    }
    set row_end($name) $x
}

# Centre of a device's left or right strip
proc strip_x {l x side} {
    expr {$side eq "left" ? $x - $l / 2.0 - 0.145 : $x + $l / 2.0 + 0.145}
}

# Join the gate contacts of devices first to last into one bar
proc bar {name first last} {
    global row_devices
    lassign [lindex $row_devices($name) $first] x1 y0 w l1 left right gate y
    lassign [lindex $row_devices($name) $last] x2 y0 w l2
    rect metal1 [expr {$x1 - $l1 / 2.0 + 0.02}] [expr {$y - 0.115}] [expr {$x2 + $l2 / 2.0 - 0.02}] [expr {$y + 0.115}]
}

# Tie each gate to a strip of its own net, for dummies and diodes
proc ties {name} {
    global row_devices
    foreach device $row_devices($name) {
        lassign $device x y0 w l left right gate y_bar
        foreach side {left right} net [list $left $right] {
            if {$gate ne $net} continue
            set x_strip [strip_x $l $x $side]
            set sign [expr {$side eq "left" ? -1 : 1}]
            rect metal1 [expr {$x_strip + $sign * 0.115}] [expr {$y_bar - 0.115}] \
                [expr {$x_strip - $sign * 0.245}] [expr {$y0 + 0.2}]
            break
        }
    }
}

# Collect the extent of each metal2 track and draw it at the end
array set track_span {}
proc reach {net y x} {
    global track_span
    set key $net,$y
    if {[info exists track_span($key)]} {
        lassign $track_span($key) x1 x2
        set track_span($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set track_span($key) [list $x $x]
    }
}

# Bring each strip to its net's track
proc tracks {name table} {
    global row_devices
    foreach device $row_devices($name) {
        lassign $device x y0 w l left right
        foreach side {left right} net [list $left $right] {
            if {![dict exists $table $net]} continue
            set y [dict get $table $net]
            set x_strip [strip_x $l $x $side]
            if {$y > $y0 + $w - 0.16} {
                rect metal1 [expr {$x_strip - 0.115}] [expr {$y0 + $w - 0.2}] [expr {$x_strip + 0.115}] $y
            }
            via1 $x_strip $y
            reach $net $y $x_strip
        }
    }
}

# Take each gate to its net's track, on the bar itself or down a stub from it
proc gates {name table} {
    global row_devices
    foreach device $row_devices($name) {
        lassign $device x y0 w l left right gate y_bar
        if {![dict exists $table $gate]} continue
        set y [dict get $table $gate]
        if {$y < $y_bar} {
            rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $y_bar
        }
        via1 $x $y
        reach $gate $y $x
    }
}

# Join two strips side by side over their height
proc bridge {name first} {
    global row_devices
    lassign [lindex $row_devices($name) $first] x1 y0 w l1
    lassign [lindex $row_devices($name) [expr {$first + 1}]] x2 y0 w l2
    rect metal1 [expr {[strip_x $l1 $x1 right] - 0.115}] $y0 [expr {[strip_x $l2 $x2 left] + 0.115}] [expr {$y0 + $w}]
}

# Join every pair of facing strips that share a net
proc bridges {name} {
    global row_devices
    set count [llength $row_devices($name)]
    for {set i 0} {$i < $count - 1} {incr i} {
        set right [lindex $row_devices($name) $i 5]
        set left [lindex $row_devices($name) [expr {$i + 1}] 4]
        if {$right eq $left} {
            bridge $name $i
        }
    }
}

# Floorplan
# The pfets stand in four rows under one n-well and the nfets in one band below it, with the two
# degeneration resistors, as four snakes, under the band. Strips rise to metal2 tracks above their row, gates
# leave through the bar under it, and metal3 spines join the tracks of a net.
set x_ring_left 0.0

# Pass and copy stacks, first fingers as Q1 P1 P2 Q2 Q3 P3 P4 Q4 and second fingers in the mirror
# order, so that every device of every level has its centroid at the stack's centre, with a
# two-finger dummy at each end
# Each 120 um device is two single 60 um fingers with an n-tap between every two fingers, because
# the shared drain of a two-finger device would lie 21 um from the nearest tap, beyond the 15 um
# latch-up reach.
puts "v2i: pass and copy stacks"

# List a dummy's two fingers, the second mirrored
proc fingers {source drain gate} {
    list [list pfet 60 20 $source $drain $gate] [list pfet 60 20 $drain $source $gate]
}

# List a dummy, the first fingers, the mirrored second fingers and a dummy
set first {}
set second {}
foreach {source drain} {vdd qu vdd pu pu pm qu qm qm ql pm pl pl pd ql qd} {
    lappend first [list pfet 60 20 $source $drain gate]
    set second [linsert $second 0 [list pfet 60 20 $drain $source gate]]
}
set stack [concat [fingers vdd vdd vdd] $first $second [fingers vdd vdd vdd]]
row stack 1.5 0.0 $stack 1.6
# The 1.6 um gaps hold the n-taps that stand between the stack fingers.
bar stack 2 17
ties stack
bridges stack
tracks stack {qu 20.0 pm 25.0 vdd 30.0 ql 35.0 pu 40.0 qm 45.0 pl 50.0 pd 8.5 qd 9.5}
gates stack {gate -0.32}

# Hang the cascodes, the ring's right side and the spines off the stack's end
set x_cascode [expr {$row_end(stack) + 2.1}]
set x_ring_right [expr {$x_cascode + 20.0}]
set x_edge [expr {$x_ring_right + 12.0}]
set offset 2.0
foreach net {vdd gate vcp vbp fa fb ma vcn vss} {
    set spine($net) [expr {$x_ring_right + $offset}]
    set offset [expr {$offset + 1.0}]
}
array set spine {sa 33.5 sb 34.5 sn 180.0}

# Cascodes, each split in two as Q P P Q between dummies, and the folding cascodes
set dummy {pfet 10 1 vdd vdd vdd}
row cascode $x_cascode 2.0 [list $dummy \
    {pfet 10 1 qd out vcp} {pfet 10 1 pd top vcp} {pfet 10 1 top pd vcp} {pfet 10 1 out qd vcp} \
    $dummy {pfet 4 2 fa ma vcp} {pfet 4 2 fb gate vcp}]
bar cascode 1 4
bar cascode 6 7
ties cascode
tracks cascode {fa 2.7 ma 3.4 fb 4.1 gate 4.8 top 6.5 out 7.5 pd 8.5 qd 9.5 vdd 10.5}
gates cascode {vcp 1.68}

# Bias diodes, the vbp stack in common centroid and the vcp diode
puts "v2i: bias and folding sources"
set dummy {pfet 4 20 vdd vdd vdd}
row bias 1.5 -9.5 [list $dummy \
    {pfet 4 20 vdd pb vbp} {pfet 4 20 pb vbp vbp} {pfet 4 20 vbp pb vbp} {pfet 4 20 pb vdd vbp} \
    {pfet 1 20 vdd vcp vcp} $dummy]
bar bias 1 4
ties bias
tracks bias {vdd -2.8 pb -3.5 vbp -4.2 vcp -4.9}
gates bias {vbp -9.82}

# Folding sources in common centroid and the vcn source
row sources 1.5 -21.0 [list $dummy \
    {pfet 4 20 vdd psa vbp} {pfet 4 20 vdd psb vbp} {pfet 4 20 psb fb vbp} {pfet 4 20 psa fa vbp} \
    {pfet 4 20 vdd pn vbp} {pfet 4 20 pn vcn vbp} $dummy]
bar sources 1 6
ties sources
tracks sources {vdd -12.3 psa -13.0 psb -13.7 pn -14.4 fa -15.1 fb -15.8 vcn -16.5}
gates sources {vbp -21.32}

# Input pair as A B B A between dummies
puts "v2i: input pair, mirror and sinks"
set upper_tracks {vss -25.8 fa -26.5 fb -27.2 tail -27.9 na -28.6 nb -29.3 sa -30.0 sb -30.7
    ma -31.4 gate -32.1 vcn -32.8 vbp -33.5 vcp -34.2 ibias -34.9 sn -35.6}
set lower_tracks {vin -57.3 sense -58.0 ma -58.7}
set y_nfet -56.1
set dummy {lvt 20 4 vss vss vss}
row pair 1.5 $y_nfet [list $dummy \
    {lvt 20 4 fa tail sense} {lvt 20 4 tail fb vin} {lvt 20 4 fb tail vin} {lvt 20 4 tail fa sense} \
    $dummy]
ties pair
tracks pair $upper_tracks
gates pair $lower_tracks

# Mirror as A B B A between dummies
set dummy {nfet 2 16 vss vss vss}
row mirror 33.0 $y_nfet [list $dummy \
    {nfet 2 16 na sa ma} {nfet 2 16 sb nb ma} {nfet 2 16 nb sb ma} {nfet 2 16 sa na ma} $dummy]
bar mirror 1 4
ties mirror
tracks mirror $upper_tracks
gates mirror $lower_tracks

# Bias sinks and tail
row sinks 137.0 $y_nfet {
    {nfet 2 4 vss ibias ibias} {nfet 2 4 ibias vss ibias} {nfet 2 4 vss vbp ibias}
    {nfet 2 4 vcp vss ibias} {nfet 0.5 4 vss tail ibias}
}
bar sinks 0 4
ties sinks
tracks sinks $upper_tracks

# vcn diode and mirror cascodes
row cascodes 164.0 $y_nfet {
    {nfet 0.5 8 sn vcn vcn} {nfet 2 2 na ma vcn} {nfet 2 2 nb gate vcn}
}
bar cascodes 0 2
ties cascodes
tracks cascodes $upper_tracks

# Degeneration resistors as snakes, with both ends on one side facing their tracks
# The finger count and length give the schematic's length in Magic's extraction, which counts
# each bend and head.
set resistor_tracks {am -59.5 bm -60.2 sa -60.9 sb -61.6 sn -62.3 vss -63.0}
proc resistor {x y_end facing fingers l left right} {
    global resistor_tracks
    set cell [device sky130_fd_pr__res_high_po_0p35 $fingers $l]
    set sign [expr {$facing eq "up" ? 1 : -1}]
    set y [expr {$y_end - $sign * $l / 2.0}]
    getcell $cell [expr {$facing eq "up" ? "v" : "0"}] child 0 0 parent ${x}um ${y}um
    set half [expr {($fingers - 1) * 0.83 / 2.0}]
    foreach x_end [list [expr {$x - $half}] [expr {$x + $half}]] net [list $left $right] {
        set y_track [dict get $resistor_tracks $net]
        rect metal1 [expr {$x_end - 0.145}] [expr {$y_end - $sign * 1.3}] [expr {$x_end + 0.145}] $y_track
        square mcon $x_end [expr {$y_end - $sign * 0.35}] 0.085
        square mcon $x_end [expr {$y_end - $sign * 1.0}] 0.085
        via1 $x_end $y_track
        reach $net $y_track $x_end
    }
}

# RMA and RMB under the band, each as two snakes in series, placed A B B A; RND in the band
# beside the cascodes
puts "v2i: degeneration resistors"
resistor 32.19 -64.2 up 70 11.36 sa am
resistor 91.755 -64.2 up 70 11.36 sb bm
resistor 151.325 -64.2 up 70 11.36 bm vss
resistor 210.895 -64.2 up 70 11.36 am vss
resistor 209.44 $y_nfet down 68 17.58 sn vss

# Tap rings and bars
proc tap_line {diff contact x1 y1 x2 y2} {
    set dx [expr {$x1 == $x2 ? 1 : 0}]
    set dy [expr {1 - $dx}]
    foreach layer [list $diff $contact li] half {0.25 0.085 0.165} {
        rect $layer [expr {$x1 - $dx * $half}] [expr {$y1 - $dy * $half}] \
            [expr {$x2 + $dx * $half}] [expr {$y2 + $dy * $half}]
    }
}
proc tap_tie {x y} {
    square li $x $y 0.2
    square mcon $x $y 0.085
    via1 $x $y
}

puts "v2i: taps"
set y_ntap_top 61.5
set y_ntap_bottom -22.8
foreach x [list $x_ring_left $x_ring_right] {
    tap_line nsd nsc $x $y_ntap_bottom $x $y_ntap_top
    tap_tie $x 30.0
}
foreach y [list $y_ntap_top -1.8 -11.3 $y_ntap_bottom] {
    tap_line nsd nsc $x_ring_left $y $x_ring_right $y
}

# Stand a tap between stack fingers, so that every strip is near one and each finger sees the same
set half_pitch [expr {([lindex $row_devices(stack) 1 0] - [lindex $row_devices(stack) 0 0]) / 2.0}]
foreach device $row_devices(stack) {
    set x [expr {[lindex $device 0] + $half_pitch}]
    tap_line nsd nsc $x -1.8 $x $y_ntap_top
}
rect nwell [expr {$x_ring_left - 1.0}] [expr {$y_ntap_bottom - 0.7}] \
    [expr {$x_ring_right + 1.0}] [expr {$y_ntap_top + 1.0}]
reach vdd 30.0 $x_ring_left

set y_ptap_top -24.8
set y_ptap_bottom -77.2
foreach x [list $x_ring_left $x_ring_right] {
    tap_line psd psc $x $y_ptap_bottom $x $y_ptap_top
    tap_tie $x -25.8
    tap_tie $x -63.0
}
foreach y [list $y_ptap_top -35.3 -59.8 $y_ptap_bottom] {
    tap_line psd psc $x_ring_left $y $x_ring_right $y
}
reach vss -25.8 $x_ring_left
reach vss -63.0 $x_ring_left

# Ports that leave on their tracks at the right edge
foreach {net y} {top 6.5 out 7.5 ibias -34.9 sense -58.0 vin -57.3} {
    reach $net $y $x_edge
}

# Draw the tracks, each joined to its net's spine
puts "v2i: tracks and spines"
foreach key [array names track_span] {
    lassign [split $key ,] net y
    if {[info exists spine($net)]} {
        reach $net $y $spine($net)
        via2 $spine($net) $y
        lappend spine_ys($net) $y
    }
}
foreach key [array names track_span] {
    lassign [split $key ,] net y
    lassign $track_span($key) x1 x2
    rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.15}] [expr {$x2 + 0.16}] [expr {$y + 0.15}]
}
foreach net [array names spine_ys] {
    set ys [lsort -real $spine_ys($net)]
    set x $spine($net)
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# Ports in the schematic's order
pin vdd metal3 $spine(vdd) 30.0
pin vss metal3 $spine(vss) -63.0
pin ibias metal2 [expr {$x_edge - 0.1}] -34.9
pin vin metal2 [expr {$x_edge - 0.1}] -57.3
pin sense metal2 [expr {$x_edge - 0.1}] -58.0
pin top metal2 [expr {$x_edge - 0.1}] 6.5
pin out metal2 [expr {$x_edge - 0.1}] 7.5

# Write the layout
puts "v2i: writing build/layout/v2i.gds"
select top cell
file mkdir build/layout
gds write build/layout/v2i.gds
quit -noprompt
