* tail current at q 15 with the mode pin left open

.param bank=0 qcode=15 mode=1 iref_scale=1
.param codes_from_zero=0 code_at=1n
.include drivers.spice

Vbench vdd_bench 0 {vdd}
Vsupply vdd 0 {vdd}
Vtank tank 0 {vdd}

* the driven mode node is left unused, so the DAC's own mode pin floats
Xbias iref bias_p bias_n dac_ref vdd 0 dorq_bias
Xdac tail0 tail1 tail2 tail3 dac_ref q0 q1 q2 q3 mode_open vdd 0 dorq_tail_dac
Xpair tank tank tail0 tail1 tail2 tail3 0 dorq_cross_pair
Rgate_p bias_p 0 1g
Rgate_n bias_n 0 1g

.tran 10p 20n
.meas tran pair_current avg i(vtank) from=10n to=20n
.meas tran open_mode_tail_ua param='-pair_current*1e6'
