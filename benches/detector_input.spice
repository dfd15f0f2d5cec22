* detector input admittance on tank nodes held at vdd
.param iref_scale=1
Vdd vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}
Bref vdd_bench iref I={iref_scale*50u*(temper+273.15)/300.15}
Xbias iref bias_p bias_n dac_ref vdd 0 dorq_bias
Rgate_p bias_p 0 1g
Rgate_n bias_n 0 1g
Ven en 0 {vdd}
Lp in_p vdd 1u
Ln in_n vdd 1u
Xdetect in_p in_n dac_ref en flag vdd 0 dorq_osc_detect
Cflag flag 0 20f
Itest in_n in_p dc 0 ac 1
.control
ac lin 3 2.0e9 2.8e9
let y = 1 / (v(in_p) - v(in_n))
let g_us = real(y) * 1e6
let c_ff = imag(y) / (2 * pi * frequency) * 1e15
let input_g_2g0_us = g_us[0]
let input_g_2g4_us = g_us[1]
let input_g_2g8_us = g_us[2]
let input_c_2g4_ff = c_ff[1]
print input_g_2g0_us input_g_2g4_us input_g_2g8_us input_c_2g4_ff
.endc
