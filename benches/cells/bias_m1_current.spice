* current that the gate line sets in a copy of m1 under its cascode, ptat iref

Vsupply vdd 0 {vdd}
Bref vdd iref I=50u*(temper+273.15)/300.15
Xdut iref bias_p bias_n dac_ref vdd 0 dorq_bias

* m1 and its cascode m2 as drawn in the input pair, m2's gate and drain at vdd as on the tank
XM2 vdd vdd drain 0 sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vdrain drain m1_drain 0
XM1 m1_drain bias_p 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=250 nf=50 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
op
let m1_ma = 1000 * i(vdrain)
let gate_mv = 1000 * v(bias_p)
let drain_mv = 1000 * v(drain)
let dac_ref_mv = 1000 * v(dac_ref)
print m1_ma gate_mv drain_mv dac_ref_mv
.endc
