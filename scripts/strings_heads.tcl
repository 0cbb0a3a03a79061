# Resistor heads as the strings land on them

edit
cellname rename (UNNAMED) heads
snap internal

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc port_at {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

proc device {type l orient x y} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$type probe l $l guard 0
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# Land a segment's heads with the via array and metal2 riser of the strings' straps
device sky130_fd_pr__res_high_po_5p73 5.063 0 0.0 0.0
foreach side {1 -1} end {upper lower} {
    rect via1 -2.55 [expr {$side * 2.75}] 2.55 [expr {$side * 4.3}]
    rect metal2 -2.7 [expr {$side * 2.6}] 2.7 [expr {$side * 5.41}]
    port_at segment_$end metal2 0.0 [expr {$side * 5.3}]
}

# Land a base unit's heads with the via and metal2 of the strings' base straps
device sky130_fd_pr__res_high_po_1p41 155.125 90 100.0 -20.0
foreach side {1 -1} end {right left} {
    set x [expr {100.0 + $side * 77.82}]
    rect via1 [expr {$x - 0.13}] -20.5 [expr {$x + 0.13}] -19.5
    rect metal2 [expr {$x - 0.2}] -20.55 [expr {$x + 0.2}] -18.5
    port_at base_$end metal2 $x -18.7
}

# Extract with resistance, flat, as the sign-off extraction does
select top cell
flatten heads_flat
load heads_flat
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o heads.spice
quit -noprompt
