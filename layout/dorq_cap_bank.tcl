# a value set before this script is kept, so dorq_replica_bank can source it at its own sizes
proc default {name value} {
    upvar #0 $name var
    if {![info exists var]} {set var $value}
}

# fixed tank capacitor, re-sized to centre the band
default fix_w 20.0
default fix_l 10.6

# unit slice
default unit_w 8.8
default unit_l 8.8
default sw_w 5
default sw_nf 9
default sw_l 0.15
default bits {1 2 4 8}

# mos capacitors, inverters, bias resistors
default mcap_w 5
default mcap_nf 38
default mcap_l 0.5
default inv_wp 1
default inv_wn 0.5
default inv_l 0.15
default res_w 0.35
default res_l 50

# diffusion pitch the device generator uses at each gate length
set sw_pitch 0.48
set mcap_pitch 0.79

# floorplan, rows and the first column placed from the device sizes
set cap_space 1.2
set pitch [expr {$unit_w + $cap_space}]
set mim_gap 3.9
set x_first [expr {$mcap_nf * $mcap_pitch / 2.0 + 2.39 + $unit_w / 2.0}]
set res_row [expr {$mim_gap + $unit_l + 3.3}]
set res_step 2.0
set track_y [expr {$res_row + 8.2}]
set track_step 0.9
set inv_n [expr {$res_row + 13.4}]
set inv_p [expr {$res_row + 16.7}]
set a_tap 1.5

default cell dorq_cap_bank
file delete -force $cell.mag $cell.gds

proc device {name args} {
    box values 0 0 0 0
    return [magic::gencell_makecell sky130::$name {*}$args]
}

set unit_mim [device sky130_fd_pr__cap_mim_m3_1 w $unit_w l $unit_l]
set fix_mim [device sky130_fd_pr__cap_mim_m3_1 w $fix_w l $fix_l]
set switch [device sky130_fd_pr__nfet_01v8 w $sw_w l $sw_l nf $sw_nf viagb 100]
set mcap [device sky130_fd_pr__nfet_01v8 w $mcap_w l $mcap_l nf $mcap_nf viagb 100]
set inv_n_dev [device sky130_fd_pr__nfet_01v8 w $inv_wn l $inv_l nf 1 viagb 100]
set inv_p_dev [device sky130_fd_pr__pfet_01v8 w $inv_wp l $inv_l nf 1 viagt 100]
set res [device sky130_fd_pr__res_high_po_0p35 w $res_w l $res_l guard 0]

load $cell -silent
units microns

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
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

proc place {cell orient x y} {
    getcell $cell $orient child 0 0 parent $x $y
}

proc column_x {c} {
    global x_first pitch
    return [expr {$x_first + $c * $pitch}]
}

# the generator centres a mim's plate 0.73 um off its origin, towards its west side
set mim_shift 0.73
set unit_yc [expr {$mim_gap + $unit_l / 2.0}]
set plate_in [expr {$mim_gap - 0.2}]
set plate_out [expr {$mim_gap + $unit_l + 1.66}]
set sw_half [expr {$sw_w / 2.0}]
set gate_y [expr {$sw_half + 0.275}]
set ring_y [expr {$sw_half + 0.785}]

# unit columns, bit by bit
set column 0
set first_column {}
foreach n $bits {
    lappend first_column $column
    incr column $n
}
set columns $column
set x_last [column_x [expr {$columns - 1}]]
set xf [expr {$x_last + $unit_w / 2.0 + $cap_space}]

for {set c 0} {$c < $columns} {incr c} {
    set xc [column_x $c]
    place $unit_mim 270 $xc [expr {$unit_yc + $mim_shift}]
    place $unit_mim 90 $xc [expr {-$unit_yc - $mim_shift}]
    place $switch 0 $xc 0

    # gates joined in poly at both ends, fingers alternate their contacts
    set px [expr {($sw_nf - 1) * $sw_pitch / 2.0 + 0.165}]
    rect poly [expr {$xc - $px}] [expr {$sw_half + 0.08}] [expr {$xc + $px}] [expr {$sw_half + 0.44}]
    rect poly [expr {$xc - $px}] [expr {-$sw_half - 0.44}] [expr {$xc + $px}] [expr {-$sw_half - 0.08}]

    # the bottom contacts are joined in poly too, the strap only gives their pads area
    rect m1 [expr {$xc - $px + 0.1}] [expr {-$gate_y - 0.225}] [expr {$xc + $px - 0.1}] [expr {-$gate_y + 0.115}]

    # drains to the a bar, sources to the b bar
    set bx [expr {$sw_nf * $sw_pitch / 2.0 + 0.16}]
    rect m2 [expr {$xc - $bx}] 1.0 [expr {$xc + $bx}] 1.5
    rect m2 [expr {$xc - $bx}] -1.5 [expr {$xc + $bx}] -1.0
    for {set i 0} {$i <= $sw_nf} {incr i} {
        set xs [expr {$xc + ($i - $sw_nf / 2.0) * $sw_pitch}]
        if {$i % 2 == 0} {via1 $xs 1.25} else {via1 $xs -1.25}
    }

    # switch nodes up and down to the top plates
    via2 $xc 1.25
    via3 $xc 1.25
    rect m4 [expr {$xc - 0.3}] 1.0 [expr {$xc + 0.3}] [expr {$mim_gap + 0.6}]
    via2 $xc -1.25
    via3 $xc -1.25
    rect m4 [expr {$xc - 0.3}] [expr {-$mim_gap - 0.6}] [expr {$xc + 0.3}] -1.0
}

# top plates of one bit
foreach n $bits first $first_column {
    for {set c $first} {$c < $first + $n - 1} {incr c} {
        set x0 [expr {[column_x $c] + $unit_w / 2.0 - 0.4}]
        set x1 [expr {[column_x [expr {$c + 1}]] - $unit_w / 2.0 + 0.4}]
        rect m4 $x0 [expr {$unit_yc - 0.5}] $x1 [expr {$unit_yc + 0.5}]
        rect m4 $x0 [expr {-$unit_yc - 0.5}] $x1 [expr {-$unit_yc + 0.5}]
    }
}

# switch gates of one bit, in metal1 across the contacts on the top side
foreach n $bits first $first_column {
    set xi [expr {[column_x $first] + $pitch / 2.0}]
    set x0 [expr {[column_x $first] - 2.2}]
    set x1 [expr {max([column_x [expr {$first + $n - 1}]] + 2.2, $xi + 0.3)}]
    rect m1 $x0 [expr {$gate_y - 0.115}] $x1 [expr {$gate_y + 0.225}]
}

# mos capacitors at the west end
set mcap_half [expr {$mcap_nf * $mcap_pitch / 2.0}]
set mcap_x 0
foreach side {1 -1} orient {0 180} {
    set yc [expr {$side * $unit_yc}]
    place $mcap $orient $mcap_x $yc
    set pads [expr {$yc + $side * ($mcap_w / 2.0 + 0.275)}]
    set strap [expr {$pads + $side * 0.0925}]
    set edge [expr {$pads + $side * 0.3}]
    rect m1 [expr {$mcap_x - $mcap_half}] [expr {min($pads - $side * 0.115, $edge)}] [expr {$mcap_x + $mcap_half}] [expr {max($pads - $side * 0.115, $edge)}]
    rect m3 [expr {$mcap_x - $mcap_half}] [expr {$strap - 0.45}] [column_x 0] [expr {$strap + 0.45}]
    for {set x [expr {$mcap_x - $mcap_half + 0.5}]} {$x < $mcap_x + $mcap_half} {set x [expr {$x + 3.0}]} {
        via1 $x $strap
        via2 $x $strap
    }
    rect m2 [expr {$mcap_x - $mcap_half}] [expr {$yc - 0.16}] [expr {$mcap_x + $mcap_half}] [expr {$yc + 0.16}]
    for {set i 0} {$i <= $mcap_nf} {incr i} {
        via1 [expr {$mcap_x + ($i - $mcap_nf / 2.0) * $mcap_pitch}] $yc
    }
    set ring_x [expr {$mcap_half + 0.56}]
    rect li [expr {$mcap_x - $ring_x}] [expr {$yc - 0.085}] [expr {$mcap_x - $mcap_half + 0.085}] [expr {$yc + 0.085}]
    rect li [expr {$mcap_x + $mcap_half - 0.085}] [expr {$yc - 0.085}] [expr {$mcap_x + $ring_x}] [expr {$yc + 0.085}]
}

# bottom plates
rect m3 [expr {[column_x 0] - $unit_w / 2.0 - 0.2}] $plate_in $xf $plate_out
rect m3 [expr {[column_x 0] - $unit_w / 2.0 - 0.2}] [expr {-$plate_out}] $xf [expr {-$plate_in}]

# fixed capacitors, top plate on the far tank node
set fix_x [expr {$xf + $fix_w / 2.0 + $mim_shift}]
set fix_y [expr {$mim_gap + $fix_l / 2.0}]
place $fix_mim 0 $fix_x $fix_y
place $fix_mim 0 $fix_x [expr {-$fix_y}]
set tongue_n [expr {$xf + 2.0}]
set tongue_p [expr {$xf + 5.0}]
rect m3 [expr {$tongue_n - 0.5}] [expr {-$plate_in - 0.1}] [expr {$tongue_n + 0.5}] 2.3
via3 $tongue_n 1.9
rect m4 [expr {$tongue_n - 0.5}] 1.6 [expr {$tongue_n + 0.5}] [expr {$mim_gap + 0.6}]
rect m3 [expr {$tongue_p - 0.5}] -2.3 [expr {$tongue_p + 0.5}] [expr {$plate_in + 0.1}]
via3 $tongue_p -1.9
rect m4 [expr {$tongue_p - 0.5}] [expr {-$mim_gap - 0.6}] [expr {$tongue_p + 0.5}] -1.6

# tank straps
set strap_in [expr {$mim_gap + $unit_l + 0.45}]
set strap_out [expr {$strap_in + 2.0}]
set strap_x0 [expr {$mcap_x - $mcap_half}]
rect m4 $strap_x0 $strap_in [expr {$xf - 0.5}] $strap_out
rect m4 $strap_x0 [expr {-$strap_out}] [expr {$xf - 0.5}] [expr {-$strap_in}]

# bias resistors, inverters and their wiring
set res_span [expr {$res_l / 2.0 + 1.0}]
set res_east 0
set bit 0
foreach n $bits first $first_column {
    set xa [expr {[column_x $first] + $a_tap}]
    set yr [expr {$res_row + $bit * $res_step}]
    set xb [expr {$xa + 2.0 * $res_span}]
    set res_east [expr {max($res_east, $xb)}]
    set xi [expr {[column_x $first] + $pitch / 2.0}]
    set yt [expr {$track_y + $bit * $track_step}]

    foreach side {1 -1} {
        place $res 90 [expr {$xa + $res_span}] [expr {$side * $yr}]
        via1 $xa [expr {$side * $yr}]
        via1 $xb [expr {$side * $yr}]
        rect m2 [expr {$xa - 0.15}] [expr {min($side * 1.0, $side * $yr)}] [expr {$xa + 0.15}] [expr {max($side * 1.0, $side * $yr)}]
    }
    rect m2 [expr {$xb - 0.15}] [expr {-$yr}] [expr {$xb + 0.15}] $yt

    place $inv_n_dev 0 $xi $inv_n
    place $inv_p_dev 0 $xi $inv_p
    set ng [expr {$inv_n + $inv_wn / 2.0 + 0.275}]
    set pg [expr {$inv_p - $inv_wp / 2.0 - 0.32}]
    rect m1 [expr {$xi - 0.145}] $ng [expr {$xi + 0.145}] $pg
    set ym [expr {($ng + $pg) / 2.0}]
    via1 $xi $ym
    via1 $xi [expr {$gate_y + 0.055}]
    rect m2 [expr {$xi - 0.15}] $gate_y [expr {$xi + 0.15}] $ym

    # pads of the unused gate contacts, widened for metal1 area
    rect m1 [expr {$xi - 0.2}] [expr {$inv_n - $inv_wn / 2.0 - 0.45}] [expr {$xi + 0.2}] [expr {$inv_n - $inv_wn / 2.0 - 0.16}]
    rect m1 [expr {$xi - 0.2}] [expr {$inv_p + $inv_wp / 2.0 + 0.205}] [expr {$xi + 0.2}] [expr {$inv_p + $inv_wp / 2.0 + 0.495}]

    # drains joined east of the pair, sources tied to their rings in local interconnect
    rect m1 [expr {$xi + 0.105}] [expr {$inv_n - 0.12}] [expr {$xi + 0.9}] [expr {$inv_n + 0.15}]
    rect m1 [expr {$xi + 0.105}] [expr {$inv_p - 0.12}] [expr {$xi + 0.9}] [expr {$inv_p + 0.15}]
    rect m1 [expr {$xi + 0.6}] [expr {$inv_n - 0.12}] [expr {$xi + 0.9}] [expr {$inv_p + 0.15}]
    rect li [expr {$xi - 0.72}] [expr {$inv_n - 0.085}] [expr {$xi - 0.29}] [expr {$inv_n + 0.085}]
    rect li [expr {$xi - 0.72}] [expr {$inv_p - 0.085}] [expr {$xi - 0.29}] [expr {$inv_p + 0.085}]
    via1 [expr {$xi + 0.75}] $inv_n
    rect m2 [expr {$xi + 0.6}] $yt [expr {$xi + 0.9}] $inv_n
    via1 [expr {$xi + 0.75}] $yt
    via1 $xb $yt
    rect m1 [expr {$xi + 0.6}] [expr {$yt - 0.2}] [expr {$xb + 0.2}] [expr {$yt + 0.2}]
    incr bit
}
set inv_first [expr {[column_x 0] + $pitch / 2.0}]
set inv_last [expr {[column_x [lindex $first_column end]] + $pitch / 2.0}]
set vss_inv [expr {$inv_n - $inv_wn / 2.0 - 0.9}]
set vdd_y [expr {$inv_p + $inv_wp / 2.0 + 0.92}]
rect m1 [expr {$inv_first - 1.5}] [expr {$vdd_y - 0.05}] [expr {$inv_last + 1.5}] [expr {$vdd_y + 0.5}]

# substrate ring
set ring_x0 [expr {$mcap_x - $mcap_half - 1.9}]
set ring_x1 [expr {max($xf + $fix_w + 2.7, $res_east + 2.8)}]
set ring_y1 [expr {max($vdd_y + 1.8, $mim_gap + $fix_l + 1.5)}]
set ring_y0 [expr {-max($res_row + ([llength $bits] - 1) * $res_step + 1.6, $mim_gap + $fix_l + 1.5)}]
proc ring_side {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect li [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect m1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect psc [expr {$x0 + 0.23}] [expr {$y0 + 0.23}] [expr {$x1 - 0.23}] [expr {$y1 - 0.23}]
    rect mcon [expr {$x0 + 0.23}] [expr {$y0 + 0.23}] [expr {$x1 - 0.23}] [expr {$y1 - 0.23}]
}
ring_side $ring_x0 $ring_y0 [expr {$ring_x0 + 0.8}] $ring_y1
ring_side [expr {$ring_x1 - 0.8}] $ring_y0 $ring_x1 $ring_y1
ring_side $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + 0.8}]
ring_side $ring_x0 [expr {$ring_y1 - 0.8}] $ring_x1 $ring_y1

# vss rails to the ring: switch row, inverter row, mos capacitor rings
rect m1 [expr {$ring_x0 + 0.1}] [expr {-$ring_y - 0.115}] [expr {$ring_x1 - 0.1}] [expr {-$ring_y + 0.115}]
rect m1 [expr {$ring_x0 + 0.1}] [expr {$vss_inv - 0.25}] [expr {$ring_x1 - 0.1}] [expr {$vss_inv + 0.25}]
set mcap_ring [expr {$unit_yc - $mcap_w / 2.0 - 0.785}]
rect m1 [expr {$ring_x0 + 0.1}] [expr {$mcap_ring - 0.115}] [expr {$mcap_x - $mcap_half}] [expr {$mcap_ring + 0.115}]
rect m1 [expr {$ring_x0 + 0.1}] [expr {-$mcap_ring - 0.115}] [expr {$mcap_x - $mcap_half}] [expr {-$mcap_ring + 0.115}]

# ports
proc pin {name layer x y index} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $index
}
set strap_mid [expr {($strap_in + $strap_out) / 2.0}]
pin out_p m4 [column_x 0] $strap_mid 1
pin out_n m4 [column_x 0] [expr {-$strap_mid}] 2
set bit 0
foreach first $first_column {
    pin bank$bit m2 [expr {[column_x $first] + $pitch / 2.0}] [expr {$res_row - 1.0}] [expr {$bit + 3}]
    incr bit
}
pin vdd m1 $inv_first [expr {$vdd_y + 0.2}] 7
pin vss m1 [expr {$ring_x0 + 0.4}] 0 8

writeall force $cell {*}[cellname list children $cell]
gds write $cell
quit -noprompt
