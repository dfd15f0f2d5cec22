set cell dorq_tail_dac

# unit order by bit, bottom to top, d for a dummy
set order {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}
set slots [concat d $order d]

# sink unit
set unit_finger 2
set unit_fingers 23
set unit_l 1

# switches, finger width per unit of the bit
set bits 4
set switch_finger 9
set switch_l 0.15

# mode logic
set res_w 0.35
set res_l 250
set res_segments 10
set invert_w 1
set pulldown_w 1
set logic_l 0.5
set pass_w 4
set pass_l 0.15
set hold_side 25

# floorplan
set slot_pitch [expr {$unit_finger + 2.0}]
set gate_line_w 0.6
set trunk_w 4.0
set switch_pitch 12.0
set tail_w 4.0
set res_end_y 10.5
set fet_y0 0.1
set track_y {mode 5.5 mode_b 6.5 sink_gate 7.5}

# sink buses left to right, widths by bit
set bus_order {3 2 1 0}
set bus_w {3 2.4 2 1.6 1 1.2 0 1.2}
set bus_gap 0.8

if {$res_segments % 2 != 0} {
    puts stderr "res_segments $res_segments: both resistor ends must come out at the bottom"
    quit -noprompt
}

file delete -force $cell.mag $cell.gds

proc device {name args} {
    box values 0 0 0 0
    return [magic::gencell_makecell sky130::$name {*}$args]
}

set unit [device sky130_fd_pr__nfet_01v8 w $unit_finger l $unit_l nf $unit_fingers guard 0]
for {set bit 0} {$bit < $bits} {incr bit} {
    set switch($bit) [device sky130_fd_pr__nfet_01v8 w $switch_finger l $switch_l nf [expr {1 << $bit}] guard 0]
}
set segment_l [expr {double($res_l) / $res_segments}]
set res [device sky130_fd_pr__res_high_po_0p35 w $res_w l $segment_l nx $res_segments guard 0]
set invert [device sky130_fd_pr__nfet_01v8 w $invert_w l $logic_l nf 1 guard 0 botc 0]
set pulldown [device sky130_fd_pr__nfet_01v8 w $pulldown_w l $logic_l nf 1 guard 0 botc 0]
set pass [device sky130_fd_pr__nfet_01v8 w $pass_w l $pass_l nf 1 guard 0 botc 0]
set hold [device sky130_fd_pr__cap_mim_m3_1 w $hold_side l $hold_side]

load $cell -silent
units microns

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc pad {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    pad m1 $x $y 0.32
    pad m2 $x $y 0.32
    pad via1 $x $y 0.26
}

proc via2 {x y} {
    pad m2 $x $y 0.40
    pad m3 $x $y 0.55
    pad via2 $x $y 0.28
}

proc via3 {x y} {
    pad m3 $x $y 0.55
    pad m4 $x $y 0.55
    pad via3 $x $y 0.32
}

# a via field inside metal that is already drawn on both sides
proc via_field {layer x0 y0 x1 y1} {
    rect $layer [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}

proc place {device name x y {orient 0}} {
    getcell $device $orient child 0 0 parent $x $y
    identify $name
    return [box values]
}

# bounding box of a device placed at the origin
proc measure {device {orient 0}} {
    getcell $device $orient child 0 0 parent 0 0
    set bbox [box values]
    delete
    return $bbox
}

proc tap {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect li [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect psc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}

proc pin {name index layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $index
}

# the outer stripe centres lie 0.145 um inside the diffusion, so the cell's width gives the pitch
proc stripe_pitch {bbox nf} {
    expr {([lindex $bbox 2] - [lindex $bbox 0] - 0.29) / $nf}
}
proc stripe {k nf pitch} {
    expr {($k - $nf / 2.0) * $pitch}
}

# the generator puts a finger's gate contacts 0.16 to 0.39 um beyond the diffusion
set strap_in 0.16
set strap_out 0.5
set strap_mid 0.33

# sink array
set count [llength $slots]
set half [expr {$unit_finger / 2.0}]
for {set i 0} {$i < $count} {incr i} {
    set bbox [place $unit Munit$i 0 [expr {$i * $slot_pitch}]]
}
set pitch [stripe_pitch $bbox $unit_fingers]
set edge [expr {[stripe $unit_fingers $unit_fingers $pitch] + 0.145}]
set first [stripe 0 $unit_fingers $pitch]
set last [stripe $unit_fingers $unit_fingers $pitch]
set gate_x1 [expr {-$edge - 1.0}]
set gate_x0 [expr {$gate_x1 - $gate_line_w}]
set gate_x [expr {($gate_x0 + $gate_x1) / 2.0}]
set trunk_x1 [expr {$gate_x0 - 1.4}]
set trunk_x0 [expr {$trunk_x1 - $trunk_w}]

set x [expr {$edge + 0.8}]
foreach bit $bus_order {
    set bus_half($bit) [expr {[dict get $bus_w $bit] / 2.0}]
    set bus_x($bit) [expr {$x + $bus_half($bit)}]
    set bus_low($bit) 1e9
    set bus_high($bit) -1e9
    set x [expr {$x + 2 * $bus_half($bit) + $bus_gap}]
}
set bus_end [expr {$x - $bus_gap}]
set tap_x [expr {$bus_end + 0.8}]

for {set i 0} {$i < $count} {incr i} {
    set y [expr {$i * $slot_pitch}]
    set bit [lindex $slots $i]
    set top_in [expr {$y + $half + $strap_in}]
    set top_out [expr {$y + $half + $strap_out}]
    set bottom_in [expr {$y - $half - $strap_in}]
    set bottom_out [expr {$y - $half - $strap_out}]
    if {$bit eq "d"} {
        # dummy: gate, drain and source on vss
        rect m1 $first $top_in $last $top_out
        rect m1 $first $bottom_out $last $bottom_in
        rect m2 $trunk_x1 $bottom_out [expr {$last + 0.16}] $top_out
        for {set k 0} {$k <= $unit_fingers} {incr k} {
            via1 [stripe $k $unit_fingers $pitch] $y
        }
        foreach k [list 0 [expr {$unit_fingers / 2}] [expr {$unit_fingers - 1}]] {
            set x [expr {[stripe $k $unit_fingers $pitch] + $pitch / 2.0}]
            via1 $x [expr {$y + $half + $strap_mid}]
            via1 $x [expr {$y - $half - $strap_mid}]
        }
        continue
    }

    # gate straps out to the gate line
    rect m1 $gate_x0 $top_in $last $top_out
    rect m1 $gate_x0 $bottom_out $last $bottom_in

    # drains on odd stripes to the bit's bus, sources on even ones to the trunk
    for {set k 0} {$k <= $unit_fingers} {incr k} {
        if {$k % 2} {
            via1 [stripe $k $unit_fingers $pitch] [expr {$y + 0.5}]
        } else {
            via1 [stripe $k $unit_fingers $pitch] [expr {$y - 0.5}]
        }
    }
    rect m2 [expr {[stripe 1 $unit_fingers $pitch] - 0.16}] [expr {$y + 0.2}] \
        [expr {$bus_x($bit) + $bus_half($bit)}] [expr {$y + 0.8}]
    rect m2 $trunk_x1 [expr {$y - 0.8}] \
        [expr {[stripe [expr {$unit_fingers - 1}] $unit_fingers $pitch] + 0.16}] [expr {$y - 0.2}]
    via2 $bus_x($bit) [expr {$y + 0.5}]
    set bus_low($bit) [expr {min($bus_low($bit), $y)}]
    set bus_high($bit) [expr {max($bus_high($bit), $y + 1.0)}]
}
set top [expr {($count - 1) * $slot_pitch}]
rect m1 $gate_x0 [expr {-$half - $strap_out}] $gate_x1 [expr {$top + $half + $strap_out}]

# substrate taps between the units, tied to the trunk and to the switches' tap
for {set j 0} {$j <= $count} {incr j} {
    set y [expr {($j - 0.5) * $slot_pitch}]
    tap [expr {-$edge - 0.2}] [expr {$y - 0.3}] [expr {$edge + 0.2}] [expr {$y + 0.3}]
    rect li [expr {$trunk_x0 + 0.4}] [expr {$y - 0.2}] [expr {$tap_x + 0.3}] [expr {$y + 0.2}]
    rect m1 [expr {$trunk_x0 + 0.4}] [expr {$y - 0.3}] [expr {$trunk_x1 - 0.4}] [expr {$y + 0.3}]
    rect mcon [expr {$trunk_x0 + 0.6}] [expr {$y - 0.1}] [expr {$trunk_x1 - 0.6}] [expr {$y + 0.1}]
    rect via1 [expr {$trunk_x0 + 0.6}] [expr {$y - 0.13}] [expr {$trunk_x1 - 0.6}] [expr {$y + 0.13}]
}
set bottom [expr {-0.5 * $slot_pitch}]
set ceiling [expr {($count - 0.5) * $slot_pitch}]
tap $tap_x [expr {$bottom - 0.3}] [expr {$tap_x + 0.6}] [expr {$ceiling + 0.3}]

# switches beside the array, sources towards the buses, drains out to a tail pad each
set sw_half [expr {$switch_finger / 2.0}]
set wide_box [measure $switch([expr {$bits - 1}])]
set wide_half [expr {([lindex $wide_box 2] - [lindex $wide_box 0]) / 2.0}]
set switch_x [expr {$tap_x + 1.1 + $wide_half}]
set tail_x0 [expr {$switch_x + $wide_half + 1.0}]
set tail_x1 [expr {$tail_x0 + $tail_w}]
set stack_x [expr {$tap_x + 0.3}]
set centre [expr {$top / 2.0}]
for {set bit 0} {$bit < $bits} {incr bit} {
    set nf [expr {1 << $bit}]
    set y [expr {$centre + ($bit - ($bits - 1) / 2.0) * $switch_pitch - 0.5}]
    set bbox [place $switch($bit) Mswitch$bit $switch_x $y]
    set sp [stripe_pitch $bbox $nf]

    # poly bars join the gates at both ends, as the contacts alternate top and bottom
    set px [expr {($nf - 1) * $sp / 2.0 + 0.165}]
    rect poly [expr {$switch_x - $px}] [expr {$y + $sw_half + 0.08}] [expr {$switch_x + $px}] [expr {$y + $sw_half + 0.44}]
    rect poly [expr {$switch_x - $px}] [expr {$y - $sw_half - 0.44}] [expr {$switch_x + $px}] [expr {$y - $sw_half - 0.08}]
    rect m1 [expr {$switch_x - $px}] [expr {$y + $sw_half + $strap_in}] [expr {$switch_x + $px}] [expr {$y + $sw_half + $strap_out}]
    rect m1 [expr {$switch_x - $px}] [expr {$y - $sw_half - $strap_out}] [expr {$switch_x + $px}] [expr {$y - $sw_half - $strap_in}]
    set gate_pin($bit) [list $switch_x [expr {$y + $sw_half + $strap_mid}]]

    # via columns, sources in the upper half and drains in the lower
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$switch_x + [stripe $k $nf $sp]}]
        if {$k % 2} {
            set y0 [expr {$y - $sw_half + 0.5}]
            set y1 [expr {$y - 1.0}]
        } else {
            set y0 [expr {$y + 1.0}]
            set y1 [expr {$y + $sw_half - 0.5}]
        }
        rect m1 [expr {$x - 0.16}] [expr {$y0 - 0.16}] [expr {$x + 0.16}] [expr {$y1 + 0.16}]
        rect m2 [expr {$x - 0.16}] [expr {$y0 - 0.16}] [expr {$x + 0.16}] [expr {$y1 + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y0 - 0.13}] [expr {$x + 0.13}] [expr {$y1 + 0.13}]
    }
    set right [expr {$switch_x + [stripe $nf $nf $sp] + 0.16}]
    set left [expr {$switch_x + [stripe 0 $nf $sp] - 0.16}]
    set source0 [expr {$y + 0.7}]
    set source1 [expr {$y + $sw_half - 0.2}]
    set drain0 [expr {$y - $sw_half + 0.2}]
    set drain1 [expr {$y - 0.7}]
    rect m2 [expr {$stack_x - 0.8}] $source0 $right $source1
    rect m2 $left $drain0 $tail_x1 $drain1
    via_field via2 $tail_x0 $drain0 $tail_x1 $drain1
    rect m3 $tail_x0 $drain0 $tail_x1 $drain1
    set tail_pin($bit) [list [expr {($tail_x0 + $tail_x1) / 2.0}] [expr {($drain0 + $drain1) / 2.0}]]

    # source up to metal4 and across the other buses to its own, between the units' drain vias
    set jump0 [expr {$source1 - 2.0}]
    set jump1 $source1
    set bus0 [expr {$bus_x($bit) - $bus_half($bit)}]
    set bus1 [expr {$bus_x($bit) + $bus_half($bit)}]
    rect m3 [expr {$stack_x - 0.6}] $source0 [expr {$stack_x + 0.6}] $jump1
    via_field via2 [expr {$stack_x - 0.6}] $source0 [expr {$stack_x + 0.6}] [expr {$jump0 - 0.2}]
    via_field via3 [expr {$stack_x - 0.6}] $jump0 [expr {$stack_x + 0.6}] $jump1
    via_field via3 $bus0 $jump0 $bus1 $jump1
    rect m4 $bus0 $jump0 [expr {$stack_x + 0.6}] $jump1
    set bus_low($bit) [expr {min($bus_low($bit), $jump0)}]
    set bus_high($bit) [expr {max($bus_high($bit), $jump1)}]
}
foreach bit $bus_order {
    rect m3 [expr {$bus_x($bit) - $bus_half($bit)}] $bus_low($bit) [expr {$bus_x($bit) + $bus_half($bit)}] $bus_high($bit)
}

# vss trunk, from the logic's rail to the top tap row
set rail_y $bottom
rect m2 $trunk_x0 [expr {$rail_y - 0.4}] $trunk_x1 [expr {$ceiling + 0.4}]

# hold capacitor turned so that its bottom plate contact faces away from the gate line
set hold_box [measure $hold 180]
set hold_x [expr {$trunk_x0 - 1.5 - [lindex $hold_box 2]}]
set hold_y [expr {$ceiling + 0.3 - [lindex $hold_box 3]}]
set hold_box [place $hold Cgate $hold_x $hold_y 180]
lassign $hold_box hold_x0 hold_y0 hold_x1 hold_y1
rect m3 [expr {$hold_x1 - 0.2}] [expr {$hold_y0 + 1.7}] [expr {$trunk_x1 - 0.4}] [expr {$hold_y0 + 5.7}]
via_field via2 $trunk_x0 [expr {$hold_y0 + 1.7}] $trunk_x1 [expr {$hold_y0 + 5.7}]

# top plate over to the gate line along a tap row, where no source strap crosses
set row_y [expr {(round(($hold_y + 0.5 * $slot_pitch) / $slot_pitch) - 0.5) * $slot_pitch}]
via1 $gate_x [expr {$row_y - 1.4}]
rect m2 [expr {$gate_x - 0.2}] [expr {$row_y - 1.56}] [expr {$gate_x + 0.2}] [expr {$row_y - 0.2}]
via2 $gate_x [expr {$row_y - 0.4}]
rect m3 [expr {$gate_x - 0.275}] [expr {$row_y - 0.675}] [expr {$gate_x + 0.275}] [expr {$row_y + 0.875}]
via3 $gate_x [expr {$row_y + 0.6}]
rect m4 [expr {$hold_x1 - 2.0}] [expr {$row_y + 0.1}] [expr {$gate_x + 0.3}] [expr {$row_y + 1.1}]

# mode logic below the capacitor, resistors folded with both ends at the bottom
set res_box [measure $res]
set res_pitch [expr {([lindex $res_box 2] - [lindex $res_box 0] - $res_w) / ($res_segments - 1)}]
set res_span [expr {($res_segments - 1) * $res_pitch}]
set pad_y [expr {$segment_l / 2.0 + 1.0}]
set res_y [expr {$res_end_y + $pad_y}]
set pass_x [expr {$trunk_x0 - 3.9}]
set rinvert_x [expr {$pass_x - 7.0}]
set rmode_x [expr {$rinvert_x - 11.5}]
place $res Rmode $rmode_x $res_y
place $res Rinvert $rinvert_x $res_y
foreach x [list $rmode_x $rinvert_x] {
    for {set s 0} {$s < $res_segments - 1} {incr s} {
        set xa [expr {$x + ($s - ($res_segments - 1) / 2.0) * $res_pitch - 0.125}]
        set xb [expr {$xa + $res_pitch + 0.25}]
        if {$s % 2} {set yc $res_end_y} else {set yc [expr {$res_y + $pad_y}]}
        rect m1 $xa [expr {$yc - 0.9}] $xb [expr {$yc + 0.9}]
    }
}
set rmode_a [expr {$rmode_x - $res_span / 2.0}]
set rmode_b [expr {$rmode_x + $res_span / 2.0}]
set rinvert_a [expr {$rinvert_x - $res_span / 2.0}]
set rinvert_b [expr {$rinvert_x + $res_span / 2.0}]

set invert_x [expr {$rmode_b + 1.3}]
set pulldown_x [expr {$rinvert_x + 1.5}]
foreach name {Minvert Mpulldown Mpass} device [list $invert $pulldown $pass] \
        x [list $invert_x $pulldown_x $pass_x] w [list $invert_w $pulldown_w $pass_w] {
    set fet_box($name) [place $device $name $x [expr {$fet_y0 + $w / 2.0}]]
}

# with no bottom contact the cell's box runs from 0.13 um below the diffusion
# to 0.44 um above it, and the gate contact is centred 0.275 um above it
set logic_pitch [stripe_pitch $fet_box(Minvert) 1]
set pass_pitch [stripe_pitch $fet_box(Mpass) 1]
foreach name {Minvert Mpulldown Mpass} {
    set diff_y0($name) [expr {[lindex $fet_box($name) 1] + 0.13}]
    set gate_y($name) [expr {[lindex $fet_box($name) 3] - 0.165}]
}

proc track {net} {
    global track_y
    dict get $track_y $net
}

# a gate contact led out sideways to a via and up to its track
proc gate_up {x_pad y_pad x_via net} {
    rect m1 $x_via [expr {$y_pad - 0.115}] $x_pad [expr {$y_pad + 0.115}]
    via1 $x_via $y_pad
    rect m2 [expr {$x_via - 0.16}] $y_pad [expr {$x_via + 0.16}] [track $net]
    via2 $x_via [track $net]
}

# a stripe or resistor end up or down to its track
proc drop {x y net} {
    via1 $x $y
    rect m2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [track $net]
    via2 $x [track $net]
}

# a source stripe down to the rail
proc to_rail {x y} {
    global rail_y
    rect m1 [expr {$x - 0.115}] [expr {$rail_y + 0.3}] [expr {$x + 0.115}] [expr {$y + 0.1}]
}

# inverter: gate on mode, drain on mode_b
gate_up $invert_x $gate_y(Minvert) $rmode_b mode
drop $rmode_b $res_end_y mode
drop [expr {$invert_x + $logic_pitch / 2.0}] [expr {$diff_y0(Minvert) + $invert_w / 2.0}] mode_b
to_rail [expr {$invert_x - $logic_pitch / 2.0}] $diff_y0(Minvert)

# pulldown: gate on mode_b, drain on sink_gate
gate_up $pulldown_x $gate_y(Mpulldown) [expr {$pulldown_x - 1.1}] mode_b
drop $rinvert_b $res_end_y mode_b
drop [expr {$pulldown_x + $logic_pitch / 2.0}] [expr {$diff_y0(Mpulldown) + $pulldown_w / 2.0}] sink_gate
to_rail [expr {$pulldown_x - $logic_pitch / 2.0}] $diff_y0(Mpulldown)

# pass gate: gate on mode, source on sink_gate, drain out to dac_ref
gate_up $pass_x $gate_y(Mpass) [expr {$pass_x - 1.0}] mode
drop [expr {$pass_x - $pass_pitch / 2.0}] [expr {$diff_y0(Mpass) + $pass_w - 0.8}] sink_gate
set dac_ref_x [expr {$pass_x + $pass_pitch / 2.0}]
set dac_ref_y [expr {$diff_y0(Mpass) + 0.8}]
via1 $dac_ref_x $dac_ref_y
rect m2 [expr {$dac_ref_x - 0.16}] [expr {$dac_ref_y - 0.4}] [expr {$dac_ref_x + 1.4}] [expr {$dac_ref_y + 0.4}]

# tracks
set mode_x0 [expr {$rmode_b - 0.3}]
set hold_drop [expr {$pass_x + 1.2}]
rect m3 $mode_x0 [expr {[track mode] - 0.25}] [expr {$pass_x - 0.7}] [expr {[track mode] + 0.25}]
rect m3 $invert_x [expr {[track mode_b] - 0.25}] [expr {$rinvert_b + 0.3}] [expr {[track mode_b] + 0.25}]
rect m3 $pulldown_x [expr {[track sink_gate] - 0.25}] [expr {$hold_drop + 0.3}] [expr {[track sink_gate] + 0.25}]

# sink_gate up to the capacitor's top plate
via3 $hold_drop [track sink_gate]
rect m4 [expr {$hold_drop - 0.3}] [expr {[track sink_gate] - 0.3}] [expr {$hold_drop + 0.3}] [expr {$hold_y0 + 2.2}]

# vss: the lower resistor end and the sources on a tapped rail into the trunk
set rail_x0 [expr {$rmode_a - 1.0}]
via1 $rmode_a $res_end_y
rect m2 [expr {$rmode_a - 0.16}] $rail_y [expr {$rmode_a + 0.16}] $res_end_y
via1 $rmode_a $rail_y
tap $rail_x0 [expr {$rail_y - 0.3}] [expr {$trunk_x0 - 0.6}] [expr {$rail_y + 0.3}]
rect m1 $rail_x0 [expr {$rail_y - 0.3}] [expr {$trunk_x1 - 0.4}] [expr {$rail_y + 0.3}]
rect mcon [expr {$rail_x0 + 0.2}] [expr {$rail_y - 0.1}] [expr {$trunk_x0 - 0.8}] [expr {$rail_y + 0.1}]

# vdd at the upper resistor's free end
via1 $rinvert_a $res_end_y

# ports, in the schematic's order
for {set bit 0} {$bit < $bits} {incr bit} {
    pin tail$bit [expr {$bit + 1}] m3 {*}$tail_pin($bit)
}
pin dac_ref [expr {$bits + 1}] m2 [expr {$dac_ref_x + 0.8}] $dac_ref_y
for {set bit 0} {$bit < $bits} {incr bit} {
    pin q$bit [expr {$bits + $bit + 2}] m1 {*}$gate_pin($bit)
}
pin mode [expr {2 * $bits + 2}] m3 [expr {$mode_x0 + 0.4}] [track mode]
pin vdd [expr {2 * $bits + 3}] m2 $rinvert_a $res_end_y
pin vss [expr {2 * $bits + 4}] m2 [expr {($trunk_x0 + $trunk_x1) / 2.0}] [expr {$top / 2.0}]

writeall force $cell {*}[cellname list children $cell]
gds write $cell
quit -noprompt
