* tail enable levels: four input combinations and an open mode pin, into the load of the dac's mode pin

Vsupply vdd 0 {vdd}
Vsupply_open vdd_open 0 {vdd}

* 1 kohm drivers, 100 ps edges: mode and replica_en 00, 10, 11, 01, 40 ns each
Vmode mode_drive 0 pwl(0 0 40n 0 40.1n {vdd} 120n {vdd} 120.1n 0)
Vreplica replica_drive 0 pwl(0 0 80n 0 80.1n {vdd})
Rmode mode_drive mode 1k
Rreplica replica_drive replica_en 1k
Rreplica_open replica_drive replica_en_open 1k

Xdut mode replica_en enable vdd 0 dorq_tail_enable
Xopen mode_open replica_en_open enable_open vdd_open 0 dorq_tail_enable

* board leakage of about 18 nA into the open pin, which only the pull-down holds low
Rleak vdd_open mode_open 100meg

* load on each output: the dac's 250 kohm mode pull-down, the gates of its 4 x 0.15 um pass switch
* and its 1 x 0.5 um inverter, and 10 fF of wire
XRload enable 0 0 sky130_fd_pr__res_high_po W=0.35 L=250 mult=1
XMpass_gate 0 enable 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
XMinvert_gate 0 enable 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Cwire enable 0 10f
XRload_open enable_open 0 0 sky130_fd_pr__res_high_po W=0.35 L=250 mult=1
XMpass_gate_open 0 enable_open 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
XMinvert_gate_open 0 enable_open 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
Cwire_open enable_open 0 10f

.control
set num_threads=1
tran 20p 160n

* levels 5 ns before each input change
meas tran supply find v(vdd) at=35n
meas tran low_00 find v(enable) at=35n
meas tran high_10 find v(enable) at=75n
meas tran low_11 find v(enable) at=115n
meas tran low_01 find v(enable) at=155n
meas tran open_0 max v(enable_open) from=10n to=80n
meas tran open_1 max v(enable_open) from=80n to=160n
meas tran mode_open_v find v(mode_open) at=35n

* supply current with enable low and high, load current included
meas tran idle_00 avg i(vsupply) from=20n to=35n
meas tran idle_11 avg i(vsupply) from=100n to=115n
meas tran drawn_10 avg i(vsupply) from=60n to=75n
meas tran load_10 avg v(enable) from=60n to=75n

let high_min = 0.9 * supply
let low_max = 0.1 * supply
let wrong_levels = (low_00 gt low_max) + (high_10 lt high_min) + (low_11 gt low_max) + (low_01 gt low_max) + (open_0 gt low_max) + (open_1 gt low_max)
let worst_high_v = high_10
compose lows values low_00 low_11 low_01 open_0 open_1
let worst_low_v = vecmax(lows)
let supply_high_ua = -drawn_10 * 1e6
compose idles values idle_00 idle_11
let supply_low_ua = -vecmin(idles) * 1e6
print wrong_levels worst_high_v worst_low_v supply_high_ua supply_low_ua mode_open_v
.endc
.end
