set cell dorq_input_pair

# sizes
set l 0.15
set input_w 5
set input_nf 50
set casc_w 5
set casc_nf 16

set gate_strap 0.5
set out_strap 1.4
set tap_width 0.6

file delete -force $cell.mag
load $cell

# devices, drawn before the units change because the generator expects internal units
# the cascode's column metal covers the lower half of its even columns and the upper half
# of its odd ones, which halves the coupling of out_p and out_n to the cascode node
box values 0 0 0 0
set input_dev [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $input_w l $l nf $input_nf guard 0]
set casc_dev [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $casc_w l $l nf $casc_nf guard 0 viadrn +50 viasrc -50]

units microns
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# a rectangle in one half, u measured outward from the centre line
proc half_rect {side layer u1 y1 u2 y2} {
    rect $layer [expr {$side * $u1}] $y1 [expr {$side * $u2}] $y2
}

# via1 on a finger column, with the metal1 patch that its enclosure needs
proc column_via {side u y1 y2} {
    half_rect $side m1 [expr {$u - 0.13}] [expr {$y1 - 0.03}] [expr {$u + 0.13}] [expr {$y2 + 0.03}]
    half_rect $side via1 [expr {$u - 0.13}] $y1 [expr {$u + 0.13}] $y2
}

# gate straps above and below a device, joined by bars at its ends
proc gate_ring {side u y span half} {
    global gate_strap
    set inner [expr {$span + 0.415}]
    set outer [expr {$span + 0.915}]
    set pad_in [expr {$half + 0.16}]
    set pad_out [expr {$pad_in + $gate_strap}]
    half_rect $side m1 [expr {$u - $outer}] [expr {$y + $pad_in}] [expr {$u + $outer}] [expr {$y + $pad_out}]
    half_rect $side m1 [expr {$u - $outer}] [expr {$y - $pad_in}] [expr {$u + $outer}] [expr {$y - $pad_out}]
    half_rect $side m1 [expr {$u - $outer}] [expr {$y - $pad_out}] [expr {$u - $inner}] [expr {$y + $pad_out}]
    half_rect $side m1 [expr {$u + $inner}] [expr {$y - $pad_out}] [expr {$u + $outer}] [expr {$y + $pad_out}]
}

proc tap_strip {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# the finger pitch follows from the input device's width, whose outer column
# centres lie 0.145 um inside the diffusion edge
getcell $input_dev child 0 0 parent 0 0
set bbox [box values]
delete
set pitch [expr {([lindex $bbox 2] - [lindex $bbox 0] - 0.29) / $input_nf}]
set input_span [expr {$input_nf / 2.0 * $pitch}]
set casc_span [expr {$casc_nf / 2.0 * $pitch}]

# the input diffusion stays 1 um clear of the centre line for the tap column there
set centre_u [expr {$input_span + 1.2}]
set input_half [expr {$input_w / 2.0}]
set casc_half [expr {$casc_w / 2.0}]
set casc_y [expr {$input_half + $casc_half + 2.0}]
set casc_low [expr {$casc_y - $casc_half}]
set casc_high [expr {$casc_y + $casc_half}]

foreach side {-1 1} suffix {P N} {
    set u $centre_u

    # input device below, cascode above, the n half mirrored
    getcell $input_dev child 0 0 parent [expr {$side * $u}] 0
    identify M1$suffix
    if {$side > 0} {sideways}
    getcell $casc_dev child 0 0 parent [expr {$side * $u}] $casc_y
    identify M2$suffix
    if {$side > 0} {sideways}

    gate_ring $side $u 0 $input_span $input_half
    gate_ring $side $u $casc_y $casc_span $casc_half

    # input source strap on the outer columns, drain strap on the inner ones
    half_rect $side m2 [expr {$u - $input_span - 0.2}] [expr {-$input_half + 0.1}] [expr {$u + $input_span + 0.2}] -0.2
    half_rect $side m2 [expr {$u - $input_span - 0.2}] 0.2 [expr {$u + $input_span + 0.2}] [expr {$input_half - 0.1}]
    for {set k 0} {$k <= $input_nf} {incr k} {
        set column [expr {$u + ($k - $input_nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            column_via $side $column [expr {-$input_half + 0.2}] -0.3
        } else {
            column_via $side $column 0.3 [expr {$input_half - 0.2}]
        }
    }

    # cascode node: input drain strap up to the cascode source strap
    half_rect $side m2 [expr {$u - $casc_span - 0.2}] 0.2 [expr {$u + $casc_span + 0.2}] [expr {$casc_y - 0.2}]

    # cascode drain on a short strap over its inner columns
    set out_span [expr {$casc_span - $pitch}]
    half_rect $side m2 [expr {$u - $out_span - 0.2}] [expr {$casc_high - 0.1 - $out_strap}] [expr {$u + $out_span + 0.2}] [expr {$casc_high - 0.1}]
    for {set k 0} {$k <= $casc_nf} {incr k} {
        set column [expr {$u + ($k - $casc_nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            column_via $side $column [expr {$casc_low + 0.2}] [expr {$casc_y - 0.3}]
        } else {
            column_via $side $column [expr {$casc_high - $out_strap}] [expr {$casc_high - 0.2}]
        }
    }
}

# cascode gates joined across the centre line
set vdd_low [expr {$casc_high + 0.16}]
set vdd_high [expr {$vdd_low + $gate_strap}]
set join_u [expr {$centre_u - $casc_span - 0.415}]
rect m1 -$join_u $vdd_low $join_u $vdd_high

# substrate ring, with a tap column on the centre line
set ring_u [expr {$centre_u + $input_span + 1.315}]
set ring_bottom [expr {-$input_half - 0.16 - $gate_strap - 0.4}]
set ring_top [expr {$vdd_high + 0.4}]
set outer_u [expr {$ring_u + $tap_width}]
set outer_bottom [expr {$ring_bottom - $tap_width}]
set outer_top [expr {$ring_top + $tap_width}]
tap_strip -$outer_u $outer_bottom $outer_u $ring_bottom
tap_strip -$outer_u $ring_top $outer_u $outer_top
tap_strip -$outer_u $outer_bottom -$ring_u $outer_top
tap_strip $ring_u $outer_bottom $outer_u $outer_top
tap_strip [expr {-$tap_width / 2}] $outer_bottom [expr {$tap_width / 2}] $outer_top

# ring metal
rect m1 -$outer_u $outer_bottom $outer_u $ring_bottom
rect m1 -$outer_u $ring_top $outer_u $outer_top
rect m1 -$outer_u $outer_bottom -$ring_u $outer_top
rect m1 $ring_u $outer_bottom $outer_u $outer_top
foreach {x1 y1 x2 y2} [list -$outer_u $outer_bottom $outer_u $ring_bottom \
        -$outer_u $ring_top $outer_u $outer_top \
        -$outer_u $ring_bottom -$ring_u $ring_top \
        $ring_u $ring_bottom $outer_u $ring_top] {
    rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# ports, in the schematic's order
set gate_in [expr {$centre_u + $input_span + 0.415}]
set gate_out [expr {$centre_u + $input_span + 0.915}]
set src_low [expr {-$input_half + 0.5}]
set out_low [expr {$casc_high - $out_strap + 0.1}]
set out_high [expr {$casc_high - 0.3}]
pin gate_p m1 -$gate_out -1 -$gate_in 1
pin gate_n m1 $gate_in -1 $gate_out 1
pin src_p m2 [expr {-$centre_u - 1}] $src_low [expr {-$centre_u + 1}] -0.6
pin src_n m2 [expr {$centre_u - 1}] $src_low [expr {$centre_u + 1}] -0.6
pin out_p m2 [expr {-$centre_u - 1}] $out_low [expr {-$centre_u + 1}] $out_high
pin out_n m2 [expr {$centre_u - 1}] $out_low [expr {$centre_u + 1}] $out_high
pin vdd m1 -1 $vdd_low 1 $vdd_high
pin vss m1 -1 $outer_bottom 1 $ring_bottom

writeall force $cell $input_dev $casc_dev
gds write $cell.gds
quit -noprompt
