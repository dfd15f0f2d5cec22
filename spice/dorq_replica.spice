* dorq_tank_lna replica tank and oscillation detector

* the main tank at 6/11 of its admittance, so the same negative conductance gives 11/6 of the main
* tank's r and the replica starts to oscillate where the main tank's q ratio reaches 2.2
.subckt dorq_replica rep_p rep_n dac_ref bank0 bank1 bank2 bank3 q0 q1 q2 q3 replica_en osc_flag vdd vss
+ params: q_coil=8 fpeak_coil=2.45g

* coil, centre tap on vdd
Xcoil rep_p rep_n vdd coil_replica q={q_coil} fpeak={fpeak_coil}

Xbank rep_p rep_n bank0 bank1 bank2 bank3 vdd vss dorq_replica_bank

* negative gm, the main tank's cells unchanged on the same reference line
Xcross rep_p rep_n tail0 tail1 tail2 tail3 vss dorq_cross_pair
Xdac tail0 tail1 tail2 tail3 dac_ref q0 q1 q2 q3 replica_en vdd vss dorq_tail_dac

Xdetect rep_p rep_n dac_ref replica_en osc_flag vdd vss dorq_osc_detect

* cascode drains at 6/11 of the input pair's M2 (80 um, 16 fingers), gate at vdd and off
Xcas_p rep_p vdd vdd vss sky130_fd_pr__nfet_01v8 W=43.6 L=0.15 nf=8 ad=6.33 as=7.12 pd=46.2 ps=51.9 nrd=0.0067 nrs=0.0067 sa=0 sb=0 sd=0
Xcas_n rep_n vdd vdd vss sky130_fd_pr__nfet_01v8 W=43.6 L=0.15 nf=8 ad=6.33 as=7.12 pd=46.2 ps=51.9 nrd=0.0067 nrs=0.0067 sa=0 sb=0 sd=0

* the input pair's drains load the main tank with about 110 uS differential at 2.4 GHz and tt
* (60 at ss_hot, 160 at ff_cold, rising about as f^2.6), which the off copies above lack; the
* replica takes 6/11 of it from the detector's input (34 uS at tt) and this resistor, and the
* corners' spread, a few percent of r, stays in the ratio's budget
Xdrain_loss rep_p rep_n vss sky130_fd_pr__res_high_po W=0.35 L=30 mult=1

* the detector's input, about 16 fF a side, stands for the mixer's gates at 6/11 (18.6 fF a side)

* estimated wire loads, the tank's at 6/11 and the tails' as the main ones
Cwire_rep_p rep_p vss 10.9f
Cwire_rep_n rep_n vss 10.9f
Cwire_tail0 tail0 vss 10f
Cwire_tail1 tail1 vss 10f
Cwire_tail2 tail2 vss 10f
Cwire_tail3 tail3 vss 10f
.ends dorq_replica
