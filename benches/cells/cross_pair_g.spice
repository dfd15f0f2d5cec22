* cross pair differential conductance at 2 mA tail current

Vsupply vdd 0 {vdd}
Vdrive_p out_p vdd dc 0 ac 0.5
Vdrive_n out_n vdd dc 0 ac -0.5

* each slice takes its bit's share of the 2 mA, 2^k/15 of it
Itail0 tail0 0 {2m * 1 / 15}
Itail1 tail1 0 {2m * 2 / 15}
Itail2 tail2 0 {2m * 4 / 15}
Itail3 tail3 0 {2m * 8 / 15}
Xdut out_p out_n tail0 tail1 tail2 tail3 0 dorq_cross_pair

* a negative conductance drives current into vdrive_p, so its current reads positive
.control
ac lin 1 1meg 1meg
let neg_g_ms = 1000 * real(i(vdrive_p))
print neg_g_ms
.endc
