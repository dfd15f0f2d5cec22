* current that the gate line sets in a 1:25 copy of m1, ptat iref

Vsupply vdd 0 {vdd}
Bref vdd iref I=50u*(temper+273.15)/300.15
Xdut iref bias_p bias_n dac_ref vdd 0 dorq_bias

* m1 as drawn in the input pair, drain held at its gate voltage as in the replica
Edrain hold 0 bias_p 0 1
Vdrain hold drain 0
XM1 drain bias_p 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=250 nf=50 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
op
let m1_ma = 1000 * i(vdrain)
let gate_mv = 1000 * v(bias_p)
let dac_ref_mv = 1000 * v(dac_ref)
print m1_ma gate_mv dac_ref_mv
.endc
