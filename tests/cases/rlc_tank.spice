parallel RLC tanks for the resonance test
* both tanks ring at 1 / (2 pi sqrt(2n * 2.2p)) = 2.3994 GHz
* Q = R sqrt(C / L) is 7.960 with 240 ohm and 19.900 with 600 ohm
* the kick into the Q = 20 tank rings down with tau = 2 R C = 2.64 ns

iq8  0 tank_q8  dc 0 ac 1
r8   tank_q8 0 240
l8   tank_q8 0 2n
c8   tank_q8 0 2.2p

iq20 0 tank_q20 dc 0 ac 1
r20  tank_q20 0 600
l20  tank_q20 0 2n
c20  tank_q20 0 2.2p
ikick 0 tank_q20 dc 0 pulse(0 1m 0.2n 10p 10p 20p)

.control
set num_threads=1
ac lin 1401 1.8g 3.2g
write rlc_tank.raw v(tank_q8) v(tank_q20)
set filetype=ascii
write rlc_tank_ascii.raw v(tank_q8) v(tank_q20)
set filetype=binary
tran 1p 8n
write rlc_tank_tran.raw v(tank_q20)
set filetype=ascii
write rlc_tank_tran_ascii.raw v(tank_q20)
.endc

.end
