* input pair output admittance at its drains, gates on their bias feeds and gate coils into 50 ohm a side
.param bank=0 qcode=0 mode=0 replica_en=0 iref_scale=1 codes_from_zero=0 code_at=1n
.include drivers.spice
.include ../spice/coils.spice
Vbench vdd_bench 0 {vdd}
Vdd vdd 0 {vdd}
Xbias iref bias_p bias_n dac_ref vdd 0 dorq_bias
Xinput gate_p gate_n src_p src_n out_p out_n vdd 0 dorq_input_pair
Xsp src_p 0 coil_two_loss l=1.1n q=8
Xsn src_n 0 coil_two_loss l=1.1n q=8
* gate network: the gate coil into 50 ohm a side, the bias feed at DC
Vfp bias_p gate_p 0
Vfn bias_n gate_n 0
Xgp gate_p port_p coil_two_loss l=10n q=30
Xgn gate_n port_n coil_two_loss l=10n q=30
Cbp port_p term_p 1n
Cbn port_n term_n 1n
Rtp term_p 0 50
Rtn term_n 0 50
Lfp out_p vdd 1u
Lfn out_n vdd 1u
Itest out_n out_p dc 0 ac 1
.control
ac lin 3 2.0e9 2.8e9
let g_us = real(1 / (v(out_p) - v(out_n))) * 1e6
let output_g_2g0_us = g_us[0]
let output_g_2g4_us = g_us[1]
let output_g_2g8_us = g_us[2]
print output_g_2g0_us output_g_2g4_us output_g_2g8_us
.endc
