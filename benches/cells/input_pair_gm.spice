* input pair transconductance a half at 2 mA drain current

Vsupply vdd 0 {vdd}
Vout_p vdd out_p 0
Vout_n vdd out_n 0
Xdut gate_p gate_n 0 0 out_p out_n vdd 0 dorq_input_pair

* gate servo: the capacitor opens the loop at the test frequency
Ibias_p 0 servo_p 2m
Fsense_p servo_p 0 Vout_p 1
Rservo_p servo_p 0 100meg
Cservo_p servo_p 0 1
Bgate_p bias_p 0 v = max(0, min(v(servo_p), 1.8))
Vtest_p gate_p bias_p dc 0 ac 0.5

Ibias_n 0 servo_n 2m
Fsense_n servo_n 0 Vout_n 1
Rservo_n servo_n 0 100meg
Cservo_n servo_n 0 1
Bgate_n bias_n 0 v = max(0, min(v(servo_n), 1.8))
Vtest_n gate_n bias_n dc 0 ac -0.5

* the weaker half is the figure
.control
ac lin 1 1meg 1meg
let gm_p = real(i(vout_p)) / 0.5
let gm_n = -real(i(vout_n)) / 0.5
let gm_ms = 1000 * ((gm_p lt gm_n) * gm_p + (gm_p ge gm_n) * gm_n)
print gm_ms
.endc
