set cell dorq_cross_pair

# sizes, each device
set l 0.3
set finger_w 5
set nf 4

set dummy_gap 0.27
set tap_width 0.6

# A B B A in groups of nf/2 fingers; the groups meet on tail diffusion,
# so each group needs an even finger count
if {$nf % 4 != 0} {
    puts stderr "nf $nf: the common-centroid groups need nf to be a multiple of 4"
    quit -noprompt
}
set group [expr {$nf / 2}]
set fingers [expr {2 * $nf}]

file delete -force $cell.mag
load $cell

# devices, drawn before the units change because the generator expects internal units
box values 0 0 0 0
set pair_dev [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $finger_w l $l nf $fingers guard 0]
set dummy_dev [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $finger_w l $l nf 1 guard 0]

units microns
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# column centre and finger centre, counted from the left
proc column {c} {
    global pitch fingers
    expr {($c - $fingers / 2.0) * $pitch}
}
proc finger {k} {
    global pitch fingers
    expr {($k - ($fingers - 1) / 2.0) * $pitch}
}

# via1 on a finger column, with the metal1 patch that its enclosure needs
proc column_via {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# metal1 to metal3 on a gate strap
proc gate_stack {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc vertical {x y1 y2} {
    rect m3 [expr {$x - 0.22}] $y1 [expr {$x + 0.22}] $y2
}

proc tap_strip {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m1 $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# rows: drains of A low, tail in the middle, drains of B high, gate straps above and below
set half [expr {$finger_w / 2.0}]
set row [expr {($finger_w - 0.6) / 3.0}]
set a_row [list [expr {-$half + 0.1}] [expr {-$half + 0.1 + $row}]]
set tail_row [list [expr {-$row / 2}] [expr {$row / 2}]]
set b_row [list [expr {$half - 0.1 - $row}] [expr {$half - 0.1}]]
set a_mid [expr {-$half + 0.1 + $row / 2}]
set b_mid [expr {$half - 0.1 - $row / 2}]
set strap_in [expr {$half + 0.16}]
set strap_out [expr {$half + 0.56}]
set stack_y [expr {$half + 0.36}]
set line_in [expr {$half + 0.9}]
set line_out [expr {$half + 1.4}]
set ring_in [expr {$half + 1.7}]

# active fingers and a dummy at each end; the finger pitch follows from the cell's width,
# whose outer column centres lie 0.145 um inside the diffusion edge
getcell $pair_dev child 0 0 parent 0 0
identify MP
set bbox [box values]
set pitch [expr {([lindex $bbox 2] - [lindex $bbox 0] - 0.29) / $fingers}]
set dummy_half [expr {$pitch / 2 + 0.145}]
set dummy_x [expr {[column $fingers] + 0.145 + $dummy_gap + $dummy_half}]
foreach side {-1 1} name {MDL MDR} {
    getcell $dummy_dev child 0 0 parent [expr {$side * $dummy_x}] 0
    identify $name
}

# finger groups and their nets: tail on even columns, drains on odd ones
set groups [list 0 $group $group [expr {3 * $group}] [expr {3 * $group}] $fingers]
proc column_device {c} {
    global group
    if {$c < $group || $c > 3 * $group} {return a}
    return b
}

# tail strap and drain straps
set left [column 0]
set right [column $fingers]
set drain_out [expr {$left - 0.5}]
rect m2 [expr {$left - 0.2}] [lindex $tail_row 0] [expr {$right + 0.2}] [lindex $tail_row 1]
rect m2 [expr {$drain_out - 0.22}] [lindex $a_row 0] [expr {[column [expr {$group - 1}]] + 0.2}] [lindex $a_row 1]
rect m2 [expr {[column [expr {3 * $group + 1}]] - 0.2}] [lindex $a_row 0] [expr {-$drain_out + 0.22}] [lindex $a_row 1]
rect m2 [expr {[column [expr {$group + 1}]] - 0.2}] [lindex $b_row 0] [expr {[column [expr {3 * $group - 1}]] + 0.2}] [lindex $b_row 1]
for {set c 0} {$c <= $fingers} {incr c} {
    if {$c % 2 == 0} {
        set span $tail_row
    } elseif {[column_device $c] eq "a"} {
        set span $a_row
    } else {
        set span $b_row
    }
    column_via [column $c] [expr {[lindex $span 0] + 0.08}] [expr {[lindex $span 1] - 0.08}]
}

# gate straps, one above and one below each group
foreach {first last} $groups {
    set x1 [expr {[finger $first] - 0.145}]
    set x2 [expr {[finger [expr {$last - 1}]] + 0.145}]
    rect m1 $x1 $strap_in $x2 $strap_out
    rect m1 $x1 -$strap_in $x2 -$strap_out
}

# tank lines: out_n above the pair, out_p below
rect m3 [expr {$drain_out - 0.22}] $line_in [expr {-$drain_out + 0.22}] $line_out
rect m3 [expr {$drain_out - 0.22}] -$line_in [expr {-$drain_out + 0.22}] -$line_out

# gates of A up to out_n, drains of A down to out_p
foreach x [list [column 1] [column [expr {$fingers - 1}]]] {
    gate_stack $x $stack_y
    gate_stack $x -$stack_y
    vertical $x [expr {-$stack_y - 0.22}] $line_out
}
foreach x [list $drain_out [expr {-$drain_out}]] {
    via2 $x $a_mid
    vertical $x -$line_out [expr {$a_mid + 0.22}]
}

# gate of B down to out_p, drain of B up to out_n
set x [column [expr {$group + 1}]]
gate_stack $x $stack_y
gate_stack $x -$stack_y
vertical $x -$line_out [expr {$stack_y + 0.22}]
set x [column [expr {3 * $group - 1}]]
via2 $x $b_mid
vertical $x [expr {$b_mid - 0.22}] $line_out

# substrate ring
set ring_x [expr {$dummy_x + $dummy_half + 0.4}]
set outer_x [expr {$ring_x + $tap_width}]
set outer_y [expr {$ring_in + $tap_width}]
tap_strip -$outer_x -$outer_y $outer_x -$ring_in
tap_strip -$outer_x $ring_in $outer_x $outer_y
tap_strip -$outer_x -$outer_y -$ring_x $outer_y
tap_strip $ring_x -$outer_y $outer_x $outer_y

# dummies: gate, source and drain on the ring
set inner [expr {$dummy_x - $pitch / 2 - 0.115}]
foreach side {-1 1} {
    rect m1 [expr {$side * $ring_x}] [expr {-$half - 0.39}] [expr {$side * $inner}] [expr {$half + 0.39}]
}

# ports, in the schematic's order
pin out_p m3 -0.5 -$line_out 0.5 -$line_in
pin out_n m3 -0.5 $line_in 0.5 $line_out
pin tail m2 -0.5 [lindex $tail_row 0] 0.5 [lindex $tail_row 1]
pin vss m1 -0.5 -$outer_y 0.5 -$ring_in

writeall force $cell $pair_dev $dummy_dev
gds write $cell.gds
quit -noprompt
