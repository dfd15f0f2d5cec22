* cross pair differential conductance at 2 mA tail current

Vsupply vdd 0 {vdd}
Vdrive_p out_p vdd dc 0 ac 0.5
Vdrive_n out_n vdd dc 0 ac -0.5
Itail tail 0 2m
Xdut out_p out_n tail 0 dorq_cross_pair

* a negative conductance drives current into vdrive_p, so its current reads positive
.control
ac lin 1 1meg 1meg
let neg_g_ms = 1000 * real(i(vdrive_p))
print neg_g_ms
.endc
