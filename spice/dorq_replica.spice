* dorq_tank_lna replica tank and oscillation detector

* the main tank at 6/11 of its admittance, so the same negative conductance gives 11/6 of the main
* tank's r and the replica starts to oscillate where the main tank's q ratio reaches 2.2
.subckt dorq_replica rep_p rep_n dac_ref bank0 bank1 bank2 bank3 q0 q1 q2 q3 replica_en osc_flag vdd vss
+ params: q_coil=8 fpeak_coil=2.45g mixer_dummy_w=12.3

* coil, centre tap on vdd
Xcoil rep_p rep_n vdd coil_replica q={q_coil} fpeak={fpeak_coil}

Xbank rep_p rep_n bank0 bank1 bank2 bank3 vdd vss dorq_replica_bank

* negative gm, the main tank's cells unchanged on the same reference line
Xcross rep_p rep_n tail0 tail1 tail2 tail3 vss dorq_cross_pair
Xdac tail0 tail1 tail2 tail3 dac_ref q0 q1 q2 q3 replica_en vdd vss dorq_tail_dac

Xdetect rep_p rep_n dac_ref replica_en osc_flag vdd vss dorq_osc_detect

* cascode drains at 6/11 of the input pair's M2 (80 um, 16 fingers), gate at vdd and off
Xcas_p rep_p vdd vdd vss sky130_fd_pr__nfet_01v8 W=43.6 L=0.15 nf=8 ad=6.32 as=7.90 pd=49.0 ps=61.3 nrd=0.0067 nrs=0.0067 sa=0 sb=0 sd=0
Xcas_n rep_n vdd vdd vss sky130_fd_pr__nfet_01v8 W=43.6 L=0.15 nf=8 ad=6.32 as=7.90 pd=49.0 ps=61.3 nrd=0.0067 nrs=0.0067 sa=0 sb=0 sd=0

* the input pair's drains load the main tank with about 110 uS differential at 2.4 GHz and tt
* (60 at ss_hot, 160 at ff_cold, rising about as f^2.6), which the off copies above lack;
* about 6/11 of the typical loss is put back here, and the corners' spread stays in the ratio's budget
Xcascode_loss rep_p rep_n vss sky130_fd_pr__res_high_po W=1 L=40 mult=1

* mixer gates at 6/11, less the detector's input
* channel to vss, so a gate sees the inverted channel where the mixer's sees a saturated one
Xmix_p vss rep_p vss vss sky130_fd_pr__nfet_01v8 W={mixer_dummy_w} L=0.15 nf=2 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
Xmix_n vss rep_n vss vss sky130_fd_pr__nfet_01v8 W={mixer_dummy_w} L=0.15 nf=2 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0

* estimated wire loads, the tank's at 6/11 and the tails' as the main ones
Cwire_rep_p rep_p vss 10.9f
Cwire_rep_n rep_n vss 10.9f
Cwire_tail0 tail0 vss 10f
Cwire_tail1 tail1 vss 10f
Cwire_tail2 tail2 vss 10f
Cwire_tail3 tail3 vss 10f
.ends dorq_replica
