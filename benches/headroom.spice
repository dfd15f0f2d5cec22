* tail headroom at q 15: the slices' tail node less a sink unit's saturation voltage

.include fixture.spice
.param emf_ac=0 itest_ac=0 qcode=15 mode=1

* one sink unit and its share of the bit-3 switch, biased from the amplifier's own nodes
Etail_copy tail_copy 0 xdut.tail3 0 1
Egate_copy gate_copy 0 xdut.dac_ref 0 1
Xswitch_unit tail_copy vdd_bench unit_drain 0 sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.032 nrs=0.032 sa=0 sb=0 sd=0
Xsink_unit unit_drain gate_copy 0 0 sky130_fd_pr__nfet_01v8 L=1 W=46 nf=23 ad=6.96 as=6.96 pd=54.96 ps=54.96 nrd=0.0063 nrs=0.0063 sa=0 sb=0 sd=0

.control
op
let tail_v = v(xdut.tail3)
let unit_ua = 1e6 * @m.xsink_unit.msky130_fd_pr__nfet_01v8[id]
let vdsat_v = @m.xsink_unit.msky130_fd_pr__nfet_01v8[vdsat]
let headroom_v = v(unit_drain) - vdsat_v
print tail_v unit_ua vdsat_v headroom_v
.endc
