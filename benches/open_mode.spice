* tail currents at q 15 with the mode and replica_en pins left open

.param bank=0 qcode=15 mode=1 replica_en=1 iref_scale=1
.param codes_from_zero=0 code_at=1n
.include drivers.spice

Vbench vdd_bench 0 {vdd}
Vsupply vdd 0 {vdd}
Vtank tank 0 {vdd}
Vreplica_tank replica_tank 0 {vdd}

* the driven mode and replica_en nodes are left unused, so the IP's pins float
Xbias iref bias_p bias_n dac_ref vdd 0 dorq_bias
Xenable mode_open replica_en_open tail_enable vdd 0 dorq_tail_enable
Xdac tail0 tail1 tail2 tail3 dac_ref q0 q1 q2 q3 tail_enable vdd 0 dorq_tail_dac
Xpair tank tank tail0 tail1 tail2 tail3 0 dorq_cross_pair
Xreplica_dac replica_tail0 replica_tail1 replica_tail2 replica_tail3 dac_ref q0 q1 q2 q3 replica_en_open vdd 0 dorq_tail_dac
Xreplica_pair replica_tank replica_tank replica_tail0 replica_tail1 replica_tail2 replica_tail3 0 dorq_cross_pair
Rgate_p bias_p 0 1g
Rgate_n bias_n 0 1g

.control
tran 10p 20n
* printed once for the main tail and once for the replica's, both held to the same bound
meas tran pair_current avg i(vtank) from=10n to=20n
let open_mode_tail_ua = -pair_current * 1e6
print open_mode_tail_ua
meas tran replica_current avg i(vreplica_tank) from=10n to=20n
let open_mode_tail_ua = -replica_current * 1e6
print open_mode_tail_ua
.endc
