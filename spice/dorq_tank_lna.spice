* dorq_tank_lna top level

.subckt dorq_tank_lna rf_p rf_n out_p out_n iref bank0 bank1 bank2 bank3 q0 q1 q2 q3 mode replica_en osc_flag vdd vss
+ params: ls=1.1n q_replica=8 fpeak_replica=2.45g

* pad estimates
Cpad_p rf_p vss 100f
Cpad_n rf_n vss 100f

* input pair, source coils off chip
Xinput rf_p rf_n source_p source_n out_p out_n vdd vss dorq_input_pair
Xsource_p source_p vss coil_two_loss l={ls} q=8
Xsource_n source_n vss coil_two_loss l={ls} q=8

* tank coil, centre tap on vdd
Xtank out_p out_n vdd coil_tank ldiff=2n k=0.6 q=8
* supply decoupling
* 30 x 30 um: 1.8 pF at the centre tap
Xdecap vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
* 25 pF of gate capacitance behind about 8 ohm puts the bond wire's resonance near 1.3 GHz
* with a Q near 1; a 1.8 pF decap alone rang at 2.3 GHz inside the band
Xdamp vdd decap_gate sky130_fd_pr__res_generic_po W=6 L=1
Xdecap_mos vss decap_gate vss vss sky130_fd_pr__nfet_01v8 W=750 L=4 nf=150 ad=108.75 as=108.75 pd=793.5 ps=793.5 nrd=0 nrs=0 sa=0 sb=0 sd=0

* tank loading
Xbank out_p out_n bank0 bank1 bank2 bank3 vdd vss dorq_cap_bank
* one tail a q bit, so every slice of the cross pair runs at the full-scale current density
Xcross out_p out_n tail0 tail1 tail2 tail3 vss dorq_cross_pair
Xdac tail0 tail1 tail2 tail3 dac_ref q0 q1 q2 q3 tail_enable vdd vss dorq_tail_dac
* main tail off while the replica runs, so the search draws about the selective mode's power
Xenable mode replica_en tail_enable vdd vss dorq_tail_enable
Xbias iref rf_p rf_n dac_ref vdd vss dorq_bias

* replica tank and detector for the power-up loop
Xreplica rep_p rep_n dac_ref bank0 bank1 bank2 bank3 q0 q1 q2 q3 replica_en osc_flag vdd vss dorq_replica
+ q_coil={q_replica} fpeak_coil={fpeak_replica}

* estimated wire loads between blocks
Cwire_out_p out_p vss 20f
Cwire_out_n out_n vss 20f
* four tail wires of the one they replace, each as long
Cwire_tail0 tail0 vss 10f
Cwire_tail1 tail1 vss 10f
Cwire_tail2 tail2 vss 10f
Cwire_tail3 tail3 vss 10f
Cwire_dac_ref dac_ref vss 15f
Cwire_dac_ref_replica dac_ref vss 15f
Cwire_enable tail_enable vss 10f
Cwire_rf_p rf_p vss 10f
Cwire_rf_n rf_n vss 10f
.ends dorq_tank_lna
