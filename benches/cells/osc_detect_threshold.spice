* oscillation detector, threshold at 2.4 GHz, delays and supply current

.param freq=2.4g noise_rms=1.5m

Vsupply vdd 0 {vdd}
Vcell vdd vdd_cell 0

* dac reference diode as in dorq_bias, fed with the ptat iref
Bref vdd dac_ref I=50u*(temper+273.15)/300.15
XMref dac_ref dac_ref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=5 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

Ven en 0 pwl(0 0 40.05n 0 41.05n {vdd})

* swing in volts peak differential: quiet with noise, slow ramp up, ramp down, then a 50 mV burst
Vamp amp 0 pwl(0 0 300n 0 300.1n 12m 1300n 42m 1800n 12m 1800.1n 0 1850n 0 1850.1n 50m 1950n 50m 1950.1n 0)
Vgate gate 0 pwl(0 0 100n 0 100.1n 1 300n 1 300.1n 0)

* seeded gaussian noise, held for 100 ps a value. Its start is offset from the other breakpoints,
* because ngspice stops with a timestep too small where the two coincide.
Vnoise noise 0 dc 0 trrandom(2 100p 37p {noise_rms})

* tank nodes at vdd from a 100 ohm differential source
Bp src_p 0 V={vdd} + 0.5 * (v(amp) * sin(2 * pi * freq * time) + v(gate) * v(noise))
Bn src_n 0 V={vdd} - 0.5 * (v(amp) * sin(2 * pi * freq * time) + v(gate) * v(noise))
Rp src_p in_p 50
Rn src_n in_n 50

Xdut in_p in_n dac_ref en flag vdd_cell 0 dorq_osc_detect
Cflag flag 0 20f

.control
set num_threads=1
tran 20p 2080n 0 20p
let half = vdd / 2

meas tran i_off avg i(vcell) from=20n to=40n
meas tran i_on avg i(vcell) from=250n to=300n
meas tran quiet_flag_max max v(flag) from=42n to=300n

meas tran t_up when v(flag)=half rise=1 from=300n
meas tran t_down when v(flag)=half fall=1 from=1300n
meas tran amp_up find v(amp) at=t_up
meas tran amp_down find v(amp) at=t_down

meas tran t_rise when v(flag)=half rise=1 from=1850n
meas tran t_fall when v(flag)=half fall=1 from=1950n
meas tran flag_high_v avg v(flag) from=1930n to=1950n
meas tran flag_low_v avg v(flag) from=1830n to=1850n

* rising edges of the flag over the whole run: one on the ramp and one in the burst, more is chatter
let above = v(flag) gt half
let count = length(above)
let edges = above[1, count - 1] - above[0, count - 2]
let flag_rises = mean(edges gt 0) * (count - 1)

let threshold_mv = 1000 * amp_up
let falling_mv = 1000 * amp_down
let rise_ns = 1e9 * (t_rise - 1850n)
let fall_ns = 1e9 * (t_fall - 1950n)
let current_on_ua = 1e6 * i_on
let current_off_na = 1e9 * i_off
print threshold_mv falling_mv rise_ns fall_ns current_on_ua current_off_na quiet_flag_max flag_high_v flag_low_v flag_rises
.endc
.end
