set cell dorq_cross_pair

# fingers left to right, device and bit; each bit's fingers mirror about the centre line
# and its a and b share a centroid, except bit 0, one finger a side across the centre
set order {a3 b3 b3 a3 a1 b1 b3 a3 a2 b2 b2 a2 a3 a3 a0 b0 b3 b3 b2 a2 a2 b2 b3 b3 b1 a1 a3 a3 a3 b3}

# sizes, each finger
set l 0.3
set finger_w 1.33

set dummy_gap 0.27
set tap_width 0.6

# tail buses: bit 3 above out_n, bits 2 and 1 below out_p and bit 0 a stub,
# so that 8 source columns cross out_n and 7 cross out_p
set bus_y {1 -2.7 2 -1.96 3 1.96}
set bus_w 0.44
set stub_end -1.5

# even columns are drains, shared only by fingers of one device,
# odd columns sources, shared only by fingers of one bit
set fingers [llength $order]
for {set c 1} {$c < $fingers} {incr c} {
    set left [lindex $order [expr {$c - 1}]]
    set right [lindex $order $c]
    set part [expr {$c % 2 ? 1 : 0}]
    if {[string index $left $part] ne [string index $right $part]} {
        puts stderr "column $c joins $left and $right"
        quit -noprompt
    }
}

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

proc column {c} {
    global pitch fingers
    expr {($c - $fingers / 2.0) * $pitch}
}
proc finger {k} {
    global pitch fingers
    expr {($k - ($fingers - 1) / 2.0) * $pitch}
}

# the device on a drain column, and the bit on a source column
proc drain_device {c} {
    global order fingers
    string index [lindex $order [expr {min($c, $fingers - 1)}]] 0
}
proc source_bit {c} {
    global order
    string index [lindex $order $c] 1
}

# metal2 to metal3, with the metal2 pad that via2 needs
proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# a column up to metal2 and along it to y
proc column_riser {c y} {
    global via_half
    set x [column $c]
    rect m1 [expr {$x - 0.13}] [expr {-$via_half - 0.03}] [expr {$x + 0.13}] [expr {$via_half + 0.03}]
    rect via1 [expr {$x - 0.13}] -$via_half [expr {$x + 0.13}] $via_half
    rect m2 [expr {$x - 0.13}] [expr {-$via_half - 0.03}] [expr {$x + 0.13}] [expr {$via_half + 0.03}]
    rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $y
}

proc tap_strip {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m1 $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# the generator puts each finger's gate contacts 0.16 to 0.39 um beyond the diffusion;
# straps cover them and lead straight into the tank line over them
set half [expr {$finger_w / 2.0}]
set via_half [expr {$half - 0.165}]
set strap_in [expr {$half + 0.16}]
set strap_out [expr {$half + 0.49}]
set stack_y [expr {$half + 0.325}]
set line_in [expr {$stack_y - 0.22}]
set line_out [expr {$stack_y + 0.22}]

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

# tank lines: out_n above the fingers, out_p below
set left [expr {[column 0] - 0.275}]
set right [expr {[column $fingers] + 0.275}]
rect m3 $left $line_in $right $line_out
rect m3 $left -$line_in $right -$line_out

# drain columns: the gates of a go up to out_n and their drains down to out_p, b the other way,
# so both gate crossings are the same via stack
for {set c 0} {$c <= $fingers} {incr c 2} {
    set drain_y [expr {[drain_device $c] eq "a" ? -$stack_y : $stack_y}]
    set gate_y [expr {-$drain_y}]
    set side [expr {$gate_y > 0 ? 1 : -1}]
    set x [column $c]
    set x1 [expr {$c > 0 ? [finger [expr {$c - 1}]] - 0.145 : $x - 0.16}]
    set x2 [expr {$c < $fingers ? [finger $c] + 0.145 : $x + 0.16}]
    rect m1 $x1 [expr {$side * $strap_in}] $x2 [expr {$side * $strap_out}]
    rect via1 [expr {$x - 0.13}] [expr {$gate_y - 0.13}] [expr {$x + 0.13}] [expr {$gate_y + 0.13}]
    via2 $x $gate_y

    column_riser $c $drain_y
    via2 $x $drain_y
}

# a gate contact left free on the far side is below metal1's minimum area, so each gets a patch
for {set k 0} {$k < $fingers} {incr k} {
    set side [expr {[string index [lindex $order $k] 0] eq "a" ? -1 : 1}]
    set x [finger $k]
    rect m1 [expr {$x - 0.145}] [expr {$side * $strap_in}] [expr {$x + 0.145}] [expr {$side * ($strap_in + 0.29)}]
}

# source columns to their tails
set bus_span {}
for {set c 1} {$c < $fingers} {incr c 2} {
    set bit [source_bit $c]
    if {$bit == 0} {
        column_riser $c $stub_end
        continue
    }
    set y [dict get $bus_y $bit]
    column_riser $c $y
    via2 [column $c] $y
    dict lappend bus_span $bit [column $c]
}
dict for {bit xs} $bus_span {
    set y [dict get $bus_y $bit]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.22}] [expr {$y - $bus_w / 2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.22}] [expr {$y + $bus_w / 2}]
}

# substrate ring
set ring_x [expr {$dummy_x + $dummy_half + 0.4}]
set outer_x [expr {$ring_x + $tap_width}]
set ring_top [expr {[dict get $bus_y 3] + $bus_w / 2 + 0.4}]
set ring_bottom [expr {[dict get $bus_y 1] - $bus_w / 2 - 0.4}]
set top [expr {$ring_top + $tap_width}]
set bottom [expr {$ring_bottom - $tap_width}]
tap_strip -$outer_x $bottom $outer_x $ring_bottom
tap_strip -$outer_x $ring_top $outer_x $top
tap_strip -$outer_x $bottom -$ring_x $top
tap_strip $ring_x $bottom $outer_x $top

# dummies: gate, source and drain on the ring
set inner [expr {$dummy_x - $pitch / 2 - 0.115}]
foreach side {-1 1} {
    rect m1 [expr {$side * $ring_x}] [expr {-$half - 0.39}] [expr {$side * $inner}] [expr {$half + 0.39}]
}

# ports, in the schematic's order
set tail0_x [column [expr {$fingers / 2}]]
pin out_p 1 m3 -0.5 -$line_out 0.5 -$line_in
pin out_n 2 m3 -0.5 $line_in 0.5 $line_out
pin tail0 3 m2 [expr {$tail0_x - 0.13}] $stub_end [expr {$tail0_x + 0.13}] [expr {$stub_end + 0.2}]
foreach bit {1 2 3} {
    set y [dict get $bus_y $bit]
    set x [lindex [dict get $bus_span $bit] 0]
    pin tail$bit [expr {$bit + 3}] m3 $x [expr {$y - $bus_w / 2}] [expr {$x + 0.5}] [expr {$y + $bus_w / 2}]
}
pin vss 7 m1 -0.5 $bottom 0.5 $ring_bottom

writeall force $cell $pair_dev $dummy_dev
gds write $cell.gds
quit -noprompt
