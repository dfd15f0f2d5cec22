set cell dorq_bias

# devices, as in the schematic
set mirror_l 1
set mirror_finger 2
set ref_nf 5
set share_nf 8
set pdiode_nf 11
set psource_nf 10
set replica_l 0.15
set replica_finger 5
set replica_nf 2
set ref_res_w 0.69
set ref_res_l 4
set feed_w 0.35
set feed_l 23
set cap_side 25
set psource_finger 3.1
set sink_finger 1
set sink_nf 5
set casc_finger 3.2
set shift_res_l 19.3

# floorplan
# the pfet row sits high enough for its nwell and gate strap to clear the replica's top gate strap
set diff_gap 0.27
# the replica's gate straps meet in a metal1 link between it and its right dummy
set link_gap 0.5
set p_row_y 6.6
set res_clear 1.5
set cap_clear 1.34

file delete -force $cell.mag $cell.gds

proc device {name args} {
    box values 0 0 0 0
    return [magic::gencell_makecell sky130::$name {*}$args]
}

proc nfet {w l nf} {device sky130_fd_pr__nfet_01v8 w $w l $l nf $nf guard 0}
proc pfet {w l nf} {device sky130_fd_pr__pfet_01v8 w $w l $l nf $nf guard 0}

set ref_dev [nfet $mirror_finger $mirror_l $ref_nf]
set share_dev [nfet $mirror_finger $mirror_l $share_nf]
set n_dummy [nfet $mirror_finger $mirror_l 1]
set pdiode_dev [pfet $mirror_finger $mirror_l $pdiode_nf]
set psource_dev [pfet $psource_finger $mirror_l $psource_nf]
set p_dummy [pfet $mirror_finger $mirror_l 1]
set psource_dummy [pfet $psource_finger $mirror_l 1]
set sink_dev [nfet $sink_finger $mirror_l $sink_nf]
set replica_dev [nfet $replica_finger $replica_l $replica_nf]
set replica_dummy [nfet $replica_finger $replica_l 1]
set casc_dev [nfet $casc_finger $replica_l 1]
set ref_res [device sky130_fd_pr__res_high_po_0p69 w $ref_res_w l $ref_res_l guard 0]
set feeds [device sky130_fd_pr__res_high_po_0p35 w $feed_w l $feed_l nx 4 guard 0]
set shift_res [device sky130_fd_pr__res_high_po_0p35 w $feed_w l $shift_res_l guard 0]
set cap [device sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side]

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

# via1 on a stripe, with the metal1 patch that its enclosure needs
proc stripe_via {x y0 y1} {
    rect m1 [expr {$x - 0.13}] [expr {$y0 - 0.03}] [expr {$x + 0.13}] [expr {$y1 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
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

# the outer stripe centres lie 0.145 um inside the diffusion, so an nfet's width gives the pitch;
# the pfets share the nfets' pitch at the same length (their cell box also holds the nwell)
proc stripe_pitch {device nf} {
    set bbox [measure $device]
    expr {([lindex $bbox 2] - [lindex $bbox 0] - 0.29) / $nf}
}
set mirror_pitch [stripe_pitch $ref_dev $ref_nf]
set replica_pitch [stripe_pitch $replica_dev $replica_nf]
set casc_pitch [stripe_pitch $casc_dev 1]

# devices left to right from x, diffusions diff_gap apart; returns the next free x
proc row {x y devices} {
    global diff_gap placed
    foreach {name device nf pitch} $devices {
        set half [expr {$nf * $pitch / 2.0 + 0.145}]
        set x [expr {$x + $half}]
        place $device $name $x $y
        set placed($name) [list $x $nf $pitch]
        set x [expr {$x + $half + $diff_gap}]
    }
    return $x
}

proc stripe {name k} {
    global placed
    lassign $placed($name) x nf pitch
    expr {$x + ($k - $nf / 2.0) * $pitch}
}

proc finger {name k} {
    global placed
    lassign $placed($name) x nf pitch
    expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}
}

# vias on the source stripes (even) and the drain stripes (odd), each over its own span
proc stripe_vias {name source drain} {
    global placed
    set nf [lindex $placed($name) 1]
    for {set k 0} {$k <= $nf} {incr k} {
        stripe_via [stripe $name $k] {*}[expr {$k % 2 ? $drain : $source}]
    }
}

# a dummy under one metal1 block, gate, source and drain together, down to the strap at via_y
proc tie_dummy {name y half via_y} {
    set x0 [expr {[stripe $name 0] - 0.115}]
    set x1 [expr {[stripe $name 1] + 0.115}]
    rect m1 $x0 [expr {$y - $half - 0.44}] $x1 [expr {$y + $half + 0.44}]
    pad via1 [expr {($x0 + $x1) / 2.0}] $via_y 0.26
}

# rows: the reference diode, its mirrors and the shift sink, then the m1 replica and its cascode,
# and the pfet mirror above in one nwell. The shift sink is aligned at the top with the mirror to share
# its gate strap, and every other device is aligned at the bottom.
set n_half [expr {$mirror_finger / 2.0}]
set sink_y [expr {$n_half - $sink_finger / 2.0}]
set replica_half [expr {$replica_finger / 2.0}]
set replica_y [expr {$replica_half - $n_half}]
set replica_top [expr {$replica_y + $replica_half}]
set casc_y [expr {$casc_finger / 2.0 - $n_half}]
set x [row 0 0 [list MDN0 $n_dummy 1 $mirror_pitch Mref $ref_dev $ref_nf $mirror_pitch \
    Mshare $share_dev $share_nf $mirror_pitch]]
set x [row $x $sink_y [list Mshift $sink_dev $sink_nf $mirror_pitch]]
set x [row $x 0 [list MDN1 $n_dummy 1 $mirror_pitch]]
set x [row $x $replica_y [list MDR0 $replica_dummy 1 $replica_pitch \
    Mreplica $replica_dev $replica_nf $replica_pitch]]
set x [row [expr {$x - $diff_gap + $link_gap}] $replica_y [list MDR1 $replica_dummy 1 $replica_pitch]]
set n_end [row $x $casc_y [list Mcasc $casc_dev 1 $casc_pitch]]
set n_end [expr {$n_end - $diff_gap}]
set p_source_y [expr {$p_row_y - $n_half + $psource_finger / 2.0}]
set p_top [expr {$p_source_y + $psource_finger / 2.0}]
set x [row 0 $p_row_y [list MDP0 $p_dummy 1 $mirror_pitch Mpdiode $pdiode_dev $pdiode_nf $mirror_pitch]]
set p_end [row $x $p_source_y [list Mpsource $psource_dev $psource_nf $mirror_pitch \
    MDP1 $psource_dummy 1 $mirror_pitch]]
set p_end [expr {$p_end - $diff_gap}]

# rails: substrate taps under the nfets, nwell taps over the pfets
set vss_y0 [expr {-$n_half - 1.3}]
set vss_y1 [expr {-$n_half - 0.7}]
set vdd_y0 [expr {$p_top + 0.7}]
set vdd_y1 [expr {$p_top + 1.3}]
tap psd psc 0 $vss_y0 $n_end $vss_y1
rect nwell -0.4 [expr {$p_row_y - $n_half - 0.5}] [expr {$p_end + 0.4}] [expr {$vdd_y1 + 0.4}]
tap nsd nsc 0 $vdd_y0 $p_end $vdd_y1

# sources on metal2 straps that run onto the rails
rect m2 0 $vss_y0 $n_end -0.2
rect via1 0.2 [expr {-$n_half - 1.13}] [expr {$n_end - 0.2}] [expr {-$n_half - 0.87}]
rect m2 0 [expr {$p_row_y + 0.2}] $p_end $vdd_y1
rect via1 0.2 [expr {$vdd_y0 + 0.17}] [expr {$p_end - 0.2}] [expr {$vdd_y1 - 0.17}]

foreach name {Mref Mshare} {
    stripe_vias $name {-0.8 -0.3} {0.3 0.8}
}
set p_drain_vias [list [expr {$p_row_y - 0.8}] [expr {$p_row_y - 0.3}]]
stripe_vias Mpdiode [list [expr {$p_row_y + 0.3}] [expr {$p_row_y + 0.8}]] $p_drain_vias
stripe_vias Mpsource [list [expr {$p_row_y + 0.3}] [expr {$p_top - 0.2}]] $p_drain_vias
foreach name {MDN0 MDN1} {
    tie_dummy $name 0 $n_half -0.55
}
foreach name {MDR0 MDR1} {
    tie_dummy $name $replica_y $replica_half -0.55
}
tie_dummy MDP0 $p_row_y $n_half [expr {$p_row_y + 0.55}]
tie_dummy MDP1 $p_source_y [expr {$psource_finger / 2.0}] [expr {$p_row_y + 0.55}]

# gate straps: iref above the nfet mirror and the shift sink, share below the pfet mirror
set strap_in 0.16
set strap_out 0.56
rect m1 [expr {[stripe Mref 0] + 0.165}] [expr {$n_half + $strap_in}] \
    [expr {[stripe Mshift $sink_nf] - 0.165}] [expr {$n_half + $strap_out}]
rect m1 [expr {[stripe Mpdiode 0] + 0.165}] [expr {$p_row_y - $n_half - $strap_out}] \
    [expr {[stripe Mpsource $psource_nf] - 0.165}] [expr {$p_row_y - $n_half - $strap_in}]

# drain straps
proc drain_strap {name y0 y1} {
    global placed
    set nf [lindex $placed($name) 1]
    set last [expr {$nf % 2 ? $nf : $nf - 1}]
    rect m2 [expr {[stripe $name 1] - 0.2}] $y0 [expr {[stripe $name $last] + 0.2}] $y1
}
set n_drain0 0.2
set n_drain1 [expr {$n_half - 0.1}]
set p_drain0 [expr {$p_row_y - $n_half + 0.1}]
set p_drain1 [expr {$p_row_y - 0.2}]
drain_strap Mref $n_drain0 $n_drain1
drain_strap Mshare $n_drain0 $n_drain1
drain_strap Mpdiode $p_drain0 $p_drain1
drain_strap Mpsource $p_drain0 $p_drain1

# reference diode: drain up to its gate strap
set x [finger Mref [expr {$ref_nf / 2}]]
rect m2 [expr {$x - 0.2}] $n_drain0 [expr {$x + 0.2}] [expr {$n_half + $strap_out}]
pad via1 $x [expr {$n_half + 0.36}] 0.26

# share: mirror drain up to the pfet diode's drain, through the pfet gate strap
set x [stripe Mshare 3]
rect m2 [expr {$x - 0.2}] $n_drain0 [expr {$x + 0.2}] $p_drain1
pad via1 $x [expr {$p_row_y - $n_half - 0.36}] 0.26

# shift sink: each source drops onto the substrate strap below the finger, the drains join above the sources
set sink_bottom [expr {$sink_y - $sink_finger / 2.0}]
stripe_vias Mshift [list [expr {$sink_bottom + 0.08}] [expr {$sink_bottom + 0.34}]] \
    [list [expr {$sink_bottom + 0.58}] [expr {$sink_bottom + 0.84}]]
for {set k 0} {$k <= $sink_nf} {incr k 2} {
    set x [stripe Mshift $k]
    rect m2 [expr {$x - 0.16}] -0.2 [expr {$x + 0.16}] [expr {$sink_bottom + 0.37}]
}
set sink_drain_y0 [expr {$sink_bottom + 0.55}]
set sink_drain_y1 [expr {$sink_bottom + 1.1}]
drain_strap Mshift $sink_drain_y0 $sink_drain_y1

# m1 replica: sources down to the strap, drain over to the cascode.
# At L 0.15 the generator puts the gate contacts of alternate fingers at the top and the bottom,
# so both sides are strapped and joined by a link beside the right source.
foreach k {0 2} {
    stripe_via [stripe Mreplica $k] -0.8 -0.3
}
set gate0 [expr {[finger Mreplica 0] - 0.145}]
set gate1 [expr {[finger Mreplica 1] + 0.145}]
set replica_bottom [expr {$replica_y - $replica_half}]
set link_x [expr {([stripe Mreplica $replica_nf] + [stripe MDR1 0]) / 2.0}]
rect m1 $gate0 [expr {$replica_top + $strap_in}] [expr {$link_x + 0.1}] [expr {$replica_top + $strap_out}]
rect m1 $gate0 [expr {$replica_bottom - 0.45}] [expr {$link_x + 0.1}] [expr {$replica_bottom - $strap_in}]
rect m1 [expr {$link_x - 0.1}] [expr {$replica_bottom - 0.45}] [expr {$link_x + 0.1}] [expr {$replica_top + $strap_out}]
set replica_drain_y0 0.2
set replica_drain_y1 0.9
stripe_via [stripe Mreplica 1] $replica_drain_y0 $replica_drain_y1

# cascode: source to the replica's drain, drain up to the pfet source's drain, gate to the nwell tap
set casc_bottom [expr {$casc_y - $casc_finger / 2.0}]
set casc_top [expr {$casc_y + $casc_finger / 2.0}]
stripe_via [stripe Mcasc 0] $replica_drain_y0 $replica_drain_y1
rect m2 [expr {[stripe Mreplica 1] - 0.16}] [expr {$replica_drain_y0 - 0.03}] \
    [expr {[stripe Mcasc 0] + 0.16}] [expr {$replica_drain_y1 + 0.03}]
set x [stripe Mcasc 1]
set casc_drain_y0 [expr {$replica_drain_y1 + 0.4}]
stripe_via $x $casc_drain_y0 [expr {$casc_top - 0.2}]
rect m2 [expr {$x - 0.16}] [expr {$casc_drain_y0 - 0.03}] [expr {$x + 0.16}] $p_drain1
rect m2 [stripe Mpsource [expr {$psource_nf - 1}]] $p_drain0 [expr {$x + 0.16}] $p_drain1
set vdd_x [expr {$n_end + 0.6}]
set x [finger Mcasc 0]
rect m1 [expr {$x - 0.145}] [expr {$casc_top + $strap_in}] [expr {$vdd_x + 0.1}] [expr {$casc_top + 0.39}]
rect m1 [expr {$x - 0.2}] [expr {$casc_bottom - 0.45}] [expr {$x + 0.2}] [expr {$casc_bottom - $strap_in}]
rect m1 [expr {$vdd_x - 0.1}] [expr {$casc_top + $strap_in}] [expr {$vdd_x + 0.1}] $vdd_y1
rect m1 [expr {$p_end - 0.2}] $vdd_y0 [expr {$vdd_x + 0.1}] $vdd_y1

# dac reference resistor at the left edge, its lower end on the diode's drain strap
set ref_pad [expr {$ref_res_l / 2.0 + 1.0}]
set ref_x [expr {-0.4 - $res_clear - $ref_res_w / 2.0}]
set iref_y [expr {($n_drain0 + $n_drain1) / 2.0}]
set dac_ref_y [expr {$iref_y + 2 * $ref_pad}]
place $ref_res Rref $ref_x [expr {$iref_y + $ref_pad}]
via1 $ref_x $iref_y
rect m2 [expr {$ref_x - 0.2}] $n_drain0 [stripe Mref 1] $n_drain1
via1 $ref_x $dac_ref_y
set edge_x [expr {$ref_x - 1.0}]
rect m2 $edge_x [expr {$dac_ref_y - 0.2}] [expr {$ref_x + 0.16}] [expr {$dac_ref_y + 0.2}]

# gate-line capacitor above the rows, turned so that its bottom plate contact faces the left edge.
# Its bottom plate's metal3 runs 0.2 um beyond the plate, and its top contact ends 0.2 um inside it.
set cap_box [measure $cap 180]
set cap_x [expr {$edge_x - [lindex $cap_box 0]}]
set cap_y [expr {$vdd_y1 + 0.6 - [lindex $cap_box 1]}]
lassign [place $cap Cgate $cap_x $cap_y 180] plate_x0 plate_y0 plate_x1 plate_y1
set capm_x1 [expr {$plate_x1 - 0.2}]
set capm_y0 [expr {$plate_y0 + 0.2}]

# bottom plate down to the substrate rail on a metal3 trunk
set trunk_x [stripe Mshare [expr {$share_nf / 2}]]
rect m3 [expr {$trunk_x - 0.5}] $vss_y0 [expr {$trunk_x + 0.5}] [expr {$plate_y0 + 0.1}]
via_field via2 [expr {$trunk_x - 0.5}] $vss_y0 [expr {$trunk_x + 0.5}] -0.2

# gate line on metal3, clear of the capacitor, from the shift sink's drain strap past the replica's
# gate strap up to the feeds
set line_x [expr {$capm_x1 + $cap_clear + 0.3}]
set line_y0 [expr {$sink_drain_y1 - 0.2}]
via2 $line_x $line_y0
set replica_gate_x [expr {($gate0 + $link_x) / 2.0}]
set replica_gate_y [expr {$replica_top + 0.36}]
via1 $replica_gate_x $replica_gate_y
rect m2 [expr {$line_x - 0.2}] [expr {$replica_gate_y - 0.16}] [expr {$replica_gate_x + 0.16}] \
    [expr {$replica_gate_y + 0.16}]
via2 $line_x $replica_gate_y
set tongue_y [expr {$capm_y0 + 1.0}]
rect m4 [expr {$capm_x1 - 1.5}] $tongue_y [expr {$line_x + 0.3}] [expr {$tongue_y + 2.0}]
via3 $line_x [expr {$tongue_y + 1.0}]

# gate feeds: one array of four bars with a dummy at each side. Metal1 along each dummy shorts
# its ends to vdd, so LVS drops it.
set feed_box [measure $feeds]
set feed_pitch [expr {([lindex $feed_box 2] - [lindex $feed_box 0] - $feed_w) / 3.0}]
set feed_pad [expr {$feed_l / 2.0 + 1.0}]
set feed_x [expr {$line_x + 1.0 + 1.5 * $feed_pitch}]
set feed_y [expr {$vdd_y1 + $res_clear - [lindex $feed_box 1]}]
place $feeds Rfeeds $feed_x $feed_y
set feed_low [expr {$feed_y - $feed_pad}]
set feed_high [expr {$feed_y + $feed_pad}]
foreach bar {0 3} {
    set x [expr {$feed_x + ($bar - 1.5) * $feed_pitch}]
    rect m1 [expr {$x - 0.16}] $vdd_y0 [expr {$x + 0.16}] [expr {$feed_high + 1.05}]
}
set bias_x {}
foreach bar {1 2} {
    set x [expr {$feed_x + ($bar - 1.5) * $feed_pitch}]
    via1 $x $feed_low
    via1 $x $feed_high
    rect m2 [expr {$x - 0.16}] $feed_high [expr {$x + 0.16}] [expr {$feed_high + 1.0}]
    lappend bias_x $x
}

# level shift beside the feeds: its lower end on the feeds' bar, its upper end down to the pfet
# source's drain on metal3
set shift_box [measure $shift_res]
set shift_pad [expr {$shift_res_l / 2.0 + 1.0}]
set shift_x [expr {$feed_x + [lindex $feed_box 2] + $res_clear - [lindex $shift_box 0]}]
set shift_high [expr {$feed_low + 2 * $shift_pad}]
place $shift_res Rshift $shift_x [expr {$feed_low + $shift_pad}]
via1 $shift_x $feed_low
via1 $shift_x $shift_high
rect m2 [expr {$shift_x - 0.16}] [expr {$shift_high - 0.7}] [expr {$shift_x + 0.16}] $shift_high
via2 $shift_x [expr {$shift_high - 0.5}]
set top_y [expr {($p_drain0 + $p_drain1) / 2.0}]
via2 $shift_x $top_y
rect m3 [expr {$shift_x - 0.3}] $top_y [expr {$shift_x + 0.3}] [expr {$shift_high - 0.5}]

rect m2 [expr {$line_x - 0.3}] [expr {$feed_low - 0.2}] [expr {$shift_x + 0.16}] [expr {$feed_low + 0.2}]
via2 $line_x $feed_low
rect m3 [expr {$line_x - 0.3}] $line_y0 [expr {$line_x + 0.3}] [expr {max($feed_low, $tongue_y + 1.0)}]

# ports, in the schematic's order
pin iref 1 m2 [expr {$ref_x + 0.6}] $iref_y
pin bias_p 2 m2 [lindex $bias_x 0] [expr {$feed_high + 0.8}]
pin bias_n 3 m2 [lindex $bias_x 1] [expr {$feed_high + 0.8}]
pin dac_ref 4 m2 [expr {$edge_x + 0.2}] $dac_ref_y
pin vdd 5 m1 0.1 [expr {($vdd_y0 + $vdd_y1) / 2.0}]
pin vss 6 m1 0.1 [expr {($vss_y0 + $vss_y1) / 2.0}]

writeall force $cell {*}[cellname list children $cell]
gds write $cell
quit -noprompt
