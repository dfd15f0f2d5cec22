set cell dorq_tail_enable

# devices, as in the schematic
set logic_l 0.5
set n_w 1
set invert_p_w 1
set stack_p_w 2
set res_w 0.35
set res_l 250
set res_segments 10

# floorplan: the folded resistor on the left, three columns of an nfet under a pfet on the right.
# Column centres in um from the resistor's centre line.
set res_clear 1.5
set column_x {invert 6.5 mode 8.5 replica 10.5}
set rail_half 0.3

if {$res_segments % 2 != 0} {
    puts stderr "res_segments $res_segments: both resistor ends must come out at the bottom"
    quit -noprompt
}

file delete -force $cell.mag $cell.gds

proc device {name args} {
    box values 0 0 0 0
    return [magic::gencell_makecell sky130::$name {*}$args]
}

# gate contacts face each other between the rows: on top of the nfets and under the pfets
set nfet [device sky130_fd_pr__nfet_01v8 w $n_w l $logic_l nf 1 guard 0 botc 0]
set invert_pfet [device sky130_fd_pr__pfet_01v8 w $invert_p_w l $logic_l nf 1 guard 0 topc 0]
set stack_pfet [device sky130_fd_pr__pfet_01v8 w $stack_p_w l $logic_l nf 1 guard 0 topc 0]
set segment_l [expr {double($res_l) / $res_segments}]
set res [device sky130_fd_pr__res_high_po_0p35 w $res_w l $segment_l nx $res_segments guard 0]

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

proc place {device name x y {orient 0}} {
    getcell $device $orient child 0 0 parent $x $y
    identify $name
    return [box values]
}

proc measure {device {orient 0}} {
    getcell $device $orient child 0 0 parent 0 0
    set bbox [box values]
    delete
    return $bbox
}

proc tap {diff contact x0 y0 x1 y1} {
    rect $diff $x0 $y0 $x1 $y1
    rect li [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect $contact [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect m1 $x0 $y0 $x1 $y1
    rect mcon [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}

proc pin {name index layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $index
}

proc column {name} {
    global column_x
    dict get $column_x $name
}

# the generator's single-finger devices: source stripe left and drain stripe right, 0.395 um off centre,
# each 0.23 um of metal1. An nfet's box starts 0.13 um below its diffusion and a pfet's (its nwell)
# 0.5 um below, and the gate pad between them is 0.23 um of metal1 starting 0.16 um off the diffusion.
set stripe_off 0.395
set n_diff0 1.0
set n_diff1 [expr {$n_diff0 + $n_w}]
set n_gate1 [expr {$n_diff1 + 0.39}]
set p_diff0 3.18
set p_gate0 [expr {$p_diff0 - 0.39}]
set invert_diff1 [expr {$p_diff0 + $invert_p_w}]
set stack_diff1 [expr {$p_diff0 + $stack_p_w}]

# rows, aligned at the bottom of each diffusion
foreach name {invert mode replica} {
    place $nfet Mn$name [column $name] [expr {$n_diff0 - 0.13 - [lindex [measure $nfet] 1]}]
}
foreach name {invert mode replica} device [list $invert_pfet $stack_pfet $stack_pfet] {
    place $device Mp$name [column $name] [expr {$p_diff0 - 0.5 - [lindex [measure $device] 1]}]
}

# resistor, its two ends at the bottom beside the rows, joined bar to bar in metal1
set res_box [measure $res]
set res_pitch [expr {([lindex $res_box 2] - [lindex $res_box 0] - $res_w) / ($res_segments - 1)}]
set pad_y [expr {$segment_l / 2.0 + 1.0}]
set res_end_y 3.0
set res_y [expr {$res_end_y + $pad_y}]
place $res Rmode 0 $res_y
for {set s 0} {$s < $res_segments - 1} {incr s} {
    set xa [expr {($s - ($res_segments - 1) / 2.0) * $res_pitch - 0.125}]
    set xb [expr {$xa + $res_pitch + 0.25}]
    if {$s % 2} {set yc $res_end_y} else {set yc [expr {$res_y + $pad_y}]}
    rect m1 $xa [expr {$yc - 0.9}] $xb [expr {$yc + 0.9}]
}
set res_span [expr {($res_segments - 1) * $res_pitch}]
set rvss_x [expr {-$res_span / 2.0}]
set rmode_x [expr {$res_span / 2.0}]
set res_right [expr {[lindex $res_box 2]}]

# rails: a substrate tap under the nfets, an nwell tap over the pfets
set left [expr {[column invert] - 1.0}]
set right [expr {[column replica] + 1.0}]
set vdd_y [expr {$stack_diff1 + 0.72}]
tap psd psc $left [expr {-$rail_half}] $right $rail_half
rect m1 [expr {$rvss_x - 0.125}] [expr {-$rail_half}] $left $rail_half
rect nwell [expr {$left + 0.1}] [expr {$p_diff0 - 0.5}] [expr {$right - 0.1}] [expr {$vdd_y + $rail_half + 0.4}]
tap nsd nsc [expr {$left + 0.3}] [expr {$vdd_y - $rail_half}] [expr {$right - 0.3}] [expr {$vdd_y + $rail_half}]

# sources onto the rails
foreach name {invert mode replica} {
    set x [expr {[column $name] - $stripe_off}]
    rect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] [expr {$n_diff0 + 0.1}]
}
foreach name {invert mode} top [list $invert_diff1 $stack_diff1] {
    set x [expr {[column $name] - $stripe_off}]
    rect m1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] $vdd_y
}
rect m1 [expr {$rvss_x - 0.125}] 0 [expr {$rvss_x + 0.125}] $res_end_y

# gate straps, one a column, between the nfet's gate pad and the pfet's
foreach name {invert mode replica} {
    set x [column $name]
    rect m1 [expr {$x - 0.23}] [expr {$n_gate1 - 0.23}] [expr {$x + 0.23}] [expr {$p_gate0 + 0.23}]
}

# mode: the resistor's free right end to the inverter's gates
set mode_y [expr {($n_gate1 + $p_gate0) / 2.0}]
rect m1 [expr {$rmode_x - 0.125}] [expr {$mode_y - 0.1}] [column invert] [expr {$mode_y + 0.1}]

# mode_b: the inverter's drains up a metal2 column and over to the middle gate strap
set x [expr {[column invert] + $stripe_off}]
set n_mid [expr {($n_diff0 + $n_diff1) / 2.0}]
set p_mid [expr {($p_diff0 + $invert_diff1) / 2.0}]
via1 $x $n_mid
via1 $x $p_mid
rect m2 [expr {$x - 0.16}] [expr {$n_mid - 0.16}] [expr {$x + 0.16}] [expr {$p_mid + 0.16}]
via1 [column mode] $mode_y
rect m2 [expr {$x - 0.16}] [expr {$mode_y - 0.16}] [column mode] [expr {$mode_y + 0.16}]

# pull_up: the stack's two pfets drain to source in metal1
set stack_mid [expr {($p_diff0 + $stack_diff1) / 2.0}]
rect m1 [expr {[column mode] + $stripe_off}] [expr {$stack_mid - 0.15}] \
    [expr {[column replica] - $stripe_off}] [expr {$stack_mid + 0.15}]

# enable: both nfet drains and the stack's output on metal2
set x [expr {[column replica] + $stripe_off}]
via1 [expr {[column mode] + $stripe_off}] $n_mid
via1 $x $n_mid
via1 $x [expr {$stack_mid + 0.5}]
rect m2 [expr {[column mode] + $stripe_off - 0.16}] [expr {$n_mid - 0.16}] [expr {$x + 0.16}] [expr {$n_mid + 0.16}]
rect m2 [expr {$x - 0.16}] [expr {$n_mid - 0.16}] [expr {$x + 0.16}] [expr {$stack_mid + 0.66}]

# ports, in the schematic's order
pin mode 1 m1 [expr {$rmode_x + 1.0}] $mode_y
pin replica_en 2 m1 [column replica] $mode_y
pin enable 3 m2 $x [expr {$stack_mid + 0.3}]
pin vdd 4 m1 [expr {$left + 0.5}] $vdd_y
pin vss 5 m1 [expr {$left + 0.5}] 0

writeall force $cell {*}[cellname list children $cell]
gds write $cell
quit -noprompt
