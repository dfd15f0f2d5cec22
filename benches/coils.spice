* coil models at 2.2, 2.45 and 2.8 GHz

.include ../spice/coils.spice

Xtank tank_p tank_n 0 coil_tank ldiff=2n k=0.6 q=8
Itank tank_n tank_p dc 0 ac 1
Xgate gate 0 coil_two_loss l=10n q=30
Igate 0 gate dc 0 ac 1
Xsource source 0 coil_two_loss l=1.1n q=8
Isource 0 source dc 0 ac 1

.control
foreach frequency 2.2g 2.45g 2.8g
  ac lin 1 $frequency $frequency
  let tank = v(tank_p) - v(tank_n)
  let q_tank = imag(tank) / real(tank)
  let q_gate = imag(v(gate)) / real(v(gate))
  let q_source = imag(v(source)) / real(v(source))
  print q_tank q_gate q_source
end
.endc
